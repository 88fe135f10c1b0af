#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from empex import measure  # noqa: E402
from empex.bench import (FEWEST_STEPS, STAGE_FEET, STAGE_HEADS, Bench, BenchError,  # noqa: E402
                         nodeset_lines, oscillator_lines, read_columns, tap_loads)
from empex.model import (NORMALISED_AT, ModelError, Parameters, fit_filter, fit_start_state,  # noqa: E402
                         fit_step_record, step_record)

REFERENCE_HZ = 62.5e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 12
TARGET_HZ = REFERENCE_HZ * DIVIDE
PRESET_V = 0.9
PUMP_CODE = 1
EDGE = 200e-12
LOAD = "50f"
PHASES = [f"ph{k}" for k in range(8)]

# ring runs: settle periods, counted periods and the largest difference allowed between the two
# halves of the count
TUNING_V = (0.5, 0.7, 0.9, 1.1, 1.3)
PUMP_CONTROLS = TUNING_V
AROUND_LOCK_V = (-0.04, -0.02, 0.02, 0.04)
ROUGH = (10, 8, 3e-3)
AROUND = (10, 8, 3e-3)
PRECISE = (12, 30, 1e-3)
RING_STEPS = 52
# After a step of vctrl the converter's diode node (M9 against M10's gate) settles over about 15 ns,
# so a point that follows a change of vctrl in a running ring settles this many periods at least
CONTROL_SETTLE = 28
CONTROL_EDGE = 0.5e-9
GROUP_SPREAD = 1.3
RETRY_MARGIN = 1.3
SEARCH_RUNS = 4

# Bounds on bands 1000 and 0000 at the preset, before anything is measured at the corner, and on
# the rest: the period is taken as linear in the band code, and Kvco/f between 0.25 and 0.7 per volt.
# The upper bound sets a run's time step, and a step 10 % coarser moved these counts by up to 0.07 %
# at ff, which the search's runs and every row after them follow, so the upper bounds stay as they
# are. The lower bounds sit 13 to 15 % below the slowest corner (471 and 804 MHz at ss 125 C).
FIRST_BANDS = {8: (0.4e9, 0.95e9), 0: (0.7e9, 1.5e9)}
# Band 1000 runs at 0.58 to 0.67 of band 0000 over the corners and the crossings, so its run ends
# when it has had its periods at this fraction of the rate that band 0000's run counted
FIRST_RATIO = 0.55
ESTIMATE_SPREAD = 1.05
GAIN_RANGE = (0.25, 0.7)
NEAR_SPREAD = 1.02
STEPS_PER_PERIOD = 50
LOCK_TOLERANCE_V = 0.2e-3
SECANT_RUNS = 4
NEAREST_V = 1e-3

# admittance at vctrl
ADMITTANCE_START = 10e3
ADMITTANCE_STOP = 30e6
ADMITTANCE_PER_DECADE = 5

# settling run
START_ERROR = 1e-9
PRESET_CYCLES = 3
SETTLING_TIME_CONSTANTS = 5
SETTLING_CYCLES_LEAST = 150
SETTLING_MAX_STEP = 500e-12
FINE_CYCLES = 32
FINE_STEP = 50e-12
FINE_BEFORE = 1e-9
FINE_AFTER = 4e-9
SHARPNESS = 20

# transistor run
LOCKED_BEFORE_STEP = 10
STEP = 500e-12
AFTER_STEP = 20
RELEASE = 10e-9
RING_RELEASE = 0.1e-9
START_PERIODS = 2
PROBE_EDGE = 5e-9
WHOLE_LEAST = 130
WHOLE_TIME_CONSTANTS = 4.5

# the planned lock window sampling delay, which the step response does not use
WINDOW_S = 1e-9
AUX_DIVIDE = 16

# the ring's stages are behavioural in the settling run, while its bias chain, which sets the pump
# unit, stays on transistors; the stages' feet and heads load nbias and pbias as gates
RING_INPUTS = {"nbias": f"xring_feet vss nbias vss vss {STAGE_FEET}",
               "pbias": f"xring_heads vdd pbias vdd vdd {STAGE_HEADS}"}
RING_OTHER_PORTS = {"run", "out_en", "out_rstn", "vdd", "vss"}

CORE_PORTS = ("ref_in resetn band3 band2 band1 band0 mode pump_c1 pump_c0 pump_en preset div_rstn "
              "out_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_clk fb_clk aux_clk win_up win_dn "
              "bias_ok vctrl vdd vss")
WHOLE_CORNER = "tt_027C_1v80"

# the ring's I0 low-pass node (4.1 Mohm, 6.5 pF, about 13 us), which the transient operating point
# that ff needs leaves unsettled; runs with preset low hold it at the mirror gate's DC level through
# the operating point
I0_LOWPASS = "xringbias.i0f"
I0_MATCH_V = 1e-3


def say(text, progress=None):
    print(text, flush=True)
    if progress is not None:
        with open(progress, "a") as stream:
            stream.write(text + "\n")


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in (3, 2, 1, 0)}


def ring_release(vdd):
    # the operating point is found with the ring held by resetn, because with a running-ring snapshot
    # it does not converge at ff_n40C_1v89; the ring starts at RING_RELEASE
    return pwl([(0, 0.0), (RING_RELEASE, 0.0), (RING_RELEASE + EDGE, vdd)])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def step_wave(vdd, at=None, falling=False):
    low, high = (vdd, 0.0) if falling else (0.0, vdd)
    if at is None:
        return pwl([(0, low)])
    return pwl([(0, low), (at, low), (at + EDGE, high)])


def reference_wave(vdd, first, stop, step_from=None):
    points = [(0, 0.0)]
    edge, index = first, 0
    while edge < stop:
        shift = STEP if step_from is not None and index >= step_from else 0.0
        rise = edge + shift
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd),
                   (rise + PERIOD / 2 + EDGE, 0.0)]
        edge += PERIOD
        index += 1
    return pwl(points)


def logic_drives(vdd, static, waves):
    lines = ["* codes and controls from the logic, through kit buffers on their own supply"]
    for net, level in static.items():
        lines += [f"v{net} {net}_drive 0 {vdd * level}",
                  f"xbuf_{net} {net}_drive 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2"]
    for net, wave in waves.items():
        lines += [f"v{net} {net}_drive 0 {wave}",
                  f"xbuf_{net} {net}_drive 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2"]
    return lines


def divider_lines():
    return ["* first stages of the feedback and aux dividers", *tap_loads(),
            "cw_pre pre vss 2f", "cw_aux aux vss 2f"]


# ring level alone

def operating_point(log):
    try:
        return measure.operating_point(log)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def stepped(values, changes, edge):
    points = [(0.0, values[0])]
    for value, time in zip(values[1:], changes):
        points += [(time, points[-1][1]), (time + edge, value)]
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


def chained_stop(variable, window, start, periods, planned, ratio, level):
    """Control lines that put in variable the stop of a run of one point, started at start, that
    needs periods at ratio times the rate counted in window, (changed, skipped, counted) of the run
    before. Where that run has no such count, or the stop would come after planned, it is planned."""
    changed, skipped, counted = window
    if not 0 < ratio <= 1 or counted < 1 or skipped < 0 or periods < 1 or not planned > start >= 0:
        raise BenchError(f"{variable}: no stop from ratio {ratio}, {skipped} skipped and {counted} counted "
                         f"periods, {periods} periods from {start:.4g} s to {planned:.4g} s")
    first, last, ended, chosen = (f"{variable}_{part}" for part in ("first", "last", "ended", "chosen"))

    # a failed meas keeps the value that its vector had, so both start at 0
    return [f"let {first} = 0", f"let {last} = 0",
            f"meas tran {first} when v(tap0)={level:g} rise={skipped + 1} td={changed:.9g}",
            f"meas tran {last} when v(tap0)={level:g} rise={skipped + counted + 1} td={changed:.9g}",
            f"let {chosen} = {planned:.9g}",
            f"if {last} > {first}",
            f"let {ended} = {start:.9g} + {periods / (ratio * counted):.9g} * ({last} - {first})",
            f"if {ended} < {chosen}", f"let {chosen} = {ended}", "end",
            "end",
            f"echo \"{variable} = $&{chosen}\"", f"set {variable} = \"$&{chosen}\""]


