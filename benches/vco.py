#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from empex import measure  # noqa: E402
from empex.bench import (BREAKPOINTS_PER_PERIOD, FEWEST_STEPS, Bench, BenchError,  # noqa: E402
                         breakpoints, fail, oscillator_lines, tap_loads)

BANDS = range(16)
CONTROLS = (0.5, 1.3)
PRESET_BAND = 0b1000
PRESET_CONTROL = 0.9
TARGET_HZ = 750e6

# Runs are sized at 54 steps a period from periods estimated by interpolation, so that a period up
# to 7 % shorter than its estimate still gets the FEWEST_STEPS that every measured window is checked
# for, and at 52 from periods measured at the same point or interpolated in band code between them.
STEPS_PER_PERIOD = 54
MEASURED_STEPS = 52
MEASURED_PERIODS = 6
START_PERIODS = 25
# A band step leaves the ring's bias where it was, and 4 periods after one the ring reads as it does
# after 10, within the 0.01 % spread of a 6-period window. The start from the hold takes 12. The bias
# follows a vctrl step over about ten periods, so a sweep run holds one control.
RELEASE_PERIODS = 12
BAND_STEP_PERIODS = 4
# the first edge comes about a period after the release
RELEASE_LEAD_PERIODS = 1
# the sizing run reads the 0.5 V ends up to 6 % fast, because they follow a vctrl step
MARGIN = 1.1
RETRY_MARGIN = 1.3
# an operating point of the ring deck costs about as much as 200 time steps
OPERATING_POINT_STEPS = 200
TOLERANCE = 3e-3
HOLD = 1e-9
EDGE = 100e-12
CONTROL_EDGE = 0.5e-9

# The sizing run knows no frequency yet. Each group of points is one run, stepped for the highest
# frequency expected of it and rerun from its own measured periods when a point gets fewer than
# FEWEST_STEPS. It only sizes the later runs, so it reads the second half of each point without a
# settle check.
PROBE_GROUPS = ((((0, 1.3), (0, 0.5)), (14e-9, 16e-9), 1.7e9),
                (((15, 1.3), (15, 0.5)), (24e-9, 32e-9), 0.65e9))

RAMPS = (1e-6, 10e-6)
SOURCE_OHMS = 2.0
START_WINDOWS = (30e-9, 250e-9)
START_CHECKED = 5
HOLD_STEP = 2.5e-9
HOLD_TAIL = 0.5e-6
FINE_LEAD = 30e-9
FINE_AFTER = 10e-9
RING_NODES = [f"xringtaps.n{k}" for k in range(8)]

# Drift in band 0000 alone at the preset control, from the 25th period after the release. Band 0000
# holds all 72 off plates, and in band 1111 every plate is on, so nothing can creep there.
DRIFT_BAND = 0
DRIFT_TIME = 2e-6
DRIFT_PARTS = 5
DRIFT_PROBE = ((((0, PRESET_CONTROL),), (14e-9,), 1.4e9),)
DRIFT_MARGIN = 1.02
SLICE_TIME = 1e-6
SLICES = 10
# the prescaler's divide-by-3 load repeats every three periods of tap 0; the drift runs, which leave
# the prescaler out, read in the same groups
PATTERN_PERIODS = 3


def bits(band):
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def circuit(bench, title, supply, whole=True):
    """The ring deck. whole=False, for the drift runs, leaves out what the ring does not see at a
    held vctrl: the pump, the filter and the first divider stages behind tap 0 and tap 4."""
    # Device bypass stays off. At ff -40 C it held the ring's current at 6.5 mA in band 1111 at
    # 1.3 V, where the full evaluation gives 3.7 mA, and the ring then stopped after 33 ns.
    # no run here reads a phase output and the outputs stay disabled, so the buffers stand in as
    # their input stages
    lines = [title, bench.includes(buffers=False), bench.options(), "", "* supplies"] + supply
    lines += ["vring vdd vdd_ring 0", "vss vss 0 0", "",
              oscillator_lines(run="ring_run", out_rstn="ring_run", ring_supply="vdd_ring", loop=whole), "",
              "* ring run from resetn and bias_ok",
              "xclear resetn bias_ok vss vss vdd vdd ring_run sky130_fd_sc_hd__and2_1", ""]
    if whole:
        lines += ["* first divider stages behind tap 0 and tap 4", *tap_loads(), ""]
    lines += ["* lane samplers"] + [f"cph{k} ph{k} vss 50f" for k in range(8)]
    lines += ["", "* estimated wire loads"]
    lines += [f"cw_{net} {net} vss 2f" for net in
              (("pre", "aux") if whole else ()) + ("ring_run", "bias_ok", "up", "upb", "dn", "dnb", "resetn")]
    return lines


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def stepped(values, changes, edge):
    points = [(0.0, values[0])]
    for value, time in zip(values[1:], changes):
        points += [(time, points[-1][1]), (time + edge, value)]
    return pwl(points)


