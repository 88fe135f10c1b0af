#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from empex import measure, model  # noqa: E402
from empex.bench import (Bench, BenchError, oscillator_lines, pump_neighbours, read_columns,  # noqa: E402
                         tap_loads)

REFERENCE_HZ = 62.5e6
BANDS = range(16)
BAND_CONTROL = 0.9
PRESET_BAND = 8
JITTER_CORNER = "ss_125C_1v71"

# The tuning sweep of the lock band takes five points 30 mV apart around each end of the lock
# window and fills the window between them at the same spacing, so that the local slope at any lock
# in the window and at its ends comes from close points. It runs its own 0.9 V point: the band
# table's, stepped finer, read about 0.02 % fast against the sweep's scale at tt and bent the fit
# at a lock just below it. The ends of the range join them.
WINDOW_ENDS = (0.82, 1.14)
WINDOW_SPACING = 0.03
WINDOW_REACH = 2
WINDOW_CONTROLS = tuple(round(end + k * WINDOW_SPACING, 3) for end in WINDOW_ENDS
                        for k in range(-WINDOW_REACH, WINDOW_REACH + 1))
MIDDLE_CONTROLS = (BAND_CONTROL, 0.93, 0.96, 0.99, 1.02, 1.05)
TUNING_CONTROLS = tuple(sorted({0.5, 1.3, *WINDOW_CONTROLS, *MIDDLE_CONTROLS}))
# the model's Kvco/f at lock against a line through the sweep points around it
KVCO_AGREEMENT = 0.02
# the ring at a window end runs away from 750 MHz, at 1.14 V by almost 10 % at ss
WINDOW_TOLERANCE = 0.2

PUMP_CONTROLS = (0.5, 0.7, 0.9, 1.1, 1.3)
PUMP_APART = 1e-3

# ring runs: each sweep is one continuous transient of a running ring, released once from its
# hold, with its band and vctrl sources stepped between settings
SETTLE_PERIODS = 10
# after a step of its sources the ring settles within a few periods of a band step, but a vctrl
# step moves its bias, which settles over about ten periods (3 per mille after 8 at ss)
BAND_SETTLE_PERIODS = 4
CONTROL_SETTLE_PERIODS = 12
# six periods make two halves of three, because the prescaler's divide-by-3 load gives tap 0 a
# period pattern of three cycles (2 per mille at ss) that would otherwise read as drift
MEASURED_PERIODS = 6
STEPS_PER_PERIOD = 50
STEP_MARGIN = 1.05
LENGTH_MARGIN = 1.08
RETRY_MARGIN = 1.3
AGAIN_LEAST = 2
MISMATCH = 3e-3
CONTROL_EDGE = 0.5e-9

# the probe sizes the band sweep from the slowest and fastest bands, whose periods are taken as
# linear in the code between them; the scaled bank's steps are near-geometric, so this errs long
# and a span holds more periods than it needs
SLOWEST_GUESS_HZ = 300e6
PROBE_BANDS = (15, 0)
PROBE_PERIODS = 8
PROBE_SPEEDUP = 2
# Kvco/f that sizes the tuning sweep from the band's frequency at BAND_CONTROL
TUNING_GUESS = 0.5
# A band's range ends run before its sweep, on their own, so that a band that can't reach 750 MHz
# (a band table out of order) ends the bench after two points and not a whole sweep.
RANGE_CONTROLS = (0.5, 1.3)
# Kvco/f from BAND_CONTROL to each end that reads the end slow at every corner (0.77 to 0.84 of the
# band's frequency at 0.5 V, 1.11 to 1.19 at 1.3 V), so that no span is cut short, and one that reads
# the 1.3 V end fast, for the time step
RANGE_GAINS = {0.5: 0.7, 1.3: 0.25}
RANGE_FASTEST_GAIN = 0.55

# the ring is held while ngspice finds its operating point and is released at once, because
# with the ring running, or started from a running snapshot, the operating point does not
# converge at ff_n40C_1v89
RELEASE = 0.1e-9
START_ALLOWANCE = 6e-9
START_PERIODS = 2

# filter admittance seen by the pump
AC_START = 10e3
AC_STOP = 30e6
AC_PER_DECADE = 5

# preset settling, ring held, vctrl left to the filter
PRESET_LIMIT = 10e-3
PRESET_WAIT = 100e-9
PRESET_START = 20e-9
PULL_TIME = 300e-9
SHARE_TIME = 150e-9
PRESET_STEP = 0.5e-9
EDGE = 100e-12

# ring start after run rises
START_DELAY = 5e-9
START_WINDOW = 25e-9

# pfd reset width: ref and fb rise together through 50 ohm, the pump's switches as the load
PFD_EDGE = 200e-12
PFD_FIRST = 2e-9
PFD_CYCLES = 9
PFD_SKIPPED = 1
PFD_LEAST = 8
# Breakpoints every 20 ps from each edge to 1 ns after it read the width within 0.1 ps of a run
# at 2 ps steps at ss. Windows that end 0.6 ns after the edge scattered it by up to 14 ps, and a
# 200 ps step without breakpoints read it 45 ps long.
PFD_FINE_STEP = 20e-12
PFD_FINE_BEFORE = 50e-12
PFD_FINE_AFTER = 1e-9
PFD_MAX_STEP = 200e-12

LOCK_WINDOW = 1e-9
AUX_DIVIDE = 16
LOGIC_CASES = "cold_start,relock"
SEARCH_PASSES = 3

# stand-ins until the block run; neither the search nor the lock voltage reads them
DESIGN_BLOCKS = {"preset_v": BAND_CONTROL, "pump_up_a": 20e-6, "pump_dn_a": 20e-6,
                 "filter_r": 17.6e3, "filter_c1": 26e-12, "filter_c2": 1.6e-12,
                 "leakage_a": 0.0, "ring_start_s": 0.0}
LOGIC_TIMEOUT = 1800


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def bits(band, vdd):
    return {bit: vdd * ((band >> bit) & 1) for bit in (3, 2, 1, 0)}


