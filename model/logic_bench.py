#!/usr/bin/env python3
"""Logic bench: the reset test of tupelo_logic in Icarus."""
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/mash111.sv", "rtl/tupelo_regs.sv", "rtl/tupelo_logic.sv", "tests/cases/reset_tb.sv"]
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"


class LogicBenchError(RuntimeError):
    pass


def unknown_count(text):
    """The count that the reset test prints; exactly one such line must be there."""
    counts = re.findall(r"^reset_unknowns = (\d+)\s*$", text, re.M)
    if len(counts) != 1:
        raise LogicBenchError(f"expected one reset_unknowns line, found {len(counts)}")
    return int(counts[0])


def run(workdir):
    vvp_file = pathlib.Path(workdir) / "reset_tb.vvp"
    compiled = subprocess.run([IVERILOG, "-g2012", "-o", str(vvp_file), "-s", "reset_tb"]
                              + [str(ROOT / source) for source in SOURCES],
                              capture_output=True, text=True, check=False)
    if compiled.returncode != 0:
        raise LogicBenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    result = subprocess.run([VVP, "-n", str(vvp_file)], capture_output=True, text=True,
                            check=False, timeout=300)
    if result.returncode != 0:
        raise LogicBenchError("vvp failed:\n" + result.stdout + result.stderr)
    return unknown_count(result.stdout)


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")
    try:
        print(f"reset_unknowns = {run(workdir)}")
    except (LogicBenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic bench: {error}")


if __name__ == "__main__":
    main()
