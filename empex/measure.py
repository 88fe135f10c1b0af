import math
import warnings
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None

    header = next((number for number, line in enumerate(lines) if line.strip()), None)
    if header is None:
        raise MeasureError(f"{path}: empty file")
    names = lines[header].split()
    if names[0] != "time":
        raise MeasureError(f"{path}: line {header + 1} is not a header starting with 'time' "
                           "(write with wr_singlescale and wr_vecnames set)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header")

    data = lines[header + 1:]
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            rows = np.loadtxt(data, comments=None, ndmin=2)
    except ValueError:
        rows = None
    if rows is None or (rows.size and rows.shape[1] != len(names)):
        _raise_on_rows(path, names, lines, header + 1)
    if rows.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    bad = np.flatnonzero(~np.isfinite(rows).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path}: line {_line_number(data, bad[0]) + header + 1} holds nan or inf")
    step = np.flatnonzero(np.diff(rows[:, 0]) <= 0)
    if step.size:
        raise MeasureError(f"{path}: time does not increase at line "
                           f"{_line_number(data, step[0] + 1) + header + 1}")

    return {name: rows[:, column].copy() for column, name in enumerate(names)}


def _line_number(lines, row):
    numbers = [number for number, line in enumerate(lines, 1) if line.strip()]
    return numbers[row]


def _raise_on_rows(path, names, lines, first):
    # an unnamed expression with spaces (v(a) - v(b)) splits into several header
    # fields and is reported as a field count mismatch. Name it with let before wrdata.
    for number, line in enumerate(lines[first:], first + 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"header has {len(names)}")
        try:
            [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a non-numeric field") from None
    raise MeasureError(f"{path}: rows cannot be parsed")


def _signal(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasureError("time and value must be one-dimensional")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} samples, value has {value.size}")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise MeasureError("nan or inf in signal")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def _crossing(time, value, index, level):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def edges(time, value, level, direction=+1):
    time, value = _signal(time, value)
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction!r}")

    # a sample exactly on the level counts as above it, so edges always alternate
    above = value >= level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    return _crossing(time, value, index, level)


def _window(times, start=None, stop=None):
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def frequency(time, value, level, start=None, stop=None):
    if start is not None and stop is not None and stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    rising = _window(edges(time, value, level), start, stop)
    if rising.size < 3:
        raise MeasureError(f"{rising.size} rising edges in the window, need 3")
    return (rising.size - 1) / (rising[-1] - rising[0])


def periods_between(time, reference, value, level):
    reference_edges = edges(time, reference, level)
    value_edges = edges(time, value, level)
    if reference_edges.size < 2:
        raise MeasureError(f"{reference_edges.size} reference rising edges, need 2")

    # an edge exactly on a reference edge belongs to the cycle that it starts
    position = np.searchsorted(value_edges, reference_edges, side="left")
    return np.diff(position).astype(int)


def phase_errors(time, reference, feedback, level):
    reference_edges = edges(time, reference, level)
    feedback_edges = edges(time, feedback, level)
    if reference_edges.size < 2:
        raise MeasureError(f"{reference_edges.size} reference rising edges, need 2")
    if feedback_edges.size == 0:
        raise MeasureError("no feedback rising edge")
    period = np.median(np.diff(reference_edges))

    after = np.clip(np.searchsorted(feedback_edges, reference_edges), 0, feedback_edges.size - 1)
    before = np.clip(after - 1, 0, feedback_edges.size - 1)
    late = feedback_edges[after] - reference_edges
    early = feedback_edges[before] - reference_edges
    error = np.where(np.abs(early) < np.abs(late), early, late)

    paired = np.abs(error) < period / 2
    if not paired.any():
        raise MeasureError("no feedback edge within half a reference period of any reference edge")
    return error[paired]


def _circular_mean(degrees):
    radians = np.radians(degrees)
    centre = math.degrees(math.atan2(np.sin(radians).mean(), np.cos(radians).mean()))
    unwrapped = centre + (degrees - centre + 180.0) % 360.0 - 180.0
    return unwrapped.mean() % 360.0


def spacing_and_duty(time, phases, level, start=None):
    count = len(phases)
    if count < 2:
        raise MeasureError(f"{count} phases given, need at least 2")

    rising = []
    falling = []
    for k, phase in enumerate(phases):
        up = _window(edges(time, phase, level, +1), start)
        if up.size < 2:
            raise MeasureError(f"phase {k} has {up.size} rising edges after start, need 2")
        rising.append(up)
        falling.append(_window(edges(time, phase, level, -1), start))

    spacing = np.empty(count)
    duty = np.empty(count)
    for k in range(count):
        cycle_start = rising[k][:-1]
        period = np.diff(rising[k])

        # one falling edge per full cycle because edges alternate
        fall = falling[k][np.searchsorted(falling[k], cycle_start)]
        duty[k] = 100.0 * np.mean((fall - cycle_start) / period)

        # pair each cycle with the nearest edge of the next phase, before or after it.
        # A lag near zero can then fall either side of the fold and still averages right.
        following = rising[(k + 1) % count]
        after = np.clip(np.searchsorted(following, cycle_start), 0, following.size - 1)
        before = np.clip(after - 1, 0, following.size - 1)
        late = following[after] - cycle_start
        early = following[before] - cycle_start
        lag = np.where(np.abs(early) < np.abs(late), early, late)
        paired = np.abs(lag) < period
        if not paired.any():
            raise MeasureError(f"no rising edge of phase {(k + 1) % count} "
                               f"within a period of phase {k}")
        spacing[k] = _circular_mean(360.0 * lag[paired] / period[paired])

    return spacing, duty


def worst_error(values, nominal):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no values given")
    error = values - np.asarray(nominal, dtype=float)
    if not np.isfinite(error).all():
        raise MeasureError("nan or inf among values")
    index = int(np.argmax(np.abs(error)))
    return index, float(error[index])


def runts(time, value, low, high, min_width=0.0):
    time, value = _signal(time, value)
    if not low < high:
        raise MeasureError(f"low threshold {low} is not below high threshold {high}")

    zone = np.where(value >= high, 2, np.where(value <= low, 0, 1))
    if np.all(zone == 1):
        raise MeasureError("signal never reaches either threshold")

    count = 0
    state = None if zone[0] == 1 else zone[0]
    last_toggle = None
    for index in np.flatnonzero(zone[1:] != zone[:-1]):
        new = zone[index + 1]
        if new == 1:
            continue
        if state is None:
            state = new
            continue
        if new == state:
            count += 1
            continue

        toggle = _crossing(time, value, index, high if new == 2 else low)
        if min_width > 0 and last_toggle is not None and toggle - last_toggle < min_width:
            count += 1
        last_toggle = toggle
        state = new

    return count
