# Timing rows of xor2_1 in the hd case

[[spec]]
name = "xor2_1_timing_worst"
figure = "timing_xor2_1.worst_error_ratio"
max = 1
