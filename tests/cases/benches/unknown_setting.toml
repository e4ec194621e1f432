# Bench case: a setting the bench does not know
name = "unknown-setting-case"
[[run]]
kit = "sky130A"
corner = "tt_025C_1v80"
cells = ["sky130_fd_sc_hd__dfrtp_4"]
[settings]
pushout = 5
