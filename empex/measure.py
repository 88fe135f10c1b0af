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
        unpaired = np.flatnonzero(np.abs(lag) >= period)
        if unpaired.size:
            raise MeasureError(f"no rising edge of phase {(k + 1) % count} within a period of "
                               f"phase {k} at {cycle_start[unpaired[0]]:.4g} s")
        spacing[k] = _circular_mean(360.0 * lag / period)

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


def _series(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"no {name} given")
    return values


def locked_run(errors, periods, window=300e-12, ratio=12):
    """Longest run of consecutive reference cycles in lock, as (count, index of its first cycle).
    A cycle is locked when its phase error is within window and the ring made exactly ratio
    periods in it. With no locked cycle the answer is (0, None)."""
    errors = _series(errors, "phase errors")
    periods = _series(periods, "period counts")
    if errors.size != periods.size:
        raise MeasureError(f"{errors.size} phase errors against {periods.size} period counts")

    # a cycle with no paired edge (nan) is never locked
    with np.errstate(invalid="ignore"):
        locked = (np.abs(errors) <= window) & (periods == ratio)

    best, first, run = 0, None, 0
    for index, ok in enumerate(locked):
        run = run + 1 if ok else 0
        if run > best:
            best, first = run, index - run + 1
    return best, first


def static_error(errors, cycles=16, spread=10e-12):
    """Magnitude of the signed mean phase error over the last cycles. A tail that spreads by more
    than spread, or whose fitted trend moves by more than half of it, is not settled and raises."""
    errors = _series(errors, "phase errors")
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} cycles, need {cycles}")
    tail = errors[-cycles:]
    if not np.isfinite(tail).all():
        raise MeasureError(f"a cycle among the last {cycles} has no phase error")

    width = np.ptp(tail)
    if width > spread:
        raise MeasureError(f"not settled: the last {cycles} cycles spread over "
                           f"{width * 1e12:.1f} ps, more than {spread * 1e12:.1f} ps")
    drift = np.polyfit(np.arange(cycles), tail, 1)[0] * (cycles - 1)
    if abs(drift) > spread / 2:
        raise MeasureError(f"not settled: the last {cycles} cycles drift by "
                           f"{drift * 1e12:.1f} ps, more than {spread / 2 * 1e12:.1f} ps")
    return float(abs(tail.mean()))


def counting_windows(references, edges, cycles=16):
    """Reference edge times moved by less than half a ring period, so that over the last cycles
    they sit half a ring period from the ring's edges."""
    references = _series(references, "reference edges")
    edges = _series(edges, "ring edges")
    if references.size < 2:
        raise MeasureError(f"{references.size} reference edges, need 2")
    if edges.size < 3:
        raise MeasureError(f"{edges.size} ring edges, need 3")
    inside = references[(references > edges[0]) & (references < edges[-1])]
    if inside.size == 0:
        raise MeasureError("no reference edge falls among the ring edges")
    tail = inside[-cycles:]
    near = (edges >= tail[0]) & (edges <= tail[-1])
    steps = np.diff(edges[near]) if np.count_nonzero(near) >= 3 else np.diff(edges)
    period = float(np.median(steps))

    # the last ring edge at or before each reference edge, as an angle of the ring cycle
    before = np.searchsorted(edges, tail, side="right") - 1
    angle = 2 * np.pi * (tail - edges[before]) / period
    offset = period * (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) % 1.0)
    shift = (period - offset) % period - period / 2
    return references + shift


def periods_per_cycle(references, edges, cycles=16):
    """Ring edges in each counting window, one count for each pair of reference edges. The run
    must go on for half a ring period after the last reference edge."""
    windows = counting_windows(references, edges, cycles)
    edges = np.asarray(edges, dtype=float)
    if windows[-1] > edges[-1]:
        raise MeasureError("the ring edges end before the last counting window")
    return np.diff(np.searchsorted(edges, windows)).astype(int)


