"""Yosys flip-flop mapping check."""

from __future__ import annotations

import json
import shutil
import subprocess
from pathlib import Path

REGISTERS_TOP = "registers"

REGISTERS_VERILOG = """\
module registers (
    input  wire clock,
    input  wire reset_n,
    input  wire data,
    output wire out
);
    reg [3:0] stages;

    always @(posedge clock or negedge reset_n)
        if (!reset_n)
            stages <= 4'b0000;
        else
            stages <= {stages[2:0], data};

    assign out = stages[3];
endmodule
"""

SEQUENTIAL_WORDS = ("DFF", "DLATCH", "dff", "dlatch")
TIMEOUT_SECONDS = 120.0


class MappingError(Exception):
    pass


def read_stat(path: Path) -> dict[str, int]:
    """Return the design's cell counts by type from a `stat -json` file."""
    try:
        data = json.loads(Path(path).read_text())
        counts = data["design"]["num_cells_by_type"]
        result = {str(name): int(count) for name, count in counts.items()}
    except FileNotFoundError:
        raise MappingError(f"{path}: Yosys wrote no stat output") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise MappingError(f"{path}: cannot parse the stat output ({error})") from None
    if any(count < 0 for count in result.values()):
        raise MappingError(f"{path}: negative cell count in the stat output")
    return result


def is_sequential(cell_type: str) -> bool:
    return cell_type.startswith("$") and any(word in cell_type for word in SEQUENTIAL_WORDS)


def judge(flops: dict[str, int], mapped: dict[str, int], liberty_path) -> dict[str, int]:
    """Compare the cells before and after dfflibmap and return the mapped counts."""
    expected = sum(count for name, count in flops.items() if is_sequential(name))
    if expected == 0:
        raise MappingError(f"{liberty_path}: the design has no flip-flops to map ({flops})")

    unmapped = {name: count for name, count in mapped.items() if name.startswith("$")}
    if unmapped:
        listed = ", ".join(f"{count} x {name}" for name, count in sorted(unmapped.items()))
        raise MappingError(f"{liberty_path}: cells left unmapped: {listed}")

    found = sum(mapped.values())
    if found != expected:
        raise MappingError(f"{liberty_path}: {expected} flip-flops before mapping, "
                           f"{found} library cells after ({mapped})")
    return dict(sorted(mapped.items()))


def check_mapping(liberty_path, workdir, design=None, top: str = REGISTERS_TOP,
                  timeout: float = TIMEOUT_SECONDS) -> dict[str, int]:
    """Map a register design onto the library's flip-flops and return cell counts."""
    liberty_path = Path(liberty_path).resolve()
    workdir = Path(workdir)
    if not liberty_path.is_file():
        raise MappingError(f"{liberty_path}: Liberty file not found")
    if '"' in str(liberty_path) or "\n" in str(liberty_path):
        raise MappingError(f"{liberty_path}: path cannot be quoted in a Yosys script")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys not found on PATH")

    # write the design and script
    workdir.mkdir(parents=True, exist_ok=True)
    if design is None:
        design_path = workdir / "registers.v"
        design_path.write_text(REGISTERS_VERILOG)
    else:
        design_path = Path(design).resolve()
        if not design_path.is_file():
            raise MappingError(f"{design_path}: design file not found")
    for name in ("flops.json", "mapped.json"):
        (workdir / name).unlink(missing_ok=True)
    library = f'"{liberty_path}"'
    script = [
        f'read_verilog "{design_path}"',
        f"synth -top {top}",
        "tee -q -o flops.json stat -json",
        f"dfflibmap -liberty {library}",
        "opt_clean",
        f"tee -q -o mapped.json stat -json -liberty {library}",
    ]
    (workdir / "mapping.ys").write_text("\n".join(script) + "\n")

    # run yosys
    log = workdir / "mapping.log"
    try:
        result = subprocess.run([yosys, "-q", "-l", "mapping.log", "-s", "mapping.ys"], cwd=workdir,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{liberty_path}: yosys did not finish in {timeout:g} s (log {log})") from None
    if result.returncode != 0:
        output = (result.stderr + result.stdout).strip().splitlines()
        detail = "\n".join(output[-8:])
        raise MappingError(f"{liberty_path}: yosys exited with {result.returncode} (log {log})\n{detail}")

    flops = read_stat(workdir / "flops.json")
    mapped = read_stat(workdir / "mapped.json")
    return judge(flops, mapped, liberty_path)
