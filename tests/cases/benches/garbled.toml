# Bench case: not TOML
name = "garbled-case
[[run]
kit = sky130A
