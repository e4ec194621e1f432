"""Bench settings and their ranges."""

import pytest

from attempcontours import bench as benches
from attempcontours import cli
from attempcontours.characterise import Settings

RUN = '[[run]]\nkit = "sky130A"\ncorner = "tt_025C_1v80"\ncells = ["sky130_fd_sc_hd__dfrtp_4"]\n'


def write_bench(tmp_path, settings=None, options=None):
    lines = [RUN]
    for table, values in (("settings", settings), ("options", options)):
        if values:
            lines.append(f"[{table}]")
            lines += [f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"'
                      for key, value in values.items()]
    path = tmp_path / "bench.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# Table, key, least and greatest of each range of its own
RANGES = [
    ("settings", "liberty_pushout_pct", 1.0, 40.0),
    ("settings", "pushout_pct", 1.0, 40.0),
    ("settings", "resolution", 0.01e-12, 1e-12),
    ("settings", "max_doublings", 0, 8),
    ("settings", "reference_tolerance", 1e-4, 0.01),
    ("settings", "bound_pct", 0.0, 25.0),
    ("settings", "bound_abs", 0.1e-12, 20e-12),
    ("settings", "max_refinements", 0, 10),
    ("settings", "seconds_per_evaluation", 0.5, 600.0),
    ("settings", "seconds_per_load", 0.0, 600.0),
    ("options", "reltol", 1e-6, 1e-2),
    ("options", "step", 0.1e-12, 5e-12),
    ("options", "trtol", 0.01, 7.0),
]

# Other settings that let a value at the end of its own range pass the rules between settings
ROOM = {
    ("liberty_pushout_pct", 40.0): {"pushout_pct": 40.0},
    ("pushout_pct", 1.0): {"liberty_pushout_pct": 1.0},
    ("resolution", 1e-12): {"bound_abs": 4e-12},
    ("reference_tolerance", 0.01): {"liberty_pushout_pct": 5.0},
    ("bound_abs", 0.1e-12): {"resolution": 0.02e-12},
}


def past(value, end, kind):
    """A value just past one end of a range."""
    if kind is int:
        return value + (1 if end == "greatest" else -1)
    step = 0.01 * abs(value) if value else 0.01
    return value + step if end == "greatest" else value - step


def test_every_setting_and_option_has_a_range():
    listed = {key for _, key, _, _ in RANGES} | {"method"}
    assert listed == benches.SETTING_NAMES | benches.OPTION_NAMES
    assert set(benches.LIMITS) == listed - {"method"}


@pytest.mark.parametrize("table, key, least, greatest", RANGES, ids=[row[1] for row in RANGES])
def test_each_end_of_a_range(table, key, least, greatest, tmp_path):
    kind = type(least)
    for end, value in (("least", least), ("greatest", greatest)):
        # Just inside the end is read, apart from an end that a rule between settings takes over
        room = ROOM.get((key, value), {})
        if key == "pushout_pct" and end == "least" or key == "liberty_pushout_pct" and end == "greatest":
            print(f"{key} = {value!r} sits at its own {end}, which the other push-out setting governs")
        else:
            print(f"{key} = {value!r} at its {end}")
            settings = {**room, key: value} if table == "settings" else room
            options = {key: value} if table == "options" else None
            loaded = benches.load_bench(write_bench(tmp_path, settings, options))
            found = getattr(loaded.settings if table == "settings" else loaded.settings.options, key)
            assert found == value and type(found) is kind

        # Just outside it is refused with the file, the key and the range
        outside = past(value, end, kind)
        print(f"{key} = {outside!r} just past its {end}")
        settings = {**room, key: outside} if table == "settings" else room
        options = {key: outside} if table == "options" else None
        path = write_bench(tmp_path, settings, options)
        with pytest.raises(benches.BenchError) as refused:
            benches.load_bench(path)
        message = str(refused.value)
        assert str(path) in message and f"[{table}]" in message and key in message, message
        assert f"range of {least:g} to {greatest:g}" in message, message


