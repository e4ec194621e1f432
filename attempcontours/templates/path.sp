* $title
$model_lines
.temp $temperature
.param vdd=$vdd
.include "$netlist"
xlaunch $launch_ports $cell
xcapture $capture_ports $cell
$supplies
$sources
cwire $net 0 $wire_load
.option noinit klu method=$method reltol=$reltol chgtol=1e-16 trtol=$trtol abstol=$abstol