def power_window(time, phases, references, level, ratio=12):
    """(index of the first cycle, start, stop) of the window from the first reference cycle after
    which every phase makes exactly ratio rising edges in each cycle, to the last reference edge."""
    references = _series(references, "reference edges")
    if references.size < 2:
        raise MeasureError(f"{references.size} reference edges, need 2")
    if len(phases) == 0:
        raise MeasureError("no phases given")

    good = np.ones(references.size - 1, dtype=bool)
    for k, phase in enumerate(phases):
        rising = edges(time, phase, level)
        if rising.size < 3:
            raise MeasureError(f"phase {k} has {rising.size} rising edges")
        if rising[-1] < references[-1]:
            good[:] = False
            continue
        good &= periods_per_cycle(references, rising) == ratio
    if not good[-1]:
        raise MeasureError(f"some phase does not make {ratio} rising edges in the last reference cycle")
    first = good.size - int(np.argmin(good[::-1])) if not good.all() else 0
    return first, float(references[first]), float(references[-1])


def clock_runts(time, value, vdd, period):
    """Runt pulses of a clock: a pulse that misses 10 or 90 % of vdd, or one narrower than 0.8 of
    a half period between those levels."""
    if not period > 0:
        raise MeasureError(f"period {period} is not positive")
    return runts(time, value, 0.1 * vdd, 0.9 * vdd, min_width=0.4 * period)


def settled_frequency(time, value, level, start, stop=None, tolerance=3e-3):
    """(frequency, mismatch) over the whole periods from start to stop. mismatch is the relative
    difference between the two halves of the window, and a point over tolerance raises."""
    rising = _window(edges(time, value, level), start, stop)
    periods = rising.size - 1
    if periods < 4:
        raise MeasureError(f"{periods} periods in the window, need 4")
    half = periods // 2
    first = half / (rising[half] - rising[0])
    second = half / (rising[2 * half] - rising[half])
    mismatch = second / first - 1
    if abs(mismatch) > tolerance:
        raise MeasureError(f"not settled: the second half of the window runs {100 * mismatch:+.2f} % "
                           f"from the first, more than {100 * tolerance:.1f} %")
    return periods / (rising[-1] - rising[0]), float(mismatch)


def band_cover(low, high, target):
    """(lower, upper) of the span holding target in which every frequency lies in two adjacent
    bands. low and high are each band's frequencies at the two ends of the control range."""
    low = _series(low, "band frequencies")
    high = _series(high, "band frequencies")
    if low.size != high.size or low.size < 2:
        raise MeasureError(f"{low.size} low and {high.size} high band frequencies, need two bands")
    if not (np.isfinite(low).all() and np.isfinite(high).all()):
        raise MeasureError("nan or inf among band frequencies")
    if np.any(high <= low):
        raise MeasureError(f"band {int(np.argmax(high <= low))} does not tune upwards")

    # what each pair of adjacent codes covers together, merged into spans
    pairs = sorted((max(low[k], low[k + 1]), min(high[k], high[k + 1])) for k in range(low.size - 1))
    spans = []
    for lower, upper in pairs:
        if upper <= lower:
            continue
        if spans and lower <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], upper)
        else:
            spans.append([lower, upper])
    for lower, upper in spans:
        if lower <= target <= upper:
            return float(lower), float(upper)
    raise MeasureError(f"{target / 1e6:.1f} MHz is not in two adjacent bands")


def local_slope(controls, frequencies, target, points=5):
    """(control, slope) where the tuning curve reaches target, from a quadratic through the points
    nearest it. At least points samples must lie in the fit."""
    controls = _series(controls, "control voltages")
    frequencies = _series(frequencies, "frequencies")
    if controls.size != frequencies.size:
        raise MeasureError(f"{controls.size} control voltages against {frequencies.size} frequencies")
    if controls.size < points:
        raise MeasureError(f"{controls.size} control points, need {points}")
    order = np.argsort(controls)
    controls, frequencies = controls[order], frequencies[order]
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the tuning curve does not rise with the control voltage")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(f"{target / 1e6:.1f} MHz is outside {frequencies[0] / 1e6:.1f} to "
                           f"{frequencies[-1] / 1e6:.1f} MHz")

    guess = float(np.interp(target, frequencies, controls))
    nearest = np.sort(np.argsort(np.abs(controls - guess))[:points])
    if not controls[nearest[0]] <= guess <= controls[nearest[-1]]:
        raise MeasureError(f"the {points} nearest points do not surround {guess:.3f} V")
    fit = np.poly1d(np.polyfit(controls[nearest] - guess, frequencies[nearest], 2))
    slope = fit.deriv()
    offset = 0.0
    for _ in range(20):
        offset -= (fit(offset) - target) / slope(offset)
    if not abs(fit(offset) - target) < 1e-6 * target or slope(offset) <= 0:
        raise MeasureError(f"the fit does not reach {target / 1e6:.1f} MHz on a rising slope")
    return guess + offset, float(slope(offset))