def circuit(bench, title, band, vctrl, resetn=None, extra=(), waves=None):
    """The oscillator level with its lane loads and first divider stages, and the bench's sources.
    waves gives a transient wave (pwl) to vctrl and the band sources by source name."""
    vdd = bench.vdd
    waves = waves or {}
    # The buffers stay whole, enabled as in lock. With their input stages alone in their place
    # (buffer_inputs) the tuning slope at ff_n40C_1v89 read 2 % low, and the bandwidth with it.
    lines = [title, bench.includes(), bench.options(), "",
             "* supplies and controls",
             f"vdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vresetn resetn 0 {resetn or vdd}",
             "xclear resetn bias_ok vss vss vdd vdd out_rstn sky130_fd_sc_hd__and2_1",
             f"vout_en out_en 0 {vdd}", "vpump_c1 pump_c1 0 0", f"vpump_c0 pump_c0 0 {vdd}"]
    lines += [f"vband{bit} band{bit} 0 dc {value:g} {waves.get(f'vband{bit}', '')}".rstrip()
              for bit, value in bits(band, vdd).items()]
    lines += list(extra)

    # the bench drives vctrl through a series resistor that the preset run opens
    lines += [f"vctrl vsource 0 dc {vctrl} ac 1 {waves.get('vctrl', '')}".rstrip(),
              "rsource vsource vctrl 1m"]
    lines += ["", oscillator_lines(run="out_rstn", out_rstn="out_rstn"), ""]

    lines += ["* lane samplers"] + [f"cph{k} ph{k} vss 50f" for k in range(8)]
    # the first stage of each divider is the load of its tap; the later stages load nothing
    # that the ring sees and would double the time of every run
    lines += ["", "* first divider stages behind tap 0 and tap 4",
              f"vmode mode 0 {vdd}", f"vdiv_rstn div_rstn 0 {vdd}",
              *tap_loads()]
    lines += [f"cw_{net} {net} vss 2f" for net in ("pre", "aux", "out_rstn", "bias_ok", "resetn",
                                                    "preset", "pump_en", "up", "upb", "dn", "dnb")]
    return lines


def control_block(steps):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *steps,
            "rusage all", ".endc", ".end"]


def idle_pump(vdd, enable=0.0):
    return ["vpreset preset 0 0", f"vpump_en pump_en 0 {enable:g}",
            "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]


def stepped(values, changes, edge):
    """pwl of a source that holds each value until the next change and ramps over edge."""
    points = [(0.0, values[0])]
    for value, time in zip(values[1:], changes):
        points += [(time, points[-1][1]), (time + edge, value)]
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def per_setting(settle, count):
    """settle as one count of periods a setting, from one count for all or a list of them."""
    settle = list(settle) if np.ndim(settle) else [settle] * count
    if len(settle) != count:
        raise BenchError(f"{len(settle)} settling counts for {count} settings")
    return settle


def segments(periods, settle):
    """(start, stop) of each setting of a continuous run sized from its estimated periods, each
    later setting settling over its settle periods after its change (see per_setting)."""
    settle = per_setting(settle, len(periods))
    spans = []
    time = 0.0
    for index, period in enumerate(periods):
        if index == 0:
            length = START_ALLOWANCE + LENGTH_MARGIN * (START_PERIODS + SETTLE_PERIODS
                                                        + MEASURED_PERIODS + 1) * period
        else:
            length = CONTROL_EDGE + LENGTH_MARGIN * (settle[index] + MEASURED_PERIODS + 1) * period
        spans.append((time, time + length))
        time += length
    return spans


def running_ring(bench, name, settings, periods, settle, shortest=None):
    """tap0 of one transient that releases the ring at the first (band, vctrl) setting and steps
    its sources to each later one, with the (start, stop) of every setting. The time step holds
    STEPS_PER_PERIOD in the shortest period (the shortest estimate unless given)."""
    vdd = bench.vdd
    spans = segments(periods, settle)
    step = (shortest or min(periods)) / (STEPS_PER_PERIOD * STEP_MARGIN)
    changes = [start for start, _ in spans[1:]]
    waves = {"vctrl": stepped([control for _, control in settings], changes, CONTROL_EDGE)}
    for bit in (3, 2, 1, 0):
        waves[f"vband{bit}"] = stepped([vdd * ((band >> bit) & 1) for band, _ in settings], changes, EDGE)
    band, control = settings[0]
    release = f"pwl(0 0 {RELEASE:g} 0 {RELEASE + EDGE:g} {vdd})"
    lines = circuit(bench, f"empex {name}, ring released once and stepped through {len(settings)} "
                    "settings (schematic)", band, control, resetn=release, extra=idle_pump(vdd),
                    waves=waves)
    stop = spans[-1][1]
    steps = [f"tran {step:.4g} {stop:.9g} 0 {step:.4g}", "let tap = v(tap0)", f"wrdata {name}.txt tap"]
    bench.run(name, "\n".join(lines + control_block(steps)))
    wave = bench.wave(name)
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: ends at {wave['time'][-1]:.4g} s, before {stop:.4g} s")
    return wave, spans


def ring_runs(bench, name, settings, periods, settle, shortest=None, again=True):
    """Settled frequency at each (band, vctrl) setting of one continuous run, and the fewest time
    points a period in a measured window. settle is one count of periods for every setting or a
    list of one a setting. A setting whose span held too few edges (a period estimate too short)
    is run again on its own, sized from the edges that it did make."""
    settle = per_setting(settle, len(settings))
    wave, spans = running_ring(bench, name, settings, periods, settle, shortest)
    try:
        results = read_spans(wave["time"], wave["tap"], bench.vdd / 2, spans, settle)
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None
    frequencies = []
    fewest = np.inf
    short = []
    for index, ((band, control), (frequency, points)) in enumerate(zip(settings, results)):
        if points is None and not again:
            raise BenchError(f"{name}: band {band:04b} at {control:g} V: too few periods in a run "
                             "of the settings that ran short")
        if points is None:
            short.append(index)
        elif points < STEPS_PER_PERIOD:
            raise BenchError(f"{name}: band {band:04b} at {control:g} V: {points:.1f} time points a "
                             f"period in the measured window, under {STEPS_PER_PERIOD}")
        else:
            fewest = min(fewest, points)
        frequencies.append(frequency)

    # Settings with too few edges, whose frequency is the estimate from those they made, run again
    # together in one run sized from those estimates. Under a band table out of order four bands ran
    # short at every corner, and one run of them cost two thirds of four runs at tt.
    if short:
        rates = [frequencies[index] for index in short]
        rerun, points = ring_runs(bench, f"{name}_again", [settings[index] for index in short],
                                  [RETRY_MARGIN / rate for rate in rates], [settle[index] for index in short],
                                  shortest=1 / (RETRY_MARGIN * max(rates)), again=False)
        for index, frequency in zip(short, rerun):
            frequencies[index] = frequency
        fewest = min(fewest, points)
    return np.array(frequencies), fewest


def read_spans(time, tap, level, spans, settle):
    """(frequency, time points a period) of each span of a continuous run. A span settles over
    its settle (see per_setting) of the ring's own rising edges after its change (the first span
    over more, from the release) and is measured over the next MEASURED_PERIODS, whose two halves
    must agree within MISMATCH. A span with too few edges gives (frequency of its last edges, None)."""
    settle = per_setting(settle, len(spans))
    rising = measure.edges(time, tap, level)
    results = []
    for index, (start, stop) in enumerate(spans):
        changed = RELEASE if index == 0 else start + CONTROL_EDGE
        inside = rising[(rising > changed) & (rising <= stop)]
        skipped = START_PERIODS + SETTLE_PERIODS if index == 0 else settle[index]
        if inside.size < skipped + MEASURED_PERIODS + 1:
            if inside.size < AGAIN_LEAST + 1:
                raise measure.MeasureError(f"span {index}: {inside.size} rising edges, too few to size "
                                           "a run of its own")
            results.append((AGAIN_LEAST / (inside[-1] - inside[-1 - AGAIN_LEAST]), None))
            continue
        window = inside[skipped:skipped + MEASURED_PERIODS + 1]
        try:
            frequency, _ = measure.settled_frequency(time, tap, level, start=window[0], stop=window[-1],
                                                     tolerance=MISMATCH)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"span {index}: {error}") from None
        points = measure.points_per_period(time, window)
        results.append((frequency, float(points)))
    return results


