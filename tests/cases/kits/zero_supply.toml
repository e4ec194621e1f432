# Kit reader case: a supply of 0 V
name = "zero_supply"
signoff_kit = "zero_supply"
cells = ["case_dff"]
devices = ["case_nmos"]
netlist = "cells.spice"
lef = "no_macro.lef"
spiceinit = ["set ng_nomodcheck"]

[ports]
PWR = "vdd"
GND = 0

[pg_types]
PWR = "primary_power"
GND = "primary_ground"

[models]
lines = [".include models.spice"]

[corners.typical]
process = "tt"
vdd = 0.0
temperature = 25.0
liberty = "units.lib"
