"""OpenSTA and the written when conditions."""

import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
LIBRARY = REPOSITORY / "liberty" / "cells" / "sky130A__tt_025C_1v80.lib"
NETLIST = REPOSITORY / "tests" / "cases" / "conditions" / "scan_pair.v"

SCRIPT = """read_liberty {library}
read_verilog {netlist}
link_design scan_pair
create_clock -name clock -period 10 [get_ports clock]
set_input_delay 0 -clock clock [get_ports {{d scd}}]
set_case_analysis {level} [get_ports sce]
puts "@@ D"
report_checks -path_delay max -to capture/D -format full
puts "@@ SCD"
report_checks -path_delay max -to capture/SCD -format full
puts "@@ end"
"""


def sections(level, tmp_path):
    """Report text of the setup checks at the capturing flop's D and SCD, with SCE held at `level`."""
    program = shutil.which("sta")
    assert program, "sta (OpenSTA) is not on PATH"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing"
    script = tmp_path / "conditions.tcl"
    script.write_text(SCRIPT.format(library=LIBRARY, netlist=NETLIST, level=level))
    done = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr, done.stdout
    text = done.stdout
    assert "@@ D" in text and "@@ SCD" in text and "@@ end" in text, text
    return {"D": text.split("@@ D")[1].split("@@ SCD")[0], "SCD": text.split("@@ SCD")[1].split("@@ end")[0]}


def checked(section):
    """Whether a report holds a setup check of a register path, not just the lack of one."""
    if "No paths found." in section:
        return False
    assert "library setup time" in section and "launch/CLK" in section, section
    return True


@pytest.mark.parametrize("level, timed, untimed", [(1, "SCD", "D"), (0, "D", "SCD")])
def test_case_analysis_on_the_select_keeps_only_the_selected_setup_check(level, timed, untimed, tmp_path):
    found = sections(level, tmp_path)
    print(f"SCE at {level}: setup check at {timed} {checked(found[timed])}, at {untimed} {checked(found[untimed])}")
    assert checked(found[timed])
    assert not checked(found[untimed])
