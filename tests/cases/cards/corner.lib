* Card change case: a made-up corner library
.lib typ
.param case_corner = 1
.include devices.spice
.endl typ

.lib slow
.param case_corner = 2
.include params.spice
.endl slow
