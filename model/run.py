#!/usr/bin/env python3
"""Closed-loop benches of tupelo-tile: loop, loop-full, model and sequence."""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corners  # noqa: E402
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS = ["bias", "pfd", "cp", "lf", "ring", "divider", "clkbuf"]
FREF = 250e6
NINT = 19
NFRAC = 16384
RATIO = NINT + NFRAC / 65536
TOS_CODE = 1
SUPPLY_RAMP = 1e-9
STEPS_PER_CYCLE = 50
CLOCK_LOAD = 20e-15


class BenchError(RuntimeError):
    pass


class Division:
    """The divide value and offset code that a loop run writes into the registers."""

    def __init__(self, nint=NINT, nfrac=NFRAC, os_code=TOS_CODE):
        # the modulator reaches NINT - 3 to NINT + 4, and the divider counts 7 to 24
        if not 10 <= nint <= 20:
            raise BenchError(f"NINT = {nint} is outside 10 to 20")
        if not 0 <= nfrac < 65536:
            raise BenchError(f"NFRAC = {nfrac} is outside 0 to 65535")
        if not 0 <= os_code <= 3:
            raise BenchError(f"offset code {os_code} is outside 0 to 3")
        self.nint = nint
        self.nfrac = nfrac
        self.os_code = os_code

    @property
    def ratio(self):
        return self.nint + self.nfrac / 65536


class Setup:
    """Where a bench finds its corner header and cell netlists, and where it works."""

    def __init__(self, corner, workdir, header, netlists, vdd, division=None):
        self.corner = corner
        self.workdir = pathlib.Path(workdir)
        self.header = pathlib.Path(header)
        self.netlists = [pathlib.Path(path) for path in netlists]
        self.vdd = vdd
        self.division = division or Division()

    @property
    def ratio(self):
        return self.division.ratio


def division(args):
    """The Division of the command line; the other benches' own parsers have none."""
    return Division(getattr(args, "nint", NINT), getattr(args, "nfrac", NFRAC),
                    getattr(args, "os_code", TOS_CODE))


def setup(args, cells=True):
    if os.environ.get("SIGNOFF_HEADER"):
        return Setup(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"],
                     os.environ["SIGNOFF_HEADER"], [os.environ["SIGNOFF_NETLIST"]],
                     float(os.environ["SIGNOFF_VDD"]), division(args))
    workdir = pathlib.Path(args.workdir or BUILD / "runs" / f"{args.bench}_{args.corner}")
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(corners.header(args.corner, os.environ.get("PDK_ROOT", "/opt/pdk"), args.cwire))
    netlists = [BUILD / "netlist" / f"{cell}.spice" for cell in CELLS] if cells else []
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise BenchError("netlists missing (run make netlist): " + ", ".join(missing))
    return Setup(args.corner, workdir, header, netlists, corners.corners()[args.corner]["vdd"],
                 division(args))


LOGIC_OUTPUTS = ("p4 p3 p2 p1 p0 b3 b2 b1 b0 enable pump_en preset gear ofs os1 os0 psel_lo psel_hi "
                 "locked search_fail loss_of_lock").split()


def logic_block(vvp_link, vdd, plusargs):
    """The RTL through d_cosim, with its bridges; every bridge has picosecond delays."""
    arguments = " ".join(f'"{argument}"' for argument in [vvp_link] + plusargs)
    events = " ".join(f"{name}_d" for name in LOGIC_OUTPUTS)
    return f"""
* logic through Icarus
.model tupelo_adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model tupelo_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15
+ t_rise=20p t_fall=20p
.model tupelo_logic d_cosim simulation="ivlng" delay=5p sim_args=[{arguments}]
aadc_in [ref_in div_out rst_a] [ref_d div_d rst_d] tupelo_adc
alogic [ref_d div_d rst_d] [{events}] tupelo_logic
adac_out [{events}]
+ [{" ".join(LOGIC_OUTPUTS)}] tupelo_dac
"""


def plusargs_for(band, division=None):
    division = division or Division()
    values = {"nint": division.nint, "nfrac": division.nfrac, "fractional": 1, "dither": 1,
              "offset": 1, "os": division.os_code, "band": band, "override": 1, "gear": 0,
              "enable": 1}
    return [f"+{key}={value}" for key, value in values.items()]


def link(workdir, target, name):
    """Link a compiled file into the run folder under a lower-case name for d_cosim."""
    if not target.is_file():
        raise BenchError(f"{target} missing (run make rtl)")
    path = workdir / name
    if path.is_symlink() or path.exists():
        path.unlink()
    path.symlink_to(target)
    return name


def bench_loop(args):
    import loop_bench
    loop_bench.bench(setup(args), args.plot)


def bench_loop_full(args):
    import loop_bench
    loop_bench.bench_full(setup(args), args.plot)


def bench_model(args):
    import linear_bench
    linear_bench.bench(args)


def bench_sequence(args):
    import sequence
    sequence.bench(args)


BENCHES = {"loop": bench_loop, "loop-full": bench_loop_full, "model": bench_model,
           "sequence": bench_sequence}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--workdir")
    parser.add_argument("--plot")
    parser.add_argument("--nint", type=int, help="loop benches: integer part of N (default %(default)s)",
                        default=NINT)
    parser.add_argument("--nfrac", type=int, default=NFRAC,
                        help="loop benches: fractional part of N in 1/65536 (default %(default)s)")
    parser.add_argument("--os-code", type=int, default=TOS_CODE,
                        help="loop benches: pump offset width code, 0 to 3 (default %(default)s)")
    parser.add_argument("--noise-plot", help="model bench: output phase noise by source, integer and fractional")
    args = parser.parse_args()
    division_given = (args.nint, args.nfrac, args.os_code) != (NINT, NFRAC, TOS_CODE)
    if args.bench not in ("loop", "loop-full") and division_given:
        parser.error(f"--nint, --nfrac and --os-code serve the loop benches, and {args.bench} runs at "
                     f"N = {RATIO} with offset code {TOS_CODE}")
    try:
        BENCHES[args.bench](args)
    except (BenchError, measure.MeasureError, RuntimeError) as error:
        sys.exit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()
