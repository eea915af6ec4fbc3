# Prediction rows of inv_8, load study, in the hd case

[[spec]]
name = "inv_8_load_height_error"
figure = "predict_inv_8.load_height_error_mv"
max = 10
