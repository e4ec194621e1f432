Cases that the fingerprint tests use, written for them by the project.

| File | Content |
|------|---------|
| fake_ngspice.py | a stand-in for `ngspice -b`: answers every DC sweep of an ID-VG deck with one current, `$FAKE_NGSPICE_CURRENT` amperes at every gate voltage, as a binary raw file, and echoes the evaluation markers |

`tests/test_fingerprint_unfitted.py` copies it as `ngspice` into a folder that it puts first on `PATH`.
