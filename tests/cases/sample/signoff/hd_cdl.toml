# Full configuration of the hd_cdl case: three NRC cells, no Liberty, one fault on the whole spec check
include = [
    "signoff/hd_cdl.limits.toml",
    "signoff/spec/hd_cdl_nand3_1.toml",
    "signoff/spec/hd_cdl_xor2_1.toml",
    "signoff/spec/hd_cdl_inv_8.toml",
]

[library]
cells = ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__inv_8"]

[models]
no_liberty = "no Liberty from this form; a \"quoted\" word, a back\\slash and ψ"
differs = {hold = "not built", capacitance = "charge over swing"}

[[bench]]
name = "nrc_nand3_1"
cell = "sky130_fd_sc_hd__nand3_1"
command = "python3 benches/nrc_playback.py --model build/models/tt/hd_cdl/nand3_1.nrc.json --eta $eta"

[[bench]]
name = "nrc_xor2_1"
cell = "sky130_fd_sc_hd__xor2_1"
command = "python3 benches/nrc_playback.py --model build/models/tt/hd_cdl/xor2_1.nrc.json --eta $eta"

[[bench]]
name = "nrc_inv_8"
cell = "sky130_fd_sc_hd__inv_8"
command = "python3 benches/nrc_playback.py --model build/models/tt/hd_cdl/inv_8.nrc.json --eta $eta"
as_printed = ["height_error_mv"]

[[rebuilt]]
committed = "models/tt/hd_cdl/*.nrc.json"
built = "build/models/tt/hd_cdl/*.nrc.json"

[[fault]]
name = "whole_spec"
patch = "tests/faults/whole_spec.patch"
build = "python3 -m surge run --forms hd_cdl --cells inv_8"
fails = "spec"
