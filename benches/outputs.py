#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from empex import measure  # noqa: E402
from empex.bench import (BREAKPOINTS_PER_PERIOD, FEWEST_STEPS, Bench, BenchError,  # noqa: E402
                         breakpoints, fail, nodeset_lines, oscillator_lines, tap_loads)

PRESET_BAND = ("vdd", "vss", "vss", "vss")
SOURCE_OHMS = 10
RAMP = 50e-9
BIAS_STOP = 1e-6
BIAS_STEP = 2e-9
RING_WAIT = 40e-9

# The start-up run steps the ramp as the bias run does, because the instant that bias_ok rises
# moves with the step (382 ns at 1 ns, 389 ns at 2 ns and 392 ns at 4 ns at tt). At 1 ns the run
# took twice the iterations of a 2 ns one. From FINE_LEAD before bias_ok rose in the bias run,
# breakpoints step the running ring from its measured period.
STARTUP_STEP = BIAS_STEP
FINE_LEAD = 10e-9
FULL_SWING_CYCLES = 5
EDGE = 100e-12

# At 25 steps a period the solver rejected a quarter of the toggle run's points, which cost more
# than the finer step does. The toggle run is stepped from the period run, and the ring ran up to
# 0.7 % faster there.
STEPS_PER_PERIOD = 52

# The period run is stepped for the highest frequency expected of the preset band, and run again
# from its own measured period when it gets fewer than FEWEST_STEPS.
RING_GUESS_HZ = 0.6e9
RING_STOP = 46e-9

# the ring is held while ngspice finds its operating point and released at once, because with
# the ring running, or started from a running snapshot, it does not converge at ff_n40C_1v89
RELEASE = 0.1e-9
START_PERIODS = 2
SETTLE_PERIODS = 10

# A step a little under one bin and enough toggles to wrap the cycle keep every bin covered. The
# ring is still settling while the toggles run. At ff_n40C_1v89 it ran 0.7 % fast at the first
# toggles against the period measured beforehand, so the first steps reached 0.035 of a cycle and
# 40 toggles left a bin out. 48 toggles wrap the cycle about 1.3 times and meet such a bin again.
# Steps of 1/40 stopped ngspice at ss_125C_1v71 (timestep too small at xout4.rst, 1.2 ns after an
# enable fall), so the step stays at the 1/36 that ran at every corner.
BINS = 32
TOGGLES = 48
OFFSET_STEP = 1 / 36


DRIVEN = {"supply", "vss", "resetn", "enable_in", "up", "upb", "dn", "dnb"}


def deck(bench, title, supply, enable, step, stop, data, resetn="vdd", seed=None, fine=None):
    vdd = bench.vdd
    if resetn == "release":
        tie = f"vresetn resetn 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + EDGE:g} {vdd})"
    else:
        tie = f"vtie_resetn resetn {resetn} 0"
    # With KLU the ring deck's operating point at ss_125C_1v71 was one that the transient could not
    # leave (timestep too small 5 ps in); the default solver runs it, and as fast on this deck.
    lines = [title, bench.includes(), bench.options(klu=False)]

    # Without a seed ngspice needs about 1,400 iterations of gmin stepping for the dividers'
    # TSPC nodes, so the toggle run starts from the period run's operating point.
    if seed is not None:
        lines += nodeset_lines(seed, DRIVEN)
    lines += ["", "* supply through its source resistance",
             f"vsupply supply 0 {supply}", f"rsource supply vdd {SOURCE_OHMS}", "vss vss 0 0", "",
             "* start-up state: preset on, pump off, preset band",
             tie, "vtie_up up vss 0", "vtie_upb upb vdd 0",
             "vtie_dn dn vss 0", "vtie_dnb dnb vdd 0",
             "xclear resetn bias_ok vss vss vdd vdd run sky130_fd_sc_hd__and2_1",
             oscillator_lines(run="run", preset="vdd", out_rstn="run", bands=PRESET_BAND,
                              pump_en="vss", pump_code=("vss", "vdd")), "",
             "* output enable from a kit buffer, as the logic drives it",
             f"venable enable_in 0 {enable}",
             "xenable enable_in vss vss vdd vdd out_en sky130_fd_sc_hd__buf_2", "",
             "* tap loads as in the core, the divider held in reset, and the lane samplers",
             *tap_loads(mode="vdd", rstn="vss"),
             "cw_pre pre vss 2f", "cw_aux aux vss 2f", "cw_run run vss 2f", "cw_out_en out_en vss 2f",
             "cw_bias_ok bias_ok vss 2f"]
    lines += [f"csampler{k} ph{k} vss 50f" for k in range(8)]
    if fine is not None:
        lines += ["* breakpoints over the running ring", f"vfine fine 0 pwl({breakpoints(*fine)})",
                  "rfine fine 0 1meg"]
    vectors = ["v(tap0)", "v(out_en)", "v(bias_ok)", "v(vdd)"] + [f"v(ph{k})" for k in range(8)]
    analysis = f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"

    # At ff_n40C_1v89 the seeded first iteration failed in some runs, and gmin and source stepping
    # then failed too after about 4,000 iterations before ngspice's transient fallback succeeded, so
    # a seeded run goes straight to that fallback.
    if seed is not None:
        analysis = "optran 1 0 0 100n 10u 0\n" + analysis
    lines.append(bench.control(analysis, vectors, f"{data}.txt"))
    return "\n".join(lines) + "\n.end\n"


