# ----------------------------------------------------------------------------
# measure.py  figure extraction from ngspice wrdata records
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: the record holds no data")
    header = [name.lower() for name in lines[0]]
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: the record holds nan or inf")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    time = columns[header[0]]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: columns[name.lower()] for name in names}


def read_point(path, names):
    """Values of one operating point written by wrdata, a header and exactly one row."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: expected a header and one row, found {len(lines)} lines")
    header = [name.lower() for name in lines[0]]
    if len(lines[1]) != len(header):
        raise MeasureError(f"{path}: the row does not match the header {header}")
    try:
        row = [float(value) for value in lines[1]]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if not all(math.isfinite(value) for value in row):
        raise MeasureError(f"{path}: the point holds nan or inf")
    values = dict(zip(header, row))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def deck_params(path, names):
    """Values of the named .param entries of a SPICE file, each given once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if name in found:
                    raise MeasureError(f"{path}: {name} is given twice")
                found[name] = value
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except KeyError:
            raise MeasureError(f"{path}: no .param {name}") from None
        except ValueError:
            raise MeasureError(f"{path}: .param {name} = {found[name]} is no number") from None
    return values


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------

def crossings(time, signal, level, rising=True):
    """Interpolated times at which the signal crosses the level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, signal, level, rising=True, after=-math.inf):
    found = [moment for moment in crossings(time, signal, level, rising) if moment > after]
    if not found:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:g} after {after:g} s")
    return found[0]


def count_cycles(time, clock, reset_n, done, vdd):
    """Rising clock edges after the reset release, up to and including the edge that raised DONE."""
    half = vdd / 2
    release = first_crossing(time, reset_n, half)
    finish = first_crossing(time, done, half, after=release)
    edges = crossings(time, clock, half)
    return int(np.count_nonzero((edges > release) & (edges <= finish)))


def window_mean(time, signal, start, stop):
    """Time average over [start, stop]."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def settle_time(time, signal, final, tolerance, start):
    """Time from start until the signal last leaves final +- tolerance * |final|.

    A signal still outside the band at the end of the record gives the whole
    record length after start, so a node that never settles never passes.
    """
    if final == 0 or not math.isfinite(final):
        raise MeasureError("the final value must be finite and not zero")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"the record ends before {start:g} s")
    outside = np.abs(signal[after] - final) > tolerance * abs(final)
    if not np.any(outside):
        return 0.0
    moments = time[after]
    last = np.nonzero(outside)[0][-1]
    if last == len(moments) - 1:
        return float(moments[-1] - start)
    return float(moments[last + 1] - start)


def read_printed(path, names):
    """Values of an operating point, printed by ngspice as "name = value" lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        name = name.strip().lower()
        if name in found:
            raise MeasureError(f"{path}: {name} is given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {value.strip()} is no number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{path}: {name} is {value.strip()}")
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def overshoot_pct(time, signal, final, start):
    """Largest excursion past the final value after start, in percent of it, 0 if none.

    Past means beyond the final value on the side away from where the signal
    stood at start, so a current that rises from zero overshoots above it.
    """
    if final == 0 or not math.isfinite(final):
        raise MeasureError("the final value must be finite and not zero")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"the record ends before {start:g} s")
    values = signal[after]
    direction = 1.0 if values[0] <= final else -1.0
    excess = direction * (values - final) / abs(final)
    return max(0.0, float(np.max(excess)) * 100)


def error_pct(value, target):
    if target == 0:
        raise MeasureError("the target must not be zero")
    return 100.0 * (value / target - 1.0)


def worst_error_pct(values, targets):
    """The largest error magnitude of values against their targets, and its name."""
    if not values or set(values) != set(targets):
        raise MeasureError("every value needs its target")
    errors = {name: error_pct(values[name], targets[name]) for name in values}
    name = max(errors, key=lambda key: abs(errors[key]))
    return abs(errors[name]), name


def step_errors_lsb(levels):
    """Each step of a monotonic code sweep against the mean step, in LSB."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        raise MeasureError("a step error needs at least three levels")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not lsb > 0:
        raise MeasureError("the levels do not rise from the first code to the last")
    return np.diff(levels) / lsb - 1.0


def worst_signed(values):
    """The value of largest magnitude, with its sign, and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick from")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def code_of(bits, vdd):
    """The code that logic levels on B0 (first) to B5 stand for."""
    code = 0
    for weight, level in enumerate(bits):
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"bit {weight} sits at {level:.3f} V, between the logic levels")
        code += (level > vdd / 2) << weight
    return code
