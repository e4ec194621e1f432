"""A bench run whose sweeps cannot be fitted: every device stands as not identified, and the
pending check needs a row for each."""

import json
import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from attempcontours import cli

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT, CORNER, CELL = "ihp-sg13g2", "typ_1p20V_25C", "sg13g2_dfrbp_2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
TEMPERATURES = ("25", "-40", "125")


def fingerprint_run(tmp_path, current):
    """`atc fingerprint` of one ihp-sg13g2 cell with a fake ngspice first on PATH that gives
    `current` amperes at every gate voltage."""
    folder = tmp_path / "fake"
    folder.mkdir()
    fake = folder / "ngspice"
    shutil.copyfile(CASES / "fingerprint" / "fake_ngspice.py", fake)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    bench = tmp_path / "bench.toml"
    bench.write_text(f'name = "unfitted"\n\n[[run]]\nkit = "{KIT}"\ncorner = "{CORNER}"\ncells = ["{CELL}"]\n')
    out = tmp_path / "build"
    (out / "extracted").mkdir(parents=True)
    shutil.copyfile(ROOT / "tests" / "fixtures" / "devices" / f"{CELL}.spice", out / "extracted" / f"{CELL}.spice")
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", FAKE_NGSPICE_CURRENT=current)
    # The time-out only guards against a hang: the run fits nothing and ends in seconds
    done = subprocess.run([sys.executable, "-m", "attempcontours", "fingerprint", str(bench), "--out", str(out)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    print(done.stdout, done.stderr)
    return done, out


def keys():
    return {f"attempcontours:fingerprint:{KIT}/{CORNER}/{device}/{temperature}C"
            for device in DEVICES for temperature in TEMPERATURES}


@pytest.mark.parametrize("current, says", [("1e-11", "points lie above the 1e-10 A floor"),
                                           ("2e-7", "times the 2e-07 A plateau")],
                         ids=["below_floor", "all_equal"])
def test_unfitted_devices_are_listed_and_need_pending_rows(tmp_path, current, says):
    done, out = fingerprint_run(tmp_path, current)
    assert done.returncode == 0

    # Every device at every temperature is a miss by name and reason
    summary = json.loads((out / "fingerprints" / KIT / f"{CORNER}.json").read_text())
    listed = summary["not_identified"]
    assert {item["key"] for item in listed} == keys() and len(listed) == len(keys())
    assert all(item["vds_v"] == 1.2 and says in item["reason"] for item in listed)
    lines = [line for line in done.stdout.splitlines() if line.startswith("MISS fingerprint")]
    assert len(lines) == len(keys()) and all("not identified" in line and says in line for line in lines)

    # The pending check refuses the set until each key has its row
    found = cli.read_fingerprint_misses(out)
    pending = tmp_path / "pending"
    missing = sorted(keys())[0]
    pending.write_text("".join(f"{key}  not identified\n" for key in sorted(keys()) if key != missing))
    with pytest.raises(cli.CharacteriseError, match="has no fingerprint") as caught:
        cli.check_pending(pending, [], found)
    print(caught.value)
    assert missing in str(caught.value) and says in str(caught.value)
    pending.write_text("".join(f"{key}  not identified\n" for key in sorted(keys())))
    assert cli.check_pending(pending, [], found)


def test_a_summary_without_its_not_identified_list_is_refused(tmp_path):
    folder = tmp_path / "fingerprints" / KIT
    folder.mkdir(parents=True)
    (folder / f"{CORNER}.json").write_text('{"misses": [], "filter_misses": []}')
    with pytest.raises(cli.CharacteriseError, match="cannot be read"):
        cli.read_fingerprint_misses(tmp_path)