@pytest.mark.parametrize("settings, inside, outside, words", [
    # The Liberty push-out lies below the contours' push-out, both ways round
    ({"pushout_pct": 10.0}, {"liberty_pushout_pct": 9.9}, {"liberty_pushout_pct": 10.0},
     "liberty_pushout_pct = 10 must lie below pushout_pct = 10"),
    ({"liberty_pushout_pct": 2.0}, {"pushout_pct": 2.1}, {"pushout_pct": 2.0},
     "liberty_pushout_pct = 2 must lie below pushout_pct = 2"),
    # The reference tolerance is at most a quarter of the Liberty push-out
    ({"liberty_pushout_pct": 2.0}, {"reference_tolerance": 0.0049}, {"reference_tolerance": 0.0051},
     "reference_tolerance = 0.0051 must be at most a quarter of liberty_pushout_pct = 2"),
    ({"reference_tolerance": 0.005}, {"liberty_pushout_pct": 2.1}, {"liberty_pushout_pct": 1.9},
     "reference_tolerance = 0.005 must be at most a quarter of liberty_pushout_pct = 1.9"),
    # The search lattice is at most a quarter of the own check's absolute bound
    ({"bound_abs": 2e-12}, {"resolution": 0.49e-12}, {"resolution": 0.51e-12},
     "resolution = 5.1e-13 must be at most a quarter of bound_abs = 2e-12"),
    ({"resolution": 0.25e-12}, {"bound_abs": 1.01e-12}, {"bound_abs": 0.99e-12},
     "resolution = 2.5e-13 must be at most a quarter of bound_abs = 9.9e-13"),
], ids=["liberty_below_pushout", "pushout_above_liberty", "tolerance_below_pushout", "pushout_above_tolerance",
        "resolution_below_bound", "bound_above_resolution"])
def test_rules_between_settings(settings, inside, outside, words, tmp_path):
    print(f"with {settings}: {inside} is read, {outside} is refused")
    benches.load_bench(write_bench(tmp_path, {**settings, **inside}))
    path = write_bench(tmp_path, {**settings, **outside})
    with pytest.raises(benches.BenchError) as refused:
        benches.load_bench(path)
    message = str(refused.value)
    assert str(path) in message and words in message, message


def test_defaults_and_the_ci_sample_fit_every_rule():
    print("checking the default settings and benches/ci_sample.toml")
    benches.check_settings(Settings(), "defaults")
    for key, (kind, least, greatest) in benches.LIMITS.items():
        holder = Settings() if hasattr(Settings(), key) else Settings().options
        assert least <= getattr(holder, key) <= greatest, key
    assert benches.load_bench("benches/ci_sample.toml").settings == Settings()


@pytest.mark.parametrize("value", [200, 1e-6])
def test_push_out_out_of_range_stops_the_run_when_the_bench_is_read(value, tmp_path, capsys):
    print(f"characterising with pushout_pct = {value}")
    path = write_bench(tmp_path, {"pushout_pct": value})
    status = cli.main(["characterise", str(path), "--out", str(tmp_path), "--jobs", "1"])
    captured = capsys.readouterr()
    errors = [line for line in captured.err.splitlines() if line.startswith("atc: error:")]
    assert status == 1 and len(errors) == 1 and "Traceback" not in captured.err, captured.err
    assert str(path) in errors[0] and "pushout_pct" in errors[0] and "range of 1 to 40" in errors[0], errors[0]
    assert not (tmp_path / "runs").exists()


def test_method_must_be_known(tmp_path):
    print("reading method = gear and method = euler")
    assert benches.load_bench(write_bench(tmp_path, options={"method": "gear"})).settings.options.method == "gear"
    path = write_bench(tmp_path, options={"method": "euler"})
    with pytest.raises(benches.BenchError, match="method = 'euler' is not one of gear"):
        benches.load_bench(path)
