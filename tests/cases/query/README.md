# Inputs of tests/test_query.py

`models/tt/hd/xor2_1.nrc.json` is a hand-written model file, not a
measurement, and its header says so. Its curves have unequal widths and
heights at every point, so an interpolation in the wrong axis or on the wrong
interval shows. Pin A with B=0 has both loads in both file orders (4x before
1x for the high output, 1x before 4x for the low one), pin A with B=1 has a
failed low curve with its reason, and pin B stores no ψ. The stored ψ values
were computed with `surge.psi.psi` from the points.

The curve the tests check by hand is pin A, B=0, output high, 1x:

| Width (ps) | 10 | 14 | 25 | 40 | 90 | 300 |
|---|---|---|---|---|---|---|
| Height (V) | 1.790 | 1.500 | 1.200 | 1.050 | 0.930 | 0.880 |

With x = ln Δ, the PCHIP derivatives dH/dx at the six points are -0.98838,
-0.66125, -0.39155, -0.20900, -0.06732 and 0 (the end rule sets the last to 0,
because its three-point estimate has the wrong sign). The cubic Hermite of
each interval then gives 1618.94 mV at 12 ps, 1110.41 mV at 32 ps and
896.10 mV at 160 ps (last interval). Linear interpolation in Δ would give
1645.0, 1130.0 and 913.3 mV.

`garbled/tt/hd/xor2_1.nrc.json` is the first half of the same file, cut
mid-way, so it is not JSON.