def band_steps(table):
    """Relative step between each band code and the next slower one, f(code) / f(code + 1) - 1, with
    one row a band code (0000 first) and one column a control voltage."""
    table = np.asarray(table, dtype=float)
    if table.ndim == 1:
        table = table[:, np.newaxis]
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 1:
        raise MeasureError(f"band table of shape {table.shape}, need two or more bands")
    if not np.isfinite(table).all():
        raise MeasureError("nan or inf among band frequencies")
    if np.any(table <= 0):
        raise MeasureError("a band frequency is not positive")
    return table[:-1] / table[1:] - 1


def step_range(table):
    """(lowest, highest) band step over every code and control voltage, each as (step, code,
    column), where code is the faster of the two bands. A slower band running faster than the one
    before it gives a negative step."""
    steps = band_steps(table)
    low = np.unravel_index(int(np.argmin(steps)), steps.shape)
    high = np.unravel_index(int(np.argmax(steps)), steps.shape)
    return ((float(steps[low]), int(low[0]), int(low[1])),
            (float(steps[high]), int(high[0]), int(high[1])))


def points_per_period(time, rising):
    """Time points from the first to the last of the rising edges, over the periods between them."""
    time = np.asarray(time, dtype=float)
    rising = _series(rising, "rising edges")
    if rising.size < 2 or np.any(np.diff(rising) <= 0):
        raise MeasureError("need two or more rising edges in increasing order")
    inside = np.count_nonzero((time >= rising[0]) & (time <= rising[-1]))
    return inside / (rising.size - 1)


