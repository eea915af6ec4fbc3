# Timing rows of inv_1 in the hd case

[[spec]]
name = "inv_1_timing_worst"
figure = "timing_inv_1.worst_error_ratio"
max = 1
