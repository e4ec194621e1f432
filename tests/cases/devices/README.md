# Device reader cases

The two cell files hold the transistor lines of the extracted cells, copied from
`build/extracted` of the main tree, without the wiring capacitors. The other
files are written for the device tests and hold made-up numbers.

| File | Content |
| --- | --- |
| sky130_fd_sc_hd__dfrtp_4.spice | Transistors of the extracted sky130 flip-flop, sizes in micrometres |
| sg13g2_dfrbp_2.spice | Transistors of the extracted IHP flip-flop, sizes with a unit suffix |
| lines.spice | Sizes with and without a suffix, with nf, ng and m, a bad suffix and a missing length |
| bins.spice | Two bins of `case_model` that meet at W = 0.55 um, and one bin of another model |
| overlap.spice | Two bins of `case_model` that both hold W = 0.6 um, which is refused |
