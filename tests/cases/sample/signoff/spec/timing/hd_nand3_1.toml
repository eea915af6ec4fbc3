# Timing rows of nand3_1 in the hd case

[[spec]]
name = "nand3_1_timing_worst"
figure = "timing_nand3_1.worst_error_ratio"
max = 1
