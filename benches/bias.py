#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from empex import measure  # noqa: E402
from empex.bench import Bench, BenchError, fail, oscillator_lines  # noqa: E402

NAME = "bias"
SINKS = ["ib_ring", "ib_pref", "ib_pump", "ib_filt"]
BIAS_PORTS = SINKS + ["bias_ok", "vdd", "vss"]
NEEDED_CELLS = ["bias", "pumpref", "pump", "filter", "ring", "tap", "outbuf", "div2",
                "sky130_fd_sc_hd__and2_1"]

SOURCE_OHMS = 10
RAMPS = [1e-6, 10e-6]
HOLD_V = 1.4
HOLD_TIME = 5e-6

# The currents settle within 0.15 us of the end of a ramp at tt, so 1 us after it still leaves the
# final window quiet. With the ring held the step alone sets the run's points, and 250 steps a ramp
# in place of 500 moved the bias_ok rise by at most 1 mV at tt, ss and ff.
AFTER_RAMP = 1e-6
RAMP_STEPS = 250
FINAL_WINDOW = 300e-9
SUPPLY_FLOOR = 0.1
SUPPLY_FRACTION = 0.99
TOLERANCE = 0.05

# bias_ok also drives the core's run gate and the aux divider's reset
BIAS_OK_LOADS = [
    "xclear resetn bias_ok vss vss vdd vdd out_rstn sky130_fd_sc_hd__and2_1",
    "xauxdiv tap4 bias_ok aux_clk vdd vss auxdiv",
    "cw_bias_ok bias_ok vss 2f", "cw_out_rstn out_rstn vss 2f", "cw_aux_clk aux_clk vss 2f",
]


def check_cells(bench):
    text = bench.netlist.read_text(errors="replace")
    names = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    found = {name.lower() for name in names}
    missing = [cell for cell in NEEDED_CELLS if cell.lower() not in found]
    if missing:
        raise BenchError("the netlist lacks " + " ".join(missing)
                         + ", which the bench needs as the loads of the bias lines and of bias_ok")


def metered(lines):
    """Put an ammeter in each sink and in the bias cell's own supply."""
    pattern = re.compile(r"^xbias\s+(.*\S)\s+bias\s*$")
    matches = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(matches) != 1:
        raise BenchError(f"found {len(matches)} bias instances in the oscillator lines, need 1")
    index = matches[0]
    ports = pattern.match(lines[index]).group(1).split()
    if ports != BIAS_PORTS:
        raise BenchError(f"bias instance has ports {' '.join(ports)}, expected {' '.join(BIAS_PORTS)}")
    inner = [f"meter_{sink}" for sink in SINKS]
    replaced = [f"xbias {' '.join(inner)} bias_ok vdd_bias vss bias", "vmeter_bias vdd vdd_bias 0"]
    replaced += [f"vmeter_{sink} {sink} meter_{sink} 0" for sink in SINKS]
    return lines[:index] + replaced + lines[index + 1:]


def deck(bench, title, points, stop, step):
    wave = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    # gear, since trap rings on the supply node after the corner of the ramp
    lines = [title, bench.includes(), ".option method=gear", "",
             "* supply through its source resistance",
             f"vsupply supply 0 pwl({wave})", f"rsource supply vdd {SOURCE_OHMS}", "vground vss 0 0", "",
             "* start-up state: reset held, preset on, pump off, preset band",
             "vtie_resetn resetn vss 0", "vtie_up up vss 0", "vtie_upb upb vdd 0",
             "vtie_dn dn vss 0", "vtie_dnb dnb vdd 0", ""]

    # resetn holds the ring, since microseconds of a running ring cost far more CPU than the bias needs
    lines += metered(oscillator_lines(run="out_rstn", preset="vdd", out_en="vss", out_rstn="out_rstn",
                                      bands=("vdd", "vss", "vss", "vss"), pump_en="vss",
                                      pump_code=("vss", "vdd")).splitlines())
    lines += ["", "* bias_ok loads"] + BIAS_OK_LOADS + [""]

    vectors = ["supply_v", "ok_v", "own_a"] + [f"{sink}_a" for sink in SINKS]
    analysis = "\n".join([f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                          "let supply_v = v(vdd)", "let ok_v = v(bias_ok)", "let own_a = i(vmeter_bias)"]
                         + [f"let {sink}_a = i(vmeter_{sink})" for sink in SINKS])
    lines.append(bench.control(analysis, vectors, f"{title}.txt"))
    lines.append(".end")
    return bench.run(title, "\n".join(lines), stop=stop, data=f"{title}.txt")


