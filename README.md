# AtTempContours

AtTempContours is a regression bench for sequential cells. It simulates flip-flops of
sky130A (`sky130_fd_sc_hd`) and ihp-sg13g2 (`sg13g2_stdcell`) with ngspice in batch mode,
reads the binary raw files with NumPy, and writes Liberty whose clock-to-Q, setup, hold and
capacitance figures come from its own runs. It also fingerprints the cells' transistors: S-EKV
VT0, slope factor, Ispec and velocity saturation fitted to ID-VG sweeps after a Z-score filter,
at each corner and at -40 and 125 C, and traces the interdependent setup-hold contour of each cell
and data edge along 13 rays from a common anchor. Its main job is the comparison of a baseline run
with a candidate that differs in one way (a model card, a simulator option or a corner): it reports
the contour shifts as histograms per cell, the fingerprint shifts and both runs' setup and hold
tables as Liberty, and flags what moved past its limit. `signoff/pending` lists every part that is
not built yet.

Each cell's pin roles (clock, data pins with the condition of the other pins under which each is
tested, asynchronous pins, outputs and the next-state function) are written in its kit description,
and every arc is derived from them. A scan cell such as `sky130_fd_sc_hd__sdfxtp_1` has setup and
hold tables on D, SCD and the select SCE. D's and SCD's arcs carry `when` and `sdf_cond` for SCE,
and every entry is the larger over the side states that its condition allows: the select's two
stored levels, and both levels of the data pin that D's or SCD's condition does not read.

## Quick start

Two commands do all set-up. The first runs the main job on the built-in default benches. It
characterises the baseline (`benches/ci_sample.toml`: `sky130_fd_sc_hd__dfrtp_4` at `tt_025C_1v80`
and `sg13g2_dfrbp_2` at `typ_1p20V_25C`), writes its Liberty under `build/liberty/`, then compares a
candidate whose `sky130_fd_pr__nfet_01v8` threshold is raised by 30 mV
(`benches/compare_raised_nmos.toml`) and writes the report under `build/compare/raised-nmos-vth0/`:

    bash scripts/run

The second checks the build digests of the committed cells libraries, characterises the sample and
the spot entries afresh, runs the two CI comparisons (the raised threshold and `reltol` tightened to
1e-4, whose shifts are the numerical noise floor), runs the tests, signs off every library and
prints the open items. CI runs exactly this:

    bash scripts/test

Both install the Python packages the bench imports from PyPI (NumPy 2 or later, SciPy, Matplotlib, and pytest and
liberty-parser for the tests) and need ngspice, Yosys, OpenSTA and `signoff` on the PATH, with the
kits in `$PDK_ROOT`.

## Sign-off

The project needs the machine's sign-off command, `signoff`. Its configurations are
`signoff/sky130hd.toml` and `signoff/ihp-sg13g2.toml` for the CI sample and
`signoff/sky130hd-cells.toml` for the committed cells library, and CI runs `signoff run` on each,
whole.
The last line of its output decides: only `SIGNOFF PASS` is signed off. It reads the written
Liberty with OpenSTA and Yosys, simulates delays and slews again on and between grid points,
compares them with the kits' tables, checks setup and hold at one grid point each, and plants the
faults listed in the configurations. The bench's own checks cover what `signoff` does not judge:
the constraint tables between grid points, a Yosys mapping of a register design, and whole timed
paths against ngspice.

## Cells outside the CI sample

The CI sample rebuilds one cell per kit. The other cells are characterised at their kit's typical
corner by `benches/cells.toml`, and their Liberty is committed under `liberty/cells/` and signed off
in CI without a rebuild. To rebuild and commit it after a change to the method:

    python3 -m attempcontours run benches/cells.toml --out build/cells
    python3 -m attempcontours publish-cells benches/cells.toml --from build/cells

The committed library's second line names a build digest, the SHA-256 of the modules that build
decks, run, measure, search and write, the templates, the kit description and the bench, and
`liberty/cells/KIT__CORNER.digest.json` gives each file's own digest and the run. CI fails when the
checkout's digest differs (`python3 -m attempcontours digest liberty/cells/*.lib`, which names the
files that changed), and it characterises the entries of `benches/spot.toml` afresh and compares
them with the committed library within 1% or 0.5 ps (`python3 -m attempcontours spot
benches/spot.toml`).

## Commands

