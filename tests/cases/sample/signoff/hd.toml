# Full configuration of the hd case: four NRC cells, a library of four cells, four predicted cells and three faults
include = [
    "signoff/hd.limits.toml",
    "signoff/spec/hd_inv_8.toml",
    "signoff/spec/hd_nand3_1.toml",
    "signoff/spec/hd_a21oi_2.toml",
    "signoff/spec/hd_xor2_1.toml",
    "signoff/spec/timing/hd_inv_8.toml",
    "signoff/spec/timing/hd_nand3_1.toml",
    "signoff/spec/timing/hd_xor2_1.toml",
    "signoff/spec/timing/hd_inv_1.toml",
    "signoff/spec/predict/hd_inv_1_load.toml",
    "signoff/spec/predict/hd_inv_8_load.toml",
    "signoff/spec/predict/hd_nand3_1_load.toml",
    "signoff/spec/predict/hd_inv_2_drive.toml",
    "signoff/spec/predict/hd_inv_8_drive.toml",
]

[[corner]]
name = "tt"
lib = ["build/lib/tt/surge_sky130_fd_sc_hd__tt_025C_1v80.lib"]

[library]
cells = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__inv_1"]

[[bench]]
name = "nrc_inv_8"
cell = "sky130_fd_sc_hd__inv_8"
command = "python3 benches/nrc_playback.py --model build/models/tt/hd/inv_8.nrc.json --eta $eta"
as_printed = ["height_error_mv"]

[[bench]]
name = "nrc_nand3_1"
cell = "sky130_fd_sc_hd__nand3_1"
command = "python3 benches/nrc_playback.py --model build/models/tt/hd/nand3_1.nrc.json --eta $eta"
as_printed = ["height_error_mv"]

[[bench]]
name = "nrc_a21oi_2"
cell = "sky130_fd_sc_hd__a21oi_2"
command = "python3 benches/nrc_playback.py --model build/models/tt/hd/a21oi_2.nrc.json --eta $eta"

[[bench]]
name = "nrc_xor2_1"
cell = "sky130_fd_sc_hd__xor2_1"
command = "python3 benches/nrc_playback.py --model build/models/tt/hd/xor2_1.nrc.json --eta $eta"
as_printed = ["height_error_mv", "psi_error_pct"]
minutes = 40

[[bench]]
name = "timing_inv_8"
cell = "sky130_fd_sc_hd__inv_8"
command = "python3 benches/timing_points.py --lib build/lib/tt/surge_sky130_fd_sc_hd__tt_025C_1v80.lib --cell sky130_fd_sc_hd__inv_8 --disable-ohms 100000"

[[bench]]
name = "timing_nand3_1"
cell = "sky130_fd_sc_hd__nand3_1"
command = "python3 benches/timing_points.py --lib build/lib/tt/surge_sky130_fd_sc_hd__tt_025C_1v80.lib --cell sky130_fd_sc_hd__nand3_1"

[[bench]]
name = "timing_xor2_1"
cell = "sky130_fd_sc_hd__xor2_1"
command = "python3 benches/timing_points.py --lib build/lib/tt/surge_sky130_fd_sc_hd__tt_025C_1v80.lib --cell sky130_fd_sc_hd__xor2_1"

[[bench]]
name = "timing_inv_1"
cell = "sky130_fd_sc_hd__inv_1"
command = "python3 benches/timing_points.py --lib build/lib/tt/surge_sky130_fd_sc_hd__tt_025C_1v80.lib --cell sky130_fd_sc_hd__inv_1"

[[bench]]
name = "predict_inv_1"
cell = "sky130_fd_sc_hd__inv_1"
command = "python3 benches/predict_playback.py --predict build/predict/tt/hd/inv_1.predict.json --eta $eta"
as_printed = ["load_height_error_mv"]

[[bench]]
name = "predict_inv_8"
cell = "sky130_fd_sc_hd__inv_8"
command = "python3 benches/predict_playback.py --predict build/predict/tt/hd/inv_8.predict.json --eta $eta"
as_printed = ["load_height_error_mv", "drive_height_error_mv"]

[[bench]]
name = "predict_nand3_1"
cell = "sky130_fd_sc_hd__nand3_1"
command = "python3 benches/predict_playback.py --predict build/predict/tt/hd/nand3_1.predict.json --eta $eta"
as_printed = ["load_height_error_mv"]

[[bench]]
name = "predict_inv_2"
cell = "sky130_fd_sc_hd__inv_2"
command = "python3 benches/predict_playback.py --predict build/predict/tt/hd/inv_2.predict.json --eta $eta"
as_printed = ["drive_height_error_mv"]

[[rebuilt]]
committed = "models/tt/hd/*.nrc.json"
built = "build/models/tt/hd/*.nrc.json"

[[rebuilt]]
committed = "predict/tt/hd/*.predict.json"
built = "build/predict/tt/hd/*.predict.json"

[[rebuilt]]
committed = "lib/tt/surge_sky130_fd_sc_hd__tt_025C_1v80.lib"
built = "build/lib/tt/surge_sky130_fd_sc_hd__tt_025C_1v80.lib"

[[fault]]
name = "eta_75"
patch = "tests/faults/eta_75.patch"
build = "python3 -m surge run --forms hd --cells inv_8"
fails = "spec:inv_8_wrong_side"

[[fault]]
name = "a21oi_2_side_controlling"
patch = "tests/faults/a21oi_2_side_controlling.patch"
command = "python3 -m surge run --forms hd --cells a21oi_2"
says = "does not sensitise"

[[fault]]
name = "xor2_1_psi"
patch = "tests/faults/xor2_1_psi.patch"
build = "python3 -m surge run --forms hd --cells xor2_1"
fails = "spec:xor2_1_psi_error"
