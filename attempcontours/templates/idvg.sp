* $title
$model_lines
.temp $temperature
xdevice drain gate source bulk $device w=$width l=$length $fingers
vgate gate 0 0
vdrain drain 0 0
* The sweep reads the source current, because BSIM4 sends gmin times VDB from drain to bulk
vsource source 0 0
vbulk bulk 0 0
