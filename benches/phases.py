#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from empex import measure  # noqa: E402
from empex.bench import (FEWEST_STEPS, Bench, BenchError, fail, nodeset_lines,  # noqa: E402
                         oscillator_lines, tap_loads)

TARGET_HZ = 750e6
SEARCH_CONTROL = 0.9
SLOWER_BAND_COUNT = 33 / 32
LOWEST_COUNT = 28 / 32
# The fastest band runs first, so the periods skipped after the release take the least time, and
# the start of each quarter of the code follows a switch. The lengths hold them down to 720, 500,
# 370 and 300 MHz.
SEARCH = ((0, 21e-9), (4, 6.5e-9), (8, 9e-9), (12, 10.5e-9))
SEARCH_SETTLE = 0.8e-9
SEARCH_PERIODS = 2
# The search run is stepped for the highest frequency expected of band 0000 at the search control,
# and run again from its own measured periods when a band gets fewer than FEWEST_STEPS. Band 0000
# runs at 1,276 MHz at ff_n40C_1v89, past the 1.2 GHz that serves the other corners, so that corner
# is stepped for 1.377 GHz, the step that its rerun took, and runs once.
SEARCH_GUESS_HZ = 1.2e9
CORNER_GUESS_HZ = {"ff_n40C_1v89": 1.377e9}
SEARCH_STEPS = 54
SWITCH = 100e-12

# the ring is held while ngspice finds its operating point and released at once, because with
# the ring running, or started from a running snapshot, it does not converge at ff_n40C_1v89
RELEASE = 0.1e-9
START_PERIODS = 2
SETTLE_PERIODS = 10
# supply ramp within the transient operating point, for a run whose first one failed
OP_SUPPLY_RAMP = 1e-6

# The ramp is centred on a guess from this tuning slope. The linear period model reads about 1 %
# fast, and a 14-period ramp centred on the guess crossed the target 0.019 to 0.022 V above it at
# tt, ss, ff and a mismatch sample, so a 9-period ramp centred 0.02 V higher runs first. When it
# misses the target the 14-period ramp follows. Both move at the same rate, in volts a period.
GUESS_SLOPE = 0.5
GUESS_OFFSET = 0.02
RAMP_RATE = 0.16 / 14
RAMP_PERIODS = (9, 14)
TOLERANCE = 0.02
# the measured cycles run up to TOLERANCE fast of the target, whose period sets the step
STEPS_PER_PERIOD = 52


def bits(band, vdd):
    return [vdd * ((band >> bit) & 1) for bit in (3, 2, 1, 0)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5g} {value:.4g}" for time, value in points) + ")"


def held(changes, level):
    """PWL points that hold each level from its time on, with real transitions."""
    points = [(0.0, level(changes[0][1]))]
    for time, value in changes[1:]:
        points += [(time, points[-1][1]), (time + SWITCH, level(value))]
    return pwl(points)


