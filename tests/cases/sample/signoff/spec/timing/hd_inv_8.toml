# Timing rows of inv_8 in the hd case

[[spec]]
name = "inv_8_timing_worst"
figure = "timing_inv_8.worst_error_ratio"
max = 1