def slice_frequencies(rising, start, stop, count, group=1):
    """Frequency in each of count equal slices from start to stop, from the rising edges inside the
    slice: the whole periods from its first edge, in multiples of group, over their time. group
    keeps a load whose pattern repeats every few periods from reading as a change."""
    rising = _series(rising, "rising edges")
    if np.any(np.diff(rising) <= 0) or not np.isfinite(rising).all():
        raise MeasureError("rising edges must be finite and in increasing order")
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if count < 1 or group < 1:
        raise MeasureError(f"count {count} and group {group} must be 1 or more")
    if rising[0] > start or rising[-1] < stop:
        raise MeasureError(f"the edges span {rising[0]:.4g} to {rising[-1]:.4g} s, not the whole "
                           f"window {start:.4g} to {stop:.4g} s")
    bounds = np.linspace(start, stop, count + 1)
    found = []
    for index, (begin, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = rising[(rising >= begin) & (rising < end)]
        periods = (inside.size - 1) // group * group
        if periods < 2:
            raise MeasureError(f"slice {index + 1} of {count} holds {max(periods, 0)} whole periods, need 2")
        found.append(periods / (inside[periods] - inside[0]))
    return np.array(found)


def frequency_drift(rising, start, stop, parts=5, group=1):
    """Relative change of frequency from the first to the last of parts equal slices of start to stop."""
    if parts < 2:
        raise MeasureError(f"{parts} slices, need 2")
    found = slice_frequencies(rising, start, stop, parts, group)
    return float(found[-1] / found[0] - 1)


def ring_start(time, nodes, release, low, high, cycles=5, supply=None):
    """Time from release until every ring node swings past low and high in every cycle. A node that
    crosses low or high more than once before release has toggled during the hold and raises. With
    a supply waveform, low and high are fractions of it, which suits a supply still ramping."""
    middle = (low + high) / 2
    if not low < high:
        raise MeasureError(f"low threshold {low} is not below high threshold {high}")
    if len(nodes) == 0:
        raise MeasureError("no ring nodes given")
    if supply is not None:
        time, supply = _signal(time, supply)
        if supply[-1] <= 0:
            raise MeasureError("the supply is not up at the end of the run")

        # below half the final supply no logic level holds, so the ratio reads as low there
        floor = 0.5 * supply[-1]
        nodes = [np.where(supply > floor, np.asarray(node, dtype=float) / np.maximum(supply, floor), 0.0)
                 for node in nodes]

    starts = []
    for k, node in enumerate(nodes):
        time, node = _signal(time, node)
        up = edges(time, node, high, +1)
        down = edges(time, node, low, -1)
        held = np.count_nonzero(up < release) + np.count_nonzero(down < release)
        if held > 1:
            raise MeasureError(f"node {k} toggles during the hold ({held} crossings before release)")

        rising = edges(time, node, middle, +1)
        rising = rising[rising > release]
        full = np.array([np.any((up > a) & (up < b)) and np.any((down > a) & (down < b))
                         for a, b in zip(rising[:-1], rising[1:])], dtype=bool)
        if full.size < cycles or not full[-cycles:].all():
            raise MeasureError(f"node {k} is not at full swing for the last {cycles} cycles")
        first = full.size - int(np.argmin(full[::-1])) if not full.all() else 0
        starts.append(up[up > rising[first]][0])
    return float(max(starts) - release)


def release_time(time, value, supply):
    """Time at which a logic signal last rises through half of its own supply, after which it
    stays high to the end of the run."""
    time, value = _signal(time, value)
    _, supply = _signal(time, supply)
    rising = edges(time, value - supply / 2, 0.0)
    if value[-1] < supply[-1] / 2:
        raise MeasureError("the signal is low at the end of the run")
    if rising.size == 0:
        raise MeasureError("the signal never rises through half the supply")
    return float(rising[-1])


# divider, phases and outputs benches

def divides(time, clock, output, ratio, periods, start, low, high):
    """True when each of the first periods output periods after start holds exactly ratio clock
    periods and swings past low and high. An output that stops or falls short of the count fails."""
    time, clock = _signal(time, clock)
    time, output = _signal(time, output)
    if not low < high:
        raise MeasureError(f"low threshold {low} is not below high threshold {high}")
    if ratio < 1 or periods < 1:
        raise MeasureError(f"ratio {ratio} and periods {periods} must be 1 or more")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start} lies outside the record")
    middle = (low + high) / 2
    clock_edges = edges(time, clock, middle)
    if clock_edges.size < 2:
        raise MeasureError(f"{clock_edges.size} clock rising edges, need 2")

    window = _window(edges(time, output, middle), start)[:periods + 1]
    if window.size < periods + 1:
        return False
    if window[-1] > clock_edges[-1]:
        raise MeasureError("the clock stops before the last output period ends")
    counts = np.diff(np.searchsorted(clock_edges, window))
    if np.any(counts != ratio):
        return False

    # every output period must reach both rails, so a half-swing toggle is no division
    for begin, end in zip(window[:-1], window[1:]):
        inside = output[(time >= begin) & (time <= end)]
        if inside.max() < high or inside.min() > low:
            return False
    return True


def search_boundary(passes, start, step, floor, ceiling, refinements=2):
    """Edge of the passing region nearest start, walked in geometric steps. A step above 1 looks
    for the highest passing value, below 1 for the lowest. Returns (passed, failed): the outermost
    value that passed and the nearest beyond it that failed, each None when the walk reached the
    floor or ceiling first. The last interval is split refinements times."""
    if not 0 < floor <= start <= ceiling:
        raise MeasureError(f"start {start} is not within floor {floor} and ceiling {ceiling}")
    if not step > 0 or step == 1:
        raise MeasureError(f"step {step} must be positive and not 1")
    if refinements < 0:
        raise MeasureError(f"refinements {refinements} is negative")

    count = int(np.ceil(np.log(ceiling / floor) / abs(np.log(step)))) + 1
    lowest, highest = floor * (1 - 1e-9), ceiling * (1 + 1e-9)
    passed = failed = None
    value = start
    if passes(start):
        passed = start
        for _ in range(count):
            value *= step
            if not lowest <= value <= highest:
                break
            if not passes(value):
                failed = value
                break
            passed = value
    else:
        failed = start
        for _ in range(count):
            value /= step
            if not lowest <= value <= highest:
                break
            if passes(value):
                passed = value
                break
            failed = value

    if passed is not None and failed is not None:
        for _ in range(refinements):
            middle = float(np.sqrt(passed * failed))
            if passes(middle):
                passed = middle
            else:
                failed = middle
    return passed, failed