| Command | Does |
| --- | --- |
| `python3 -m attempcontours run [BENCH]` | extracts the bench's cells with `signoff extract`, characterises them, writes Liberty, maps a register design with it, fingerprints the cells' devices and traces their contours |
| `python3 -m attempcontours characterise [BENCH]` | characterises from netlists already extracted under `build/extracted/` |
| `python3 -m attempcontours fingerprint [BENCH]` | fingerprints the devices of the bench's cells from the extracted netlists and writes `build/fingerprints/KIT/CORNER.{md,csv,json}` |
| `python3 -m attempcontours contours [BENCH]` | traces the setup-hold contours of every data pin of the bench's cells and writes `build/contours/KIT/CORNER/CELL.{csv,png,md,json}` for the first data pin and `CELL.PIN.{csv,png,md,json}` for the others |
| `python3 -m attempcontours compare BENCH` | runs the candidate of a comparison bench against the published baseline (`build/`, or `--baseline DIR`) and writes `build/compare/NAME/` (report, CSV files, histograms, both runs' Liberty); `--fail-on-flags` exits with 1 when anything is flagged |
| `python3 -m attempcontours fingerprint-bench KIT` | prints fingerprint figures for `signoff` at the corner and temperature it sets |
| `python3 -m attempcontours remeasure RECORD.json` | reads a kept raw file again and measures it as the run did |
| `python3 -m attempcontours map LIB` | maps the register design with a Liberty file |
| `python3 -m attempcontours scan KIT CORNER CELL KIND EDGE CLOCK_PS DATA_PS SKEWS_PS [--view V]` | prints clock-to-Q against a setup or hold skew, for studying the push-out criterion; `--view` names the data pin or a select's stored level (`SCE@D1_SCD0`), the first data pin by default |
| `python3 -m attempcontours publish-cells BENCH` | copies the Liberty of a published cells run into `liberty/cells/` with its build digest |
| `python3 -m attempcontours digest LIB...` | checks that committed cells libraries were built from the checkout's files |
| `python3 -m attempcontours spot ENTRIES` | characterises spot entries of the committed cells libraries afresh and compares them |
| `python3 -m attempcontours pending` | prints `signoff/pending` and checks it against the last run: every miss of the run needs its row, and a row of an accuracy gate (kit median, timed paths, unseen points, the own constraint check, the contour checks) fails it |

`--jobs N` sets the number of ngspice workers (default: one for each core the command may run on,
so `taskset -c 0,1` gives two). Every ngspice process runs on one thread.

Each run works in a folder of its own, `build/runs/RUN_ID/`, named by its start time, and each of
its workers has a folder there. The run simulates its own copies of the extracted netlists. The run writes its Liberty, reports and kept raw files there first.
They replace the whole set under `build/liberty/`, `build/reports/` and `build/keep/` only when
every job (and, for `run`, the mapping and path checks) has passed, so a failed or stopped run
leaves the last complete result in place. Each report carries the run id and the SHA-256 of the
Liberty file it was written with. `pending` and `scripts/benchmark_report.py` refuse a published set
whose reports and Liberty files are not from one run. SIGINT or SIGTERM ends a run together with
its workers and their ngspice processes, and the next run removes the folders of finished runs.

Three scripts measure the bench itself. `python3 scripts/step_study.py` characterises the sample on
the kits' grids at several maximum steps and `trtol` values and writes `doc/step_study.rst`.
`python3 scripts/stimulus_study.py BASELINE COMMIT...` does the same with the constraint runs of
each commit and writes `doc/stimulus_study.rst`; with `--title "Restart study" --out build/study/restart
--report doc/restart_study.rst` it compared the runs that start from stored states with those before.
`python3 scripts/benchmark_report.py --run TEXT` writes `doc/benchmark.rst` from the reports of the
last run, and `python3 scripts/comparison_report.py --run TEXT` writes `doc/comparisons.rst` from the
summaries under `build/compare/`.

## Layout

| Path | Contents |
| --- | --- |
| `attempcontours/` | the package, one module per stage |
| `attempcontours/templates/` | SPICE deck templates and the OpenSTA script |
| `kits/` | kit descriptions: corners, model loading, ports, pin roles |
| `benches/` | bench files: the CI sample, the cells outside it (`cells.toml`), their spot entries (`spot.toml`) and the comparison benches (`compare_*.toml`) |
| `liberty/` | committed Liberty samples, compared with a fresh build by `signoff`, and under `liberty/cells/` the committed cells libraries with their build digests |
| `signoff/` | `signoff` configurations and the pending list |
| `tests/` | tests; `tests/cases/` holds inputs the project writes, `tests/fixtures/` files taken from elsewhere (the kits' extracted cells), `tests/faults/` the planted faults |
| `doc/` | the method guide (`method.rst`), design review, benchmark report, step, stimulus and restart studies |
