# Bench case: a cell the kit does not list
name = "unknown-cell-case"
[[run]]
kit = "sky130A"
corner = "tt_025C_1v80"
cells = ["sky130_fd_sc_hd__nocell_1"]
