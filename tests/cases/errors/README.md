# Command line error cases

These inputs are written for the command line tests and hold no real circuit.

| File | Expected outcome |
| --- | --- |
| no_subckt.spice | A netlist without a `.subckt` line, which is refused |
| extra_port.spice | The bench flip-flop with a port the bench does not drive, which is refused |
