# Rows of nand3_1 in the hd case

[[spec]]
name = "nand3_1_wrong_side"
figure = "nrc_nand3_1.wrong_side"
max = 0

[[spec]]
name = "nand3_1_psi_error"
figure = "nrc_nand3_1.psi_error_pct"
max = 5