def distinct_offsets(toggles, references, bins):
    """How many of bins equal parts of the reference cycle hold at least one toggle. Each toggle is
    placed within the reference period around it, so every toggle needs an edge on each side."""
    toggles = _series(toggles, "toggle times")
    references = _series(references, "reference edges")
    if bins < 1:
        raise MeasureError(f"bins {bins} must be 1 or more")
    if references.size < 2 or np.any(np.diff(references) <= 0):
        raise MeasureError("the reference edges must be two or more, in increasing order")
    if not np.isfinite(toggles).all():
        raise MeasureError("nan or inf among toggle times")
    outside = (toggles < references[0]) | (toggles >= references[-1])
    if outside.any():
        raise MeasureError(f"toggle at {toggles[outside][0]:.4g} s lies outside the reference edges")

    cycle = np.searchsorted(references, toggles, side="right") - 1
    fraction = (toggles - references[cycle]) / (references[cycle + 1] - references[cycle])
    return int(np.unique(np.minimum((fraction * bins).astype(int), bins - 1)).size)


def target_window(rising, target, tolerance):
    """(start, stop, crossing) around the first time that the cycle frequency, taken from
    consecutive rising edges, crosses target: the whole cycles next to the crossing that stay
    within tolerance of target, and the interpolated time of the crossing."""
    rising = _series(rising, "rising edges")
    if rising.size < 3 or np.any(np.diff(rising) <= 0):
        raise MeasureError("need three or more rising edges in increasing order")
    if not target > 0 or not tolerance > 0:
        raise MeasureError(f"target {target} and tolerance {tolerance} must be positive")
    error = 1 / np.diff(rising) / target - 1
    crossings = np.flatnonzero(np.sign(error[:-1]) != np.sign(error[1:]))
    if crossings.size == 0:
        raise MeasureError(f"the cycle frequency never crosses {target / 1e6:.1f} MHz")
    index = int(crossings[0])
    middle = (rising[:-1] + rising[1:]) / 2
    crossing = middle[index] + (middle[index + 1] - middle[index]) * error[index] / (error[index] - error[index + 1])

    first = last = index if abs(error[index]) <= abs(error[index + 1]) else index + 1
    if abs(error[first]) > tolerance:
        raise MeasureError(f"no cycle within {100 * tolerance:.1f} % of {target / 1e6:.1f} MHz")
    while first > 0 and abs(error[first - 1]) <= tolerance:
        first -= 1
    while last < error.size - 1 and abs(error[last + 1]) <= tolerance:
        last += 1
    if last == first:
        raise MeasureError(f"one cycle within {100 * tolerance:.1f} % of {target / 1e6:.1f} MHz, need two")
    return float(rising[first]), float(rising[last + 1]), float(crossing)


# bias start-up and bias_ok

def settling_time(time, value, tolerance, window):
    time, value = _signal(time, value)
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance {tolerance} is not a fraction between 0 and 1")
    if not 0 < window < time[-1] - time[0]:
        raise MeasureError(f"final window {window} s does not fit in the run")

    # the final value is the mean of the last window, which must hold within a fifth of the band
    tail = value[time >= time[-1] - window]
    final = tail.mean()
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero")
    if np.ptp(tail) > band / 5:
        raise MeasureError(f"still moving by {np.ptp(tail):.3g} in the final window, "
                           f"against a band of {band:.3g}")

    outside = np.flatnonzero(np.abs(value - final) > band)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    level = final + band * np.sign(value[last] - final)
    return float(_crossing(time, value, last, level))


