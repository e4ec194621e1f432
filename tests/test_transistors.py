"""Fingerprint reports of a bench."""

import json
import math

import numpy as np
import pytest

from attempcontours import cli, devices, fingerprint, kits, transistors

GATE = np.round(np.arange(0, 181) * 0.01, 9)
TRUE = {"vt0": 0.45, "n": 1.3, "ispec": 1e-6, "lambda_c": 0.3}


def size(device="sky130_fd_pr__nfet_01v8", bin_name="nshort_model.40"):
    return devices.Size(device, bin_name, 0.65e-6, 0.15e-6, 1, None, 4, 20)


def sweeps_of(item, temperature=27.0, scale=1.0, vt0=TRUE["vt0"], lambda_c=TRUE["lambda_c"]):
    found = []
    for drain in (1.8, devices.LINEAR_DRAIN):
        current = scale * fingerprint.drain_current(GATE, drain, temperature, vt0, TRUE["n"], TRUE["ispec"],
                                                    lambda_c)
        found.append(devices.Sweep(item, "tt_025C_1v80", temperature, drain, GATE, current))
    return found


def test_figure_names_name_the_device_and_its_bin():
    assert transistors.figure_name(size()) == "nfet_01v8_b40"
    assert transistors.figure_name(size("sg13_lv_nmos", None)) == "sg13_lv_nmos"


def test_clean_sweeps_fit_and_are_fingerprinted():
    rows = transistors.fit_sweeps("sky130A", sweeps_of(size()))
    high, low = rows
    print(f"VDD sweep: VT0 {high.fit.vt0:.4f} V, n {high.fit.n:.4f}, strong error {high.fit.strong_error:.4f}%")
    assert high.saturated and not low.saturated
    assert high.fit.vt0 == pytest.approx(TRUE["vt0"], rel=1e-3) and low.fit.lambda_c == pytest.approx(high.fit.lambda_c)
    assert high.fingerprinted and low.fingerprinted and not transistors.misses(rows)


def test_a_sweep_without_its_partner_is_an_error():
    with pytest.raises(transistors.TransistorError, match="expected a VDD and a 50 mV sweep"):
        transistors.fit_sweeps("sky130A", sweeps_of(size())[:1])


def miss_row(error):
    fit = transistors.fit_sweeps("sky130A", sweeps_of(size()))[0].fit
    fit.strong_error = error
    return transistors.Row("sky130A", "tt_025C_1v80", 27.0, size(), 1.8, fit)


def test_strong_inversion_limit_just_inside_and_just_past():
    inside, past = miss_row(transistors.STRONG_LIMIT_PCT), miss_row(transistors.STRONG_LIMIT_PCT + 0.001)
    assert inside.fingerprinted and not past.fingerprinted
    assert transistors.misses([inside, past]) == [past]
    assert transistors.misses([past, inside]) == [past]
    assert transistors.pending_key(past) == "attempcontours:fingerprint:sky130A/tt_025C_1v80/nfet_01v8_b40/27C"


def test_a_not_identified_vdd_sweep_leaves_the_50_mv_sweep_unfitted():
    high, low = sweeps_of(size())
    floor = devices.Sweep(high.size, high.corner, high.temperature, high.drain, high.gate, np.full(len(GATE), -1e-15))
    rows = transistors.fit_sweeps("sky130A", [floor, low])
    assert not rows[0].fit.ok and not rows[1].fit.ok
    assert "VDD sweep gave no lambda_c" in rows[1].fit.reason
    assert not rows[0].fingerprinted and not transistors.misses(rows)
    assert transistors.unidentified(rows) == [rows[0]]


