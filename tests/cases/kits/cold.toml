# Kit reader case: a temperature just below absolute zero
name = "cold"
signoff_kit = "cold"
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
vdd = 1.5
temperature = -273.2
liberty = "units.lib"