def probe_bands(bench):
    """Periods of every band at BAND_CONTROL, estimated from a short coarse run of the slowest and
    the fastest band; they only size the band sweep."""
    vdd = bench.vdd
    slow = START_ALLOWANCE + PROBE_PERIODS / SLOWEST_GUESS_HZ
    fast = PROBE_PERIODS / (PROBE_SPEEDUP * SLOWEST_GUESS_HZ)
    waves = {"vctrl": stepped([BAND_CONTROL] * 2, [slow], CONTROL_EDGE)}
    for bit in (3, 2, 1, 0):
        waves[f"vband{bit}"] = stepped([vdd * ((band >> bit) & 1) for band in PROBE_BANDS], [slow], EDGE)
    release = f"pwl(0 0 {RELEASE:g} 0 {RELEASE + EDGE:g} {vdd})"
    lines = circuit(bench, "empex band probe, slowest then fastest band (schematic)", PROBE_BANDS[0],
                    BAND_CONTROL, resetn=release, extra=idle_pump(vdd), waves=waves)
    step = 1 / (SLOWEST_GUESS_HZ * STEPS_PER_PERIOD)
    stop = slow + fast
    steps = [f"tran {step:.4g} {stop:.9g} 0 {step:.4g}", "let tap = v(tap0)", "wrdata probe.txt tap"]
    bench.run("probe", "\n".join(lines + control_block(steps)))
    wave = bench.wave("probe")
    found = []
    for band, (start, end) in zip(PROBE_BANDS, [(0.0, slow), (slow + EDGE, stop)]):
        try:
            found.append(1 / measure.frequency(wave["time"], wave["tap"], vdd / 2,
                                               start=(start + end) / 2, stop=end))
        except measure.MeasureError as error:
            raise BenchError(f"probe, band {band:04b}: {error}") from None
    slowest, fastest = found
    return {band: fastest + (slowest - fastest) * band / 15 for band in BANDS}


def pfd_deck(bench):
    vdd = bench.vdd
    period = 1 / REFERENCE_HZ
    stop = PFD_FIRST + PFD_CYCLES * period
    high = period / 2 - PFD_EDGE
    clock = f"pulse(0 {vdd} {PFD_FIRST:g} {PFD_EDGE:g} {PFD_EDGE:g} {high:.6g} {period:.6g})"
    fine = ["0 0"]
    count = round((PFD_FINE_BEFORE + PFD_FINE_AFTER) / PFD_FINE_STEP)
    for cycle in range(PFD_CYCLES):
        first = PFD_FIRST + cycle * period - PFD_FINE_BEFORE
        fine += [f"{first + k * PFD_FINE_STEP:.6e} 0" for k in range(count + 1)]
    lines = ["empex pfd reset width, ref and fb rising together (schematic)",
             bench.includes(levels=False), bench.options(), "",
             f"vdd vdd 0 {vdd}", "vvss vss 0 0", f"vpump_en pump_en 0 {vdd}", "vpump_c1 pump_c1 0 0",
             f"vpump_c0 pump_c0 0 {vdd}", "vpreset preset 0 0", f"vctrl vctrl 0 {BAND_CONTROL}", "",
             "* ref and fb through 50 ohm, rising edges together",
             f"vref ref_source 0 {clock}", f"vfb fb_source 0 {clock}",
             "rref ref_source ref_clk 50", "rfb fb_source fb_clk 50",
             "xpfd ref_clk fb_clk pump_en up upb dn dnb win_up win_dn vdd vss pfd", "",
             "* the pump as the detector's load, with its bias chain",
             "xpump up upb dn dnb pump_en pump_c1 pump_c0 icp ib_pump vctrl vdd vss pump",
             pump_neighbours()]
    lines += [f"cw_{net} {net} vss 2f" for net in ("ref_clk", "fb_clk", "up", "upb", "dn", "dnb",
                                                    "win_up", "win_dn")]
    lines += ["", "* breakpoints from each edge through its pulses",
              f"vfine fine 0 pwl({' '.join(fine)})", "rfine fine 0 1meg", ""]
    lines += [bench.control(f"tran {PFD_FINE_STEP:g} {stop:.6g} 0 {PFD_MAX_STEP:g}",
                            ["v(up)", "v(dn)"], "pfd.txt"), ".end"]
    return "\n".join(lines), stop


def pfd_reset(bench):
    """The pfd's reset width in the run with ref and fb rising together, and the cycles read."""
    deck, stop = pfd_deck(bench)
    wave = bench.run("pfd", deck, stop=stop, data="pfd")
    edges = [PFD_FIRST + cycle * (1 / REFERENCE_HZ) for cycle in range(PFD_SKIPPED, PFD_CYCLES)]
    try:
        widths = reset_widths(wave["time"], wave["v(up)"], wave["v(dn)"], edges, bench.vdd / 2)
    except measure.MeasureError as error:
        raise BenchError(f"pfd: {error}") from None
    return float(np.median(widths)), len(widths)


def reset_widths(time, up, dn, edges, level, least=PFD_LEAST):
    """The shorter of the UP and DN pulses that start at each reference edge. A cycle without
    exactly one pulse on each output fails, and so do fewer than least cycles."""
    time = np.asarray(time, dtype=float)
    if len(edges) < least:
        raise measure.MeasureError(f"{len(edges)} cycles, need {least}")
    spacing = float(np.min(np.diff(edges))) if len(edges) > 1 else np.inf
    widths = []
    for cycle, edge in enumerate(edges):
        inside = (time >= edge - spacing / 4) & (time <= edge + spacing / 2)
        pair = []
        for name, wave in (("UP", up), ("DN", dn)):
            try:
                found = measure.pulse_widths(time[inside], np.asarray(wave)[inside], level)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"cycle {cycle}: {name}: {error}") from None
            if found.size != 1:
                raise measure.MeasureError(f"cycle {cycle}: {found.size} pulses on {name}, not one")
            pair.append(float(found[0]))
        widths.append(min(pair))
    return np.array(widths)


