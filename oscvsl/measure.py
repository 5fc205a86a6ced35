"""Waveform measurements on the ngspice transients of the cell characteriser, in SI units."""

import numpy as np

REQUIRED = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")
BINARY = b"\nBinary:\n"


class MeasureError(ValueError):
    pass


# RAWFILE
def read_raw(path):
    """Vectors of a binary rawfile of one real plot, keyed by their lower-case names."""
    try:
        with open(path, "rb") as raw:
            data = raw.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the rawfile ({error.strerror})") from None

    # header and data
    marker = data.find(BINARY)
    if marker < 0:
        what = "ASCII data, expected binary" if b"\nValues:\n" in data else "no Binary: line"
        raise MeasureError(f"{path}: {what}")
    lines = iter(data[:marker].decode("latin-1").split("\n"))
    body = data[marker + len(BINARY):]

    # header lines
    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if not colon and line.startswith("\t"):
            raise MeasureError(f"{path}: variable line {line!r} before the Variables: line")
        if not colon:
            raise MeasureError(f"{path}: header line {line!r} is not KEY: VALUE")
        if key == "Variables":
            break
        if key in fields:
            raise MeasureError(f"{path}: two {key}: lines in the header")
        fields[key] = value.strip()
    else:
        raise MeasureError(f"{path}: no Variables: line in the header")
    for key in REQUIRED:
        if key not in fields:
            raise MeasureError(f"{path}: no {key}: line in the header")
    if fields["Flags"].split() != ["real"]:
        raise MeasureError(f"{path}: flags {fields['Flags']!r}, expected real")
    for key in ("No. Variables", "No. Points"):
        if not fields[key].isdigit() or int(fields[key]) < 1:
            raise MeasureError(f"{path}: {key} is {fields[key]!r}, expected a positive integer")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])

    # variables
    listed = list(lines)
    if len(listed) != count:
        raise MeasureError(f"{path}: {len(listed)} variables listed, No. Variables says {count}")
    names = []
    for index, line in enumerate(listed):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise MeasureError(f"{path}: variable line {line!r} is not INDEX NAME TYPE with index {index}")
        names.append(words[1].lower())

    # data
    size = 8 * count * points
    if len(body) < size:
        raise MeasureError(f"{path}: truncated, {len(body)} bytes of data for {points} points "
                           f"of {count} variables ({size} bytes)")
    if len(body) > size:
        if body[size:].startswith(b"Title:"):
            raise MeasureError(f"{path}: holds more than one plot, expected one")
        raise MeasureError(f"{path}: {len(body) - size} bytes after the data of {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)

    # vectors, source currents also as i(NAME)
    vectors = {}
    for index, name in enumerate(names):
        keys = [name]
        if name.endswith("#branch"):
            keys.append(f"i({name[:-len('#branch')]})")
        for key in keys:
            if key in vectors:
                raise MeasureError(f"{path}: vector {key} is written twice")
            vectors[key] = values[:, index].copy()
    return vectors


# CHECKS
def _wave(name, wave):
    try:
        array = np.asarray(wave, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not an array of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} has {array.ndim} dimensions, expected 1")
    if array.size < 2:
        raise MeasureError(f"{name} has {array.size} samples, expected at least 2")
    if not np.isfinite(array).all():
        raise MeasureError(f"{name} holds NaN or infinity")
    return array


def _waves(**named):
    arrays = [_wave(name, wave) for name, wave in named.items()]
    lengths = {name: array.size for name, array in zip(named, arrays)}
    if len(set(lengths.values())) > 1:
        raise MeasureError(f"waveforms of unequal lengths {lengths}")
    t = arrays[0]
    steps = np.diff(t)
    if not (steps > 0).all():
        first = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasureError(f"t is not strictly increasing at sample {first} ({t[first]:g} s)")
    return arrays


def _window(t, start, stop):
    start = float(t[0] if start is None else start)
    stop = float(t[-1] if stop is None else stop)
    if not start <= stop:
        raise MeasureError(f"window [{start:g}, {stop:g}] s is empty")
    return start, stop


def _supply(vdd):
    if not vdd > 0:
        raise MeasureError(f"vdd {vdd!r} is not positive")


def _thresholds(low, high):
    if not 0 < low < high < 1:
        raise MeasureError(f"thresholds {low!r} and {high!r} are not 0 < low < high < 1")


def _direction(rising):
    return "rising" if rising else "falling"


# CROSSINGS
def _crossings(t, v, level, rising):
    before, after = v[:-1], v[1:]
    if rising:
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - before[found]) / (after[found] - before[found])
    return t[found] + fraction * (t[found + 1] - t[found])