def ring_period(bench):
    """Period of the ring in the preset band, released from its hold with the supply settled, and
    the time points a period of the run that measured it."""

    # The outputs run, as they do for part of the toggle run, because their current through the
    # source resistance slows the ring by about 0.2 %.
    step = 1 / (RING_GUESS_HZ * FEWEST_STEPS)
    for name in ("period", "period_again"):
        text = deck(bench, "empex outputs bench, ring period in the preset band (schematic)",
                    f"{bench.vdd}", f"{bench.vdd}", step, RING_STOP, name, resetn="release")
        wave = bench.run(name, text, stop=RING_STOP, data=name)
        rising = measure.edges(wave["time"], wave["v(tap0)"], bench.vdd / 2)
        rising = rising[rising > RELEASE]
        if rising.size <= START_PERIODS + SETTLE_PERIODS:
            raise BenchError(f"tap 0 rose {rising.size} times in {RING_STOP * 1e9:.0f} ns, "
                             f"{START_PERIODS + SETTLE_PERIODS} are skipped")
        settled = rising[START_PERIODS + SETTLE_PERIODS:]
        frequency, _ = measure.settled_frequency(wave["time"], wave["v(tap0)"], bench.vdd / 2, start=settled[0])
        steps = measure.points_per_period(wave["time"], settled)
        if steps >= FEWEST_STEPS:
            return 1 / frequency, name, steps
        print(f"# period run at {step * 1e12:.1f} ps: {steps:.1f} time points a period, under {FEWEST_STEPS}")
        step = 1 / (frequency * STEPS_PER_PERIOD)
    raise BenchError(f"period run: {steps:.1f} time points a period after its rerun, under {FEWEST_STEPS}")


def enable_schedule(period, start):
    """Enable pulses about half a period wide, each one an offset step later in the ring cycle
    than the one before, so both kinds of toggle walk across the cycle."""
    points = [(0.0, 0.0)]
    for index in range(TOGGLES):
        rise = start + index * (1 + OFFSET_STEP) * period
        fall = rise + (0.5 + OFFSET_STEP / 2) * period
        points += [(rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)]
    return points, start + (TOGGLES * (1 + OFFSET_STEP) + 2) * period


def phase_runts(bench, wave, period):
    return [measure.clock_runts(wave["time"], wave[f"v(ph{k})"], bench.vdd, period) for k in range(8)]


def bias_ready(bench):
    """When bias_ok rises on the supply ramp, with the ring held by resetn."""
    vdd = bench.vdd
    text = deck(bench, "empex outputs bench, bias_ok on the supply ramp, ring held (schematic)",
                f"pwl(0 0 {RAMP:.4g} {vdd})", "0", BIAS_STEP, BIAS_STOP, "bias", resetn="vss")
    wave = bench.run("bias", text, stop=BIAS_STOP, data="bias")
    ready = measure.edges(wave["time"], wave["v(bias_ok)"], vdd / 2)
    if ready.size == 0 or wave["v(bias_ok)"][-1] < vdd / 2:
        raise BenchError(f"bias_ok is not high {BIAS_STOP * 1e9:.0f} ns after the supply ramp began")
    return ready[-1]


