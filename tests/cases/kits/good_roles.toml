# Kit reader case: pin roles that are read
name = "good_roles"
signoff_kit = "good_roles"
cells = ["case_dff", "case_other"]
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
temperature = 25.0
liberty = "units.lib"

[cell_roles.case_dff]
clock = "CLK"
data = {D = "1"}
asynchronous = {RESET_B = "clear"}
outputs = {Q = false}
ff = {state = "IQ", state_inverted = "IQ_N", clocked_on = "CLK", next_state = "D", clear = "!RESET_B"}
