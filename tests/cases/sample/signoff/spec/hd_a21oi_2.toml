# Rows of a21oi_2 in the hd case

[[spec]]
name = "a21oi_2_wrong_side"
figure = "nrc_a21oi_2.wrong_side"
max = 0

[[spec]]
name = "a21oi_2_psi_error"
figure = "nrc_a21oi_2.psi_error_pct"
max = 5
