#!/usr/bin/env python3
"""Logic bench: reset test, RTL cases and the closed-loop cases around the model."""
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["rtl/mash111.sv", "rtl/tupelo_regs.sv", "rtl/tupelo_logic.sv"]
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"
MODULUS = 1 << 16
SEED = 0x5A5A5A

# modulator sequences checked cycle by cycle: N = 19.25 and an odd fraction
MASH_CASES = [("mash_sequence_19_25", 19, 16384), ("mash_sequence_odd_fraction", 13, 40961)]
MASH_SAMPLES = 4096

CASE_LINE = re.compile(r"^# case (\S+): (passed|failed)(?: \((.*)\))?\s*$")


class LogicBenchError(RuntimeError):
    pass


# parsing

def unknown_count(text):
    """The count that the reset test prints; exactly one such line must be there."""
    counts = re.findall(r"^reset_unknowns = (\d+)\s*$", text, re.M)
    if len(counts) != 1:
        raise LogicBenchError(f"expected one reset_unknowns line, found {len(counts)}")
    return int(counts[0])


def single_figure(text, name):
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if len(values) != 1:
        raise LogicBenchError(f"expected one {name} line, found {len(values)}")
    return int(values[0])


def case_results(text):
    """(name, passed, detail) for each case line of the testbench, checked
    against the case and failure counts that it prints at the end."""
    results = []
    for line in text.splitlines():
        if not line.startswith("# case"):
            continue
        match = CASE_LINE.match(line)
        if match is None:
            raise LogicBenchError(f"garbled case line: {line!r}")
        name, verdict, detail = match.groups()
        if verdict == "failed" and not detail:
            raise LogicBenchError(f"failed case without a reason: {line!r}")
        results.append((name, verdict == "passed", detail or ""))
    names = [name for name, _, _ in results]
    if not results:
        raise LogicBenchError("the testbench reported no cases")
    if len(set(names)) != len(names):
        raise LogicBenchError("a case is reported twice")
    if single_figure(text, "cases") != len(results):
        raise LogicBenchError("case count does not match the case lines")
    if single_figure(text, "failures") != sum(not passed for _, passed, _ in results):
        raise LogicBenchError("failure count does not match the case lines")
    return results


