* Card change case: a second made-up library with a section of the same name
.lib typ
.include devices.spice
.endl typ