def test_lambda_on_its_bound_leaves_the_device_not_identified():
    # Made with lambda_c 3, the VDD sweep runs lambda_c to its bound of 2 with a strong-inversion
    # error well inside the figure
    rows = transistors.fit_sweeps("sky130A", sweeps_of(size(), lambda_c=3.0))
    high, low = rows
    print(f"VDD sweep: lambda_c {high.fit.lambda_c:.4f}, strong error {high.fit.strong_error:.3f}%, {high.fit.reason}")
    print(f"50 mV sweep: {low.fit.reason}")
    assert high.fit.strong_error < transistors.STRONG_LIMIT_PCT
    assert not high.fit.ok and "on its upper bound 2" in high.fit.reason and not high.fingerprinted
    assert not low.fit.ok and math.isnan(low.fit.lambda_c) and "VDD sweep gave no lambda_c" in low.fit.reason
    assert transistors.unidentified(rows) == [high] and transistors.misses(rows) == []
    listed = transistors.summary(rows, [])["not_identified"]
    assert listed == [{"key": "attempcontours:fingerprint:sky130A/tt_025C_1v80/nfet_01v8_b40/27C", "vds_v": 1.8,
                       "reason": high.fit.reason}]
    line = transistors.miss_line(high)
    print(line)
    assert line.startswith("MISS fingerprint nfet_01v8_b40 at tt_025C_1v80 27 C: the 1.8 V sweep is not identified")


def test_a_not_identified_50_mv_sweep_leaves_the_device_without_a_fingerprint():
    high, low = sweeps_of(size())
    below = devices.Sweep(low.size, low.corner, low.temperature, low.drain, low.gate, np.full(len(GATE), 1e-12))
    rows = transistors.fit_sweeps("sky130A", [high, below])
    print(f"50 mV sweep: {rows[1].fit.reason}")
    assert rows[0].fingerprinted and not rows[1].fit.ok
    assert transistors.unidentified(rows) == [rows[1]] and transistors.misses(rows) == []
    assert transistors.summary(rows, [])["not_identified"][0]["key"] == transistors.pending_key(rows[0])
    assert "the 0.05 V sweep is not identified" in transistors.miss_line(rows[1])


def test_reports_hold_every_row_and_the_noise_model(tmp_path):
    kit = kits.load_kit("sky130A")
    corner = kit.corner("tt_025C_1v80")
    items = [size(), size("sky130_fd_pr__pfet_01v8_hvt", "phighvt_model.32")]
    sweeps = [sweep for item in items for sweep in sweeps_of(item)]
    rows = transistors.fit_sweeps(kit.name, sweeps)
    noise = transistors.fingerprint.NoiseModel(seeds=2)
    studies = [(sweep, fingerprint.noise_study(fingerprint.Sweep(sweep.gate, sweep.current, sweep.drain,
                                                                  sweep.temperature), rows[0].fit, noise))
               for sweep in sweeps[:1]]
    written = transistors.write_reports(tmp_path, kit, corner, items, rows, studies, "test bench")
    text = written.read_text()
    csv_lines = (tmp_path / "sky130A" / "tt_025C_1v80.csv").read_text().splitlines()
    summary = json.loads((tmp_path / "sky130A" / "tt_025C_1v80.json").read_text())
    print(text)
    assert csv_lines[0].split(",") == transistors.CSV_COLUMNS and len(csv_lines) == 1 + len(rows)
    assert "nfet_01v8_b40" in text and "pfet_01v8_hvt_b32" in text and str(transistors.NOISE) in text
    assert summary["misses"] == [] and summary["not_identified"] == [] and len(summary["rows"]) == len(rows)
    assert "its VDS, VT0 and ID are given here as positive magnitudes" in text


def test_pending_needs_a_row_for_every_fingerprint_miss(tmp_path):
    pending = tmp_path / "pending"
    key = "attempcontours:fingerprint:sky130A/tt_025C_1v80/nfet_01v8_b40/27C"
    pending.write_text(f"{key}  misses the strong-inversion figure by 0.2%\n")
    assert cli.check_pending(pending, [], [(key, 5.2)])
    pending.write_text("attempcontours:study:other  not built\n")
    with pytest.raises(cli.CharacteriseError, match="needs the row"):
        cli.check_pending(pending, [], [(key, 5.2)])