def _first(t, v, level, rising, start, stop):
    times = _crossings(t, v, level, rising)
    times = times[(times >= start) & (times <= stop)]
    if not times.size:
        raise MeasureError(f"no {_direction(rising)} crossing of {level:g} V in [{start:g}, {stop:g}] s")
    return float(times[0])


def crossing(t, v, level, rising, start=None, stop=None):
    """First time in the window at which v crosses level in the given direction, interpolated."""
    t, v = _waves(t=t, v=v)
    start, stop = _window(t, start, stop)
    return _first(t, v, level, rising, start, stop)


def delay(t, v_in, v_out, vdd, in_rising, out_rising, start=None, stop=None):
    """50 % crossing of v_out minus that of v_in, each the first in the window.

    The output is searched from the start of the window, not from the input's crossing,
    because an output can pass 50 % before a slow input does.  The window must therefore
    open after the output's previous edge."""
    t, v_in, v_out = _waves(t=t, v_in=v_in, v_out=v_out)
    _supply(vdd)
    start, stop = _window(t, start, stop)
    level = 0.5 * vdd
    return _first(t, v_out, level, out_rising, start, stop) - _first(t, v_in, level, in_rising, start, stop)


def slew(t, v, vdd, rising, start=None, stop=None, low=0.2, high=0.8):
    """Time from the last crossing of the first threshold to the first crossing of the second, in the window."""
    t, v = _waves(t=t, v=v)
    _supply(vdd)
    _thresholds(low, high)
    start, stop = _window(t, start, stop)
    first, second = (low, high) if rising else (high, low)
    end = _first(t, v, second * vdd, rising, start, stop)
    times = _crossings(t, v, first * vdd, rising)
    times = times[(times >= start) & (times <= end)]
    if not times.size:
        raise MeasureError(f"no {_direction(rising)} crossing of {first * vdd:g} V in [{start:g}, {end:g}] s "
                           f"before the crossing of {second * vdd:g} V")
    return end - float(times[-1])


# CHARGE AND LEVELS
def integral(t, y, start, stop):
    """Trapezoidal integral of y over [start, stop], interpolated at both ends."""
    t, y = _waves(t=t, y=y)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"integral over [{start:g}, {stop:g}] s is not a window inside "
                           f"[{t[0]:g}, {t[-1]:g}] s")
    inside = (t > start) & (t < stop)
    x = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(np.diff(x) * (values[1:] + values[:-1])) / 2)


def settled(v, vdd, high, tolerance=0.1):
    """Whether the last sample of v lies within tolerance * vdd of its rail."""
    v = _wave("v", v)
    _supply(vdd)
    if not tolerance >= 0:
        raise MeasureError(f"tolerance {tolerance!r} is not zero or more")
    rail = vdd if high else 0.0
    return bool(abs(v[-1] - rail) <= tolerance * vdd)


def ramp_time(slew, low=0.2, high=0.8):
    """0-to-100 % time of a straight ramp whose low-to-high threshold time is slew."""
    if not slew > 0:
        raise ValueError(f"slew {slew!r} is not positive")
    _thresholds(low, high)
    return slew / (high - low)