class RingLevel:
    """Ring frequencies from a running ring. A point is (band, vctrl, slowest, fastest, setting),
    where slowest and fastest bound its frequency: the time that it is given comes from the first and
    its run's step from the second. Points close in period share a continuous run, in which the
    sources step from one point to the next, and every run of one call shares one ngspice process.
    With fresh set, each point has a run of its own from the hold."""

    def __init__(self, bench):
        self.bench = bench
        self.solution = None
        self.fewest = np.inf

    def measure(self, name, points, fresh=False, ratio=None):
        """With ratio set, a run of one point that follows another run ends when it has had its
        periods at ratio times the rate that the run before it counted, if that comes before its
        own bound."""
        plans = self.plans(list(range(len(points))), points, fresh)
        plans, waves = self.run(name, plans, points, ratio)
        found, again = self.read(name, plans, points, waves)
        if again:
            # a point that ran out of periods or steps gets a run of its own, sized from the
            # periods that it made
            retried = {index: (*points[index][:2], rate / RETRY_MARGIN, rate * ESTIMATE_SPREAD, points[index][4])
                       for index, rate in again.items()}
            plans = [([index], self.timing([retried[index]]), self.step([retried[index]])) for index in retried]
            more, still = self.read(f"{name}_again", plans, retried, self.run(f"{name}_again", plans, retried)[1])
            if still:
                band, voltage = points[next(iter(still))][:2]
                raise BenchError(f"{name}: band {band:04b} at {voltage:.4f} V: too few periods or time "
                                 "points a period in its own run")
            found.update(more)
        return [found[index] for index in range(len(points))]

    @staticmethod
    def skipped(points, number):
        """Periods skipped before the count of point number of a continuous run."""
        settle = points[number][4][0]
        if not number:
            return settle + START_PERIODS
        if points[number][1] != points[number - 1][1]:
            return max(settle, CONTROL_SETTLE)
        return settle

    @classmethod
    def timing(cls, points):
        """(start, end of the change, stop) of each point of a continuous run from the release."""
        segments, time = [], RING_RELEASE + EDGE
        for number, (_, _, slowest, _, (_, counted, _)) in enumerate(points):
            change = CONTROL_EDGE if number else 0.0
            periods = cls.skipped(points, number) + counted + 1
            segments.append((time, time + change, time + change + periods / slowest))
            time = segments[-1][2]
        return segments

    @staticmethod
    def step(points):
        return 1 / (max(point[3] for point in points) * RING_STEPS)

    def plans(self, indices, points, fresh=False):
        """Runs of points in rising order of period, each holding periods within GROUP_SPREAD of
        its first."""
        order = sorted(indices, key=lambda index: 1 / points[index][3])
        groups = []
        for index in order:
            if groups and not fresh and points[groups[-1][0]][3] <= GROUP_SPREAD * points[index][3]:
                groups[-1].append(index)
            else:
                groups.append([index])
        return [(group, self.timing([points[index] for index in group]),
                 self.step([points[index] for index in group])) for group in groups]

    def sources(self, plan, points):
        vdd = self.bench.vdd
        group, segments, _ = plan
        changes = [segment[0] for segment in segments[1:]]
        found = {"vtune": stepped([points[index][1] for index in group], changes, CONTROL_EDGE)}
        for net in band_bits(0):
            found[f"v{net}"] = stepped([vdd * band_bits(points[index][0])[net] for index in group], changes, EDGE)
        return found

    def chained(self, plans, points, number, ratio):
        """Control lines that set the stop of run number from the run before it and the variable that
        holds it, or no lines and None where the run keeps its own bound."""
        group, segments, _ = plans[number]
        if ratio is None or not number or len(group) != 1:
            return [], None
        before, windows, _ = plans[number - 1]
        members = [points[index] for index in before]
        counted = points[before[-1]][4][1]
        window = (windows[-1][1], self.skipped(members, len(members) - 1), counted)
        periods = self.skipped([points[group[0]]], 0) + points[group[0]][4][1] + 1
        variable = f"ring_stop_{number}"
        return chained_stop(variable, window, segments[0][0], periods, segments[0][2], ratio,
                            self.bench.vdd / 2), variable

    def run(self, name, plans, points, ratio=None):
        """The runs' waves, and the plans with the stops that the runs were given."""
        bench = self.bench
        vdd = bench.vdd
        sources = [self.sources(plan, points) for plan in plans]

        # preset high bypasses the I0 low-pass, whose 13 us node the transient operating point that ff
        # needs leaves unsettled; its DC level is the same either way
        lines = [f"empex ring level with taps, buffers and first divider stages, {len(plans)} runs (schematic)",
                 bench.includes(),
                 f"vdd vdd 0 {vdd}", "vground vss 0 0",
                 f"vresetn resetn 0 {ring_release(vdd)}", f"vmode mode 0 {vdd}", f"vdiv_rstn div_rstn 0 {vdd}",
                 f"vout_en out_en 0 {vdd}", f"vpreset preset 0 {vdd}", "vpump_en pump_en 0 0",
                 "vpump_c1 pump_c1 0 0", f"vpump_c0 pump_c0 0 {vdd}",
                 "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
                 f"vtune vctrl 0 pwl({sources[0]['vtune']})"]
        lines += [f"v{net} {net} 0 pwl({sources[0][f'v{net}']})" for net in band_bits(0)]
        lines += ["xclear resetn bias_ok vss vss vdd vdd out_rstn sky130_fd_sc_hd__and2_1",
                  "cw_out_rstn out_rstn vss 2f",
                  oscillator_lines(run="out_rstn")]
        lines += [f"c{phase} {phase} vss {LOAD}" for phase in PHASES]
        lines += divider_lines()

        # Without a first guess the operating point here needs gmin or source stepping, 500 iterations
        # at tt and 5,600 at ff_n40C_1v89. Node voltages from the first run at the corner cut that to
        # under a hundred at tt and ss, and to about 1,900 at ff_n40C_1v89, which still steps gmin.
        if self.solution is not None:
            driven = {line.split()[1] for line in lines if line.startswith("v")}
            lines += nodeset_lines(self.solution, driven)
        lines += [bench.options(), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "set numdgt=15"]
        stops, measures = {}, []
        for number, (plan, found) in enumerate(zip(plans, sources)):
            chain, stops[number] = self.chained(plans, points, number, ratio)
            if chain:
                # measured on the run before, ahead of its destroy
                lines[-1:-1] = chain
                measures += [line.split()[2] for line in chain if line.startswith("meas ")]
            if number:
                lines += [f"alter {source} pwl = [ {value} ]" for source, value in found.items()]
            _, segments, step = plan
            stop = f"${stops[number]}" if stops[number] else f"{segments[-1][2]:.9g}"
            lines += [f"tran {step:.4g} {stop} 0 {step:.4g}", f"wrdata {name}_{number}.txt v(tap0)", "destroy all"]
        lines += ["rusage all", "quit", ".endc", ".end"]
        log = bench.run(name, "\n".join(lines), may_fail=measures)
        plans = list(plans)
        for number, variable in stops.items():
            if variable:
                group, segments, step = plans[number]
                start, changed, planned = segments[0]
                given = re.findall(rf"^{variable} = (\S+)$", log, re.MULTILINE)
                try:
                    stop = float(given[0]) if len(given) == 1 else math.nan
                except ValueError:
                    stop = math.nan
                if not start < stop <= planned * (1 + 1e-6):
                    raise BenchError(f"{name}: run {number} prints no stop between {start:.4g} and "
                                     f"{planned:.4g} s")
                plans[number] = (group, [(start, changed, stop)], step)
        if self.solution is None:
            try:
                self.solution = operating_point(log)
            except BenchError as error:
                raise BenchError(f"{name}: {error}") from None
        waves = []
        for number, (_, segments, _) in enumerate(plans):
            wave = bench.wave(f"{name}_{number}")
            if wave["time"][-1] < segments[-1][2] * (1 - 1e-6):
                raise BenchError(f"{name}: run {number} ends at {wave['time'][-1]:.4g} s, "
                                 f"before {segments[-1][2]:.4g} s")
            waves.append(wave)
        return plans, waves

    def read(self, name, plans, points, waves):
        """Settled frequencies by index, and the rates of the points to run again."""
        vdd = self.bench.vdd
        found, again = {}, {}
        for (group, segments, _), wave in zip(plans, waves):
            time, tap = wave["time"], wave["v(tap0)"]
            try:
                rising = measure.edges(time, tap, vdd / 2)
            except measure.MeasureError as error:
                raise BenchError(f"{name}: {error}") from None
            members = [points[item] for item in group]
            for number, (index, (_, changed, stop)) in enumerate(zip(group, segments)):
                band, voltage, _, _, (_, counted, tolerance) = points[index]

                # settle and count by the ring's own edges
                skipped = self.skipped(members, number)
                inside = rising[(rising > changed) & (rising <= stop)]
                if inside.size < skipped + counted + 1:
                    if inside.size < 3:
                        raise BenchError(f"{name}: band {band:04b} at {voltage:.4f} V: {inside.size} rising "
                                         "edges after the change")
                    again[index] = float((inside.size - 1) / (inside[-1] - inside[0]))
                    continue
                window = inside[skipped:skipped + counted + 1]
                try:
                    frequency, _ = measure.settled_frequency(time, tap, vdd / 2, window[0], window[-1],
                                                             tolerance=tolerance)
                    steps = measure.points_per_period(time, window)
                except measure.MeasureError as error:
                    raise BenchError(f"{name}: band {band:04b} at {voltage:.4f} V: {error}") from None
                if steps < FEWEST_STEPS:
                    again[index] = frequency
                    continue
                found[index] = frequency
                self.fewest = min(self.fewest, steps)
        return found, again


