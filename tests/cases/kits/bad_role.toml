# Kit reader case: an asynchronous pin that is neither clear nor preset
name = "bad_role"
signoff_kit = "bad_role"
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
temperature = 25.0
liberty = "units.lib"

[cell_roles.case_dff]
clock = "CLK"
data = {D = "1"}
asynchronous = {RESET_B = "reset"}
outputs = {Q = false}
ff = {state = "IQ", state_inverted = "IQ_N", clocked_on = "CLK", next_state = "D", clear = "!RESET_B"}