def modulator_rows(text, samples):
    """(y, p) pairs printed by the modulator testbench, one per clock."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and all(re.fullmatch(r"-?\d+", field) for field in fields):
            rows.append((int(fields[0]), int(fields[1])))
    if len(rows) != samples:
        raise LogicBenchError(f"expected {samples} modulator samples, got {len(rows)}")
    return rows


def checked_model_cases(results):
    if not isinstance(results, (list, tuple)) or not results:
        raise LogicBenchError("the model cases returned no list of cases")
    for entry in results:
        if (not isinstance(entry, (list, tuple)) or len(entry) != 3 or not isinstance(entry[0], str)
                or not isinstance(entry[1], bool) or not isinstance(entry[2], str)):
            raise LogicBenchError(f"malformed model case {entry!r}")
    return [tuple(entry) for entry in results]


# MASH 1-1-1 reference

def mash_model(nint, frac, samples, dither=True, seed=SEED):
    """Divide values of a MASH 1-1-1 whose first stage adds the low bit of a
    23-bit Fibonacci LFSR (taps 23 and 18). Each accumulator adds the value
    the one before held in the previous cycle, so the carries combine as
    y[n] = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2]."""
    if not 0 <= frac < MODULUS:
        raise ValueError("fraction out of range")
    acc1 = acc2 = acc3 = 0
    lfsr = seed
    c1 = [0, 0]
    c2 = [0, 0]
    c3 = [0, 0]
    values = []
    for _ in range(samples):
        sum1 = acc1 + frac + ((lfsr & 1) if dither else 0)
        sum2 = acc2 + acc1
        sum3 = acc3 + acc2
        c1.append(sum1 >> 16)
        c2.append(sum2 >> 16)
        c3.append(sum3 >> 16)
        y = c1[-3] + c2[-2] - c2[-3] + c3[-1] - 2 * c3[-2] + c3[-3]
        values.append(nint + y)
        acc1, acc2, acc3 = sum1 % MODULUS, sum2 % MODULUS, sum3 % MODULUS
        lfsr = ((lfsr << 1) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)) & ((1 << 23) - 1)
    return values


def first_mismatch(expected, actual):
    """Index of the first differing sample, or None when the sequences agree."""
    if len(expected) != len(actual):
        raise LogicBenchError(f"sequences of {len(expected)} and {len(actual)} samples")
    for index, (want, got) in enumerate(zip(expected, actual)):
        if want != got:
            return index
    return None


# simulation

def simulate(workdir, top, sources, plusargs=()):
    vvp_file = pathlib.Path(workdir) / f"{top}.vvp"
    compiled = subprocess.run([IVERILOG, "-g2012", "-o", str(vvp_file), "-s", top]
                              + [str(ROOT / source) for source in sources],
                              capture_output=True, text=True, check=False)
    if compiled.returncode != 0:
        raise LogicBenchError(f"iverilog failed for {top}:\n" + compiled.stdout + compiled.stderr)
    result = subprocess.run([VVP, "-n", str(vvp_file), *plusargs], capture_output=True, text=True,
                            check=False)
    if result.returncode != 0:
        raise LogicBenchError(f"vvp failed for {top}:\n" + result.stdout + result.stderr)
    return result.stdout


def reset_unknowns(workdir):
    return unknown_count(simulate(workdir, "reset_tb", RTL + ["tests/cases/reset_tb.sv"]))


def testbench_cases(workdir):
    return case_results(simulate(workdir, "logic_tb", RTL + ["tests/cases/logic_tb.sv"]))


def mash_cases(workdir):
    results = []
    for name, nint, frac in MASH_CASES:
        text = simulate(workdir, "mash_tb", ["rtl/mash111.sv", "tests/cases/mash_tb.sv"],
                        [f"+nint={nint}", f"+frac={frac}", "+dither=1", "+run=1",
                         f"+samples={MASH_SAMPLES}"])
        divide = [p for _, p in modulator_rows(text, MASH_SAMPLES)]
        index = first_mismatch(mash_model(nint, frac, MASH_SAMPLES), divide)
        n = nint + frac / MODULUS
        if index is None:
            results.append((name, True, f"N = {n:.6f}, {MASH_SAMPLES} divide values match"))
        else:
            results.append((name, False, f"N = {n:.6f}, divide value {index} differs from the reference"))
    return results


def model_cases(workdir):
    sys.path.insert(0, str(ROOT / "model"))
    import logic_cases
    model_dir = pathlib.Path(workdir) / "model_cases"
    model_dir.mkdir(exist_ok=True)
    try:
        results = logic_cases.run(str(model_dir))
    except Exception as error:
        raise LogicBenchError(f"model cases did not run: {type(error).__name__}: {error}") from error
    return checked_model_cases(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl-only", action="store_true",
                        help="run the reset test and the RTL cases alone, and say that the model cases were not run")
    args = parser.parse_args(argv)
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")

    # RTL first, printed as it comes, so that a model failure still shows them
    cases = []
    try:
        unknowns = reset_unknowns(workdir)
        print(f"reset_unknowns = {unknowns}", flush=True)
        rtl = testbench_cases(workdir) + mash_cases(workdir)
        report(rtl)
        cases += rtl
        if args.rtl_only:
            print("# model cases not run (--rtl-only)")
        else:
            model = model_cases(workdir)
            report(model)
            cases += model
    except (LogicBenchError, OSError, ImportError) as error:
        sys.exit(f"logic bench: {error}")

    print(f"cases = {len(cases)}")
    print(f"failures = {sum(not passed for _, passed, _ in cases)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


def report(cases):
    for name, passed, detail in cases:
        print(f"# case {name}: {'passed' if passed else 'failed'}" + (f" ({detail})" if detail else ""),
              flush=True)


if __name__ == "__main__":
    main()
