# Prediction rows of inv_2, drive study, in the hd case

[[spec]]
name = "inv_2_drive_height_error"
figure = "predict_inv_2.drive_height_error_mv"
max = 10
