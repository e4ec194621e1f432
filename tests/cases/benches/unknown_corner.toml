# Bench case: a corner the kit does not ship
name = "unknown-corner-case"
[[run]]
kit = "sky130A"
corner = "tt_050C_1v80"
cells = ["sky130_fd_sc_hd__dfrtp_4"]
