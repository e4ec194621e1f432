# Kit reader cases

These inputs are written for the project's kit tests and hold made-up numbers.
None of them describes a real kit or cell.

| File | Expected outcome |
| --- | --- |
| units.lib | Header in ps, fF and mV; cell `case_dff` has its clocked table on the template's indices |
| no_index.lib | Cell `case_dff` has a clocked table with no index anywhere, which is refused |
| no_header.lib | A cell with no library header, which is refused |
| garbled_unit.lib | A time unit of `1nq`, which is refused |
| equal_slew.lib | units.lib with lower and upper rising slew thresholds both at 81%, which is refused |
| nan_threshold.lib | units.lib with a rising input threshold of `nan`, which is refused |
| no_macro.lef | A LEF without the requested macro, which is refused |
| garbled.toml | Broken TOML syntax, which is refused |
| incomplete.toml | A kit description without its LEF path, which is refused |
| bad_port.toml | A supply port at an unknown level, which is refused |
| zero_supply.toml | A corner with a supply of 0 V, which is refused |
| cold.toml | A corner at -273.2 C, just below absolute zero, which is refused |
| bad_level.toml | Pin roles whose clear is asserted at both levels of RESET_B, so no level holds it inactive, which is refused |
| bad_role.toml | Pin roles with an asynchronous pin that is a `reset`, neither clear nor preset, which is refused |
| good_roles.toml | Pin roles with every value in range, which are read; `case_other` has no pin roles |