def startup(bench, period, ready):
    """Supply ramp through ring start-up with resetn high and the outputs disabled."""
    vdd = bench.vdd
    for name in ("startup", "startup_again"):
        stop = float(f"{ready + RING_WAIT:.4g}")
        fine = (ready - FINE_LEAD, stop, period / BREAKPOINTS_PER_PERIOD)
        text = deck(bench, "empex outputs bench, start-up from the supply ramp (schematic)",
                    f"pwl(0 0 {RAMP:.4g} {vdd})", "0", STARTUP_STEP, stop, name, fine=fine)
        wave = bench.run(name, text, stop=stop, data=name)
        time, tap = wave["time"], wave["v(tap0)"]
        rising = measure.edges(time, tap, vdd / 2)
        if rising.size < FULL_SWING_CYCLES + 1:
            raise BenchError(f"tap 0 rose {rising.size} times in the {RING_WAIT * 1e9:.0f} ns after bias_ok")
        if rising[0] >= fine[0]:
            break

        # the ring started before the breakpoints, so they start from its first edge in the next run
        print(f"# start-up: tap 0 first rose at {rising[0] * 1e9:.1f} ns, before the breakpoints from "
              f"{fine[0] * 1e9:.1f} ns")
        ready = rising[0]
    else:
        raise BenchError(f"tap 0 first rose at {rising[0] * 1e9:.1f} ns, before the breakpoints from "
                         f"{fine[0] * 1e9:.1f} ns, in both start-up runs")
    steps = measure.points_per_period(time, rising)
    if steps < FEWEST_STEPS:
        raise BenchError(f"start-up: {steps:.1f} time points a period while the ring ran, under {FEWEST_STEPS}")
    last = (time >= rising[-1 - FULL_SWING_CYCLES]) & (time <= rising[-1])
    if tap[last].min() > 0.1 * vdd or tap[last].max() < 0.9 * vdd:
        raise BenchError(f"tap 0 is not at full swing {RING_WAIT * 1e9:.0f} ns after bias_ok")
    release = measure.release_time(time, wave["v(bias_ok)"], wave["v(vdd)"])
    print(f"# start-up: bias_ok rose at {release * 1e9:.1f} ns on a {RAMP * 1e9:.0f} ns ramp, tap 0 first "
          f"rose at {rising[0] * 1e9:.1f} ns, {steps:.1f} time points a period while the ring ran")
    return phase_runts(bench, wave, period)


def toggles(bench, period, seed):
    """Enable toggles on the running ring, counted against its tap 0 cycle."""
    vdd = bench.vdd
    # the first toggle waits one period more than the skipped ones, for the ring's start
    settled = RELEASE + (START_PERIODS + SETTLE_PERIODS + 1) * period
    points, stop = enable_schedule(period, settled)
    stop = float(f"{stop:.4g}")
    enable = "pwl(" + " ".join(f"{time:.5g} {level * vdd:.4g}" for time, level in points) + ")"
    text = deck(bench, "empex outputs bench, enable toggles across the ring cycle (schematic)",
                f"{vdd}", enable, period / STEPS_PER_PERIOD, stop, "toggles", resetn="release", seed=seed)
    wave = bench.run("toggles", text, stop=stop, data="toggles")
    time = wave["time"]
    reference = measure.edges(time, wave["v(tap0)"], vdd / 2)
    skipped = np.count_nonzero((reference > RELEASE) & (reference < settled))
    if skipped < START_PERIODS + SETTLE_PERIODS:
        raise BenchError(f"tap 0 rose {skipped} times before the first toggle at {settled * 1e9:.1f} ns, "
                         f"{START_PERIODS + SETTLE_PERIODS} are needed")
    rises = measure.edges(time, wave["v(out_en)"], vdd / 2, +1)
    falls = measure.edges(time, wave["v(out_en)"], vdd / 2, -1)
    if rises.size != TOGGLES or falls.size != TOGGLES:
        raise BenchError(f"out_en rose {rises.size} and fell {falls.size} times, "
                         f"{TOGGLES} of each were driven")
    covered = min(measure.distinct_offsets(rises, reference, BINS),
                  measure.distinct_offsets(falls, reference, BINS))
    running = reference[reference > settled]
    steps = measure.points_per_period(time, running)
    if steps < FEWEST_STEPS:
        raise BenchError(f"toggles: {steps:.1f} time points a period, under {FEWEST_STEPS}")
    print(f"# the ring ran at {1e-6 / np.diff(running).mean():.1f} MHz while out_en toggled, "
          f"{steps:.1f} time points a period")
    return phase_runts(bench, wave, period), covered


def main():
    try:
        bench = Bench()
        period, name, steps = ring_period(bench)
        print(f"# ring in the preset band at {bench.corner}: {1e-6 / period:.1f} MHz (schematic), "
              f"{steps:.1f} time points a period")
        early = startup(bench, period, bias_ready(bench))
        seed = measure.operating_point((bench.folder / f"{name}.log").read_text(errors="replace"))
        late, covered = toggles(bench, period, seed)
    except (BenchError, measure.MeasureError, OSError) as error:
        fail("outputs", error)

    print("# runts on ph0 to ph7 through start-up: " + " ".join(map(str, early)))
    print("# runts on ph0 to ph7 while out_en toggled: " + " ".join(map(str, late)))
    print("# cpu " + ", ".join(f"{name} {seconds:.1f} s ({bench.timepoints.get(name, 0)} time points)"
                               for name, seconds in bench.cpu.items()))
    print(f"# {bench.cpu_total():.1f} s of ngspice CPU in all")
    print(f"runts = {sum(early) + sum(late)}")
    print(f"toggles = {covered}")


if __name__ == "__main__":
    main()
