# Timed path report cases

These are OpenSTA outputs of the path script (`attempcontours/templates/timed_path.tcl`) on
libraries that the bench wrote for sky130A tt_025C_1v80, with a clock transition of 0.2 ns and a
wire load of 20 fF on the launch Q net.

| File | Content | Expected outcome |
| --- | --- | --- |
| good.log | Output on a written library with every setup table | Rise arrival 0.500643 ns, fall arrival 0.588741 ns, load 0.022151 pF, both paths constrained |
| unconstrained.log | Output on a written library whose D setup fall table was left out | Same arrivals, the fall path reported as unconstrained |
| garbled.log | good.log with the launch/Q row of the fall path cut short | Refused |
| missing_path.log | Output on a copy of the library without the Q cell_fall and fall_transition tables, so OpenSTA finds no fall path | Refused |
