# a bench row of 12 mV against 10 mV under a tool: row
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt"
vdd = 1.8
temp = 25

[library]
cells = ["sky130_fd_sc_hd__inv_8"]

[models]
no_liberty = "this test has no Liberty, so the toy bench's row judges"

[[bench]]
name = "toy"
cell = "sky130_fd_sc_hd__inv_8"
command = "sh benches/toy.sh 12"

[[spec]]
name = "inv_8_height_error"
figure = "toy.height_error_mv"
max = 10