def band_table(measured):
    """All 16 bands at 0.9 V for the model, the unmeasured ones interpolated in log frequency."""
    codes = sorted(measured)
    logs = [math.log(measured[code]) for code in codes]
    if len(codes) == 1:
        return [measured[codes[0]]] * 16
    low = (logs[1] - logs[0]) / (codes[1] - codes[0])
    high = (logs[-1] - logs[-2]) / (codes[-1] - codes[-2])
    table = []
    for code in range(16):
        if code < codes[0]:
            value = logs[0] + low * (code - codes[0])
        elif code > codes[-1]:
            value = logs[-1] + high * (code - codes[-1])
        else:
            value = float(np.interp(code, codes, logs))
        table.append(math.exp(value))
    return table


def band_estimate(measured, code):
    """Frequency of a band at the preset from the measured ones, taking the period as linear in the
    code between (or beyond) the two nearest."""
    codes = sorted(measured, key=lambda known: (abs(known - code), known))[:2]
    (first, second) = sorted(codes)
    periods = [1 / measured[first], 1 / measured[second]]
    return 1 / (periods[0] + (periods[1] - periods[0]) * (code - first) / (second - first))


def tuning_bounds(slowest, fastest, voltage):
    """Bounds on a band's frequency at voltage from bounds on it at the preset voltage."""
    ratios = [1 + gain * (voltage - PRESET_V) for gain in GAIN_RANGE]
    return slowest * min(ratios), fastest * max(ratios)


def characterise_ring(bench, progress, secant_runs=True):
    ring = RingLevel(bench)

    # The search's first trial and the fastest band run first, from bounds alone, and the other
    # trials are estimated from them, so that the trials that the search will make and the tuning
    # points of the band that it will leave share one running ring. A trial or band that the
    # estimates got wrong runs next.
    measured = {}
    first = [(code, PRESET_V, *FIRST_BANDS[code], ROUGH) for code in FIRST_BANDS]
    for (code, *_), frequency in zip(first, ring.measure("ring_bands", first, ratio=FIRST_RATIO)):
        measured[code] = frequency
        say(f"# ring level, band {code:04b} at {PRESET_V} V: {frequency / 1e6:.2f} MHz", progress)
    tuned, curve = None, {}
    for attempt in range(1, SEARCH_RUNS + 1):
        wanted = set()

        def rate(code):
            if code in measured:
                return measured[code]
            wanted.add(code)
            return band_estimate(measured, code)

        band, steps, count = measure.band_search(rate, REFERENCE_HZ, DIVIDE)
        rate(band)
        if not wanted and tuned == band:
            break
        if attempt == SEARCH_RUNS:
            raise BenchError(f"the band search still needs bands {sorted(wanted)} after {SEARCH_RUNS} runs")
        points = [(code, PRESET_V, band_estimate(measured, code) / ESTIMATE_SPREAD,
                   band_estimate(measured, code) * ESTIMATE_SPREAD, ROUGH) for code in sorted(wanted)]
        tuning = [] if tuned == band else [v for v in TUNING_V if v != PRESET_V]
        if band in measured:
            slowest = fastest = measured[band]
        else:
            slowest, fastest = points[sorted(wanted).index(band)][2:4]
        points += [(band, v, *tuning_bounds(slowest, fastest, v), ROUGH) for v in tuning]
        found = ring.measure(f"ring_search{attempt}", points)
        for (code, voltage, *_), frequency in zip(points, found):
            if voltage == PRESET_V:
                measured[code] = frequency
                say(f"# ring level, band {code:04b} at {PRESET_V} V: {frequency / 1e6:.2f} MHz", progress)
        if tuning:
            tuned, curve = band, {v: frequency for (_, v, *_), frequency in zip(points, found) if v != PRESET_V}

    for code, counted, kept in steps:
        say(f"# search {code:04b}: count {counted}, {'kept' if kept else 'cleared'}", progress)
    say(f"# search leaves band {band:04b} (final count {count})", progress)
    curve[PRESET_V] = measured[band]
    for v in sorted(curve):
        say(f"# ring level, band {band:04b} at {v:.2f} V: {curve[v] / 1e6:.2f} MHz", progress)
    if not curve[TUNING_V[0]] < TARGET_HZ < curve[TUNING_V[-1]]:
        raise BenchError(f"band {band:04b}: {TARGET_HZ / 1e6:.0f} MHz is outside the characterised "
                         f"{curve[TUNING_V[0]] / 1e6:.1f} to {curve[TUNING_V[-1]] / 1e6:.1f} MHz")

    # Runs around the first estimate, then secant runs of the ring level alone to its own lock, each
    # point from the hold. A point that followed another in a running ring read 0.07 % fast at tt
    # against those from the hold, which threw the secant runs and the local gain off.
    estimate = measure.secant_voltage(curve, TARGET_HZ)
    near = [estimate + offset for offset in AROUND_LOCK_V]
    volts, rates = sorted(curve), [curve[v] for v in sorted(curve)]
    points = [(band, v, float(np.interp(v, volts, rates)) / NEAR_SPREAD,
               float(np.interp(v, volts, rates)) * NEAR_SPREAD, AROUND) for v in near]
    if secant_runs:
        points.append((band, estimate, TARGET_HZ / NEAR_SPREAD, TARGET_HZ * NEAR_SPREAD, PRECISE))
    found = ring.measure("ring_near", points, fresh=True)
    for v, frequency in zip(near, found):
        say(f"# ring level, band {band:04b} at {v:.4f} V: {frequency / 1e6:.3f} MHz", progress)

    # coarse points inside the span of the runs around lock are dropped, because their shorter
    # settling can put them out of order with those runs
    secant = {v: f for v, f in curve.items() if not min(near) <= v <= max(near)}
    secant.update(zip(near, found))
    if not secant_runs:
        lock = measure.secant_voltage(secant, TARGET_HZ)
        volts = sorted(secant)
        _, gain = measure.local_slope(volts, [secant[v] for v in volts], TARGET_HZ)
        say(f"# ring level near {lock:.4f} V in band {band:04b}, local gain {gain / 1e6:.0f} MHz/V", progress)
        say(f"# ring level, fewest time points a period in a measured window {ring.fewest:.1f}", progress)
        return {"table": band_table(measured), "measured": sorted(measured), "band": band,
                "curve": secant, "lock": lock, "gain": gain}
    secant[estimate] = found[-1]
    say(f"# secant run 1: {estimate:.5f} V gives {found[-1] / 1e6:.3f} MHz", progress)
    voltage = estimate
    for index in range(2, SECANT_RUNS + 2):
        following = measure.secant_voltage(secant, TARGET_HZ)
        if abs(following - voltage) <= LOCK_TOLERANCE_V:
            break
        if index > SECANT_RUNS:
            raise BenchError(f"band {band:04b}: no lock voltage within {LOCK_TOLERANCE_V * 1e3:.1f} mV "
                             f"after {SECANT_RUNS} secant runs")
        voltage = following
        secant[voltage], = ring.measure(f"ring_secant{index}", [(band, voltage, TARGET_HZ / NEAR_SPREAD,
                                                                  TARGET_HZ * NEAR_SPREAD, PRECISE)])
        say(f"# secant run {index}: {voltage:.5f} V gives {secant[voltage] / 1e6:.3f} MHz", progress)
    lock = voltage

    # runs closer than NEAREST_V to a kept one would bend the fit by their own noise
    fitted = {}
    for v in sorted(secant, key=lambda v: abs(v - lock)):
        if all(abs(v - kept) > NEAREST_V for kept in fitted):
            fitted[v] = secant[v]
    volts = sorted(fitted)
    _, gain = measure.local_slope(volts, [fitted[v] for v in volts], TARGET_HZ)
    say(f"# ring level lock voltage {lock:.5f} V in band {band:04b}, local gain "
        f"{gain / 1e6:.0f} MHz/V ({gain / TARGET_HZ:.2f} per volt)", progress)
    say(f"# ring level, fewest time points a period in a measured window {ring.fewest:.1f}", progress)
    return {"table": band_table(measured), "measured": sorted(measured), "band": band,
            "curve": fitted, "lock": lock, "gain": gain}