def parse_log(text, names, deck):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{deck}: {len(found)} values of {name} in the log")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{deck}: {name} = {found[0]} is not a number") from None
    return values


def pump_points(bench, vlock):
    """Pump currents over vctrl and at vlock, from the pump with its bias chain and the stages'
    gate loads, as in the pump bench. In the blocks deck with the whole ring the operating points
    went through source stepping every time, and where that failed (UP at 1.1 V at ff_n40C_1v89)
    ngspice's transient operating point read 3 % above the DC point of this deck."""
    vdd = bench.vdd
    name = "pump"
    lines = [f"empex pump currents over vctrl and at {vlock:.4f} V (schematic)",
             bench.includes(levels=False), bench.options(), "",
             f"vdd vdd 0 {vdd}", "vvss vss 0 0", f"vpump_en pump_en 0 {vdd}", "vpump_c1 pump_c1 0 0",
             f"vpump_c0 pump_c0 0 {vdd}", "vpreset preset 0 0", "vup up 0 dc 0", f"vupb upb 0 dc {vdd}",
             "vdn dn 0 dc 0", f"vdnb dnb 0 dc {vdd}", f"vctrl vctrl 0 dc {vlock}", "",
             "xpump up upb dn dnb pump_en pump_c1 pump_c0 icp ib_pump vctrl vdd vss pump",
             pump_neighbours(), "cw_vctrl vctrl vss 10f", ""]
    steps = []
    for suffix, control in [*((str(index), control) for index, control in enumerate(PUMP_CONTROLS)),
                            ("", vlock)]:
        steps += [f"alter vctrl dc={control}",
                  "op", f"let idle{suffix} = i(vctrl)", f"print idle{suffix}",
                  f"alter vup dc={vdd}", "alter vupb dc=0",
                  "op", f"let up{suffix} = i(vctrl)", f"print up{suffix}",
                  "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
                  "op", f"let dn{suffix} = i(vctrl)", f"print dn{suffix}",
                  "alter vdn dc=0", f"alter vdnb dc={vdd}"]
    text = bench.run(name, "\n".join(lines + control_block(steps)))

    # the source takes what the pump pushes into vctrl
    table = {}
    for index, control in [(None, vlock), *enumerate(PUMP_CONTROLS)]:
        suffix = "" if index is None else str(index)
        found = parse_log(text, [f"idle{suffix}", f"up{suffix}", f"dn{suffix}"], name)
        pump_up = found[f"up{suffix}"] - found[f"idle{suffix}"]
        pump_dn = found[f"idle{suffix}"] - found[f"dn{suffix}"]
        if pump_up <= 0 or pump_dn <= 0:
            raise BenchError(f"{name}: pump currents UP {pump_up:.3g} A, DN {pump_dn:.3g} A at "
                             f"{control:.3f} V")
        if index is None:
            leakage = 0.0 - found["idle"]
            at_lock = (pump_up, pump_dn)
        if index is not None or min(abs(control - v) for v in PUMP_CONTROLS) > PUMP_APART:
            table[control] = (pump_up, pump_dn)
    volts = sorted(table)
    unit = table[model.NORMALISED_AT]
    return {"pump_up_a": unit[0], "pump_dn_a": unit[1], "pump_v": tuple(volts),
            "pump_up_ratio": tuple(table[v][0] / unit[0] for v in volts),
            "pump_dn_ratio": tuple(table[v][1] / unit[1] for v in volts),
            "pump_lock": at_lock, "leakage_a": leakage}


def preset_run(bench):
    """The preset's level, and its settling after DN has pulled vctrl away, with the ring held."""
    vdd = bench.vdd
    name = "preset"
    pull = PRESET_START + PULL_TIME
    share = pull + PRESET_WAIT
    stop = share + SHARE_TIME

    def wave(source, points):
        return f"alter @{source}[pwl] = [ " + " ".join(f"{time:.6g} {value:g}" for time, value in points) + " ]"

    # The sources are plain DC levels in the netlist and get their waveforms just before the run.
    # Where an operating point falls back to ngspice's transient one, a source takes its waveform's
    # value at time 0: with the preset's waveform in the netlist the pump's UP point at 1.1 V at
    # ff_n40C_1v89 was taken with the preset closed, and read -425 uA.
    preset_waves = [wave("vpreset", [(0, vdd), (PRESET_START, vdd), (PRESET_START + EDGE, 0), (pull, 0),
                                     (pull + EDGE, vdd), (share, vdd), (share + EDGE, 0)]),
                    wave("vdn", [(0, 0), (PRESET_START, 0), (PRESET_START + EDGE, vdd), (pull, vdd),
                                 (pull + EDGE, 0)]),
                    wave("vdnb", [(0, vdd), (PRESET_START, vdd), (PRESET_START + EDGE, 0), (pull, 0),
                                  (pull + EDGE, vdd)])]
    sources = ["vpreset preset 0 dc 0", f"vpump_en pump_en 0 {vdd}",
               "vup up 0 dc 0", f"vupb upb 0 dc {vdd}",
               "vdn dn 0 dc 0", f"vdnb dnb 0 dc {vdd}"]
    lines = circuit(bench, "empex filter preset, ring held (schematic)", PRESET_BAND, BAND_CONTROL,
                    resetn="0", extra=sources)
    steps = ["alter rsource 1e12", *preset_waves,
             f"tran {PRESET_STEP:g} {stop:g} 0 {PRESET_STEP:g}",
             "wrdata preset.txt v(vctrl) v(preset)"]
    bench.run(name, "\n".join(lines + control_block(steps)))

    # vctrl within the limit PRESET_WAIT after the preset rises, and still there once the preset
    # opens and vctrl shares its charge with C1
    preset = bench.wave(name)
    time, vctrl = preset["time"], preset["v(vctrl)"]
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: ends at {time[-1]:.4g} s")
    held = float(np.interp(PRESET_START / 2, time, vctrl))
    pulled = float(np.interp(pull, time, vctrl))
    settled = float(np.interp(pull + EDGE + PRESET_WAIT, time, vctrl))
    shared = float(vctrl[-1])
    if held - pulled < 10 * PRESET_LIMIT:
        raise BenchError(f"{name}: DN moved vctrl by only {1e3 * (held - pulled):.1f} mV")
    outside = np.flatnonzero((time > pull) & (time <= share) & (np.abs(vctrl - held) > PRESET_LIMIT))
    settle = (time[outside[-1]] - pull) if outside.size else 0.0
    return {"preset_v": held, "preset_error": max(abs(settled - held), abs(shared - held)),
            "preset_settle": settle}


