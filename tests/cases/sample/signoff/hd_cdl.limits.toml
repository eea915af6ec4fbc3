# Limits of the hd_cdl case, which names its schematic

kind = "models"
kit = "sky130hd"

[vars]
eta = "0.25"

[library]
schematic = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"

[[corner]]
name = "tt"
vdd = 1.8
temp = 25
