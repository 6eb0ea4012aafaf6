"""MASH 1-1-1 modulator and tupelo_logic, simulated in Icarus Verilog."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
LOGIC_SOURCES = [RTL / "mash111.sv", RTL / "tupelo_regs.sv", RTL / "tupelo_logic.sv"]
MODULUS = 1 << 16


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH, the RTL tests cannot run")
    return path


def compile_bench(out_dir, top, sources):
    vvp_file = out_dir / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(vvp_file), "-s", top]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")
    return vvp_file


def run_bench(vvp_file, **plusargs):
    command = [tool("vvp"), "-n", str(vvp_file)]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        pytest.fail(f"vvp failed for {vvp_file.name}:\n{result.stdout}{result.stderr}")
    return result.stdout


def numeric_rows(text, columns):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == columns and all(f.lstrip("-").isdigit() for f in fields):
            rows.append([int(f) for f in fields])
    if not rows:
        raise ValueError("no sample rows in simulator output")
    return np.array(rows, dtype=np.int64)


@pytest.fixture(scope="session")
def build_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("rtl")


@pytest.fixture(scope="session")
def mash_bench(build_dir):
    return compile_bench(build_dir, "mash_tb", [CASES / "mash_tb.sv", RTL / "mash111.sv"])


@pytest.fixture(scope="session")
def cosim_bench(build_dir):
    sources = [CASES / "cosim_tb.sv", *LOGIC_SOURCES, RTL / "tupelo_cosim.sv"]
    return compile_bench(build_dir, "cosim_tb", sources)


@pytest.fixture(scope="session")
def reset_bench(build_dir):
    return compile_bench(build_dir, "reset_tb", [CASES / "reset_tb.sv", *LOGIC_SOURCES])


def mash_sequence(bench, frac, samples, dither=1, run=1, nint=19):
    rows = numeric_rows(run_bench(bench, nint=nint, frac=frac, dither=dither, run=run,
                                  samples=samples), 2)
    if len(rows) != samples:
        raise ValueError(f"expected {samples} samples, got {len(rows)}")
    return rows[:, 0], rows[:, 1]


# spectrum slope

def periodogram(sequence, segment=4096):
    x = np.asarray(sequence, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ValueError("sequence must be a finite 1-D array")
    count = len(x) // segment
    if count < 2:
        raise ValueError(f"need at least two segments of {segment} samples")
    window = np.hanning(segment)
    power = np.zeros(segment // 2 + 1)
    for k in range(count):
        chunk = x[k * segment:(k + 1) * segment]
        power += np.abs(np.fft.rfft(window * (chunk - chunk.mean()))) ** 2
    return np.arange(len(power)) / segment, power / count


def shaping_slope(sequence, low_band=(0.01, 0.02), high_band=(0.04, 0.08), segment=4096):
    """Slope of the averaged periodogram in dB per decade between two bands
    (frequencies in cycles per sample)."""
    freq, power = periodogram(sequence, segment)
    levels = []
    for lo, hi in (low_band, high_band):
        mask = (freq >= lo) & (freq < hi)
        if mask.sum() < 4:
            raise ValueError(f"band {lo} to {hi} holds too few bins")
        mean_power = power[mask].mean()
        if not mean_power > 0:
            raise ValueError(f"no power in band {lo} to {hi}")
        levels.append((10 * np.log10(mean_power), np.exp(np.log(freq[mask]).mean())))
    (low_db, low_f), (high_db, high_f) = levels
    return (high_db - low_db) / np.log10(high_f / low_f)


def shaped_noise(order, length=1 << 16, seed=7):
    white = np.random.default_rng(seed).standard_normal(length + order)
    return np.diff(white, n=order)


def test_slope_fit_known_answers():
    assert shaping_slope(shaped_noise(3)) == pytest.approx(60, abs=2)
    assert shaping_slope(shaped_noise(1)) == pytest.approx(20, abs=2)
    assert shaping_slope(shaped_noise(2)) == pytest.approx(40, abs=2)


def test_slope_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        shaping_slope(np.full(1 << 14, np.nan))
    with pytest.raises(ValueError):
        shaping_slope(shaped_noise(3, length=4096))
    with pytest.raises(ValueError):
        shaping_slope(np.zeros(1 << 14))
    with pytest.raises(ValueError):
        numeric_rows("garbled output\n", 2)


# modulator

def test_mean_of_quarter(mash_bench):
    y, p = mash_sequence(mash_bench, 16384, 1 << 12)
    assert abs(y.mean() - 0.25) <= 4 / (1 << 12)
    assert np.array_equal(p, 19 + y)


@pytest.mark.parametrize("nint,frac", [(19, 16384), (19, 1), (19, 257), (19, 32768),
                                       (10, 65535), (20, 65535), (10, 1), (20, 40000)])
def test_output_range(mash_bench, nint, frac):
    y, p = mash_sequence(mash_bench, frac, 1 << 12, nint=nint)
    assert y.min() >= -3 and y.max() <= 4
    assert np.array_equal(p, nint + y)
    assert p.min() >= 7 and p.max() <= 24


@pytest.mark.parametrize("frac", [16384, 257])
def test_third_order_shaping(mash_bench, frac):
    y, _ = mash_sequence(mash_bench, frac, 1 << 16)
    slope = shaping_slope(y)
    print(f"frac {frac}: {slope:.1f} dB/decade")
    assert slope == pytest.approx(60, abs=3)


@pytest.mark.parametrize("frac", [1, 257, 16384, 40000, 65535])
def test_error_cancellation(mash_bench, frac):
    # Without dither the output must equal z^-2 K/M - (1 - z^-1)^3 e3 exactly,
    # where e3 is the third accumulator. A missing carry delay breaks this.
    samples = 4096
    y, _ = mash_sequence(mash_bench, frac, samples, dither=0)
    acc1 = acc2 = acc3 = 0
    third = np.zeros(samples, dtype=np.int64)
    for n in range(samples):
        acc1, acc2, acc3 = (acc1 + frac) % MODULUS, (acc2 + acc1) % MODULUS, (acc3 + acc2) % MODULUS
        third[n] = acc3
    padded = np.concatenate([np.zeros(3, dtype=np.int64), third])
    difference = padded[3:] - 3 * padded[2:-1] + 3 * padded[1:-2] - padded[:-3]
    delayed_input = np.where(np.arange(samples) >= 2, frac, 0)
    assert np.array_equal(MODULUS * y, delayed_input - difference)


def test_held_modulator_is_zero(mash_bench):
    y, p = mash_sequence(mash_bench, 16384, 1024, dither=1, run=0, nint=17)
    assert np.all(y == 0)
    assert np.all(p == 17)


# tupelo_logic through the cosimulation wrapper

COSIM_FIELDS = ["time", "p", "band", "enable", "pump_en", "preset", "gear", "ofs", "os",
                "psel_lo", "psel_hi", "locked", "search_fail", "loss_of_lock", "state"]


def cosim_rows(bench, cycles, **settings):
    rows = numeric_rows(run_bench(bench, cycles=cycles, **settings), len(COSIM_FIELDS))
    if len(rows) != cycles:
        raise ValueError(f"expected {cycles} cycles, got {len(rows)}")
    return {name: rows[:, k] for k, name in enumerate(COSIM_FIELDS)}


def test_override_runs_fractional(cosim_bench):
    rows = cosim_rows(cosim_bench, 4096 + 64, nint=19, nfrac=16384, fractional=1, dither=1,
                      offset=1, os=2, band=9, override=1, gear=1, enable=1)
    assert rows["p"][0] == 19
    settled = {name: values[64:] for name, values in rows.items()}
    assert np.all(settled["state"] == 3)
    assert np.all(settled["band"] == 9)
    assert np.all(settled["enable"] == 1) and np.all(settled["pump_en"] == 1)
    assert np.all(settled["preset"] == 0)
    assert np.all(settled["psel_lo"] == 0) and np.all(settled["psel_hi"] == 0)
    assert np.all(settled["ofs"] == 1) and np.all(settled["os"] == 2)
    # gear for 128 reference cycles after the pump starts, then off
    assert np.all(settled["gear"][:32] == 1) and np.all(settled["gear"][256:] == 0)
    assert np.all(settled["search_fail"] == 0)
    y = settled["p"] - 19
    assert y.min() >= -3 and y.max() <= 4
    assert abs(y.mean() - 0.25) <= 4 / len(y)


def test_hop_through_host_port(cosim_bench):
    # The hop is written 50 reference cycles after LOCKED first rises, and
    # takes gear and the new NINT without leaving RUN.
    rows = cosim_rows(cosim_bench, 1200, nint=19, fractional=0, override=1, band=9, gear=1,
                      hop_wait=50, hop_nint=17, hop_nfrac=0)
    assert rows["locked"].any()
    first_lock = int(np.argmax(rows["locked"] == 1))
    assert np.all(rows["p"][:first_lock + 45] == 19)
    assert np.all(rows["p"][first_lock + 70:] == 17)
    assert rows["gear"][first_lock + 40] == 0
    assert np.all(rows["gear"][first_lock + 70:first_lock + 150] == 1)
    assert np.all(rows["state"][first_lock:] == 3) and np.all(rows["band"][first_lock:] == 9)


def test_integer_mode_gives_zero(cosim_bench):
    rows = cosim_rows(cosim_bench, 2048, nint=19, nfrac=16384, fractional=0, dither=1,
                      offset=1, band=9, override=1, enable=1)
    assert np.all(rows["p"] == 19)
    assert np.all(rows["state"][64:] == 3)
    assert np.all(rows["ofs"] == 0)


def test_no_override_searches_with_pump_off(cosim_bench):
    # The bench's divider clock ignores the band, so the search runs but its
    # first window (band 8) must come with the preset on and the pump off.
    rows = cosim_rows(cosim_bench, 140, nint=15, nfrac=16384, fractional=1, override=0,
                      band=3, gear=1, enable=1)
    window = {name: values[80:140] for name, values in rows.items()}
    assert np.all(window["state"] == 2)
    assert np.all(window["preset"] == 1) and np.all(window["pump_en"] == 0)
    assert np.all(window["gear"] == 0) and np.all(window["ofs"] == 0)
    assert np.all(window["band"] == 8)
    assert np.all(window["p"] == 15)


def test_disabled_holds_everything_off(cosim_bench):
    rows = cosim_rows(cosim_bench, 256, nint=12, nfrac=16384, fractional=1, override=1,
                      band=9, gear=1, enable=0)
    settled = {name: values[64:] for name, values in rows.items()}
    assert np.all(settled["state"] == 0)
    for name in ("enable", "pump_en", "preset", "gear", "ofs"):
        assert np.all(settled[name] == 0), name
    assert np.all(settled["p"] == 12)


def test_reset_leaves_no_unknown_output(reset_bench):
    text = run_bench(reset_bench)
    counts = [line.split("=")[1] for line in text.splitlines() if line.startswith("reset_unknowns")]
    if len(counts) != 1:
        pytest.fail(f"reset bench printed no count:\n{text}")
    print(f"reset_unknowns = {int(counts[0])}")
    assert int(counts[0]) == 0


def test_register_read_back(reset_bench):
    # CTRL is written as 0x3b, and its restart bit must read back as 0. LOCKCFG
    # keeps its reset value (tolerance 1, two windows). STATUS shows RUN (3)
    # and the override band 5.
    text = run_bench(reset_bench)
    reads = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "read" and fields[2] == "=":
            reads[int(fields[1])] = int(fields[3])
    assert reads == {0: 0x33, 1: 13, 2: 16384, 3: 0x15, 4: 0, 5: 0x21, 6: (3 << 7) | (5 << 3)}