# pump and filter

def filter_devices(netlist):
    text = Path(netlist).read_text()
    block = re.search(r"^\.subckt\s+filter\s+(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise BenchError("no filter subcircuit in the netlist")
    lines = []
    for line in block.group(1).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    if lines[0].split()[0] != "vctrl":
        raise BenchError(f"filter ports start with {lines[0].split()[0]}, not vctrl")
    resistors = [line.split() for line in lines if "res_high_po" in line]
    capacitors = [line.split() for line in lines if "cap_mim_m3_1" in line]

    # follow the res_high_po chain from vctrl to the node where C1 sits
    chain, node = [], "vctrl"
    while True:
        step = [fields for fields in resistors if node in fields[1:3] and fields not in chain]
        if len(step) != 1:
            break
        chain.append(step[0])
        node = step[0][2] if step[0][1] == node else step[0][1]
        if any(node in fields[1:3] for fields in capacitors):
            break
    c1 = [fields for fields in capacitors if node in fields[1:3]]
    c2 = [fields for fields in capacitors if "vctrl" in fields[1:3]]
    if not chain or len(c1) != 1 or len(c2) != 1:
        raise BenchError("the filter's R, C1 and C2 can't be told apart in the netlist")
    return chain, c1[0], c2[0], node


def copy_device(fields, rename):
    # nodes left out of rename (the body terminals) go to ground, as vss does in the filter
    parts = [fields[0] + "_copy"]
    for field in fields[1:]:
        parts.append(field if "=" in field or field.startswith("sky130") else rename.get(field, "0"))
    return " ".join(parts)


def characterise_pump_and_filter(bench, lock, progress):
    vdd = bench.vdd
    chain, c1, c2, c1_node = filter_devices(bench.netlist)
    inner = {}
    for fields in chain:
        for node in fields[1:3]:
            inner.setdefault(node, f"r_{node}")
    inner["vctrl"] = "r_top"
    inner[c1_node] = "r_bottom"
    name = "pump_filter"
    lines = [f"empex pump currents at {lock:.4f} V and filter elements (schematic)",
             bench.includes(),
             f"vdd vdd 0 {vdd}", "vground vss 0 0", f"vtune vctrl 0 dc {lock:.6f} ac 1",
             "vrun run 0 0", "vout_en out_en 0 0", "vout_rstn out_rstn 0 0", "vpreset preset 0 0",
             f"vpump_en pump_en 0 {vdd}", "vpump_c1 pump_c1 0 0", f"vpump_c0 pump_c0 0 {vdd}",
             f"vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    lines += [f"v{net} {net} 0 0" for net in band_bits(0)]
    lines += [oscillator_lines(), "* the filter's own elements, copied from the netlist"]
    lines += [copy_device(fields, inner) for fields in chain]
    lines += [copy_device(c1, {c1_node: "c_one"}), copy_device(c2, {"vctrl": "c_two"}),
              f"vrtop r_top 0 {lock + 0.05:.6f}", f"vrbottom r_bottom 0 {lock - 0.05:.6f}",
              f"vcone c_one 0 dc {lock:.6f} ac 1", f"vctwo c_two 0 dc {lock:.6f} ac 1",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op", "let iup = i(vtune)", "let rfilter = 0.1/i(vrbottom)",
              "echo \"pump_up = $&iup\"", "echo \"filter_r = $&rfilter\"",
              f"let lowpass = v({I0_LOWPASS})", "let mirror = v(i0)", "echo \"i0_level = $&mirror\"",
              "echo \"i0_lowpass = $&lowpass\"",
              "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
              "op", "let idn = -i(vtune)", "echo \"pump_dn = $&idn\"",
              "alter vdn dc=0", f"alter vdnb dc={vdd}",
              "op", "let ileak = -i(vtune)", "echo \"pump_leak = $&ileak\""]
    # the pump unit follows vctrl through the ring's bias, so the model takes it as a table
    for index, control in enumerate(PUMP_CONTROLS):
        lines += [f"alter vtune dc={control}",
                  f"alter vup dc={vdd}", "alter vupb dc=0", "op", "let iup = i(vtune)",
                  f"echo \"pump_up_{index} = $&iup\"",
                  "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
                  "op", "let idn = -i(vtune)", f"echo \"pump_dn_{index} = $&idn\"",
                  "alter vdn dc=0", f"alter vdnb dc={vdd}"]
    lines += [f"alter vtune dc={lock:.6f}",
              "ac lin 1 1e6 1e6",
              "let cone = -imag(i(vcone))/(2*pi*1e6)", "let ctwo = -imag(i(vctwo))/(2*pi*1e6)",
              "echo \"filter_c1 = $&cone\"", "echo \"filter_c2 = $&ctwo\"",
              "destroy all",
              f"ac dec {ADMITTANCE_PER_DECADE} {ADMITTANCE_START:g} {ADMITTANCE_STOP:g}",
              "let hertz = real(frequency)", "let yreal = -real(i(vtune))", "let yimag = -imag(i(vtune))",
              f"wrdata {name}_ac.txt hertz yreal yimag",
              "rusage all", ".endc", ".end"]
    text = bench.run(name, "\n".join(lines))
    values = {}
    table = [f"pump_{path}_{index}" for index in range(len(PUMP_CONTROLS)) for path in ("up", "dn")]
    for key in ["pump_up", "pump_dn", "pump_leak", "filter_r", "filter_c1", "filter_c2", "i0_level",
                "i0_lowpass"] + table:
        found = re.findall(rf"^{key} = (\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name}: no {key} in the log")
        values[key] = float(found[0])
    if not (min(values[key] for key in table) > 0 and values["filter_r"] > 0
            and values["filter_c1"] > values["filter_c2"] > 0):
        raise BenchError(f"{name}: pump or filter values out of sense: {values}")
    # the I0 low-pass carries no DC current, so its node sits at the mirror's gate in a true DC
    # operating point; a larger gap says that the operating point is not settled
    if abs(values["i0_lowpass"] - values["i0_level"]) > I0_MATCH_V:
        raise BenchError(f"{name}: the I0 low-pass sits at {values['i0_lowpass']:.4f} V against the "
                         f"mirror's {values['i0_level']:.4f} V")
    middle = PUMP_CONTROLS.index(NORMALISED_AT)
    for path in ("up", "dn"):
        values[f"pump_{path}_table"] = [values[f"pump_{path}_{index}"] / values[f"pump_{path}_{middle}"]
                                        for index in range(len(PUMP_CONTROLS))]
        values[f"pump_{path}_middle"] = values[f"pump_{path}_{middle}"]
    values["c1_node"] = c1_node

    # the model's C2 is all that the pump sees at vctrl besides the R and C1 branch
    ac = read_columns(bench.folder / f"{name}_ac.txt", ["frequency", "hertz", "yreal", "yimag"])
    try:
        values["node_r"], values["node_c1"], values["node_c2"] = fit_filter(ac["hertz"],
                                                                            ac["yreal"] + 1j * ac["yimag"])
    except ModelError as error:
        raise BenchError(f"{name}: admittance at vctrl: {error}") from None

    say("# pump over vctrl, up/down: " + ", ".join(
        f"{control:.1f} V {values[f'pump_up_{index}'] * 1e6:.2f}/{values[f'pump_dn_{index}'] * 1e6:.2f} uA"
        for index, control in enumerate(PUMP_CONTROLS)), progress)
    say(f"# pump at {lock:.4f} V: up {values['pump_up'] * 1e6:.2f} uA, down "
        f"{values['pump_dn'] * 1e6:.2f} uA, off {values['pump_leak'] * 1e9:.3f} nA", progress)
    say(f"# filter from the netlist: R {values['filter_r'] / 1e3:.2f} kohm ({len(chain)} res_high_po), "
        f"C1 {values['filter_c1'] * 1e12:.2f} pF, C2 {values['filter_c2'] * 1e12:.2f} pF", progress)
    say(f"# admittance at vctrl with its neighbours, fitted: R {values['node_r'] / 1e3:.2f} kohm, "
        f"C1 {values['node_c1'] * 1e12:.2f} pF, C2 {values['node_c2'] * 1e12:.3f} pF", progress)
    return values


# settling run: behavioural ring and dividers, the rest on transistors

def frequency_table(curve):
    volts = sorted(curve)
    return ", ".join(f"{v:.6f}, {curve[v] / 1e6:.6f}" for v in volts)


def edge_breakpoints(edges, before, after, step):
    """PWL points of a source that holds 0 V, with a breakpoint every step from before each edge
    to after it."""
    count = int(round((before + after) / step)) + 1
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - before + k * step:.6e} 0" for k in range(count)]
    return " ".join(points)


def without_ring(lines):
    """The shared oscillator lines with the ring level taken out and its bias inputs loaded."""
    kept, ports, inside = [], None, False
    for line in lines.splitlines():
        if line.startswith("xringtaps"):
            ports, inside = line.split()[1:], True
            if kept and kept[-1].startswith("*"):
                kept.pop()
        elif inside and line.startswith("+"):
            ports += line[1:].split()
        else:
            inside = False
            kept.append(line)
    if ports is None:
        raise BenchError("the oscillator lines hold no ring level")
    ports = ports[:-1]
    loads = [RING_INPUTS[net] for net in ports if net in RING_INPUTS]
    unknown = [net for net in ports if net not in RING_INPUTS and net not in RING_OTHER_PORTS
               and not re.fullmatch(r"(ph|tap|band)\d", net)]
    if unknown:
        raise BenchError("the ring level has inputs with no stand-in in the settling run: "
                         + " ".join(unknown))
    return "\n".join(kept + ["* the stages' gates, as the load of the ring's bias lines"] + loads)


def settling_deck(bench, ring, element, cycles):
    vdd = bench.vdd
    first = 2e-9
    compared = first + PRESET_CYCLES * PERIOD
    release = compared - 4e-9
    stop = compared + cycles * PERIOD + PERIOD / 2
    # the oscillator runs at the reference rate until the compared reference edge, and its phase,
    # which rises through half a cycle at each fb_clk rising edge, puts that edge START_ERROR later
    gate = compared + EDGE / 2
    start = 360 * ((0.5 - REFERENCE_HZ * (gate + START_ERROR)) % 1.0)
    static = {"pump_c1": 0, "pump_c0": 1}
    waves = {"pump_en": step_wave(vdd, release), "preset": step_wave(vdd, release, falling=True)}
    lines = [f"empex settling run at /12 in band {ring['band']:04b}, behavioural ring and dividers, "
             "refbuf, pfd, pump, pumpref, filter, bias and the ring's bias chain on transistors (schematic)",
             bench.includes(),
             f"vdd_ip vdd 0 {vdd}", f"vdd_logic vlogic 0 {vdd}", "vground vss 0 0"]
    lines += logic_drives(vdd, static, waves)
    lines += ["* reference through 50 ohm",
              f"vref ref_source 0 pulse(0 {vdd} {first:.6g} {EDGE:g} {EDGE:g} "
              f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
              "rref ref_source ref_in 50",
              "xrefbuf ref_in ref_clk vdd vss refbuf",
              "xpfd ref_clk fb_clk pump_en up upb dn dnb win_up win_dn vdd vss pfd",
              without_ring(oscillator_lines()),
              "* ring and dividers, behavioural, fitted to the ring level's runs at this corner",
              f"vgate ring_gate 0 pwl(0 0 {gate:.6g} 0 {gate + 10e-12:.6g} 1)",
              f"brate rate 0 v = v(ring_gate) * pwl(v(vctrl), {frequency_table(ring['curve'])})"
              f" + (1 - v(ring_gate)) * {TARGET_HZ / 1e6:g}",
              "aring rate fb_digital ring_divided",
              f".model ring_divided d_osc(cntl_array=[1 1e5] freq_array=[{1e6 / DIVIDE:g} {1e11 / DIVIDE:g}] "
              f"duty_cycle=0.5 init_phase={start:.6f} rise_delay=1e-12 fall_delay=1e-12)",
              "afb_bridge [fb_digital] [fb_drive] fb_bridge",
              f".model fb_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
              "t_rise=100p t_fall=100p)",
              "xfb_stage fb_drive vss vss vdd vdd fb_clk sky130_fd_sc_hd__buf_2",
              "* wire loads and logic inputs"]
    lines += [f"cw_{net} {net} vss 2f" for net in ["ref_clk", "fb_clk", "up", "upb", "dn", "dnb",
                                                   "win_up", "win_dn", "pump_en", "preset"]]

    # Steps of up to SETTLING_MAX_STEP scatter the ref_clk edges of the transistor refbuf by up to
    # 8 ps from cycle to cycle, and the locked error with them. Breakpoints every FINE_STEP around
    # each reference edge of the last cycles, where the static error is read, hold that scatter
    # under 1 ps. The window runs on FINE_AFTER past the edge because the pump is still settling a
    # few ns after its pulses. Ending it 1 ns after the edge put the static error at ss 1.0 ps below
    # the run with breakpoints across the whole cycles, and 4 ns brought it within 0.1 ps.
    edges = [first + k * PERIOD for k in range(math.ceil((stop - first) / PERIOD))][-FINE_CYCLES - 1:]
    lines += ["* breakpoints around the reference edges that the static error reads",
              f"vfine fine 0 pwl({edge_breakpoints(edges, FINE_BEFORE, FINE_AFTER, FINE_STEP)})",
              "rfine fine 0 1meg"]
    lines += [f"xin_{net} {net} 0 0 vlogic vlogic {net}_logic sky130_fd_sc_hd__buf_2"
              for net in ["ref_clk", "fb_clk", "win_up", "win_dn"]]
    lines += [f".ic v(vctrl)={PRESET_V} v(xfilter.{element['c1_node']})={PRESET_V}",
              bench.options()]
    vectors = ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", f"v(xfilter.{element['c1_node']})"]
    lines.append(".save " + " ".join(vectors))
    lines += [bench.control(f"tran 10p {stop:.9g} 0 {SETTLING_MAX_STEP:g}", vectors, "settling.txt"),
              ".end"]
    return "\n".join(lines), compared, stop


def cycle_view(time, reference, feedback, ring_edges, compared, last, level):
    """Phase error and ring periods of each reference cycle from the compared edge up to last."""
    keep = (time >= compared - PERIOD / 2) & (time <= last + PERIOD / 2)
    references = measure.edges(time[keep], reference[keep], level)
    errors = measure.phase_errors(time[keep], reference[keep], feedback[keep], level)
    if errors.size != references.size:
        raise BenchError(f"{references.size - errors.size} reference edges have no fb_clk edge "
                         "within half a period")
    periods = measure.periods_per_cycle(references, ring_edges)
    return references[:-1], errors[:-1], periods


def settling_run(bench, ring, element, progress):
    rc = element["filter_r"] * element["filter_c1"]
    cycles = max(SETTLING_CYCLES_LEAST, math.ceil(SETTLING_TIME_CONSTANTS * rc * REFERENCE_HZ))
    deck, compared, stop = settling_deck(bench, ring, element, cycles + 1)
    say(f"# settling run: {cycles} reference cycles, R*C1 {rc * 1e9:.0f} ns", progress)
    wave = bench.run("settling", deck, stop=stop, data="settling")
    vdd = bench.vdd
    time = wave["time"]
    vctrl = wave["v(vctrl)"]
    low, high = min(ring["curve"]), max(ring["curve"])
    if vctrl.min() < low or vctrl.max() > high:
        raise BenchError(f"settling run: vctrl reaches {vctrl.min():.3f} to {vctrl.max():.3f} V, "
                         f"outside the characterised {low:.2f} to {high:.2f} V")

    # ring edges of the behavioural divider, twelve evenly spaced in each fb_clk period
    feedback = measure.edges(time, wave["v(fb_clk)"], vdd / 2)
    ring_edges = measure.phase_edges(feedback, DIVIDE * np.arange(feedback.size))
    references, errors, periods = cycle_view(time, wave["v(ref_clk)"], wave["v(fb_clk)"], ring_edges,
                                             compared, compared + cycles * PERIOD, vdd / 2)
    locked, first = measure.locked_run(errors, periods)
    mid = np.interp(references + PERIOD / 2, time, vctrl)
    say(f"# settling run: first error {errors[0] * 1e12:.0f} ps, {locked} locked cycles "
        f"from cycle {'none' if first is None else first + 1} of {errors.size}", progress)

    return {"errors": errors, "periods": periods, "locked": locked, "first": first, "vctrl": mid,
            "vfinal": float(mid[-1])}


# transistor runs of the whole core

def core_deck(bench, band, start_v, element, reference, waves, stop, name, preset_until=None,
              solution=None):
    vdd = bench.vdd
    static = {"mode": 1, "pump_c1": 0, "pump_c0": 1, **band_bits(band)}
    waves = {"resetn": ring_release(vdd), **waves}
    waves["preset"] = step_wave(vdd, preset_until, falling=True) if preset_until else step_wave(vdd)
    lines = [f"empex loop at /12 in band {band:04b}, every analog block on transistors (schematic)",
             bench.includes(),
             f"vdd_ip vdd 0 {vdd}", f"vdd_logic vlogic 0 {vdd}"]
    lines += logic_drives(vdd, static, waves)
    lines += ["* reference through 50 ohm", f"vref ref_source 0 {reference}", "rref ref_source ref_in 50",
              f"xcore {CORE_PORTS.replace('vss', '0')} empex_core",
              "* lane samplers and logic inputs"]
    lines += [f"c{phase} {phase} 0 {LOAD}" for phase in PHASES]
    lines += [f"xin_{net} {net} 0 0 vlogic vlogic {net}_logic sky130_fd_sc_hd__buf_2"
              for net in ["ref_clk", "fb_clk", "aux_clk", "win_up", "win_dn", "bias_ok"]]
    c1_node = element["c1_node"]
    lines.append(f".ic v(vctrl)={start_v:.6f} v(xcore.xfilter.{c1_node})={start_v:.6f} "
                 f"v(xcore.{I0_LOWPASS})={element['i0_level']:.6f}")

    # At ff_n40C_1v89 every DC method can fail, and ngspice's transient fallback ignores .ic, which
    # left vctrl at 0.70 V and the ring at 550 MHz. Bench sources hold the three nodes through
    # switches that open 1 ps into the run; with them the DC operating point converges there.
    lines += ["* bench hold of vctrl, C1 and the I0 low-pass through the operating point",
              "vhold hold 0 pwl(0 1 1p 1 2p 0)",
              f"vhold_vctrl hold_vctrl 0 {start_v:.6f}",
              "shold_vctrl hold_vctrl vctrl hold 0 bench_hold",
              f"shold_c1 hold_vctrl xcore.xfilter.{c1_node} hold 0 bench_hold",
              f"vhold_i0 hold_i0 0 {element['i0_level']:.6f}",
              f"shold_i0 hold_i0 xcore.{I0_LOWPASS} hold 0 bench_hold",
              ".model bench_hold sw vt=0.5 vh=0.1 ron=100 roff=1e13"]
    if solution is not None:
        held = {line.split()[1] for line in lines if line.startswith("v")}
        held |= {"vctrl", f"xcore.xfilter.{c1_node}", f"xcore.{I0_LOWPASS}"}
        lines += nodeset_lines(solution, held)
    lines.append(bench.options())
    vectors = ["v(ref_clk)", "v(fb_clk)", "v(xcore.tap0)", "v(vctrl)", "v(xcore.up)", "v(xcore.dn)",
               "i(vdd_ip)"] + [f"v({phase})" for phase in PHASES]
    lines.append(".save " + " ".join(vectors))
    lines += [bench.control(f"tran 5p {stop:.9g} 0 {1 / TARGET_HZ / STEPS_PER_PERIOD:.4g}",
                            vectors, f"{name}.txt"), ".end"]
    return "\n".join(lines)


def probe_feedback(bench, band, start_v, element, preset):
    """The fb_clk edge that the loop compares first, the delay from the reference source to ref_clk
    and the node voltages of the operating point."""
    vdd = bench.vdd
    # the second fb_clk edge comes within 24 ring periods of the release
    stop = RELEASE + 2 * PERIOD + 2e-9
    reference = pwl([(0, 0.0), (PROBE_EDGE, 0.0), (PROBE_EDGE + EDGE, vdd)])
    waves = {"pump_en": step_wave(vdd), "div_rstn": step_wave(vdd, RELEASE), "out_en": step_wave(vdd)}
    deck = core_deck(bench, band, start_v, element, reference, waves, stop, "probe",
                     preset_until=stop + 1e-9 if preset else None)
    wave = bench.run("probe", deck, stop=stop, data="probe")
    feedback = measure.edges(wave["time"], wave["v(fb_clk)"], vdd / 2)
    feedback = feedback[feedback > RELEASE]
    references = measure.edges(wave["time"], wave["v(ref_clk)"], vdd / 2)
    if feedback.size < 2 or references.size != 1:
        raise BenchError(f"probe: {feedback.size} fb_clk edges after the release and "
                         f"{references.size} ref_clk edges")

    try:
        solution = operating_point((bench.folder / "probe.log").read_text(errors="replace"))
    except (OSError, BenchError) as error:
        raise BenchError(f"probe: {error}") from None

    # the first fb_clk period after the release can be short, so the loop compares from the second edge
    return float(feedback[1]), float(references[0] - PROBE_EDGE), solution


def transistor_run(bench, band, start_v, element, error, before, after, name, preset=False,
                   progress=None):
    vdd = bench.vdd
    # The probe's operating point is the run's first guess, so the run's own converges in a few
    # iterations and not through gmin stepping. A probe rerun from that guess at tt put its fb_clk
    # edges within a femtosecond of the first.
    compared_fb, delay, solution = probe_feedback(bench, band, start_v, element, preset)
    compared = compared_fb - error
    first = compared - delay
    skipped = 0
    while first - PERIOD > EDGE:
        first -= PERIOD
        skipped += 1
    stop = compared + (before + after) * PERIOD + PERIOD / 2
    release = compared - 4e-9
    waves = {"pump_en": step_wave(vdd, release), "div_rstn": step_wave(vdd, RELEASE),
             "out_en": step_wave(vdd, compared - PERIOD / 2)}
    reference = reference_wave(vdd, first, stop, skipped + before)
    deck = core_deck(bench, band, start_v, element, reference, waves, stop, name,
                     preset_until=release if preset else None, solution=solution)
    if progress is None:
        wave = bench.run(name, deck, stop=stop, data=name)
    else:
        wave = watched_run(bench, name, deck, stop, progress)

    time = wave["time"]
    ring_edges = measure.edges(time, wave["v(xcore.tap0)"], vdd / 2)
    references, errors, periods = cycle_view(time, wave["v(ref_clk)"], wave["v(fb_clk)"], ring_edges,
                                             compared, compared + (before + after) * PERIOD, vdd / 2)
    if errors.size < before + after:
        raise BenchError(f"{name}: {errors.size} compared cycles, need {before + after}")
    return {"wave": wave, "references": references, "errors": errors, "periods": periods,
            "compared": compared, "before": before}


def watched_run(bench, name, deck, stop, progress):
    """Bench.run in the background, with a line of progress every minute from ngspice's CPU time."""
    result = {}

    def work():
        try:
            result["wave"] = bench.run(name, deck, stop=stop, data=name)
        except BenchError as error:
            result["error"] = error

    worker = threading.Thread(target=work)
    worker.start()
    started = clock.monotonic()
    while worker.is_alive():
        worker.join(60)
        if worker.is_alive():
            say(f"# {name}: ngspice running, {child_cpu():.0f} s of CPU, "
                f"{clock.monotonic() - started:.0f} s since start", progress)
    if "error" in result:
        raise result["error"]
    return result["wave"]


def child_cpu():
    # ngspice's user and system time, read from /proc for every child of this process
    total = 0.0
    tick = os.sysconf("SC_CLK_TCK")
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if int(fields[1]) == os.getpid():
            total += (int(fields[11]) + int(fields[12])) / tick
    return total


def runts_and_power(bench, run, window_cycles):
    vdd = bench.vdd
    wave = run["wave"]
    time = wave["time"]
    count = sum(measure.clock_runts(time, wave[f"v({phase})"], vdd, 1 / TARGET_HZ) for phase in PHASES)
    lock_edges = run["references"][run["before"] - window_cycles:run["before"] + 1]
    first, start, end = measure.power_window(time, [wave[f"v({phase})"] for phase in PHASES],
                                             lock_edges, vdd / 2, DIVIDE)
    inside = (time >= start) & (time <= end)
    power = -vdd * np.trapezoid(wave["i(vdd_ip)"][inside], time[inside]) / (end - start)
    return count, power, (run["before"] - window_cycles + first, run["before"])


# model

def model_parameters(ring, element, reset, bench):
    curve = ring["curve"]
    base = ring["table"][ring["band"]]
    volts = sorted(curve)
    return Parameters(
        reference_hz=REFERENCE_HZ, vdd=bench.vdd, preset_v=PRESET_V, band_hz=list(ring["table"]),
        tuning_v=volts, tuning_ratio=[curve[v] / base for v in volts],
        pump_up_a=element["pump_up_middle"], pump_dn_a=element["pump_dn_middle"], pump_v=PUMP_CONTROLS,
        pump_up_ratio=element["pump_up_table"], pump_dn_ratio=element["pump_dn_table"],
        filter_r=element["filter_r"],
        filter_c1=element["filter_c1"], filter_c2=element["node_c2"], pfd_reset_s=reset,
        window_s=WINDOW_S, leakage_a=element["pump_leak"], aux_divide=AUX_DIVIDE, ring_start_s=0.0,
        source={"run": "loop bench, ring level, pump and filter copies and transistor run (schematic)",
                "band_hz": "bands " + " ".join(f"{code:04b}" for code in ring["measured"])
                           + " measured at 0.9 V, the others interpolated in log frequency",
                "filter_c2": "admittance at vctrl with the pump, the ring's bias and the wire load, fitted",
                "window_s": "planned lock window, not measured here",
                "ring_start_s": "not measured here; the step response starts in lock"})


def compare_step(bench, run, ring, element, reset, progress):
    """The model against the transistor run over the step, in two ways, both records holding the
    step's stretched cycle at the same index and taken from their first cycle. The largest
    difference starts the model from the run's own state: a vctrl offset and a drift current into
    the filter fitted to the cycles before the step, because the run starts a little off the ring
    level's curve and pulls in. The loop-gain factor k on both pump currents is fitted together
    with the offset and a decaying creep over every cycle, because a start state fitted to the
    pull-in alone and then held carries its error over the step into k."""
    before = run["before"]
    errors = run["errors"][:before + AFTER_STEP]
    measured = errors[before:] - errors[0]
    try:
        params = model_parameters(ring, element, reset, bench)
        params.dump(bench.folder / "model_parameters.toml")
        offset, drift = fit_start_state(params, ring["band"], DIVIDE, errors[:before], PUMP_CODE)
        model = step_record(params, ring["band"], DIVIDE, STEP, before, AFTER_STEP, offset, drift,
                            pump_code=PUMP_CODE)
        fit = fit_step_record(params, ring["band"], DIVIDE, errors, before, STEP, PUMP_CODE)
        fitted = step_record(params, ring["band"], DIVIDE, STEP, before, AFTER_STEP, fit.offset_v,
                             fit.creep_a, fit.creep_rate, fit.gain, PUMP_CODE)
    except ModelError as error:
        raise BenchError(f"model: {error}") from None
    steady = fit.creep_rate * errors.size * PERIOD < 0.01
    creep = "steady over the record" if steady else f"decaying over {1e9 / fit.creep_rate:.0f} ns"
    say(f"# start state fitted to the {before} cycles before the step: vctrl offset "
        f"{offset * 1e3:+.3f} mV, drift {drift * 1e9:+.1f} nA into the filter", progress)
    say(f"# fitted together over all {errors.size} cycles: k = {fit.gain:.3f} +- {fit.gain_error:.3f} "
        f"on both pump currents, vctrl offset {fit.offset_v * 1e3:+.3f} mV, creep "
        f"{fit.creep_a * 1e9:+.1f} nA into the filter {creep}, residual {fit.residual_s * 1e12:.1f} ps rms",
        progress)
    say(f"# transistor run from its first cycle (ps): "
        + " ".join(f"{value * 1e12:.1f}" for value in errors - errors[0]), progress)
    say("# model from the start state (ps): "
        + " ".join(f"{value * 1e12:.1f}" for value in model - model[0]), progress)
    say("# model fitted with k (ps): "
        + " ".join(f"{value * 1e12:.1f}" for value in fitted - fitted[0]), progress)
    correction = measure.step_correction(measured, -STEP)
    if correction <= 0:
        raise BenchError(f"transistor run: the error moves {correction * 1e12:.0f} ps away from "
                         "lock after the step, a correction of the wrong sign")
    return measure.step_difference(model[before:] - model[0], measured, STEP), correction, fit


def plot(path, errors, vctrl, locked, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    cycle = np.arange(1, errors.size + 1)
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(5, 4), sharex=True, dpi=80)
    top.plot(cycle, vctrl, color="tab:blue")
    top.set_ylabel("vctrl (V)")
    bottom.plot(cycle, errors * 1e12, color="tab:red")
    bottom.plot(cycle[locked], errors[locked] * 1e12, ".", color="tab:green", markersize=3)
    for level in (300, -300):
        bottom.axhline(level, color="grey", linewidth=0.5)
    bottom.set_ylabel("pfd error (ps)")
    bottom.set_xlabel("reference cycle")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def lock_mask(errors, periods):
    return (np.abs(errors) <= 300e-12) & (periods == DIVIDE)


# the split: settling run, then the transistor run from the ring's own lock voltage

def split(bench):
    ring = characterise_ring(bench, None)
    element = characterise_pump_and_filter(bench, ring["lock"], None)

    settled = settling_run(bench, ring, element, None)
    errors = settled["errors"]
    locked = settled["locked"]
    static = None
    if locked:
        try:
            static = measure.static_error(errors)
        except measure.MeasureError as error:
            print(f"# settling run: {error}")
    print(f"# settling run, behavioural ring and dividers: error per cycle (ps): "
          + " ".join(f"{value * 1e12:.0f}" for value in errors))
    print(f"# settling run: vctrl at the end "
          f"{settled['vfinal']:.4f} V against the ring level's lock {ring['lock']:.4f} V")
    plot(bench.folder / "lock.png", errors, settled["vctrl"], lock_mask(errors, settled["periods"]),
         "settling run at /12, behavioural ring and dividers, schematic")
    print("# settling run, behavioural ring and dividers")
    print(f"locked_cycles = {locked}")
    if not locked:
        raise BenchError("settling run: no locked cycle")
    # an unsettled tail gives no static error, so its row fails, while the transistor run still
    # reports the rows that it makes
    if static is None:
        message = "settling run: the last 16 cycles are not settled, so phase_error_ps is not printed"
        print(f"# {message}")
        print(f"loop: {message}", file=sys.stderr)
    else:
        print("# settling run, behavioural ring and dividers (signed mean of the last 16 cycles "
              f"{np.mean(errors[-16:]) * 1e12:+.1f} ps)")
        print(f"phase_error_ps = {static * 1e12:.1f}")

    signed = float(np.mean(errors[-16:]))
    run = transistor_run(bench, ring["band"], ring["lock"], element, signed,
                         LOCKED_BEFORE_STEP, AFTER_STEP, "transistor")
    report_transistor(bench, run, ring, element, "transistor run", LOCKED_BEFORE_STEP)


def pfd_reset(bench, run, window):
    """UP and DN both rise in a locked cycle, and the shorter of the two lasts the reset delay."""
    wave = run["wave"]
    time = wave["time"]
    start, end = run["references"][run["before"] - window], run["references"][run["before"]]
    inside = (time >= start - 1e-9) & (time <= end)
    up, dn = (measure.pulse_widths(time[inside], wave[name][inside], bench.vdd / 2)
              for name in ("v(xcore.up)", "v(xcore.dn)"))
    count = min(up.size, dn.size)
    if count < window // 2:
        raise BenchError(f"{count} UP and DN pulse pairs in {window} locked cycles")
    return float(np.median(np.minimum(up[:count], dn[:count])))


def report_transistor(bench, run, ring, element, label, window, progress=None):
    errors, periods, before = run["errors"], run["periods"], run["before"]
    say(f"# {label}: error per cycle (ps): " + " ".join(f"{value * 1e12:.0f}" for value in errors),
        progress)
    say(f"# {label}: ring periods per cycle: " + " ".join(str(value) for value in periods), progress)
    wrong = [k + 1 for k in range(before - window, before) if periods[k] != DIVIDE]
    if wrong:
        raise BenchError(f"{label}: the ring does not make {DIVIDE} periods in cycles {wrong}")
    locked, _ = measure.locked_run(errors[before - window:before], periods[before - window:before])
    if locked < window:
        raise BenchError(f"{label}: {locked} of the {window} cycles before the step are locked")

    count, power, (start, end) = runts_and_power(bench, run, window)
    say(f"# {label}, all eight phases over the whole run", progress)
    say(f"runts = {count}", progress)
    say(f"# {label}, cycles {start + 1} to {end} in lock, eight phases into {LOAD}F", progress)
    say(f"power_mw = {power * 1e3:.3f}", progress)

    reset = pfd_reset(bench, run, window)
    say(f"# {label}: pfd reset width {reset * 1e12:.0f} ps in lock", progress)
    percent, correction, fit = compare_step(bench, run, ring, element, reset, progress)
    say(f"# {label} against the model after a {STEP * 1e12:.0f} ps reference step "
        f"(correction {correction * 1e12:.0f} ps over the first three cycles)", progress)
    say(f"step_error_pct = {percent:.1f}", progress)
    say(f"# {label} against the model over every cycle: |k - 1| of the fitted loop-gain factor "
        f"(standard error {fit.gain_error * 100:.1f} %)", progress)
    say(f"loop_gain_agreement_pct = {abs(fit.gain - 1) * 100:.1f}", progress)


# the whole transistor loop from the preset

def whole(bench):
    progress = bench.folder / "progress.txt"
    progress.write_text("")
    say(f"# whole loop at {bench.corner}: characterisation", progress)
    ring = characterise_ring(bench, progress, secant_runs=False)
    element = characterise_pump_and_filter(bench, ring["lock"], progress)

    rc = element["filter_r"] * element["filter_c1"]
    cycles = max(WHOLE_LEAST, math.ceil(WHOLE_TIME_CONSTANTS * rc * REFERENCE_HZ))
    say(f"# whole loop: the transistor run from the preset, {cycles} cycles to settle, then "
        f"{AFTER_STEP} after a {STEP * 1e12:.0f} ps step", progress)
    run = transistor_run(bench, ring["band"], PRESET_V, element, START_ERROR, cycles,
                         AFTER_STEP, "whole", preset=True, progress=progress)
    errors, periods = run["errors"], run["periods"]
    settling = errors[:cycles]
    locked, first = measure.locked_run(settling, periods[:cycles])
    mid = np.interp(run["references"] + PERIOD / 2, run["wave"]["time"], run["wave"]["v(vctrl)"])
    plot(bench.folder / "lock.png", errors, mid, lock_mask(errors, periods),
         "whole loop at /12 from the preset, every block on transistors, schematic")
    say("# whole transistor run from the preset", progress)
    say(f"locked_cycles = {locked}", progress)
    if not locked:
        raise BenchError("whole run: no locked cycle")
    static = measure.static_error(settling)
    say(f"# whole transistor run, last 16 cycles before the step (signed mean "
        f"{np.mean(settling[-16:]) * 1e12:+.1f} ps)", progress)
    say(f"phase_error_ps = {static * 1e12:.1f}", progress)

    report_transistor(bench, run, ring, element, "whole transistor run", 16, progress)


def launch_whole():
    """Run the whole loop under signoff sim, with its progress file followed here."""
    command = ["signoff", "sim", "signoff/empex.toml", "loop", "--corner", WHOLE_CORNER, "--at", "whole=1"]
    folder = ROOT / "build/signoff/empex.sim.loop/spec/loop" / f"{WHOLE_CORNER}_whole_1.0"
    print("# " + " ".join(command), flush=True)
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
    except OSError as error:
        print(f"loop bench failed: can't run signoff ({error})", file=sys.stderr)
        return 1
    output = []
    reader = threading.Thread(target=lambda: output.extend(process.stdout))
    reader.start()
    progress = folder / "progress.txt"
    shown = 0
    running = True
    while running:
        running = process.poll() is None
        if running:
            clock.sleep(5)
        if progress.is_file():
            lines = progress.read_text().splitlines()
            for line in lines[shown:]:
                print(line, flush=True)
            shown = max(shown, len(lines))
    reader.join()
    print("".join(output), end="", flush=True)
    return process.returncode


def main():
    parser = argparse.ArgumentParser(description="Closed loop at /12: the settling run and the "
                                     "transistor run, or the whole transistor loop from the preset.")
    parser.add_argument("--whole", action="store_true",
                        help=f"the whole transistor loop from the preset at {WHOLE_CORNER}, run under "
                             "signoff sim with its progress printed here")
    arguments = parser.parse_args()

    if arguments.whole and not os.environ.get("SIGNOFF_DIR"):
        sys.exit(launch_whole())
    bench = Bench()
    if arguments.whole or float(os.environ.get("SIGNOFF_WHOLE") or 0):
        whole(bench)
    else:
        split(bench)
    print("# cpu per run (s): " + ", ".join(f"{name} {value:.0f}" for name, value in bench.cpu.items()))
    print(f"# cpu in all: {bench.cpu_total():.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
