* $title
$model_lines
.temp $temperature
.param vdd=$vdd
.include "$netlist"
xdut $ports $cell
$supplies
$sources
$loads
.option noinit klu method=$method reltol=$reltol chgtol=1e-16 trtol=0.15 abstol=$abstol