def blocks(bench, vlock, start_hz):
    """The filter admittance at vlock and the ring's start."""
    vdd = bench.vdd
    name = "blocks"
    sources = ["vpreset preset 0 dc 0", f"vpump_en pump_en 0 {vdd}",
               "vup up 0 dc 0", f"vupb upb 0 dc {vdd}",
               "vdn dn 0 dc 0", f"vdnb dnb 0 dc {vdd}"]
    # resetn stays low (ring held) until the start run moves its edge
    resetn = f"pulse(0 {vdd} 1 {EDGE} {EDGE} 10 20)"
    lines = circuit(bench, "empex pump, filter and ring start (schematic)", PRESET_BAND,
                    vlock, resetn=resetn, extra=sources)

    start_step = 1 / (start_hz * STEPS_PER_PERIOD)
    steps = [
        f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
        "let yreal = -real(i(vctrl))", "let yimag = -imag(i(vctrl))",
        "let hertz = real(frequency)", "wrdata blocks_ac.txt hertz yreal yimag",
        "destroy all",
        f"alter vctrl dc={BAND_CONTROL}",
        f"alter @vresetn[pulse] = [ 0 {vdd} {START_DELAY:g} {EDGE:g} {EDGE:g} 1 2 ]",
        f"tran {start_step:.4g} {START_DELAY + START_WINDOW:g} 0 {start_step:.4g}",
        "let run = v(out_rstn)",
    ]
    steps += [f"let n{k} = v(xringtaps.n{k})" for k in range(8)]
    steps.append("wrdata blocks_start.txt run " + " ".join(f"n{k}" for k in range(8)))
    bench.run(name, "\n".join(lines + control_block(steps)))

    # filter from its admittance
    ac = read_columns(bench.folder / "blocks_ac.txt", ["frequency", "hertz", "yreal", "yimag"])
    try:
        r, c1, c2 = model.fit_filter(ac["hertz"], ac["yreal"] + 1j * ac["yimag"])
    except model.ModelError as error:
        raise BenchError(f"{name}: {error}") from None

    # ring start from run rising
    start = bench.wave("blocks_start")
    try:
        release = measure.edges(start["time"], start["run"], vdd / 2)
        if release.size != 1:
            raise measure.MeasureError(f"run rises {release.size} times")
        ring_start = measure.ring_start(start["time"], [start[f"n{k}"] for k in range(8)],
                                        release[0], 0.1 * vdd, 0.9 * vdd)
    except measure.MeasureError as error:
        raise BenchError(f"{name}: ring start: {error}") from None

    return {"filter_r": r, "filter_c1": c1, "filter_c2": c2, "ring_start_s": ring_start}


