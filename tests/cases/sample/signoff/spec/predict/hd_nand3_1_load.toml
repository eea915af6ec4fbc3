# Prediction rows of nand3_1, load study, in the hd case

[[spec]]
name = "nand3_1_load_height_error"
figure = "predict_nand3_1.load_height_error_mv"
max = 10
