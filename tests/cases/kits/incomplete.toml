# Kit reader case: no lef key
name = "incomplete"
signoff_kit = "incomplete"
cells = ["case_dff"]
devices = ["case_nmos"]
netlist = "cells.spice"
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
temperature = 25.0
liberty = "units.lib"
