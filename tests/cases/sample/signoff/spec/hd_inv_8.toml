# Rows of inv_8 in the hd case

[[spec]]
name = "inv_8_wrong_side"
figure = "nrc_inv_8.wrong_side"
max = 0

[[spec]]
name = "inv_8_psi_error"
figure = "nrc_inv_8.psi_error_pct"
max = 5
