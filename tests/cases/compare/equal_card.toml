# Candidate card equal to the baseline's: vth0 of sky130_fd_pr__nfet_01v8 offset by zero, so
# nothing may be flagged
name = "equal-card"
baseline = "build"

[[run]]
kit = "sky130A"
corner = "tt_025C_1v80"
cells = ["sky130_fd_sc_hd__dfrtp_4"]

[scope]
edges = ["rise"]
rays = ["setup_axis", "setup_0.2", "corner", "hold_0.2", "hold_axis"]
clock_slews_ps = [500.0]
data_slews_ps = [500.0]

[candidate]
card = {device = "sky130_fd_pr__nfet_01v8", offsets = {vth0 = 0.0}}
