#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from empex import measure  # noqa: E402
from empex.bench import FEWEST_STEPS, Bench, BenchError, fail, oscillator_lines  # noqa: E402

FAST_CONTROL = 1.3
# The ring run is stepped for the highest frequency expected of the fastest band, and run again
# from its own measured period when it gets fewer than FEWEST_STEPS.
RING_GUESS_HZ = 1.7e9
RING_STEPS = 54
RING_STOP = 22e-9
RING_SETTLE = 10

# the ring is held while ngspice finds its operating point and released at once, because with
# the ring running, or started from a running snapshot, it does not converge at ff_n40C_1v89
RING_RELEASE = 0.1e-9
START_PERIODS = 2

TOP_START = 1.1
TOP_STEP = 2.2
TOP_CEILING = TOP_START * TOP_STEP
TOP_REFINEMENTS = 2
BOTTOM_START = 350e6
BOTTOM_STEP = 0.3
BOTTOM_FLOOR = 100e6
BOTTOM_REFINEMENTS = 1

MODES = ((1, 12), (0, 8))
OUTPUT_PERIODS = 16
SETTLE_PERIODS = 0.5
RELEASE_PERIODS = 4.37
STEPS_PER_PERIOD = 50
SOURCE_OHMS = 50
EDGE = 100e-12


