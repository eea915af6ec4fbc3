# a committed view that differs from the built one
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt"
vdd = 1.8
temp = 25
lib = ["lib/inv_1.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_1"]

[[rebuilt]]
committed = "views/*.txt"
built = "built/*.txt"
