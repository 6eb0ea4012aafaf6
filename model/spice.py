"""Batch ngspice runs, shared by the benches and the model."""
import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
STARTUP = ROOT / "build" / "spice"

FAILURE = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", re.M)
# ngspice drops a model parameter it does not know with a warning and runs on.
# The kit's BSIM-CMG cards carry a few that the OSDI model lacks, so only the
# project's own models are held to it.
MODEL_ISSUE = re.compile(r"Model issue on line \d+ :\s*\n\s*\.model\s+(\S+)\s+(\S+)[^\n]*\n"
                         r"((?:unrecognized parameter \([^)]*\) - ignored\n)+)", re.I)
KIT_MODEL = "bsimcmg_va"
DIVIDER_FAULT = re.compile(r"tupelo_divider_model: ERROR.*")


class SpiceError(RuntimeError):
    pass


def environment():
    """The process environment with ngspice's start-up file (one thread, the OSDI models)."""
    variables = dict(os.environ)
    variables.setdefault("SPICE_USERINIT_DIR", str(STARTUP))
    if not (pathlib.Path(variables["SPICE_USERINIT_DIR"]) / ".spiceinit").is_file():
        raise SpiceError(f"{variables['SPICE_USERINIT_DIR']}/.spiceinit missing (run make headers)")
    return variables


def check(output, log, end=None, error=SpiceError):
    """Raise error for a log without its end mark, with an error line, an aborted or stalled
    analysis, or a fault that the divider model printed."""
    if end is not None and end not in output:
        raise error(f"ngspice did not reach the end of the run, see {log}")
    if FAILURE.search(output):
        raise error(f"ngspice reported an error or an aborted analysis, see {log}")
    for name, kind, ignored in MODEL_ISSUE.findall(output):
        if kind.lower() != KIT_MODEL:
            first = re.search(r"\(([^)]*)\)", ignored).group(1)
            raise error(f"ngspice ignored the parameter {first} of model {name}, see {log}")
    fault = DIVIDER_FAULT.search(output)
    if fault:
        raise error(f"divider bookkeeping: {fault.group(0)} (see {log})")


def reap(process):
    """Wait for a child process; return its exit status and the CPU seconds it used.

    ngspice's own rusage gives the analysis's elapsed time, which a loaded
    machine stretches, so the CPU time comes from the kernel.
    """
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_measured(folder, name, text, end=None, error=SpiceError):
    """As run(), and also the CPU seconds of that ngspice process."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        variables = environment()
    except SpiceError as problem:
        raise error(str(problem)) from problem
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, env=variables)
        status, cpu = reap(process)
    output = log.read_text(errors="replace")
    if status != 0:
        raise error(f"ngspice exit {status}, see {log}")
    check(output, log, end, error)
    return output, cpu


def run(folder, name, text, end=None, error=SpiceError):
    """Write NAME.sp into folder, run it in batch there and return the text of NAME.log.

    ngspice can stop an analysis and still exit 0, so the log is checked too.
    """
    return run_measured(folder, name, text, end, error)[0]


def statistics(output, error=SpiceError):
    """Time steps and CPU seconds of the transient analyses that rusage printed, added up."""
    points = re.findall(r"Transient timepoints\s*=\s*(\d+)", output)
    cpu = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", output)
    if not points or not cpu:
        raise error("rusage output missing from the log")
    return sum(int(value) for value in points), sum(float(value) for value in cpu)


def children_cpu():
    """CPU seconds of every ngspice run (and other child) this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def process_cpu():
    """children_cpu() and this process's own CPU seconds."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return children_cpu() + usage.ru_utime + usage.ru_stime


def step_ticks(windows, period, capacitance):
    """Dummy sources whose sine, on only inside each (start, stop) window, bounds the time step there.

    The truncation error control of the two capacitors holds the step near a
    fixed fraction of period inside a window, and lets it grow between them.
    """
    bumps = [f"exp(-pow((time-{(low + high) / 2:.6e})/{(high - low) / 2:.4e},8))" for low, high in windows]
    window = "(" + "+".join(bumps) + ")"
    phase = f"6.2831853*time/{period:.4e}"
    return [f"btick_sin tick_sin 0 v = sin({phase})*{window}",
            f"btick_cos tick_cos 0 v = cos({phase})*{window}",
            f"ctick_sin tick_sin 0 {capacitance:.3e}",
            f"ctick_cos tick_cos 0 {capacitance:.3e}"]