def ramp_run(bench, ramp):
    title = f"ramp_{ramp * 1e6:g}us"
    stop = round(ramp + AFTER_RAMP, 9)
    wave = deck(bench, title, [(0, 0), (ramp, bench.vdd)], stop, ramp / RAMP_STEPS)
    return title, wave


def hold_run(bench):
    ramp = round(RAMPS[-1] * HOLD_V / bench.vdd, 9)
    stop = round(ramp + HOLD_TIME, 9)
    return deck(bench, "hold_1v4", [(0, 0), (ramp, HOLD_V)], stop, RAMPS[-1] / RAMP_STEPS)


def final(wave, name):
    return float(wave[name][wave["time"] >= wave["time"][-1] - FINAL_WINDOW].mean())


def main():
    try:
        bench = Bench()
        check_cells(bench)
        ramps = [ramp_run(bench, ramp) for ramp in RAMPS]
        hold = hold_run(bench)
    except BenchError as error:
        fail(NAME, error)

    starts = []
    rises = []
    for title, wave in ramps:
        currents = [wave[f"{sink}_a"] for sink in SINKS]
        try:
            starts.append(measure.start_time(wave["time"], wave["supply_v"], currents, SUPPLY_FRACTION,
                                             TOLERANCE, FINAL_WINDOW))
            rises.append(measure.rise_supplies(wave["time"], wave["supply_v"], wave["ok_v"], SUPPLY_FLOOR))
        except measure.MeasureError as error:
            fail(NAME, f"{title}: {error}")
    # the ramps reach the corner's supply, where bias_ok must be high at the end
    for (title, wave), run in zip(ramps, rises):
        if run.size == 0 or wave["ok_v"][-1] < wave["supply_v"][-1] / 2:
            fail(NAME, f"{title}: bias_ok never rises")

    try:
        held = measure.rise_supplies(hold["time"], hold["supply_v"], hold["ok_v"], SUPPLY_FLOOR)
        worst, start = measure.worst_start(starts)
        lowest, rise = measure.lowest_rise(rises + ([held] if held.size else []))
    except measure.MeasureError as error:
        fail(NAME, str(error))

    titles = [title for title, _ in ramps] + (["hold_1v4"] if held.size else [])
    print(f"# bias at {bench.corner}, schematic netlist, supply through {SOURCE_OHMS} ohm, "
          f"sinks loaded by pumpref, pump, filter and the ring with its taps and buffers")
    for (title, wave), start_s, run in zip(ramps, starts, rises):
        supply = final(wave, "supply_v")
        currents = {sink: final(wave, f"{sink}_a") for sink in SINKS}
        own = final(wave, "own_a")
        arrival = measure.edges(wave["time"], wave["supply_v"], SUPPLY_FRACTION * supply)[0]
        ok_at = measure.edges(wave["time"], wave["ok_v"] - wave["supply_v"] / 2, 0.0)
        last = f"{(ok_at[-1] - arrival) * 1e9:+.1f} ns" if ok_at.size else "never"
        print(f"# {title}: bias_ok first rises at {run[0]:.3f} V, and for the last time at {last} "
              f"from the supply reaching {SUPPLY_FRACTION:.0%}, the currents are within "
              f"{TOLERANCE:.0%} at {start_s * 1e9:+.1f} ns")
        print(f"# {title} final currents: " + ", ".join(f"{sink} {value * 1e6:.2f} uA"
                                                       for sink, value in currents.items()))
        print(f"# {title} power at {supply:.3f} V: bias cell {own * supply * 1e6:.1f} uW, "
              f"with the sink currents {(own + sum(currents.values())) * supply * 1e6:.1f} uW")
    print(f"# hold at {HOLD_V} V: bias_ok " + ("rises" if held.size else "stays low")
          + ", bias currents " + ", ".join(f"{final(hold, f'{sink}_a') * 1e6:.2f}" for sink in SINKS)
          + " uA")
    print(f"# worst start from {ramps[worst][0]}, lowest bias_ok rise from {titles[lowest]}")
    print("# cpu " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in bench.cpu.items())
          + f", {bench.cpu_total():.1f} s in all")
    print(f"start_ns = {start * 1e9:.1f}")
    print(f"ok_rise_v = {rise:.3f}")
    print(f"ok_at_1v4 = {1 if held.size else 0}")


if __name__ == "__main__":
    main()
