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


def lock_error_ppm(time, clock, level, fref, ratio, cycles=64):
    """Mean frequency error of clock over the last `cycles` reference cycles, in ppm."""
    stop = float(time[-1])
    start = stop - cycles / fref
    if start < time[0]:
        raise MeasureError("run shorter than the measurement window")
    frequency = mean_frequency(rising_edges(time, clock, level), start, stop)
    return (frequency / (ratio * fref) - 1.0) * 1e6


def average_power(time, current, vdd, window):
    """Mean supply power over the last `window` seconds; current flows out of the source."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    stop = time[-1]
    start = stop - window
    if start < time[0]:
        raise MeasureError("run shorter than the power window")
    inside = time >= start
    t = np.concatenate([[start], time[inside]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside]])
    return -vdd * np.trapezoid(i, t) / window
