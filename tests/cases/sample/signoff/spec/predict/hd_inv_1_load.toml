# Prediction rows of inv_1, load study, in the hd case

[[spec]]
name = "inv_1_load_height_error"
figure = "predict_inv_1.load_height_error_mv"
max = 10
