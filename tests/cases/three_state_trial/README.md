# ebufn_2 three-state tables through signoff's arcs check

A trial, run by hand on 2026-12-20 before the timing Liberty was built, of
whether signoff's arcs check accepts Z tables indexed by the total net
capacitance (the index includes C_Z, which OpenSTA adds to the net).

| File | Content |
|---|---|
| c_z.sp | C_Z of the hd ebufn_2 with TE_B high, charge over swing of a source on Z, at A = 0 and A = 1 |
| a_to_z.sp | A to Z delay and 20-80 % slew at slew 23.05 ps with external capacitors 0.4437 fF and 1.1994 fF (index − 2.81 fF); the 10 ps deck differs only in the `va` line |
| surge_trial.lib | a one-cell library holding those values as a 2 × 2 table at the kit's first two indices |
| trial.toml | the configuration, run as `signoff run signoff/trial.toml --only arcs -v` |
| arcs.txt | what signoff printed |
| external_load.sp, external_load.txt | the same arc at slew 10 ps with external capacitors of 0.44, 3.2537, 1.20 and 4.0094 fF (dr, df: delays; sr, sf: slews; in seconds) |

Each deck includes `ebufn_2.sp`, the subckt cut from the kit's hd SPICE
netlist, which is not kept here. C_Z came out 2.549 fF (rise) and 2.548 fF
(fall) at A = 0, and 3.175 fF and 2.984 fF at A = 1. The trial used 2.81 fF.

The same check was run on the three-state libraries that `surge lib`
writes, each with a configuration that lists ebufn_2 alone
(`product_trial_hd.toml`, `product_trial_hdll.toml`, run with
`--only arcs -v` on the libraries that `surge lib --jobs 8` wrote from the
code of commit 5b1298e). `product_arcs_hd.txt` and `product_arcs_hdll.txt` hold
what signoff printed, passed items left out. signoff puts the index on Z,
so it reads our tables 5.2 % to 10.7 % (hd) and 5.7 % to 17.3 % (hdll) fast
in delay, and 5.3 % to 32.0 % and 7.4 % to 48.1 % fast in slew.