def schedule(lengths):
    """(start, end of the change, stop) of each point of one continuous run."""
    segments = []
    time = HOLD + EDGE
    for index, length in enumerate(lengths):
        change = 0.0 if index == 0 else CONTROL_EDGE
        segments.append((time, time + change, time + change + length))
        time += change + length
    return segments


def stepped_sources(bench, points, segments):
    vdd = bench.vdd
    changes = [segment[0] for segment in segments[1:]]
    sources = {"vvctrl": stepped([control for _, control in points], changes, CONTROL_EDGE)}
    for position, name in enumerate(("band3", "band2", "band1", "band0")):
        levels = [vdd * bits(band)[position] for band, _ in points]
        sources[f"v{name}"] = stepped(levels, changes, EDGE)
    return sources


def fixed_sources(vdd, preset, resetn):
    return ["* controls", f"vresetn resetn 0 {resetn}", f"vpreset preset 0 {preset}",
            "vout_en out_en 0 0", f"vmode mode 0 {vdd}", f"vdiv_rstn div_rstn 0 {vdd}",
            "vpump_en pump_en 0 0", "vpump_c1 pump_c1 0 0", f"vpump_c0 pump_c0 0 {vdd}",
            "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]


def continuous_runs(bench, name, plans, whole=True):
    """Each plan (points, segments, step) is one continuous transient of a running ring, and all of
    them share one ngspice process. The sources of later plans are altered between transients."""
    vdd = bench.vdd
    sources = [stepped_sources(bench, points, segments) for points, segments, _ in plans]
    lines = circuit(bench, "vco tuning from a running ring", [f"vsupply vdd 0 {vdd}"], whole)
    lines += [""] + fixed_sources(vdd, 0, f"pwl(0 0 {HOLD:.4g} 0 {HOLD + EDGE:.4g} {vdd})")
    lines += [f"{source} {source[1:]} 0 pwl({value})" for source, value in sources[0].items()]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    for number, (_, segments, step) in enumerate(plans):
        if number:
            lines += [f"alter {source} pwl = [ {value} ]" for source, value in sources[number].items()]
        lines += [f"tran {step:.4g} {segments[-1][2]:.9g} 0 {step:.4g}", "let tap = v(tap0)",
                  "let iring = i(vring)", f"wrdata {name}_{number}.txt tap iring", "destroy all"]
    lines += ["rusage all", "quit", ".endc", ".end"]
    bench.run(name, "\n".join(lines))
    return [read_run(bench, f"{name}_{number}", segments[-1][2])
            for number, (_, segments, _) in enumerate(plans)]


def probe(bench, name, groups, whole=True):
    """Frequency of each point of the groups, from the second half of its time."""
    plans = [(list(points), schedule(times), 1 / (highest * STEPS_PER_PERIOD)) for points, times, highest in groups]
    found, steps = read_probe(continuous_runs(bench, name, plans, whole), plans, bench.vdd)
    coarse = [plan for plan in plans if min(steps[point] for point in plan[0]) < FEWEST_STEPS]
    if coarse:
        again = [(points, segments, min(1 / found[point] for point in points) / STEPS_PER_PERIOD)
                 for points, segments, _ in coarse]
        print(f"# sizing run {name} rerun for " + ", ".join(label(plan[0][0]) for plan in coarse)
              + f", under {FEWEST_STEPS} time points a period")
        more, steps = read_probe(continuous_runs(bench, f"{name}_again", again, whole), again, bench.vdd)
        short = [point for point in more if steps[point] < FEWEST_STEPS]
        if short:
            raise BenchError(f"sizing run, {label(short[0])}: {steps[short[0]]:.1f} time points a period "
                             f"in its rerun, under {FEWEST_STEPS}")
        found.update(more)
    return found


def read_probe(waves, plans, vdd):
    found, steps = {}, {}
    for wave, (points, segments, _) in zip(waves, plans):
        for point, (_, changed, stop) in zip(points, segments):
            try:
                rising = measure.edges(wave["time"], wave["tap"], vdd / 2)
                rising = rising[(rising >= (changed + stop) / 2) & (rising <= stop)]
                if rising.size < 3:
                    raise measure.MeasureError(f"{rising.size} rising edges in the second half, need 3")
                found[point] = (rising.size - 1) / (rising[-1] - rising[0])
                steps[point] = measure.points_per_period(wave["time"], rising)
            except measure.MeasureError as error:
                raise BenchError(f"sizing run, {label(point)}: {error}") from None
    return found, steps


def sizes(found, points):
    """Estimated period of each point from the sizing run. At each end of the control range the
    period is taken as geometric in the band code, as the bank's near-equal steps make it, and
    between the ends it is interpolated linearly, which errs long because it is convex in vctrl."""
    ends = [(1 / found[(0, control)], 1 / found[(15, control)]) for control in (0.5, 1.3)]
    return {(band, control): float(np.interp(control, [0.5, 1.3],
                                             [fast * (slow / fast) ** (band / 15) for fast, slow in ends]))
            for band, control in points}


def settling(points, release=RELEASE_PERIODS):
    """Periods that each point of a run waits before its measured window. The first follows the
    release and every later one a band step at the same control."""
    if len({control for _, control in points}) > 1:
        raise BenchError("a sweep run holds more than one control")
    return [release] + [BAND_STEP_PERIODS] * (len(points) - 1)


def plan(points, periods, margin, steps=STEPS_PER_PERIOD, release=RELEASE_PERIODS):
    counts = settling(points, release)
    counts[0] += RELEASE_LEAD_PERIODS
    lengths = [margin * (count + MEASURED_PERIODS + 1) * periods[point] for point, count in zip(points, counts)]
    return points, schedule(lengths), min(periods[point] for point in points) / steps


def partition(points, periods):
    """Split the points of each control, in order of period, into continuous runs with the fewest
    estimated time steps. A run steps at the rate of its fastest point, which goes first so that the
    settling from the hold costs least, and each run pays for its operating point."""
    runs = []
    for control in sorted({control for _, control in points}):
        order = sorted((point for point in points if point[1] == control), key=lambda point: periods[point])
        best = [0.0] + [np.inf] * len(order)
        first = [0] * (len(order) + 1)
        for end in range(1, len(order) + 1):
            for start in range(end):
                _, segments, step = plan(order[start:end], periods, MARGIN, steps=MEASURED_STEPS)
                cost = best[start] + OPERATING_POINT_STEPS + segments[-1][2] / step
                if cost < best[end]:
                    best[end], first[end] = cost, start
        groups, end = [], len(order)
        while end:
            groups.insert(0, order[first[end]:end])
            end = first[end]
        runs += groups
    return runs


def measure_runs(bench, name, runs, periods, steps=STEPS_PER_PERIOD):
    """Settled frequency, half-window mismatch, ring power and time points a period of every point."""
    plans = [plan(points, periods, MARGIN, steps) for points in runs]
    found, again = read_points(continuous_runs(bench, name, plans), plans, bench.vdd, RELEASE_PERIODS)
    if not again:
        return found

    # A point that ran out of periods or time points was sized from a wrong estimate, and one that
    # failed its half-window check may not have settled. Each gets one run of its own, sized from the
    # edges that it did make and read from the 25th period after the release.
    for point, (_, reason) in again.items():
        print(f"# {label(point)} rerun in its own run: {reason}")
    retries = [plan([point], {point: period or RETRY_MARGIN * periods[point]}, RETRY_MARGIN,
                    MEASURED_STEPS, START_PERIODS) for point, (period, _) in again.items()]
    more, still = read_points(continuous_runs(bench, f"{name}_retry", retries), retries, bench.vdd,
                              START_PERIODS)
    if still:
        point, (_, reason) = next(iter(still.items()))
        raise BenchError(f"{label(point)} in its own run: {reason}")
    found.update(more)
    return found


def read_points(waves, plans, vdd, release):
    """The measured points, and for each point to run again its period, if it made edges enough
    to give one, and the reason."""
    found, again = {}, {}
    for wave, (points, segments, _) in zip(waves, plans):
        for point, segment, count in zip(points, segments, settling(points, release)):
            rising = edges_after_change(wave, point, segment, vdd)
            if rising.size < count + MEASURED_PERIODS + 1:
                again[point] = (float(np.diff(rising).mean()) if rising.size >= 3 else None,
                                f"{rising.size} rising edges after the change, need "
                                f"{count + MEASURED_PERIODS + 1}")
                continue
            window = rising[count:count + MEASURED_PERIODS + 1]
            period = float(np.diff(window).mean())
            steps = measure.points_per_period(wave["time"], window)
            if steps < FEWEST_STEPS:
                again[point] = (period, f"{steps:.1f} time points a period in the measured window, "
                                        f"under {FEWEST_STEPS}")
                continue
            try:
                found[point] = measure_point(wave, window, vdd)
            except measure.MeasureError as error:
                again[point] = (period, str(error))
    return found, again


def label(point):
    return f"band {point[0]:04b} at {point[1]:.3f} V"


def edges_after_change(wave, point, segment, vdd):
    _, changed, stop = segment
    try:
        rising = measure.edges(wave["time"], wave["tap"], vdd / 2)
    except measure.MeasureError as error:
        raise BenchError(f"{label(point)}: {error}") from None
    return rising[(rising > changed) & (rising <= stop)]


def measure_point(wave, window, vdd):
    # Six periods make two halves of three, because the prescaler's divide-by-3 load gives
    # tap 0 a period pattern of three cycles that would otherwise read as drift.
    time, tap = wave["time"], wave["tap"]
    frequency, mismatch = measure.settled_frequency(time, tap, vdd / 2, start=window[0],
                                                    stop=window[-1], tolerance=TOLERANCE)
    inside = (time >= window[0]) & (time <= window[-1])
    steps = measure.points_per_period(time, window)
    power = vdd * np.trapezoid(wave["iring"][inside], time[inside]) / (window[-1] - window[0])
    return frequency, mismatch, power, steps


def fine_points(window, period):
    # Breakpoints from before the release to the end of the run, because the default step of a long
    # ramp run jumps over the release, and at ss 125 C the run then read the ring as stuck. An alter
    # of a source with about 500 breakpoints left the source as it was at ss, so each free run has a
    # deck of its own.
    return breakpoints(*window, period / BREAKPOINTS_PER_PERIOD)


def start_deck(bench, name, ramps, stops, held, step, windows=None, period=None):
    vdd = bench.vdd
    supply = [f"vsupply supply 0 pwl(0 0 {ramps[0]:.4g} {vdd})", f"rsupply supply vdd {SOURCE_OHMS:g}"]
    lines = circuit(bench, "vco start-up from the supply ramp", supply) + [""]

    # Logic outputs follow the ramping supply. preset holds vctrl at 0.9 V through the filter's
    # own buffer, as the sequencer does while the ring starts.
    lines += ["* controls from the logic", f"vresetn resetn {'0' if held else 'vdd'} 0",
              "vpreset preset vdd 0", "vout_en out_en 0 0", "vmode mode vdd 0", "vdiv_rstn div_rstn 0 0",
              "vpump_en pump_en 0 0", "vpump_c1 pump_c1 0 0", "vpump_c0 pump_c0 vdd 0", "vup up 0 0",
              "vupb upb vdd 0", "vdn dn 0 0", "vdnb dnb vdd 0"]
    for band, bit in zip(("band3", "band2", "band1", "band0"), bits(PRESET_BAND)):
        lines.append(f"v{band} {band} {'vdd' if bit else '0'} 0")
    vectors = ["supply", "ok"] + ([] if held else ["run"] + [f"n{k}" for k in range(8)])
    if windows:
        lines += [f"vfine fine 0 pwl({fine_points(windows[0], period)})", "rfine fine 0 1meg"]
    # Time is written to 16 digits, because ngspice can accept steps under a femtosecond near a
    # breakpoint, and at 11 digits those rows read as a repeated time.
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    for number, (ramp, stop) in enumerate(zip(ramps, stops)):
        if number:
            lines.append(f"alter vsupply pwl = [ 0 0 {ramp:.4g} {vdd} ]")
            if windows:
                lines.append(f"alter vfine pwl = [ {fine_points(windows[number], period)} ]")
        lines += [f"tran {step:.4g} {stop:.9g}", "let supply = v(vdd)", "let ok = v(bias_ok)"]
        if not held:
            lines += ["let run = v(ring_run)"] + [f"let n{k} = v({node})" for k, node in enumerate(RING_NODES)]
        lines += [f"wrdata {name}_{number}.txt {' '.join(vectors)}", "destroy all"]
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines)


