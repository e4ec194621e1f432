# Kit reader case: a port at an unknown level
name = "bad_port"
signoff_kit = "bad_port"
cells = ["case_dff"]
devices = ["case_nmos"]
netlist = "cells.spice"
lef = "no_macro.lef"
spiceinit = ["set ng_nomodcheck"]

[ports]
PWR = "vdd"
GND = "vss"

[pg_types]
PWR = "primary_power"
GND = "primary_ground"

[models]
lines = [".include models.spice"]

[corners.typical]
process = "tt"
vdd = 1.5
temperature = 25.0
liberty = "units.lib"
