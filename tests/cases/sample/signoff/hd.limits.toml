# Limits of the hd case

kind = "models"
kit = "sky130hd"

[vars]
eta = "0.25"

[[corner]]
name = "tt"
vdd = 1.8
temp = 25