def logic_figures(bench, path):
    """cold_start_us and relock_us from the logic's cocotb bench, or None with the reason."""
    script = ROOT / "benches" / "logic.py"
    if not script.is_file():
        return None, "benches/logic.py is not there yet"
    report = bench.folder / "logic_report.json"
    report.unlink(missing_ok=True)
    command = [sys.executable, str(script), "--parameters", str(path), "--cases", LOGIC_CASES,
               "--report", str(report)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=LOGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        return None, f"benches/logic.py took over {LOGIC_TIMEOUT} s"
    (bench.folder / "logic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 and not report.is_file():
        said = result.stderr.strip().splitlines()[-1:] or ["no message"]
        return None, f"benches/logic.py exited {result.returncode} ({said[0]})"
    try:
        data = json.loads(report.read_text())
    except (OSError, ValueError) as error:
        return None, f"no readable logic report ({error})"
    figures = {}
    for case in LOGIC_CASES.split(","):
        value = data.get(f"{case}_us") if isinstance(data, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return None, f"the logic report has no number for {case}_us"
        figures[case] = float(value)
    figures["unlocked"] = []
    for case in LOGIC_CASES.split(","):
        unlocked = data.get(f"{case}_unlocked")
        horizon = data.get(f"{case}_horizon_us")
        if not isinstance(unlocked, list) or isinstance(horizon, bool) or \
                not isinstance(horizon, (int, float)):
            return None, f"the logic report gives no horizon or no list of runs without lock for {case}"
        figures["unlocked"] += [(case, str(label), float(horizon)) for label in unlocked]
    return figures, None


def jitter_figure(bench, params, **options):
    try:
        from empex import noise
    except ImportError:
        return None, "empex.noise is not there yet"
    try:
        result = noise.estimate(bench, params, **options)
        result.plot(bench.folder / "jitter_estimate.png")
    except Exception as error:
        return None, f"the noise estimate failed ({type(error).__name__}: {error})"
    return result, None


def main():
    try:
        bench = Bench()
    except BenchError as error:
        fail(str(error))
    started = resource.getrusage(resource.RUSAGE_SELF)

    try:
        reset, reset_cycles = pfd_reset(bench)

        # the preset, then every band at 0.9 V and the preset band at the preset, which gives the
        # search its count at the preset before any tuning sweep
        preset = preset_run(bench)
        estimates = probe_bands(bench)
        settings = [(code, BAND_CONTROL) for code in reversed(BANDS)] + [(PRESET_BAND, preset["preset_v"])]
        sweep, fewest = ring_runs(bench, "bands", settings, [estimates[code] for code, _ in settings],
                                  [BAND_SETTLE_PERIODS] * len(BANDS) + [CONTROL_SETTLE_PERIODS])
        bands = sweep[len(BANDS) - 1::-1]
        at_preset = sweep[-1] / bands[PRESET_BAND]
        band = model.search(list(bands * at_preset), 12, REFERENCE_HZ)

        # one tuning sweep in the band that the search leaves; a second only where that band's
        # tuning moves the search or puts lock outside the sweep's close points
        tuning = {}
        around = ()
        for _ in range(SEARCH_PASSES):
            if (band, RANGE_CONTROLS[0]) not in tuning:
                fewest = min(fewest, range_ends(bench, band, bands, tuning))
                low, high = (tuning[(band, control)] for control in RANGE_CONTROLS)
                if not low < 12 * REFERENCE_HZ < high:
                    stop_unlocked(bench, started, preset["preset_v"], tuning_curve(tuning, bands, band),
                                  bands, at_preset, band, fewest,
                                  f"band {band:04b} runs at {low / 1e6:.1f} to {high / 1e6:.1f} MHz from "
                                  f"{RANGE_CONTROLS[0]} to {RANGE_CONTROLS[1]} V")
            wanted = [control for control in sorted({*TUNING_CONTROLS, *around})
                      if (band, control) not in tuning]
            if wanted:
                periods = [1 / (bands[band] * (1 + TUNING_GUESS * (control - BAND_CONTROL)))
                           for control in wanted]
                swept = any(code == band and control not in RANGE_CONTROLS for code, control in tuning)
                name = f"tuning_b{band:04b}" + ("_lock" if swept else "")
                measured, points = ring_runs(bench, name, [(band, v) for v in wanted], periods,
                                             CONTROL_SETTLE_PERIODS)
                fewest = min(fewest, points)
                tuning.update({(band, v): f for v, f in zip(wanted, measured)})
            curve = tuning_curve(tuning, bands, band)
            params = parameters(bench, bands, curve, reset, {**DESIGN_BLOCKS, **preset})
            searched = model.search_band(params, 12)
            if searched != band:
                print(f"# with band {band:04b}'s tuning the search at the preset leaves band "
                      f"{searched:04b}, which is swept as well")
                band, around = searched, ()
                continue
            try:
                vlock = model.lock_voltage(params, band, 12)
            except model.ModelError as error:
                stop_unlocked(bench, started, params.preset_v, curve, bands, at_preset, band, fewest,
                              str(error))
            if close_points(curve["tuning_v"], vlock):
                break
            around = tuple(round(vlock + k * WINDOW_SPACING, 3)
                           for k in range(-WINDOW_REACH, WINDOW_REACH + 1))
            print(f"# lock at {vlock:.3f} V lies outside the sweep's points {1e3 * WINDOW_SPACING:.0f} "
                  "mV apart, so points around it are swept as well")
        else:
            raise BenchError(f"the band and lock voltage still move after {SEARCH_PASSES} passes "
                             f"(band {band:04b})")

        found = {**preset, **blocks(bench, vlock, bands[PRESET_BAND]), **pump_points(bench, vlock),
                 "vlock": vlock}
        params = parameters(bench, bands, curve, reset, found)
    except (BenchError, model.ModelError) as error:
        fail(str(error))

    path = bench.folder / f"model_{bench.corner}.toml"
    params.dump(path)

    # the sampled loop at both divides. A /8 whose searched band can't lock is a failure of the
    # design, not of the bench: it is reported, and cold_start and relock show its effect
    figures = {}
    unlocked = {}
    for divide in (12, 8):
        try:
            chosen = model.search_band(params, divide)
            vlock = model.lock_voltage(params, chosen, divide)
            gain = model.tuning_gain(params, chosen, vlock)
            figures[divide] = dict(
                band=chosen, vlock=vlock, gain=gain,
                ratio=gain / float(params.frequency(chosen, vlock)),
                bandwidth=model.bandwidth_hz(params, divide, band=chosen),
                margin=model.phase_margin_deg(params, divide, band=chosen),
                crossover=model.crossover_hz(params, divide, band=chosen))
        except model.ModelError as error:
            unlocked[divide] = str(error)

    main_loop = figures.get(12)
    icp = sum(params.pump(1, main_loop["vlock"] if main_loop else found["vlock"])) / 2
    print(f"# model of {bench.corner} from block runs on the schematic, written to {path.name}")
    print_tuning(params.preset_v, curve, bands, at_preset, band)
    pump_up, pump_dn = found["pump_lock"]
    print(f"# pump UP {pump_up * 1e6:.2f} uA, DN {pump_dn * 1e6:.2f} uA at "
          f"{found['vlock']:.3f} V, mismatch {100 * (pump_up / pump_dn - 1):+.2f} %, "
          f"leakage {params.leakage_a * 1e9:.3f} nA")
    print("# pump at code 01 over vctrl, UP/DN: " + ", ".join(
        f"{v:.3f} V {params.pump_up_a * up * 1e6:.2f}/{params.pump_dn_a * dn * 1e6:.2f} uA"
        for v, up, dn in zip(params.pump_v, params.pump_up_ratio, params.pump_dn_ratio)))
    print(f"# filter R {params.filter_r / 1e3:.2f} kohm, C1 {params.filter_c1 * 1e12:.2f} pF, "
          f"C2 {params.filter_c2 * 1e12:.3f} pF from its admittance")
    print(f"# preset {params.preset_v:.4f} V, within {PRESET_LIMIT * 1e3:.0f} mV after "
          f"{found['preset_settle'] * 1e9:.1f} ns, {found['preset_error'] * 1e3:.2f} mV off after "
          f"{PRESET_WAIT * 1e9:.0f} ns and after sharing with C1")
    print(f"# ring start {params.ring_start_s * 1e9:.2f} ns after run in band {PRESET_BAND:04b}")
    print(f"# pfd reset width {reset * 1e12:.1f} ps, the shorter of UP and DN, median of {reset_cycles} "
          "cycles with ref and fb rising together; it sets the pump's on-time in the noise estimate")
    print(f"# ring sweeps each one continuous run, fewest {fewest:.1f} time points a period in a "
          "measured window")
    for divide, figure in figures.items():
        print(f"# /{divide}: band {figure['band']:04b}, lock {figure['vlock']:.3f} V, "
              f"Kvco {figure['gain'] / 1e6:.0f} MHz/V, Kvco/f {figure['ratio']:.3f} /V, "
              f"crossover {figure['crossover'] / 1e6:.2f} MHz, bandwidth "
              f"{figure['bandwidth'] / 1e6:.2f} MHz, phase margin {figure['margin']:.1f} deg")
    for divide, reason in unlocked.items():
        print(f"# /{divide}: no lock in the searched band ({reason})")
    problems = []
    if main_loop is not None:
        locked_hz = float(params.frequency(main_loop["band"], main_loop["vlock"]))
        line = model.tuning_line(params, main_loop["band"], main_loop["vlock"]) / locked_hz
        print(f"# /12 Kvco/f at lock {main_loop['ratio']:.4f} /V from the model's local fit, "
              f"{line:.4f} /V by a line through the {model.FIT_POINTS} sweep points around it")
        if abs(main_loop["ratio"] / line - 1) > KVCO_AGREEMENT:
            problems.append(f"the model's Kvco/f at lock, {main_loop['ratio']:.4f} /V, is more than "
                            f"{100 * KVCO_AGREEMENT:.0f} % from {line:.4f} /V, the line through the "
                            "sweep points around it")
    print(f"# Icp.R {icp * params.filter_r:.3f} V")
    if main_loop is None:
        print(f"model: no bandwidth_mhz or phase_margin_deg: the loop at /12 does not lock in "
              f"band {model.search_band(params, 12):04b} ({unlocked[12]})", file=sys.stderr)
    else:
        print(f"bandwidth_mhz = {main_loop['bandwidth'] / 1e6:.3f}")
        print(f"phase_margin_deg = {main_loop['margin']:.2f}")

    ends = {}
    if main_loop is None:
        print("model: no window figures: the loop at /12 does not lock", file=sys.stderr)
    else:
        try:
            at_lock = model.acquisition_s(params, main_loop["band"], 12)
            ends = window_ends(params, tuning, bands, main_loop["band"])
        except model.ModelError as error:
            ends = {}
            print(f"model: no window figures: {error}", file=sys.stderr)
    if ends:
        horizon = model.ACQUISITION_CYCLES * params.period
        print(f"# acquisition from the preset at the search's lock {main_loop['vlock']:.3f} V: "
              + (f"{at_lock * 1e6:.3f} us" if at_lock is not None else
                 f"no lock flag within {horizon * 1e6:g} us"))
        for vctrl, end in ends.items():
            print(f"# window end {vctrl:.2f} V in band {main_loop['band']:04b}: band scaled by "
                  f"{end['scale']:.4f} to lock there, ring {end['ring'] / 1e6:.1f} MHz unscaled, "
                  f"Kvco/f {end['ratio']:.3f} /V ({end['fitted']:.3f} /V by a line through the "
                  f"{2 * WINDOW_REACH + 1} sweep points around it), pump UP/DN "
                  f"{end['pump'][0] * 1e6:.2f}/{end['pump'][1] * 1e6:.2f} uA, Icp.R "
                  f"{sum(end['pump']) / 2 * params.filter_r:.3f} V, bandwidth "
                  f"{end['bandwidth'] / 1e6:.3f} MHz, phase margin {end['margin']:.1f} deg, "
                  "acquisition " + (f"{end['acquisition'] * 1e6:.3f} us" if end['acquisition'] is not None
                                    else f"none within {horizon * 1e6:g} us, so its figure is "
                                         "that horizon, a lower bound"))
        bandwidths = [end["bandwidth"] for end in ends.values()]
        slowest = max(horizon if end["acquisition"] is None else end["acquisition"]
                      for end in ends.values())
        print(f"bandwidth_window_min_mhz = {min(bandwidths) / 1e6:.3f}")
        print(f"bandwidth_window_max_mhz = {max(bandwidths) / 1e6:.3f}")
        print(f"acquisition_window_us = {slowest * 1e6:.3f}")

    if found["preset_error"] > PRESET_LIMIT or found["preset_settle"] > PRESET_WAIT:
        problems.append(f"the preset is {found['preset_error'] * 1e3:.1f} mV off after "
                        f"{PRESET_WAIT * 1e9:.0f} ns, and the model holds vctrl and C1 exactly")

    logic, reason = logic_figures(bench, path)
    if logic is None:
        print(f"model: no cold_start_us or relock_us: {reason}", file=sys.stderr)
    else:
        for case, label, horizon in logic["unlocked"]:
            print(f"# {label}: no lock flag within {horizon:g} us, so {case}_us is that horizon, "
                  "a lower bound")
        print(f"cold_start_us = {logic['cold_start']:.3f}")
        print(f"relock_us = {logic['relock']:.3f}")

    if bench.corner == JITTER_CORNER and main_loop is None:
        print("model: no rj_ps: the loop at /12 does not lock", file=sys.stderr)
    elif bench.corner == JITTER_CORNER:
        result, reason = jitter_figure(bench, params)
        if result is None:
            print(f"model: no rj_ps: {reason}", file=sys.stderr)
        else:
            details = result.details
            for name, value in result.source_jitter().items():
                print(f"# jitter from {name} {value * 1e12:.2f} ps rms, estimate")
            print(f"# noise parts add up to onoise_spectrum within {100 * details['sum_error']:.3f} % "
                  f"in every noise run; devices outside the ring's groups carry up to "
                  f"{100 * details['snapshot_unplaced']:.2f} % of the snapshot runs' noise")
            print(f"# kick run {details['isf_steps_per_period']:.0f} time points a period; pump on "
                  f"{100 * details['pump_on_time']:.2f} % of the reference period; loop filter noise "
                  f"at vctrl through Kvco {details['kvco_hz_per_v'] / 1e6:.0f} MHz/V, "
                  f"{100 * details['filter_cell_share']:.0f} % of it from the filter cell at 10 kHz")
            print("# ring resistors by group: " + "; ".join(
                f"{group} {' '.join(names) or 'none'}" for group, names in details["ring_resistors"].items()))
            for name, rows in details["devices"].items():
                print(f"# largest single parts of {name} (of {len(rows)}), jitter and share of its variance:")
                for device, kind, jitter, share in rows[:10]:
                    print(f"#   {device} {kind} {jitter * 1e12:.2f} ps {100 * share:.1f} %")
            print("# rj_ps is an estimate from the ring's impulse sensitivity and simulated noise")
            print(f"rj_ps = {result.rj_s * 1e12:.3f}")

    window_benches = []
    if bench.corner == JITTER_CORNER and not ends:
        print("model: no rj_window_ps: no model at the window ends", file=sys.stderr)
    elif bench.corner == JITTER_CORNER:
        jitters = []
        for vctrl, end in ends.items():
            tag = f"{vctrl:.2f}".replace(".", "v")
            try:
                window_bench = Bench({**os.environ, "SIGNOFF_DIR": str(bench.folder / f"window_{tag}")})
            except BenchError as error:
                print(f"model: no rj_window_ps: {error}", file=sys.stderr)
                break
            window_benches.append((tag, window_bench))
            result, reason = jitter_figure(window_bench, end["model"], band=main_loop["band"],
                                           vctrl=vctrl, tolerance=WINDOW_TOLERANCE, ring_hz=end["ring"])
            if result is None:
                print(f"model: no rj_window_ps: at {vctrl:.2f} V, {reason}", file=sys.stderr)
                break
            ring = result.details["ring_hz"]
            print(f"# jitter at window end {vctrl:.2f} V, estimate: ring at {ring / 1e6:.1f} MHz in band "
                  f"{main_loop['band']:04b}, its phase noise scaled to 750 MHz by "
                  f"{20 * math.log10(750e6 / ring):+.2f} dB; "
                  + ", ".join(f"{name} {value * 1e12:.2f} ps" for name, value in
                              result.source_jitter().items())
                  + f"; rj {result.rj_s * 1e12:.3f} ps rms")
            jitters.append(result.rj_s)
        else:
            print(f"rj_window_ps = {max(jitters) * 1e12:.3f}")

    print_cpu(bench, started, window_benches)
    if problems:
        fail("; ".join(problems))


def print_cpu(bench, started, window_benches=()):
    used = resource.getrusage(resource.RUSAGE_SELF)
    python = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = children.ru_utime + children.ru_stime
    spice = bench.cpu_total() + sum(other.cpu_total() for _, other in window_benches)
    points = list(bench.timepoints.items())
    points += [(f"{tag}/{name}", count) for tag, other in window_benches
               for name, count in other.timepoints.items()]
    print(f"# cpu {spice:.0f} s in ngspice, {total - spice:.0f} s in the "
          f"logic bench and other tools, {python:.0f} s in python; time points "
          + ", ".join(f"{name} {count}" for name, count in points))


def print_tuning(preset_v, curve, bands, at_preset, band):
    for k in BANDS:
        print(f"# band {k:04b} runs at {bands[k] / 1e6:.1f} MHz at {BAND_CONTROL} V")
    print(f"# band {PRESET_BAND:04b} at the preset {preset_v:.4f} V runs at {at_preset:.4f} of its "
          f"{BAND_CONTROL} V frequency, the scale of every band in the search before any tuning sweep")
    print("# tuning in band {:04b}: ".format(band) + ", ".join(
        f"{v:.3f} V {r:.4f}" for v, r in zip(curve["tuning_v"], curve["tuning_ratio"])))


def stop_unlocked(bench, started, preset_v, curve, bands, at_preset, band, fewest, reason):
    """Ends the bench where the loop at /12 can't lock in the band that the search leaves, with
    cold_start_us and relock_us at the logic bench's horizons; no lock flag can rise there."""
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    try:
        import test_empex_ctrl as logic_cases
        cold_start = logic_cases.HORIZON * logic_cases.COLD_START_US
        relock = logic_cases.HORIZON * logic_cases.RELOCK_US
    except (ImportError, AttributeError) as error:
        fail(f"the loop at /12 can't lock in band {band:04b} ({reason}), and the logic bench's "
             f"horizons can't be read ({type(error).__name__}: {error})")

    print(f"# model of {bench.corner} from block runs on the schematic, stopped after the search")
    print_tuning(preset_v, curve, bands, at_preset, band)
    print(f"# ring sweeps each one continuous run, fewest {fewest:.1f} time points a period in a "
          "measured window")
    print(f"# /12: no lock in the searched band {band:04b} ({reason})")
    print(f"# the cold start and the relock to /12 search the same band, so neither flags lock: "
          f"cold_start_us and relock_us are the logic bench's horizons, {cold_start:g} and "
          f"{relock:g} us, lower bounds, and the block, logic and noise runs are left out")
    print(f"cold_start_us = {cold_start:.3f}")
    print(f"relock_us = {relock:.3f}")
    print(f"model: the loop at /12 can't lock in band {band:04b}, which the search leaves at the "
          f"preset ({reason}); no other row gets a value", file=sys.stderr)
    print_cpu(bench, started)
    sys.exit(0)


def parameters(bench, bands, curve, reset, found=None):
    """The corner's parameter set; before the block runs, the pump, filter and preset take
    design values, which play no part in the search or the lock voltage."""
    found = found or DESIGN_BLOCKS
    return model.Parameters(
        reference_hz=REFERENCE_HZ, vdd=bench.vdd, preset_v=found["preset_v"],
        band_hz=tuple(float(f) for f in bands), **curve,
        pump_up_a=found["pump_up_a"], pump_dn_a=found["pump_dn_a"],
        **{name: found.get(name) for name in model.PUMP_TABLE},
        filter_r=found["filter_r"], filter_c1=found["filter_c1"], filter_c2=found["filter_c2"],
        pfd_reset_s=reset, window_s=LOCK_WINDOW, leakage_a=found["leakage_a"],
        aux_divide=AUX_DIVIDE, ring_start_s=found["ring_start_s"],
        source={"corner": bench.corner, "run": "model bench, schematic"})


def window_ends(params, tuning, bands, band):
    """Model, ring, loop and acquisition at each end of the lock window in band, the model being
    the corner's with the band's frequency scaled so that /12 locks at that end."""
    ends = {}
    for vctrl in WINDOW_ENDS:
        moved = model.lock_moved(params, band, 12, vctrl)
        gain = model.tuning_gain(moved, band, vctrl)
        nearby = [round(vctrl + k * WINDOW_SPACING, 3) for k in range(-WINDOW_REACH, WINDOW_REACH + 1)]
        slope = np.polyfit(nearby, [tuning[(band, v)] for v in nearby], 1)[0]
        ends[vctrl] = dict(
            model=moved, scale=moved.band_hz[band] / bands[band], ring=float(params.frequency(band, vctrl)),
            ratio=gain / (12 * params.reference_hz), fitted=slope / tuning[(band, vctrl)],
            pump=moved.pump(1, vctrl), bandwidth=model.bandwidth_hz(moved, 12, band=band),
            margin=model.phase_margin_deg(moved, 12, band=band),
            acquisition=model.acquisition_s(moved, band, 12))
    return ends


def range_ends(bench, band, bands, tuning):
    wanted = [control for control in RANGE_CONTROLS if (band, control) not in tuning]
    periods = [1 / (bands[band] * (1 + RANGE_GAINS[control] * (control - BAND_CONTROL))) for control in wanted]
    shortest = 1 / (bands[band] * (1 + RANGE_FASTEST_GAIN * (max(RANGE_CONTROLS) - BAND_CONTROL)))
    measured, points = ring_runs(bench, f"range_b{band:04b}", [(band, v) for v in wanted], periods,
                                 CONTROL_SETTLE_PERIODS, shortest=shortest)
    tuning.update({(band, v): f for v, f in zip(wanted, measured)})
    return points


def close_points(volts, vctrl):
    """Whether the tuning points nearest vctrl that the model's fit takes lie on both sides of it
    and at most WINDOW_SPACING apart."""
    volts = np.asarray(volts, dtype=float)
    if volts.size < model.FIT_POINTS:
        return False
    nearest = np.sort(volts[np.argsort(np.abs(volts - vctrl), kind="stable")[:model.FIT_POINTS]])
    return bool(nearest[0] <= vctrl <= nearest[-1] and np.all(np.diff(nearest) <= WINDOW_SPACING + 1e-6))


def tuning_curve(tuning, bands, band):
    # the sweep's own 0.9 V point, where there is one, replaces the band table's
    points = {BAND_CONTROL: bands[band]}
    points.update({control: frequency for (code, control), frequency in tuning.items()
                   if code == band})
    controls = sorted(points)
    return {"tuning_v": tuple(controls),
            "tuning_ratio": tuple(points[v] / bands[band] for v in controls)}


if __name__ == "__main__":
    main()
