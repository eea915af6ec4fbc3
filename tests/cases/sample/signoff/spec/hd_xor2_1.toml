# Rows of xor2_1 in the hd case

[[spec]]
name = "xor2_1_wrong_side"
figure = "nrc_xor2_1.wrong_side"
max = 0

[[spec]]
name = "xor2_1_psi_error"
figure = "nrc_xor2_1.psi_error_pct"
max = 5
