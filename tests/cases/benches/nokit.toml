# Bench case: a kit that does not exist
name = "nokit-case"
[[run]]
kit = "nokit"
corner = "tt"
cells = ["any_cell"]
