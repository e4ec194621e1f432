* $title
$model_lines
.temp $temperature
.param vdd=$vdd
.include "$netlist"
xdut $ports $cell
$supplies
$sources
$loads
$holders
.save $saved
.option noinit klu method=$method reltol=$reltol chgtol=1e-16 trtol=$trtol abstol=$abstol
