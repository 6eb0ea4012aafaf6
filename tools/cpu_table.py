#!/usr/bin/env python3
"""CPU seconds of every bench run of a sign-off run, by bench and corner, with the totals."""
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "tupelo"
CPU_LINE = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)


class TableError(ValueError):
    pass


def bench_runs(folder):
    """(group, bench, corner, cpu seconds or None) for every command.log below folder.

    group is "spec" for the specification's runs and the first folder name
    otherwise (a planted fault's reruns, say). A log without a cpu_s line
    gives None.
    """
    folder = pathlib.Path(folder)
    logs = sorted(folder.rglob("command.log"))
    if not logs:
        raise TableError(f"{folder}: no bench logs")
    runs = []
    for log in logs:
        parts = log.relative_to(folder).parts
        if len(parts) < 4:
            raise TableError(f"{log}: not of the form GROUP/.../BENCH/CORNER/command.log")
        found = CPU_LINE.findall(log.read_text(errors="replace"))
        runs.append((parts[0] if parts[0] == "spec" else "/".join(parts[:-3]), parts[-3], parts[-2],
                     float(found[-1]) if found else None))
    return runs


def table(runs):
    """Lines of the table and the totals {group: seconds}; runs without a figure count as missing."""
    lines = [f"{'group':<24} {'bench':<10} {'corner':<22} {'CPU s':>8}"]
    totals = {}
    missing = []
    for group, bench, corner, seconds in runs:
        shown = "missing" if seconds is None else f"{seconds:.0f}"
        lines.append(f"{group:<24} {bench:<10} {corner:<22} {shown:>8}")
        if seconds is None:
            missing.append(f"{group} {bench} {corner}")
        else:
            totals[group] = totals.get(group, 0.0) + seconds
    for group, seconds in totals.items():
        lines.append(f"total {group}: {seconds:.0f} CPU-seconds ({seconds / 60:.1f} CPU-minutes)")
    every = sum(totals.values())
    lines.append(f"total of every bench run: {every:.0f} CPU-seconds ({every / 60:.1f} CPU-minutes)")
    return lines, totals, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(RUN))
    args = parser.parse_args(argv)
    try:
        lines, _, missing = table(bench_runs(args.folder))
    except TableError as error:
        sys.exit(f"cpu table: {error}")
    print("\n".join(lines))
    if missing:
        print("runs that printed no cpu_s: " + ", ".join(missing))
    # a specification run without its CPU line did not finish; a fault's rerun may stop early
    return 1 if any(name.startswith("spec ") for name in missing) else 0


if __name__ == "__main__":
    sys.exit(main())
