include = ["signoff/hd.limits.toml"]
[[corner]]
name = "tt"
lib = ["build/lib/tt/three_state/surge_sky130_fd_sc_hd__tt_025C_1v80_three_state.lib"]
[library]
cells = ["sky130_fd_sc_hd__ebufn_2"]