def start_time(time, supply, currents, fraction=0.99, tolerance=0.05, window=200e-9):
    time, supply = _signal(time, supply)
    if len(currents) == 0:
        raise MeasureError("no currents given")
    if not 0 < window < time[-1] - time[0]:
        raise MeasureError(f"final window {window} s does not fit in the run")
    final = supply[time >= time[-1] - window].mean()
    if final <= 0:
        raise MeasureError("supply does not ramp up")
    reached = edges(time, supply, fraction * final, +1)
    if reached.size == 0:
        raise MeasureError(f"supply never reaches {fraction:g} of its final value")

    # negative when every current settled before the supply arrived
    settled = max(settling_time(time, current, tolerance, window) for current in currents)
    return settled - float(reached[0])


def rise_supplies(time, supply, signal, floor):
    time, supply = _signal(time, supply)
    _, signal = _signal(time, signal)
    if floor <= 0:
        raise MeasureError(f"supply floor {floor} V is not positive")

    # below the floor no logic level exists, so a signal that follows the supply there is no rise
    above = np.flatnonzero(supply >= floor)
    if above.size == 0:
        raise MeasureError(f"supply never reaches {floor} V")
    first = above[0]
    margin = signal[first:] - supply[first:] / 2
    index = np.flatnonzero((margin[:-1] < 0) & (margin[1:] >= 0))
    fraction = -margin[index] / (margin[index + 1] - margin[index])
    rises = supply[first + index] + fraction * (supply[first + index + 1] - supply[first + index])
    if margin[0] >= 0:
        rises = np.concatenate(([supply[first]], rises))
    return rises


def worst_start(starts):
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0:
        raise MeasureError("no start times given")
    if not np.isfinite(starts).all():
        raise MeasureError("nan or inf among start times")
    # a start that ended before the supply arrived counts as zero
    index = int(np.argmax(starts))
    return index, max(0.0, float(starts[index]))


def lowest_rise(rises):
    if len(rises) == 0:
        raise MeasureError("no runs given")
    firsts = []
    for number, run in enumerate(rises):
        run = np.asarray(run, dtype=float)
        if run.size == 0:
            raise MeasureError(f"run {number}: signal never rises")
        firsts.append(run[0])
    index = int(np.argmin(firsts))
    return index, float(firsts[index])


# closed-loop bench

def band_search(rate, reference_hz, divide, cycles=32):
    """Binary search over the 16 band codes, MSB first, on rate(code), the ring frequency of a band
    at the preset voltage: a count of cycles or more fb_clk edges in cycles reference periods keeps
    the bit set. When the final count is higher than cycles, one band slower is taken. Returns
    (band, steps, final count), each step as (code, count, kept)."""
    if not reference_hz > 0 or not divide > 0:
        raise MeasureError("reference and divide ratio must be positive")

    def count(code):
        value = rate(code)
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"band {code}: frequency {value!r} is not a positive number")
        return math.floor(cycles * value / divide / reference_hz + 1e-9)

    band, steps = 0, []
    for bit in (8, 4, 2, 1):
        trial = band | bit
        counted = count(trial)
        steps.append((trial, counted, counted >= cycles))
        if counted >= cycles:
            band = trial
    final = count(band)
    if final > cycles and band < 15:
        band += 1
    return band, steps, final


def _tuning_points(curve):
    points = sorted((float(v), float(f)) for v, f in dict(curve).items())
    if len(points) < 2:
        raise MeasureError(f"{len(points)} points on the tuning curve, need 2")
    volts = np.array([v for v, _ in points])
    rates = np.array([f for _, f in points])
    if not (np.isfinite(volts).all() and np.isfinite(rates).all()):
        raise MeasureError("nan or inf on the tuning curve")
    if np.any(np.diff(rates) <= 0):
        raise MeasureError("the frequency does not rise with the control voltage")
    return volts, rates


