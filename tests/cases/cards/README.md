# Card change cases

These files are written for the card tests and hold made-up devices and numbers. None of them
describes a kit device.

| File | Content |
| --- | --- |
| devices.spice | A relative `.include` of params.spice. `case_nmos`, a subcircuit with a `.param` line, an instance line continued past a comment line, and two bins of `case_model` whose values are plain, with a suffix, quoted or braced, where `lvth0` is set in bin 2 only and a `vth0` stands in an inline comment. `case_other`, a second subcircuit. The top-level cards `case_plain` and `case_binned.1` and `.2` |
| params.spice | The parameters that devices.spice uses |
| garbled.spice | `case_split`, whose `vth0` value sits on the next line; `case_word`, whose `vth0` is not a number; `case_fine`, which is well formed |
| corner.lib | Sections `typ`, which includes devices.spice, and `slow`, which includes params.spice only |
| other.lib | A second library whose section `typ` also includes devices.spice |
