import pathlib

import numpy as np
import pytest

import behavioural
import measure
import ring
import spice

CASES = pathlib.Path(__file__).resolve().parent / "cases"
POINTS = (0.2, 0.35, 0.5)
DV = 2e-3
STOP = 12e-9
WINDOW = (4e-9, STOP)


def read_window_table(path):
    """{(band, vctrl): hz} of a ring window table, as model/ring.py prints it."""
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    vctrls = [float(item) for item in lines[0].split()[1:-1]]
    table = {}
    for line in lines[1:]:
        items = line.split()
        table.update({(int(items[0]), v): float(hz) * 1e9 for v, hz in zip(vctrls, items[1:])})
    return table, vctrls


def bench_kvco(table, vctrls, band, vctrl):
    """The ring bench's Kvco (Hz/V): its local slope of ln f times f."""
    hz = [table[(band, v)] for v in vctrls]
    return ring.log_slope_at(vctrls, hz, vctrl) * table[(band, vctrl)]


def model_kvco(tmp_path, models, points, vdd=0.7):
    """Kvco of the VCO module at (model, band, vctrl) points, from the slope of its phase
    at vctrl +- DV, in one open-loop run."""
    lines = ["tupelo-tile VCO fit check", "vdd vdd 0 {:g}".format(vdd), "vnbar nbar 0 19.25",
             "verror error 0 0", "vlow low 0 0"]
    lines += [".control", f"pre_osdi {behavioural.VCO_OSDI}", ".endc"]
    for name, tables in models.items():
        lines.append(behavioural.vco_model_line(tables, None, vdd).replace("vco_model", name, 1))
    saved = []
    for index, (name, band, vctrl) in enumerate(points):
        bits = ["vdd" if band >> k & 1 else "low" for k in range(4)]
        for side, sign in (("m", -1), ("p", 1)):
            node = f"v{index}{side}"
            lines += [f"v{node} {node} 0 {vctrl + sign * DV:.6f}",
                      f"n{node} {node} {' '.join(bits)} vdd nbar error ph_{node} ckp_{node} ckn_{node}"
                      f" div_{node} strobe_{node} {name}"]
            saved.append(f"v(ph_{node})")
    lines += [f".tran 5p {STOP:g} 0 20p", ".control", f"save {' '.join(saved)}", "run",
              f"write vco.raw {' '.join(saved)}", "echo VCO_FIT_DONE", ".endc", ".end"]
    spice.run(tmp_path, "vco", "\n".join(lines) + "\n", end="VCO_FIT_DONE")
    waves = measure.read_raw(tmp_path / "vco.raw")
    time = waves["time"]

    def frequency(node):
        phase = np.interp(WINDOW, time, waves[f"v(ph_{node})"])
        return (phase[1] - phase[0]) / (WINDOW[1] - WINDOW[0])

    kvco = [(frequency(f"v{index}p") - frequency(f"v{index}m")) / (2 * DV) for index in range(len(points))]
    centre = [0.5 * (frequency(f"v{index}p") + frequency(f"v{index}m")) for index in range(len(points))]
    return kvco, centre


def worst_deviation(model, bench):
    return max(abs(m / b - 1) for m, b in zip(model, bench))


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_fitted_kvco_follows_the_ring_bench(tmp_path, corner):
    if not behavioural.VCO_OSDI.is_file():
        pytest.fail(f"{behavioural.VCO_OSDI} missing (run make va)")
    table, vctrls = read_window_table(CASES / f"ring_window_{corner}.txt")
    # band 13 holds 4.8125 GHz at tt; band 0 is the bottom end band
    lock_band, end_band = 13, 0
    tables = behavioural.fit(table)
    # a fit with twice the tuning slope about 0.35 V must fail the same check
    doubled = {band: tuple(logs[3] + 2 * (value - logs[3]) for value in logs)
               for band, logs in tables.items()}
    points = [(name, band, v) for name in ("vco_fit", "vco_doubled")
              for band in (lock_band, end_band) for v in POINTS]
    kvco, hz = model_kvco(tmp_path, {"vco_fit": tables, "vco_doubled": doubled}, points)
    bench = [bench_kvco(table, vctrls, band, v) for _, band, v in points]
    half = len(points) // 2
    assert worst_deviation(kvco[:half], bench[:half]) < 0.05
    assert worst_deviation(kvco[half:], bench[half:]) > 0.5
    # the module runs at the bench's frequency at each point
    assert worst_deviation(hz[:half], [table[(band, v)] for _, band, v in points[:half]]) < 2e-3


def test_garbled_window_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# made up\nband 0.200 0.350 (GHz)\n   0  1.0\n")
    table, vctrls = read_window_table(path)
    with pytest.raises(behavioural.ModelError):
        behavioural.fit(table)
