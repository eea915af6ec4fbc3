# trial of signoff's arcs check on three-state tables indexed by total net capacitance
include = ["signoff/hd.limits.toml"]

[[corner]]
name = "tt"
lib = ["build/lib/tt/surge_trial.lib"]

[library]
cells = ["sky130_fd_sc_hd__ebufn_2"]