def test_garbled_fingerprint_summary_fails(tmp_path):
    folder = tmp_path / "fingerprints" / "sky130A"
    folder.mkdir(parents=True)
    (folder / "tt_025C_1v80.json").write_text('{"misses": [{"key": "x"}]}')
    with pytest.raises(cli.CharacteriseError, match="cannot be read"):
        cli.read_fingerprint_misses(tmp_path)
    (folder / "tt_025C_1v80.json").write_text("{not json")
    with pytest.raises(cli.CharacteriseError, match="cannot be read"):
        cli.read_fingerprint_misses(tmp_path)


def test_bench_figures_need_signoff_environment(tmp_path):
    kit = kits.load_kit("sky130A")
    with pytest.raises(transistors.TransistorError, match="SIGNOFF_HEADER"):
        transistors.bench_figures(kit, {"SIGNOFF_NETLIST": "x"})
    environment = {"SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
                   "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(transistors.TransistorError, match="is missing"):
        transistors.bench_figures(kit, environment)


class FakeFigures:
    def __init__(self, vt0, n):
        self.values = {"vt0": vt0, "n": n}

    def worst(self, name):
        return self.values[name]


class FakeStudy:
    def __init__(self, vt0, n, noise=transistors.NOISE):
        self.filtered = FakeFigures(vt0, n)
        self.noise = noise


def test_filter_figure_just_inside_and_just_past_in_either_parameter():
    inside = (sweeps_of(size())[0], FakeStudy(transistors.FILTER_LIMIT_PCT, 0.5))
    past_vt0 = (sweeps_of(size("sky130_fd_pr__nfet_01v8", "nshort_model.48"))[0], FakeStudy(2.001, 0.5))
    past_n = (sweeps_of(size("sky130_fd_pr__pfet_01v8_hvt", "phighvt_model.32"))[0], FakeStudy(0.5, 2.001))
    found = transistors.filter_misses("sky130A", "tt_025C_1v80", [inside, past_vt0, past_n])
    assert [key for key, _ in found] == ["attempcontours:fingerprint_filter:sky130A/tt_025C_1v80/nfet_01v8_b48",
                                         "attempcontours:fingerprint_filter:sky130A/tt_025C_1v80/pfet_01v8_hvt_b32"]
    assert transistors.filter_misses("sky130A", "tt_025C_1v80", [past_n, inside])[0][1] == 2.001
    nan = (sweeps_of(size())[0], FakeStudy(math.nan, 0.5))
    assert len(transistors.filter_misses("sky130A", "tt_025C_1v80", [nan])) == 1
    # Only the stated noise model judges the figure
    small = (sweeps_of(size())[0], FakeStudy(5.0, 5.0, transistors.NOISE_MODELS[0]))
    assert transistors.filter_misses("sky130A", "tt_025C_1v80", [small]) == []


def test_noise_studies_are_the_same_on_one_and_two_workers(monkeypatch):
    monkeypatch.setattr(transistors, "NOISE_MODELS", (fingerprint.NoiseModel(seeds=2),
                                                      fingerprint.NoiseModel(seeds=2, outlier_factor=3.0)))
    items = [size(), size("sky130_fd_pr__pfet_01v8_hvt", "phighvt_model.32")]
    sweeps = [sweep for item in items for sweep in sweeps_of(item)]
    rows = transistors.fit_sweeps("sky130A", sweeps)
    alone = transistors.noise_studies(sweeps, rows, jobs=1)
    spread = transistors.noise_studies(sweeps, rows, jobs=2)
    assert len(alone) == 4 and [sweep for sweep, _ in alone] == [sweep for sweep, _ in spread]
    for (_, first), (_, second) in zip(alone, spread):
        assert first.noise == second.noise
        for name in ("vt0", "n"):
            assert first.filtered.worst(name) == second.filtered.worst(name)
            assert first.unfiltered.median(name) == second.unfiltered.median(name)
    print(f"{len(alone)} noise studies agree exactly on one and two workers")