def read_run(bench, name, stop):
    wave = bench.wave(name)
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} ends at {wave['time'][-1]:.4g} s, before {stop:.4g} s")
    return wave


def start_times(bench, period):
    """Ring start-up on each supply ramp. A first run with resetn low finds when bias_ok rises,
    so that the run with the ring free is finely stepped from just before that time, at the ring's
    estimated period in the preset band, and stops a window after it, not at the end of the ramp."""
    # bias_ok can rise 250 ns after a fast ramp ends (ss 125 C), so the held run goes on 0.5 us past it.
    # Both runs step at most 2.5 ns up to the fine window, so that bias_ok rises at the same time in
    # both. A shorter step costs fewer Newton iterations here, not more: the held 1 us ramp to 1.5 us
    # at ff -40 C took 2,048 iterations at 2.5 ns and 4,059 at 5 ns.
    stops = [ramp + HOLD_TAIL for ramp in RAMPS]
    bench.run("vco_hold", start_deck(bench, "vco_hold", RAMPS, stops, held=True, step=HOLD_STEP))
    releases = []
    for number, (ramp, stop) in enumerate(zip(RAMPS, stops)):
        wave = read_run(bench, f"vco_hold_{number}", stop)
        try:
            releases.append(measure.release_time(wave["time"], wave["ok"], wave["supply"]))
        except measure.MeasureError as error:
            raise BenchError(f"bias_ok on a {ramp * 1e6:g} us ramp: {error}") from None

    for attempt, window in enumerate(START_WINDOWS):
        stops = [release + window for release in releases]
        windows = [(release - FINE_LEAD, stop) for release, stop in zip(releases, stops)]
        results, missing = [], None
        for number, (ramp, stop) in enumerate(zip(RAMPS, stops)):
            # one deck a ramp, so that each breakpoint window is in its netlist and never altered
            name = f"vco_start{attempt}_{number}"
            bench.run(name, start_deck(bench, name, [ramp], [stop], held=False, step=HOLD_STEP,
                                       windows=[windows[number]], period=period))
            wave = read_run(bench, f"{name}_0", stop)
            time = wave["time"]
            nodes = [wave[f"n{k}"] for k in range(8)]
            # The hold ends where the and gate passes run on, which its own threshold can put a
            # little before bias_ok reaches half the supply.
            try:
                release = measure.release_time(time, wave["ok"], wave["supply"])
                first, last = windows[number]
                if not first <= release <= last - FINE_AFTER:
                    # bias_ok has risen from 24 ns earlier to 36 ns later here than in the held
                    # run at ss, so the next attempt is stepped finely around the release found here
                    releases[number] = release
                    raise measure.MeasureError(f"bias_ok rose at {release * 1e6:.4f} us, outside the finely "
                                               f"stepped {first * 1e6:.4f} to {last * 1e6:.4f} us")
                hold = min(release, measure.release_time(time, wave["run"], wave["supply"]))
                start = measure.ring_start(time, nodes, hold, 0.1, 0.9, supply=wave["supply"]) + hold - release
                rising = measure.edges(time, nodes[0], wave["supply"][-1] / 2)
                steps = measure.points_per_period(time, rising[-START_CHECKED - 1:])
            except measure.MeasureError as error:
                missing = missing or f"start-up on a {ramp * 1e6:g} us ramp: {error}"
                continue
            if steps < FEWEST_STEPS:
                raise BenchError(f"start-up on a {ramp * 1e6:g} us ramp: {steps:.1f} time points a period "
                                 f"over the last {START_CHECKED} periods, under {FEWEST_STEPS}")
            results.append((ramp, release, float(np.interp(release, time, wave["supply"])), start, steps))
        if missing is None:
            return results
    raise BenchError(f"{missing} ({START_WINDOWS[-1] * 1e9:.0f} ns after bias_ok)")


