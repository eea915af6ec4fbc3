# Inputs of tests/test_results.py

Hand-written hd model files of inv_8 and nand3_1 and an hd signoff report of
the same two cells. The values are unequal on purpose, the 1x and 4x curves
are mixed in the file order, and nand3_1 has two failing rows. The report's
`inputs` hold the SHA-256 of the two model files, so a change to either model
file must update them. The tests copy these files into every form.