def deck(bench, title, bands, control, step, stop, data, enable=True, seed=None, supply_ramp=0.0,
         buffers=True):
    vdd = bench.vdd
    release = f"pwl(0 0 {RELEASE:g} 0 {RELEASE + SWITCH:g} {vdd})"

    # Preset bypasses the ring's I0 low-pass through the operating point and the hold, as at
    # start-up. At ff_n40C_1v89 only ngspice's transient fallback finds an operating point, and
    # without the bypass it left the low-pass 5.5 mV from its input and the ring 2 % slow.
    preset = f"pwl(0 {vdd} {RELEASE:g} {vdd} {RELEASE + SWITCH:g} 0)"
    idle = {"resetn": release, "preset": preset, "out_en": vdd if enable else 0, "pump_en": 0,
            "pump_c1": 0, "pump_c0": vdd, "up": 0, "upb": vdd, "dn": 0, "dnb": vdd, "mode": vdd,
            "div_rstn": vdd}
    band_nets = ["band3", "band2", "band1", "band0"]
    lines = [title, bench.includes(buffers=buffers), bench.options()]

    # Without a seed ngspice needs 1,500 to 1,700 iterations of gmin stepping for the dividers'
    # TSPC nodes, so the ramp run starts from the search run's operating point.
    if seed is not None:
        lines += nodeset_lines(seed, set(idle) | set(band_nets) | {"vdd", "vss", "vctrl"})
    lines += ["", f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vctrl vctrl 0 {pwl(control)}"]
    for k, net in enumerate(band_nets):
        lines.append(f"v{net} {net} 0 {held(bands, lambda band: bits(band, vdd)[k])}")
    lines += [f"v{net} {net} 0 {level}" for net, level in idle.items()]
    lines += ["", "* run from resetn and bias_ok, as in the core",
              "xclear resetn bias_ok vss vss vdd vdd run sky130_fd_sc_hd__and2_1",
              oscillator_lines(run="run", out_rstn="run"), "",
              "* tap loads as in the core, and the lane samplers",
              *tap_loads(),
              "cw_pre pre vss 2f", "cw_aux aux vss 2f", "cw_run run vss 2f"]
    lines += [f"csampler{k} ph{k} vss 50f" for k in range(8)]
    vectors = ["v(tap0)", "v(vctrl)"] + [f"v(ph{k})" for k in range(8)]
    analysis = f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"

    # At ff_n40C_1v89 the seeded first iteration failed in some runs, and gmin and source stepping
    # then failed too after about 4,000 iterations before ngspice's transient fallback succeeded, so
    # a seeded run goes straight to that fallback. supply_ramp ramps the sources within it.
    if seed is not None:
        analysis = f"optran 1 0 0 100n 10u {supply_ramp:g}\n" + analysis
    lines.append(bench.control(analysis, vectors, f"{data}.txt"))
    return "\n".join(lines) + "\n.end\n"


def search_run(bench, name, step):
    """Frequency of each band of the search run over its last SEARCH_PERIODS periods, and the
    fewest time points a period in those."""
    stop = sum(length for _, length in SEARCH)
    bands = [(sum(length for _, length in SEARCH[:index]), band) for index, (band, _) in enumerate(SEARCH)]
    # the outputs stay disabled, as they do in the IP until lock, and the search reads tap 0 alone,
    # so the buffers stand in as their input stages
    text = deck(bench, "empex phases bench, band search (schematic)", bands, [(0, SEARCH_CONTROL)],
                step, stop, name, enable=False, buffers=False)
    wave = bench.run(name, text, stop=stop, data=name)
    rising = measure.edges(wave["time"], wave["v(tap0)"], bench.vdd / 2)
    started = rising[rising > RELEASE]
    if started.size <= START_PERIODS + SETTLE_PERIODS:
        raise BenchError(f"tap 0 rose {started.size} times in band {SEARCH[0][0]:04b}, "
                         f"{START_PERIODS + SETTLE_PERIODS} are skipped")

    # the first band counts from the settled ring, the others from their band switch
    frequencies = []
    begin = 0.0
    steps = np.inf
    starts = np.cumsum([0.0] + [length for _, length in SEARCH[:-1]])
    settles = [started[START_PERIODS + SETTLE_PERIODS]] + [start + SEARCH_SETTLE for start in starts[1:]]
    for (band, length), settled in zip(SEARCH, settles):
        inside = rising[(rising >= settled) & (rising <= begin + length)]
        if inside.size < SEARCH_PERIODS + 1:
            raise BenchError(f"band {band:04b} made {inside.size - 1} whole periods after settling, "
                             f"need {SEARCH_PERIODS}")
        read = inside[-1 - SEARCH_PERIODS:]
        frequencies.append((band, SEARCH_PERIODS / (read[-1] - read[0])))
        steps = min(steps, measure.points_per_period(wave["time"], read))
        begin += length
    return sorted(frequencies), steps


def search_step(corner, guesses=CORNER_GUESS_HZ):
    """Time step of the search run, FEWEST_STEPS a period at the highest frequency expected of band
    0000 at the corner."""
    if not corner:
        raise BenchError("the search run's step needs the corner's name")
    try:
        hertz = float(guesses.get(corner, SEARCH_GUESS_HZ))
    except (TypeError, ValueError):
        raise BenchError(f"band 0000 guess at {corner} is not a number") from None
    if not np.isfinite(hertz) or hertz <= 0:
        raise BenchError(f"band 0000 guess at {corner} is {hertz} Hz, not a positive frequency")
    return 1 / (hertz * FEWEST_STEPS)


def search(bench):
    """Band for the target at the search control voltage, from the first band of each quarter of
    the code. The bank's steps are near-geometric, so the frequency is taken as log-linear in the
    code within a quarter and over the last one."""
    frequencies, steps = search_run(bench, "search", search_step(bench.corner))
    if steps < FEWEST_STEPS:
        print(f"# search run: {steps:.1f} time points a period, under {FEWEST_STEPS}, so it runs again")
        frequencies, steps = search_run(bench, "search_again", 1 / (frequencies[0][1] * SEARCH_STEPS))
        if steps < FEWEST_STEPS:
            raise BenchError(f"search run: {steps:.1f} time points a period after its rerun, "
                             f"under {FEWEST_STEPS}")
    codes = np.array([band for band, _ in frequencies], dtype=float)
    measured = np.array([hertz for _, hertz in frequencies])
    if np.any(np.diff(measured) >= 0):
        raise BenchError("the measured bands do not slow down with the code")
    slope = (np.log(measured[-1]) - np.log(measured[-2])) / (codes[-1] - codes[-2])
    logs = np.interp(np.arange(16), codes, np.log(measured))
    beyond = np.arange(16) > codes[-1]
    logs[beyond] = np.log(measured[-1]) + slope * (np.arange(16)[beyond] - codes[-1])
    predicted = np.exp(logs)

    # as the search does: the slowest band that still counts 32, then one slower if it counts 33;
    # with none at 32 the search ends in band 0000, which it accepts from a count of 28
    reaching = np.flatnonzero(predicted >= TARGET_HZ)
    if reaching.size == 0:
        if predicted[0] < LOWEST_COUNT * TARGET_HZ:
            raise BenchError(f"no band reaches {TARGET_HZ / 1e6:.0f} MHz at {SEARCH_CONTROL} V "
                             f"(band 0000 runs at {predicted[0] / 1e6:.1f} MHz), and the search "
                             "fails")
        reaching = np.array([0])
    band = int(reaching[-1])
    if predicted[band] >= SLOWER_BAND_COUNT * TARGET_HZ and band < 15:
        band += 1
    print(f"# search at {SEARCH_CONTROL} V: "
          + ", ".join(f"band {code:04b} {hertz / 1e6:.1f} MHz" for code, hertz in frequencies)
          + f", band {band:04b} taken, fewest time points a period {steps:.1f}")
    return band, SEARCH_CONTROL + (TARGET_HZ / predicted[band] - 1) / GUESS_SLOPE


def ramp(bench, band, centre, seed, periods, name):
    """Phases while vctrl ramps through the guess, measured over the cycles near the target."""
    vdd = bench.vdd
    period = 1 / TARGET_HZ
    # one period more than the skipped ones, because the ramp's low end runs below the target
    hold = RELEASE + (START_PERIODS + SETTLE_PERIODS + 1) * period
    stop = float(f"{hold + (periods + 1) * period:.4g}")
    low, high = centre - RAMP_RATE * periods / 2, centre + RAMP_RATE * periods / 2
    title = f"empex phases bench, band {band:04b}, vctrl {low:.3f} to {high:.3f} V (schematic)"
    control = [(0, low), (hold, low), (stop, high)]
    try:
        wave = bench.run(name, deck(bench, title, [(0, band)], control, period / STEPS_PER_PERIOD, stop,
                                    name, seed=seed), stop=stop, data=name)
    except BenchError:
        # With the buffers' wider input inverter the seeded transient fallback stopped at ff_n40C_1v89
        # ("Transient op failed, timestep too small") under signoff's hsa compatibility mode. With the
        # sources ramped over 1 us inside it, the same deck started as it does from a plain operating
        # point (tap 0's first edges within 0.2 ps), so that failure, and only it, runs again that way.
        log = (bench.folder / f"{name}.log").read_text(errors="replace")
        if "Transient op failed" not in log:
            raise
        print(f"# {name}: the transient operating point failed, so it runs again with the supplies "
              f"ramped over {OP_SUPPLY_RAMP * 1e6:g} us")
        name = f"{name}_ramped"
        wave = bench.run(name, deck(bench, title, [(0, band)], control, period / STEPS_PER_PERIOD, stop,
                                    name, seed=seed, supply_ramp=OP_SUPPLY_RAMP), stop=stop, data=name)

    # The ramp moves the frequency under 1 % a cycle, which adds the same small amount (0.1 to
    # 0.15 deg at the typical corner) to every spacing, so the eight spacings sum a little over 360.
    time = wave["time"]
    rising = measure.edges(time, wave["v(tap0)"], vdd / 2)
    rising = rising[rising > RELEASE][START_PERIODS + SETTLE_PERIODS:]
    rising = rising[rising > hold]
    start, end, crossing = measure.target_window(rising, TARGET_HZ, TOLERANCE)
    inside = (time >= start - 0.2 * period) & (time <= end + 0.6 * period)
    phases = [wave[f"v(ph{k})"][inside] for k in range(8)]
    spacing, duty = measure.spacing_and_duty(time[inside], phases, vdd / 2, start=start)
    control = float(np.interp(crossing, time, wave["v(vctrl)"]))
    cycles = round((end - start) * TARGET_HZ)
    steps = measure.points_per_period(time, rising[(rising >= start) & (rising <= end)])
    if steps < FEWEST_STEPS:
        raise BenchError(f"{name}: {steps:.1f} time points a period in the measured cycles, "
                         f"under {FEWEST_STEPS}")
    return spacing, duty, control, cycles, steps


def main():
    try:
        bench = Bench()
        band, guess = search(bench)
        seed = measure.operating_point((bench.folder / "search.log").read_text(errors="replace"))
        for index, periods in enumerate(RAMP_PERIODS):
            try:
                spacing, duty, control, cycles, steps = ramp(bench, band, guess + GUESS_OFFSET, seed, periods,
                                                      "phases" if index == 0 else "phases_long")
                break
            except measure.MeasureError as error:
                if index == len(RAMP_PERIODS) - 1:
                    raise
                print(f"# the {periods}-period ramp gave no measurement ({error}), the long one follows")
        worst_spacing, spacing_error = measure.worst_error(spacing, 45.0)
        worst_duty, duty_error = measure.worst_error(duty, 50.0)
    except (BenchError, measure.MeasureError, OSError) as error:
        fail("phases", error)

    sample = f"sample {bench.seed}" if bench.seed else "nominal devices"
    print(f"# {bench.corner}, {sample}, schematic: band {band:04b}, {TARGET_HZ / 1e6:.0f} MHz at "
          f"vctrl {control:.3f} V, {cycles} cycles within {100 * TOLERANCE:.0f} % of it, "
          f"{steps:.1f} time points a period in them")
    print("# spacing ph(k) to ph(k+1), deg: " + " ".join(f"{value:.2f}" for value in spacing))
    print("# duty, %: " + " ".join(f"{value:.2f}" for value in duty))
    print(f"# worst spacing after ph{worst_spacing}, worst duty on ph{worst_duty}")
    print("# cpu " + ", ".join(f"{name} {seconds:.1f} s ({bench.timepoints.get(name, 0)} time points)"
                               for name, seconds in bench.cpu.items()))
    print(f"# {bench.cpu_total():.1f} s of ngspice CPU in all")
    print(f"spacing_error_deg = {abs(spacing_error):.3f}")
    print(f"duty_error_pct = {abs(duty_error):.3f}")


if __name__ == "__main__":
    main()
