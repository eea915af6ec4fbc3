# Prediction rows of inv_8, drive study, in the hd case

[[spec]]
name = "inv_8_drive_height_error"
figure = "predict_inv_8.drive_height_error_mv"
max = 10
