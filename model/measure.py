"""Waveform measurements for the loop benches."""
import pathlib

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_raw(path):
    """Read an ngspice binary raw file (real transient data) into a dict of arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header without variable or point count") from error
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data, expected a transient")
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    expected = points * count * 8
    if len(body) < expected or points < 2:
        raise MeasureError(f"{path}: truncated, {len(body)} of {expected} bytes")
    table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def rising_edges(time, value, level, hysteresis=0.05):
    """Times where value rises through level, linearly interpolated.

    A new edge counts only after the signal has fallen below level - hysteresis.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    edges = []
    armed = value[0] < level - hysteresis
    for index in range(1, len(value)):
        if not armed:
            armed = value[index] < level - hysteresis
            continue
        if value[index - 1] < level <= value[index]:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def mean_frequency(edges, start, stop):
    """Mean frequency from the rising edges that lie within [start, stop]."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"only {len(inside)} edges between {start:.4g} and {stop:.4g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def average_power_between(time, current, vdd, start, stop):
    """Mean supply power from start to stop; current flows out of the source."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"power window {start:.4g} to {stop:.4g} s outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]])
    return -vdd * np.trapezoid(i, t) / (stop - start)


def high_intervals(time, value, level):
    """(start, end) of every stretch where value is at or above level, interpolated.

    A stretch that is high at either end of the run starts or ends there.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[change]) / (value[change + 1] - value[change])
    crossings = time[change] + fraction * (time[change + 1] - time[change])
    bounds = list(crossings)
    if above[0]:
        bounds.insert(0, time[0])
    if above[-1]:
        bounds.append(time[-1])
    return [(bounds[k], bounds[k + 1]) for k in range(0, len(bounds), 2)]


def widths_in_windows(intervals, windows):
    """Time spent high within each (start, stop) window."""
    widths = []
    for start, stop in windows:
        total = 0.0
        for rise, fall in intervals:
            total += max(0.0, min(fall, stop) - max(rise, start))
        widths.append(total)
    return np.array(widths)


def nearest_edges(edges, times, tolerance):
    """The edge nearest each time; an edge farther than tolerance raises."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise MeasureError("no edges")
    found = []
    for t in times:
        index = int(np.argmin(np.abs(edges - t)))
        if abs(edges[index] - t) > tolerance:
            raise MeasureError(f"no edge within {tolerance:.3g} s of {t:.6g} s")
        found.append(edges[index])
    return np.array(found)


def edge_offsets(reference_edges, divider_edges, cycle_times, period):
    """Divider edge minus reference edge for each cycle.

    The reference edge is the one within a quarter period of the cycle's
    nominal time, and the divider edge the one nearest to it within half a
    period, so a divider edge that leads counts negative.
    """
    reference = nearest_edges(reference_edges, cycle_times, period / 4)
    divider = nearest_edges(divider_edges, reference, period / 2)
    return divider - reference


def filter_charge(time, vctrl, vc1, c1, c2, samples):
    """Charge held by C1 and C2 at each sample time."""
    if c1 <= 0 or c2 <= 0:
        raise MeasureError("filter capacitances must be positive")
    time = np.asarray(time, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.min() < time[0] or samples.max() > time[-1]:
        raise MeasureError("charge sample outside the run")
    return c1 * np.interp(samples, time, vc1) + c2 * np.interp(samples, time, vctrl)


def model_error_pct(transistor, transistor_twin, model, model_twin):
    """Largest deviation, cycle by cycle, of the model's differenced response from
    the transistors', in percent of the transistors' peak differenced response."""
    arrays = [np.asarray(values, dtype=float) for values in
              (transistor, transistor_twin, model, model_twin)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].size == 0:
        raise MeasureError("responses differ in length or are empty")
    reference = arrays[0] - arrays[1]
    peak = float(np.max(np.abs(reference)))
    if peak == 0:
        raise MeasureError("the transistor response has no peak to normalise to")
    return 100.0 * float(np.max(np.abs((arrays[2] - arrays[3]) - reference))) / peak


def phase_frequency_ppm(time, phase, start, stop, target, points_per_window=4096):
    """Mean frequency error in ppm over [start, stop] from an accumulated phase in cycles.

    The frequency is the least-squares slope of the phase on a uniform grid,
    so a wander of the phase at either end of the window hardly moves it.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"frequency window {start:.4g} to {stop:.4g} s outside the run")
    grid = np.linspace(start, stop, points_per_window)
    slope = np.polyfit(grid - start, np.interp(grid, time, phase), 1)[0]
    return (slope / target - 1.0) * 1e6


def wrong_sign_cycles(offset_step, offset_twin, charge_step, charge_twin, vctrl_step, vctrl_twin,
                      sign):
    """Cycles that correct a phase step with the wrong sign, and the cycles judged.

    Each series holds one value a cycle from the step's cycle on, and sign is
    the sign of the step in divider lag. A cycle is judged while the
    differenced lag still has the step's sign, since a type-II loop overshoots
    and its correction then turns round. It is wrong when the differenced net
    charge or vctrl lacks the step's sign, or when the differenced lag did not
    shrink since the cycle before. A step that does not show at its own cycle
    makes every cycle wrong.
    """
    arrays = [sign * np.asarray(values, dtype=float) for values in
              (offset_step, offset_twin, charge_step, charge_twin, vctrl_step, vctrl_twin)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].size == 0:
        raise MeasureError("offset, charge and vctrl series differ in length or are empty")
    if sign not in (1, -1):
        raise MeasureError("sign must be +1 or -1")
    lag = arrays[0] - arrays[1]
    charge = arrays[2] - arrays[3]
    vctrl = arrays[4] - arrays[5]
    if lag[0] <= 0:
        return len(lag), len(lag)
    wrong = judged = 0
    for k in range(len(lag)):
        if lag[k] <= 0:
            break
        judged += 1
        if charge[k] <= 0 or vctrl[k] <= 0 or (k > 0 and lag[k] >= lag[k - 1]):
            wrong += 1
    return wrong, judged