def plot(frequency, corner, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(BANDS)))
    for band in BANDS:
        axes.plot(CONTROLS, frequency[band] / 1e6, marker=".", color=colours[band], linewidth=1,
                  label=f"{band:04b}" if band % 3 == 0 or band == 15 else None)
    axes.axhspan(480, 780, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"ring tuning, schematic, {corner}", fontsize=9)
    axes.legend(fontsize=6, title="band", title_fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    path = folder / "tuning.png"
    figure.savefig(path)
    return path


def print_cpu(bench):
    print("# cpu " + ", ".join(f"{name} {seconds:.0f} s ({bench.timepoints.get(name, 0)} time points)"
                               for name, seconds in bench.cpu.items())
          + f", {bench.cpu_total():.0f} s in all")


def drift(bench):
    """Frequency drift of band 0000 at the preset control, run from the hold with the sweep's loads,
    sources and preset state and stepped from its probed period."""
    point = (DRIFT_BAND, PRESET_CONTROL)
    period = 1 / probe(bench, "drift_probe", DRIFT_PROBE, whole=False)[point]
    length = RETRY_MARGIN * (START_PERIODS + 2) * period + DRIFT_MARGIN * DRIFT_TIME
    plans = [([point], schedule([length]), period / MEASURED_STEPS)]
    wave = continuous_runs(bench, "drift", plans, whole=False)[0]
    segment = plans[0][1][0]

    rising = edges_after_change(wave, point, segment, bench.vdd)
    if rising.size <= START_PERIODS:
        raise BenchError(f"{label(point)}: {rising.size} rising edges after the release")
    start = rising[START_PERIODS]
    stop = start + DRIFT_TIME
    try:
        fifths = measure.slice_frequencies(rising, start, stop, DRIFT_PARTS, PATTERN_PERIODS)
        change = measure.frequency_drift(rising, start, stop, DRIFT_PARTS, PATTERN_PERIODS)
        slices = measure.slice_frequencies(rising, start, start + SLICE_TIME, SLICES, PATTERN_PERIODS)
        bounds = np.linspace(start, stop, DRIFT_PARTS + 1)
        steps = min(measure.points_per_period(wave["time"], rising[(rising >= begin) & (rising < end)])
                    for begin, end in zip(bounds[:-1], bounds[1:]))
    except measure.MeasureError as error:
        raise BenchError(f"{label(point)}: {error}") from None
    if steps < FEWEST_STEPS:
        raise BenchError(f"{label(point)}: {steps:.1f} time points a period in a fifth of the drift "
                         f"window, under {FEWEST_STEPS}")
    return fifths, change, slices / fifths[-1] - 1, steps, start - segment[1]


def main_drift(bench):
    try:
        fifths, change, slices, steps, start = drift(bench)
    except (BenchError, measure.MeasureError) as error:
        fail("drift", error)

    print(f"# drift at {bench.corner}, schematic: band {DRIFT_BAND:04b}, vctrl held at {PRESET_CONTROL} V "
          f"by its source, preset low, the ring with its bias chain and the buffers' input stages, without "
          f"the pump, filter and divider stages; {DRIFT_TIME * 1e6:g} us from the {START_PERIODS}th "
          f"period after the release, in fifths, by rising edges of tap 0 in whole groups of "
          f"{PATTERN_PERIODS} periods")
    print(f"# band {DRIFT_BAND:04b}: " + " ".join(f"{hertz / 1e6:.3f}" for hertz in fifths)
          + f" MHz, drift {100 * change:+.4f} %, window from {start * 1e9:.1f} ns after the release, "
          f"fewest time points a period {steps:.1f}")
    print(f"# band {DRIFT_BAND:04b}, first {SLICE_TIME * 1e6:g} us in {SLICE_TIME / SLICES * 1e9:.0f} ns "
          "slices, % from the last fifth: " + " ".join(f"{100 * value:+.4f}" for value in slices))
    print_cpu(bench)
    print(f"drift_pct = {100 * abs(change):.4f}")


def main():
    parser = argparse.ArgumentParser(description="Ring tuning, band steps and start-up, or the drift "
                                     "of band 0000.")
    parser.add_argument("--drift", action="store_true", help="the drift run alone")
    arguments = parser.parse_args()
    try:
        bench = Bench()
    except BenchError as error:
        fail("drift" if arguments.drift else "vco", error)
    if arguments.drift:
        main_drift(bench)
        return
    corner = bench.corner

    try:
        points = [(band, control) for band in BANDS for control in CONTROLS]
        periods = sizes(probe(bench, "vco_probe", PROBE_GROUPS), points)
        runs = partition(points, periods)
        table = measure_runs(bench, "vco_sweep", runs, periods, steps=MEASURED_STEPS)
        frequency = np.array([[table[(band, control)][0] for control in CONTROLS] for band in BANDS])
        lower, upper = measure.band_cover(frequency[:, 0], frequency[:, -1], TARGET_HZ)
        steps = measure.band_steps(frequency)
        lowest, highest = measure.step_range(frequency)
    except (BenchError, measure.MeasureError) as error:
        fail("vco", error)

    # a ring that does not start leaves start_ns unprinted, so its row fails, while the tuning
    # rows keep their figures
    try:
        preset = 1 / np.interp(PRESET_CONTROL, CONTROLS, frequency[PRESET_BAND])
        starts, stuck = start_times(bench, preset), None
    except (BenchError, measure.MeasureError) as error:
        starts, stuck = [], str(error)
        print(f"vco: {error}", file=sys.stderr)

    print(f"# ring tuning at {corner}, schematic, each point settled from a running ring; "
          "MHz at vctrl " + " / ".join(f"{c} V" for c in CONTROLS))
    for row in BANDS:
        print(f"# band {row:04b}: " + " ".join(f"{f / 1e6:7.1f}" for f in frequency[row])
              + f"  span {frequency[row, -1] / frequency[row, 0]:.3f}"
              + f"  ring, taps and buffer inputs {table[(row, 1.3)][2] * 1e3:.2f} mW at 1.3 V")
    print("# band steps f(code)/f(code + 1) - 1 in %, from 0000 to 0001 up to 1110 to 1111")
    for column, value in enumerate(CONTROLS):
        print(f"# at {value} V: " + " ".join(f"{100 * step:.2f}" for step in steps[:, column]))
    print(f"# lowest band step {100 * lowest[0]:.2f} % ({lowest[1]:04b} to {lowest[1] + 1:04b} at "
          f"{CONTROLS[lowest[2]]} V), highest {100 * highest[0]:.2f} % ({highest[1]:04b} to "
          f"{highest[1] + 1:04b} at {CONTROLS[highest[2]]} V)")
    worst = max(abs(value[1]) for value in table.values())
    print(f"# worst half-window disagreement {100 * worst:.3f} %, limit {100 * TOLERANCE:.1f} %")
    fewest = min(value[3] for value in table.values())
    print(f"# fewest time points a period in a measured window {fewest:.1f}, "
          "sweep in runs of " + ", ".join(str(len(run)) for run in runs) + " points")
    for ramp, release, level, start, steps in starts:
        print(f"# {ramp * 1e6:g} us supply ramp through {SOURCE_OHMS:g} ohm: bias_ok rises at "
              f"{release * 1e6:.3f} us with vdd at {level:.2f} V, ring nodes at full swing "
              f"{start * 1e9:.1f} ns later, {steps:.1f} time points a period over the last {START_CHECKED}")
    print(f"# tuning curves in {plot(frequency, corner, bench.folder)}")
    print_cpu(bench)

    print(f"cover_low_mhz = {lower / 1e6:.1f}")
    print(f"cover_high_mhz = {upper / 1e6:.1f}")
    print(f"band_step_min_pct = {100 * lowest[0]:.2f}")
    print(f"band_step_max_pct = {100 * highest[0]:.2f}")
    if stuck is None:
        print(f"start_ns = {max(result[3] for result in starts) * 1e9:.1f}")
    else:
        print(f"# ring start: {stuck}, so start_ns is not printed")


if __name__ == "__main__":
    main()
