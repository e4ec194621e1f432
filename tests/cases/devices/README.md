# Device reader cases

These files are written for the device tests and hold made-up numbers. The transistor lines of
the extracted kit cells, which the device tests also read, are kept under `tests/fixtures/devices/`.

| File | Content |
| --- | --- |
| lines.spice | Sizes with and without a suffix, with nf, ng and m, a bad suffix and a missing length |
| bins.spice | Two bins of `case_model` that meet at W = 0.55 um, and one bin of another model |
| overlap.spice | Two bins of `case_model` that both hold W = 0.6 um, which is refused |
