# the ss corner left out of the Liberty, listed under its present row
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt"
vdd = 1.8
temp = 25
lib = ["lib/inv_1.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100

[library]
cells = ["sky130_fd_sc_hd__inv_1"]