def secant_voltage(curve, target):
    """Next control voltage to try for target, by a secant through the two points nearest to it
    in frequency, kept inside the pair of measured points that brackets target."""
    volts, rates = _tuning_points(curve)
    if not rates[0] <= target <= rates[-1]:
        raise MeasureError(f"{target / 1e6:.3f} MHz is outside the measured {rates[0] / 1e6:.3f} "
                           f"to {rates[-1] / 1e6:.3f} MHz")
    above = int(np.searchsorted(rates, target))
    if rates[above] == target:
        return float(volts[above])
    low, high = volts[above - 1], volts[above]
    nearest = np.argsort(np.abs(rates - target))[:2]
    (v0, v1), (f0, f1) = volts[nearest], rates[nearest]
    guess = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return float(np.clip(guess, low, high))


def phase_edges(time, phase):
    """Times at which a phase, counted in cycles, passes each whole number."""
    time, phase = _signal(time, phase)
    if np.any(np.diff(phase) < 0):
        raise MeasureError("the phase runs backwards")
    whole = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    if whole.size < 2:
        raise MeasureError(f"{whole.size} whole cycles in the phase, need 2")
    return np.interp(whole, phase, time)


def pulse_widths(time, value, level):
    """Width of every high pulse that both starts and ends in the record."""
    rising = edges(time, value, level, +1)
    falling = edges(time, value, level, -1)
    after = np.searchsorted(falling, rising)
    whole = after < falling.size
    if not whole.any():
        raise MeasureError("no complete high pulse")
    return falling[after[whole]] - rising[whole]


def step_difference(model, measured, step):
    """Largest difference of two phase-step responses, as a percentage of the step."""
    model = _series(model, "model errors")
    measured = _series(measured, "measured errors")
    if model.size != measured.size:
        raise MeasureError(f"{model.size} model cycles against {measured.size} measured")
    if not (np.isfinite(model).all() and np.isfinite(measured).all()):
        raise MeasureError("nan or inf in a step response")
    if not step or not math.isfinite(step):
        raise MeasureError(f"step of {step!r}")
    return float(100 * np.max(np.abs(model - measured)) / abs(step))


def step_correction(errors, jump, cycles=3):
    """How far the error after a step moves back toward zero over cycles, positive when the loop
    corrects in the right direction. The first error must lie on the side of jump."""
    errors = _series(errors, "errors after the step")
    if errors.size <= cycles:
        raise MeasureError(f"{errors.size} cycles after the step, need {cycles + 1}")
    if not np.isfinite(errors[:cycles + 1]).all():
        raise MeasureError("nan or inf after the step")
    if np.sign(errors[0]) != np.sign(jump) or abs(errors[0]) < abs(jump) / 2:
        raise MeasureError(f"the first error after the step is {errors[0] * 1e12:.0f} ps, "
                           f"not near {jump * 1e12:.0f} ps")
    return float(np.sign(jump) * (errors[0] - errors[cycles]))


# operating points

def operating_point(text):
    """Node voltages of the initial transient solution that ngspice prints in its log, by node
    name, with the branch currents left out. A log without the table, or with a row that does not
    read as a name and a number, raises."""
    lines = text.splitlines()
    start = next((number for number, line in enumerate(lines)
                  if line.strip() == "Initial Transient Solution"), None)
    if start is None:
        raise MeasureError("the log holds no initial transient solution")
    header = next((number for number in range(start + 1, len(lines))
                   if lines[number].split()[:2] == ["Node", "Voltage"]), None)
    if header is None or header + 1 >= len(lines) or not lines[header + 1].lstrip().startswith("----"):
        raise MeasureError(f"no node table follows line {start + 1}")

    voltages = {}
    for number in range(header + 2, len(lines)):
        fields = lines[number].split()
        if not fields:
            break
        try:
            name, volts = fields[0], float(fields[1]) if len(fields) == 2 else None
        except ValueError:
            volts = None
        if volts is None or not math.isfinite(volts):
            raise MeasureError(f"line {number + 1} of the node table does not read: {lines[number].strip()}")
        if "#" not in name:
            voltages[name] = volts
    if not voltages:
        raise MeasureError("the node table is empty")
    return voltages