def ring_deck(bench, name, step):
    vdd = bench.vdd
    release = f"pwl(0 0 {RING_RELEASE:g} 0 {RING_RELEASE + EDGE:g} {vdd})"
    idle = {"resetn": release, "preset": 0, "out_en": vdd, "band3": 0, "band2": 0, "band1": 0,
            "band0": 0, "pump_en": 0, "pump_c1": 0, "pump_c0": vdd, "up": 0, "upb": vdd,
            "dn": 0, "dnb": vdd, "mode": vdd, "div_rstn": vdd, "ref_clk": 0}
    lines = [f"empex divider bench, ring in band 0000 at {FAST_CONTROL} V (schematic)",
             bench.includes(), bench.options(), "",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vctrl vctrl 0 {FAST_CONTROL}"]
    lines += [f"v{net} {net} 0 {level}" for net, level in idle.items()]
    lines += ["", "* run from resetn and bias_ok, as in the core",
              "xclear resetn bias_ok vss vss vdd vdd run sky130_fd_sc_hd__and2_1",
              oscillator_lines(run="run", out_rstn="run"), "",
              "* tap loads and lane samplers as in the core",
              "xprescaler tap0 mode div_rstn pre vdd vss prescaler",
              "xdiv1 pre div_rstn div1 div1b vdd vss div2",
              "xdiv2 div1 div_rstn fb_clk fb_clkb vdd vss div2",
              "xpfd ref_clk fb_clk pump_en up_pfd upb_pfd dn_pfd dnb_pfd win_up win_dn vdd vss pfd",
              "xauxdiv tap4 bias_ok aux_clk vdd vss auxdiv",
              "cw_pre pre vss 2f", "cw_div1 div1 vss 2f", "cw_fb_clk fb_clk vss 2f",
              "cw_aux_clk aux_clk vss 2f", "cw_run run vss 2f"]
    lines += [f"csampler{k} ph{k} vss 50f" for k in range(8)]
    lines.append(bench.control(f"tran {step:.4g} {RING_STOP:.3g} 0 {step:.4g}", ["v(tap0)"], f"{name}.txt"))
    return "\n".join(lines) + "\n.end\n"


def fastest_band(bench):
    step = 1 / (RING_GUESS_HZ * FEWEST_STEPS)
    for name in ("ring", "ring_again"):
        wave = bench.run(name, ring_deck(bench, name, step), stop=RING_STOP, data=name)
        rising = measure.edges(wave["time"], wave["v(tap0)"], bench.vdd / 2)
        rising = rising[rising > RING_RELEASE]
        skipped = START_PERIODS + RING_SETTLE
        if rising.size < skipped + 5:
            raise BenchError(f"tap 0 made {rising.size} periods in {RING_STOP * 1e9:.0f} ns, "
                             f"too few to start, settle and measure")
        frequency, _ = measure.settled_frequency(wave["time"], wave["v(tap0)"], bench.vdd / 2,
                                                 start=rising[skipped])
        steps = measure.points_per_period(wave["time"], rising[skipped:])
        if steps >= FEWEST_STEPS:
            return frequency, steps
        print(f"# ring run at {step * 1e12:.1f} ps: {steps:.1f} time points a period, under {FEWEST_STEPS}")
        step = 1 / (frequency * RING_STEPS)
    raise BenchError(f"ring run: {steps:.1f} time points a period after its rerun, under {FEWEST_STEPS}")


def divider_deck(bench, frequency, mode):
    vdd = bench.vdd
    period = 1 / frequency
    ratio = dict(MODES)[mode]
    name = f"divider_{round(frequency / 1e3)}k_mode{mode}"
    edge = min(EDGE, period / 5)
    release = RELEASE_PERIODS * period
    stop = float(f"{release + (SETTLE_PERIODS + OUTPUT_PERIODS + 1.3) * ratio * period:.4g}")
    step = period / STEPS_PER_PERIOD
    lines = [f"empex divider at {frequency / 1e6:.1f} MHz, mode {mode} (schematic)",
             bench.includes(levels=False), bench.options(), "",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", "",
             "* clock with real edges through a source impedance, into a ring tap",
             f"vclock source 0 pulse(0 {vdd} {period / 4:.4g} {edge:.4g} {edge:.4g} "
             f"{period / 2 - edge:.4g} {period:.4g})",
             f"rsource source n0 {SOURCE_OHMS}",
             "xtap n0 tap0 vdd vss tap", "",
             "* prescaler and both divide-by-2 stages, released after a few input periods",
             f"vmode mode 0 {mode * vdd}",
             f"vdiv_rstn div_rstn 0 pwl(0 0 {release:.4g} 0 {release + 100e-12:.4g} {vdd})",
             "xprescaler tap0 mode div_rstn pre vdd vss prescaler",
             "xdiv1 pre div_rstn div1 div1b vdd vss div2",
             "xdiv2 div1 div_rstn fb_clk fb_clkb vdd vss div2", "",
             "* the detector's feedback input, held in reset with the pump off",
             "vref_clk ref_clk 0 0", "vpump_en pump_en 0 0",
             "xpfd ref_clk fb_clk pump_en up upb dn dnb win_up win_dn vdd vss pfd", "",
             "* estimated wire loads",
             "cw_n0 n0 vss 10f", "cw_tap0 tap0 vss 2f", "cw_pre pre vss 2f",
             "cw_div1 div1 vss 2f", "cw_fb_clk fb_clk vss 2f",
             bench.control(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", ["v(tap0)", "v(fb_clk)"],
                           f"{name}.txt"), ".end"]
    return name, "\n".join(lines) + "\n", release + SETTLE_PERIODS * ratio * period, stop


class Sweep:
    def __init__(self, bench):
        self.bench = bench
        self.results = {}
        self.runs = 0
        self.fewest = float("inf")

    def mode_passes(self, frequency, mode):
        name, deck, settle, stop = divider_deck(self.bench, frequency, mode)
        wave = self.bench.run(name, deck, stop=stop, data=name)
        self.runs += 1
        vdd = self.bench.vdd
        clock = measure.edges(wave["time"], wave["v(tap0)"], vdd / 2)
        steps = measure.points_per_period(wave["time"], clock[clock >= settle])
        if steps < FEWEST_STEPS:
            raise BenchError(f"{name}: {steps:.1f} time points a clock period, under {FEWEST_STEPS}")
        self.fewest = min(self.fewest, steps)
        return measure.divides(wave["time"], wave["v(tap0)"], wave["v(fb_clk)"], dict(MODES)[mode],
                               OUTPUT_PERIODS, settle, 0.1 * vdd, 0.9 * vdd)

    def passes(self, frequency):
        key = round(frequency)
        if key not in self.results:
            # the mode that fails first ends the point, so a wrong ratio costs one run
            self.results[key] = all(self.mode_passes(frequency, mode) for mode, _ in MODES)
            verdict = "divides" if self.results[key] else "fails"
            print(f"# {frequency / 1e6:8.1f} MHz {verdict}")
        return self.results[key]


def main():
    try:
        bench = Bench()
        ring, steps = fastest_band(bench)
        print(f"# ring band 0000 at {FAST_CONTROL} V, {bench.corner}: {ring / 1e6:.1f} MHz (schematic), "
              f"{steps:.1f} time points a period")

        sweep = Sweep(bench)
        top, above = measure.search_boundary(sweep.passes, TOP_START * ring, TOP_STEP, BOTTOM_START,
                                             TOP_CEILING * ring, TOP_REFINEMENTS)
        bottom, below = measure.search_boundary(sweep.passes, BOTTOM_START, BOTTOM_STEP, BOTTOM_FLOOR,
                                                TOP_CEILING * ring, BOTTOM_REFINEMENTS)
    except (BenchError, measure.MeasureError) as error:
        fail("divider", error)

    # With no passing point the nearest failing one is printed, a bound that can only miss its row.
    if top is None:
        print(f"# nothing tried from {above / 1e6:.1f} MHz up divides in both modes, "
              "so top_ratio is an upper bound")
        top = above
    elif above is None:
        print(f"# still divides at {top / 1e6:.1f} MHz, the end of the sweep, so top_ratio is a lower bound")
    if bottom is None:
        print(f"# nothing tried up to {below / 1e6:.1f} MHz divides in both modes, "
              "so bottom_mhz is a lower bound")
        bottom = below
    elif below is None:
        print(f"# still divides at {bottom / 1e6:.1f} MHz, the floor of the sweep, "
              "so bottom_mhz is an upper bound")
    print(f"# {sweep.runs} divider runs, fewest time points a clock period {sweep.fewest:.1f}")
    print("# cpu " + ", ".join(f"{name} {seconds:.1f} s ({bench.timepoints.get(name, 0)} time points)"
                               for name, seconds in bench.cpu.items()))
    print(f"# {bench.cpu_total():.1f} s of ngspice CPU in all")
    print(f"top_ratio = {top / ring:.3f}")
    print(f"bottom_mhz = {bottom / 1e6:.1f}")


if __name__ == "__main__":
    main()
