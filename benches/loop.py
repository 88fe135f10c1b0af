#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from empex import measure  # noqa: E402

TARGET_HZ = 750e6
REFERENCE_HZ = 62.5e6
DIVIDE = 12
EDGE = 200e-12
ERROR_START = 1e-9
LOCK_WINDOW = 300e-12
LAST_CYCLE = 96
ENABLE_CYCLE = 40
STEP = 500e-12
STEP_CYCLES = 40
STEPS_PER_PERIOD = 50
RING_PERIODS = 25
RING_SETTLE = 10
LOCK_SEARCH_RUNS = 3
LOCK_TOLERANCE = 0.002
RELEASE = 10e-9
PROBE_EDGE = 5e-9

PHASES = [f"ph{k}" for k in range(8)]
CORE_PORTS = ("ref_in resetn band3 band2 band1 band0 mode pump_c1 pump_c0 pump_en preset div_rstn "
              "out_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ref_clk fb_clk aux_clk win_up win_dn "
              "bias_ok vctrl vdd vss")


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    setting = {name: os.environ[name] for name in names}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(setting[name]).is_file():
            raise BenchError(f"{name} {setting[name]} is not a file")
    for level in ["spice/auxdiv.spice", "spice/empex_core.spice"]:
        if not (ROOT / level).is_file():
            raise BenchError(f"missing {level}")
    Path(setting["SIGNOFF_DIR"]).mkdir(parents=True, exist_ok=True)
    return setting


class Bench:
    def __init__(self, setting):
        self.header = os.path.abspath(setting["SIGNOFF_HEADER"])
        self.netlist = os.path.abspath(setting["SIGNOFF_NETLIST"])
        self.folder = Path(setting["SIGNOFF_DIR"]).resolve()
        self.corner = setting["SIGNOFF_CORNER"]
        self.vdd = float(setting["SIGNOFF_VDD"])
        self.temp = float(setting["SIGNOFF_TEMP"])
        self.levels = [os.path.abspath(ROOT / "spice/auxdiv.spice"),
                       os.path.abspath(ROOT / "spice/empex_core.spice")]
        self.cpu = {}
        self.timepoints = {}

    def includes(self, levels=True):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if levels:
            lines += [f".include {path}" for path in self.levels]
        lines.append(f".temp {self.temp:g}")
        return "\n".join(lines)

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            try:
                result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                        stdout=output, stderr=subprocess.STDOUT)
            except OSError as error:
                raise BenchError(f"{name}: can't run ngspice ({error})") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = log.read_text(errors="replace")
        found = re.findall(r"Transient timepoints\s*=\s*(\d+)", text)
        if found:
            self.timepoints[name] = int(found[-1])
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exit {result.returncode}, see {log}")
        for line in text.splitlines():
            if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "Timestep too small" in line:
                raise BenchError(f"{name}: {line.strip()} (see {log})")
        return text

    def control(self, analysis, vectors, data):
        names = " ".join(vectors)
        return "\n".join([
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            analysis, "rusage all", f"wrdata {data} {names}", ".endc"])

    def wave(self, name):
        return measure.read_wrdata(self.folder / f"{name}.txt")


def ring_ic(vdd, prefix=""):
    # a snapshot of the running ring, n_k 45 degrees behind n_(k-1), so it oscillates at once
    values = [vdd * (0.5 + 0.4 * np.cos(np.pi * k / 4)) for k in range(8)]
    return ".ic " + " ".join(f"v({prefix}n{k})={value:.3f}" for k, value in enumerate(values))


def band_bits(band):
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def diode_loads(nodes):
    # the consumers of unused bias sinks present a diode-connected pmos from vdd
    return "\n".join(f"xdiode_{node} {node} {node} vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1"
                     for node in nodes)


def ring_runs(bench, band, voltages):
    vdd = bench.vdd
    period = 1 / TARGET_HZ
    name = f"ring_b{band:04b}_" + "_".join(f"{round(voltage * 1000):04d}" for voltage in voltages)
    bits = band_bits(band)
    lines = [f"empex ring in band {band:04b}, taps and loaded buffers (schematic)",
             bench.includes(levels=False),
             f"vdd vdd 0 {vdd}", f"vctrl vctrl 0 {voltages[0]}",
             "xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd 0 bias",
             diode_loads(["ib_pref", "ib_pump", "ib_filt"]),
             "xring vctrl ib_ring bias_ok b3 b2 b1 b0 n0 n1 n2 n3 n4 n5 n6 n7 vdd 0 ring"]
    for index, bit in zip((3, 2, 1, 0), bits):
        lines.append(f"vb{index} b{index} 0 {vdd * bit}")
    for k in range(8):
        lines += [f"xtap{k} n{k} tap{k} vdd 0 tap", f"cw_tap{k} tap{k} 0 2f",
                  f"xout{k} n{k} vdd vdd ph{k} vdd 0 outbuf",
                  f"cload{k} ph{k} 0 60f", f"cring{k} n{k} 0 10f"]

    # tap loads as in the core: the prescaler, the aux divider's first stage and MIM dummies
    lines += ["xprescaler tap0 vdd vdd pre vdd 0 prescaler", "xaux tap4 vdd aux aux_b vdd 0 div2",
              "xdummy4 tap4 0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1"]
    lines += [f"xdummy{k} tap{k} 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1" for k in (1, 2, 3, 5, 6, 7)]
    lines += [ring_ic(vdd), ".option method=trap klu",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, voltage in enumerate(voltages):
        lines += [f"alter vctrl dc={voltage}",
                  f"tran 5p {RING_PERIODS * period:.4g} 0 {period / STEPS_PER_PERIOD:.4g}",
                  f"wrdata {name}_{index}.txt v(tap0)"]
    lines += ["rusage all", ".endc", ".end", ""]
    bench.run(name, "\n".join(lines))
    frequencies = []
    for index in range(len(voltages)):
        wave = bench.wave(f"{name}_{index}")
        frequencies.append(measure.frequency(wave["time"], wave["v(tap0)"], vdd / 2,
                                             start=RING_SETTLE * period))
    return frequencies


def search_band(bench):
    band = 0
    steps = []
    for bit in (8, 4, 2, 1):
        trial = band | bit
        frequency, = ring_runs(bench, trial, [0.9])
        keep = frequency >= TARGET_HZ
        steps.append((trial, frequency, keep))
        if keep:
            band = trial
    return band, steps


def lock_voltage(bench, band, voltages, frequencies):
    points = sorted(zip(voltages, frequencies))
    if any(later[1] <= earlier[1] for earlier, later in zip(points, points[1:])):
        raise BenchError(f"band {band:04b}: frequency does not rise with vctrl")
    if not points[0][1] <= TARGET_HZ <= points[-1][1]:
        raise BenchError(f"band {band:04b}: 750 MHz lies outside 0.5 to 1.3 V")

    # the tuning curve is S-shaped, so refine the straight-line estimate by secant steps
    voltage = float(np.interp(TARGET_HZ, [f for _, f in points], [v for v, _ in points]))
    for _ in range(LOCK_SEARCH_RUNS):
        frequency, = ring_runs(bench, band, [voltage])
        points.append((voltage, frequency))
        if abs(frequency - TARGET_HZ) <= LOCK_TOLERANCE * TARGET_HZ:
            break
        nearest = sorted(points, key=lambda point: abs(point[1] - TARGET_HZ))[:2]
        (v0, f0), (v1, f1) = nearest
        voltage = v0 + (TARGET_HZ - f0) * (v1 - v0) / (f1 - f0)
    else:
        raise BenchError(f"band {band:04b}: ring at {voltage:.4f} V still "
                         f"{(frequency - TARGET_HZ) / 1e6:+.2f} MHz from 750 MHz")
    nearest = sorted(points, key=lambda point: abs(point[0] - voltage))[1:3]
    slope = sum(abs((frequency - f) / (voltage - v)) for v, f in nearest) / 2
    return voltage, slope, points


def filter_devices(netlist):
    text = Path(netlist).read_text()
    block = re.search(r"^\.subckt\s+filter\s+(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise BenchError("no filter subcircuit in the netlist")
    lines = []
    for line in block.group(1).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports = lines[0].split()
    if ports[0] != "vctrl":
        raise BenchError(f"filter ports start with {ports[0]}, not vctrl")
    resistors = [line.split() for line in lines if "res_high_po" in line]
    capacitors = [line.split() for line in lines if "cap_mim_m3_1" in line]

    # follow the res_high_po chain from vctrl to the node where C1 sits
    chain = []
    node = "vctrl"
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
    name = fields[0] + "_copy"
    parts = [name]
    for field in fields[1:]:
        if "=" in field or field.startswith("sky130"):
            parts.append(field)
        else:
            parts.append(rename.get(field, "0"))
    return " ".join(parts)


def characterise_pump_and_filter(bench, vlock, chain, c1, c2, c1_node):
    vdd = bench.vdd
    name = "pump_filter_dc"
    inner = {}
    for fields in chain:
        for node in fields[1:3]:
            inner.setdefault(node, f"r_{node}")
    inner["vctrl"] = "r_top"
    inner[c1_node] = "r_bottom"
    resistor = "\n".join(copy_device(fields, inner) for fields in chain)
    capacitor_one = copy_device(c1, {c1_node: "c_one"})
    capacitor_two = copy_device(c2, {"vctrl": "c_two"})

    lines = [f"empex pump current at {vlock:.3f} V and filter elements (schematic)",
             bench.includes(levels=False),
             f"vdd vdd 0 {vdd}",
             "xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd 0 bias",
             diode_loads(["ib_ring", "ib_filt"]),
             "xpumpref ib_pref iref vdd 0 pumpref",
             "xpump up upb dn dnb en c1 c0 iref ib_pump vctrl vdd 0 pump",
             f"vctrl vctrl 0 {vlock}",
             f"ven en 0 {vdd}", "vc1 c1 0 0", f"vc0 c0 0 {vdd}",
             f"vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
             resistor,
             f"vrtop r_top 0 {vlock + 0.05}", f"vrbottom r_bottom 0 {vlock - 0.05}",
             capacitor_one, capacitor_two,
             f"vcone c_one 0 dc {vlock} ac 1", f"vctwo c_two 0 dc {vlock} ac 1",
             ".control", "set num_threads=1",
             "op", "let iup = i(vctrl)", "let rfilter = 0.1/i(vrbottom)",
             "echo \"pump_up = $&iup\"", "echo \"filter_r = $&rfilter\"",
             "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
             "op", "let idn = -i(vctrl)", "echo \"pump_dn = $&idn\"",
             "alter vdn dc=0", f"alter vdnb dc={vdd}",
             "op", "let ileak = i(vctrl)", "echo \"pump_leak = $&ileak\"",
             "ac lin 1 1e6 1e6",
             "let cone = -imag(i(vcone))/(2*pi*1e6)", "let ctwo = -imag(i(vctwo))/(2*pi*1e6)",
             "echo \"filter_c1 = $&cone\"", "echo \"filter_c2 = $&ctwo\"",
             ".endc", ".end", ""]
    text = bench.run(name, "\n".join(lines))
    values = {}
    for key in ["pump_up", "pump_dn", "pump_leak", "filter_r", "filter_c1", "filter_c2"]:
        found = re.findall(rf"^{key} = (\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name}: no {key} in the log")
        values[key] = float(found[0])
    return values


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def step_wave(vdd, rise_at=None):
    if rise_at is None:
        return pwl([(0, 0.0)])
    return pwl([(0, 0.0), (rise_at, 0.0), (rise_at + EDGE, vdd)])


def reference_wave(vdd, first, stop, step_edge=None):
    period = 1 / REFERENCE_HZ
    points = [(0, 0.0)]
    edge = first
    index = 0
    while edge < stop:
        shift = STEP if step_edge is not None and index >= step_edge else 0.0
        if edge + shift > 0:
            rise = edge + shift
            points += [(rise, 0.0), (rise + EDGE, vdd), (rise + period / 2, vdd),
                       (rise + period / 2 + EDGE, 0.0)]
        edge += period
        index += 1
    return pwl(points)


def loop_deck(bench, band, vlock, c1_node, timing, stop, name):
    vdd = bench.vdd
    period = 1 / TARGET_HZ
    bits = dict(zip(["band3", "band2", "band1", "band0"], band_bits(band)))
    static = {"resetn": 1, **bits, "mode": 1, "pump_c1": 0, "pump_c0": 1}
    lines = [f"empex loop at /12 in band {band:04b}, every analog block on transistors (schematic)",
             bench.includes(),
             f"vdd_ip vdd 0 {vdd}", f"vdd_logic vlogic 0 {vdd}"]

    lines.append("* codes from the logic, through kit buffers on their own supply")
    for net, level in static.items():
        lines += [f"v{net} {net}_drive 0 {vdd * level}",
                  f"xbuf_{net} {net}_drive 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2"]
    for net, wave in timing["controls"].items():
        lines += [f"v{net} {net}_drive 0 {wave}",
                  f"xbuf_{net} {net}_drive 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2"]

    lines += ["* reference through 50 ohm",
              f"vref ref_source 0 {timing['reference']}", "rref ref_source ref_in 50",
              f"xcore {CORE_PORTS.replace('vss', '0')} empex_core"]
    lines.append("* lane samplers and logic inputs")
    lines += [f"c{phase} {phase} 0 50f" for phase in PHASES]
    for net in ["ref_clk", "fb_clk", "aux_clk", "win_up", "win_dn", "bias_ok"]:
        lines.append(f"xin_{net} {net} 0 0 vlogic vlogic {net}_logic sky130_fd_sc_hd__buf_2")

    lines += [ring_ic(vdd, "xcore."),
              f".ic v(vctrl)={vlock:.4f} v(xcore.xfilter.{c1_node})={vlock:.4f}",
              ".option method=trap klu"]
    vectors = ["v(ref_clk)", "v(fb_clk)", "v(xcore.tap0)", "v(vctrl)", "v(out_en)",
               "i(vdd_ip)"] + [f"v({phase})" for phase in PHASES]
    lines.append(".save " + " ".join(vectors))
    lines += [bench.control(f"tran 5p {stop:.6g} 0 {period / STEPS_PER_PERIOD:.4g}",
                            vectors, f"{name}.txt"), ".end", ""]
    return "\n".join(lines)


def phase_error_per_cycle(wave, first_edge, vdd):
    start = first_edge - 0.5 / REFERENCE_HZ
    keep = wave["time"] >= start
    time = wave["time"][keep]
    reference = wave["v(ref_clk)"][keep]
    ring = wave["v(xcore.tap0)"][keep]
    references = measure.edges(time, reference, vdd / 2)
    error = measure.phase_errors(time, reference, wave["v(fb_clk)"][keep], vdd / 2)
    if error.size != references.size:
        raise BenchError(f"{references.size - error.size} reference edges have no fb_clk edge "
                         "within half a period")

    # the counting windows start half a ring period from the ring edges in lock, so that an edge
    # sitting on a reference edge can't give 11 or 13 periods in a locked cycle
    ring_edges = measure.edges(time, ring, vdd / 2)
    ring_period = np.median(np.diff(ring_edges))
    tail = references[LAST_CYCLE - 16:LAST_CYCLE] if references.size > LAST_CYCLE else references[-16:]
    before = ring_edges[np.clip(np.searchsorted(ring_edges, tail) - 1, 0, None)]
    angle = 2 * np.pi * (tail - before) / ring_period
    offset = ring_period * (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) % 1)
    shift = (ring_period / 2 - offset) % ring_period
    moved = np.interp(time - shift, time, reference, left=reference[0])
    periods = measure.periods_between(time, moved, ring, vdd / 2)
    if periods.size != references.size - 1:
        raise BenchError(f"{periods.size} counting windows for {references.size} reference edges")
    return references, error, periods, shift


def characterise(bench):
    band, steps = search_band(bench)
    for trial, frequency, keep in steps:
        print(f"# search {trial:04b}: {frequency / 1e6:.1f} MHz, {'kept' if keep else 'cleared'}")

    voltages = [0.5, 0.9, 1.3]
    frequencies = ring_runs(bench, band, voltages)
    vlock, slope, points = lock_voltage(bench, band, voltages, frequencies)
    for voltage, frequency in points:
        print(f"# band {band:04b} at {voltage:.4f} V: {frequency / 1e6:.2f} MHz")
    print(f"# kvco at lock: {slope / 1e6:.0f} MHz/V")

    chain, c1, c2, c1_node = filter_devices(bench.netlist)
    element = characterise_pump_and_filter(bench, vlock, chain, c1, c2, c1_node)
    print(f"# pump at {vlock:.3f} V: up {element['pump_up'] * 1e6:.2f} uA, "
          f"down {element['pump_dn'] * 1e6:.2f} uA, off {element['pump_leak'] * 1e9:.2f} nA")
    print(f"# filter from the netlist: R {element['filter_r'] / 1e3:.2f} kohm "
          f"({len(chain)} res_high_po), C1 {element['filter_c1'] * 1e12:.2f} pF, "
          f"C2 {element['filter_c2'] * 1e12:.2f} pF")
    return band, vlock, c1_node, element


def controls(vdd, pump_on=None, enable=None):
    return {"pump_en": step_wave(vdd, pump_on), "preset": step_wave(vdd),
            "div_rstn": step_wave(vdd, RELEASE), "out_en": step_wave(vdd, enable)}


def find_feedback_edge(bench, band, vlock, c1_node):
    vdd = bench.vdd
    stop = RELEASE + 3 / REFERENCE_HZ
    timing = {"reference": reference_wave(vdd, PROBE_EDGE, stop), "controls": controls(vdd)}
    bench.run("loop_edges", loop_deck(bench, band, vlock, c1_node, timing, stop, "loop_edges"))
    wave = bench.wave("loop_edges")
    feedback = measure.edges(wave["time"], wave["v(fb_clk)"], vdd / 2)
    feedback = feedback[feedback > RELEASE]
    references = measure.edges(wave["time"], wave["v(ref_clk)"], vdd / 2)
    if feedback.size < 2 or references.size < 1:
        raise BenchError(f"first pass: {feedback.size} fb_clk and {references.size} ref_clk edges")
    ring = measure.frequency(wave["time"], wave["v(xcore.tap0)"], vdd / 2, start=RELEASE)
    print(f"# first pass: ring in the core at {ring / 1e6:.2f} MHz before the pump is enabled")

    # the first fb_clk period after the release can be short, so compare from the second edge
    return feedback[1], references[0] - PROBE_EDGE


def run_loop(bench, band, vlock, c1_node, compared, delay, step):
    vdd = bench.vdd
    period = 1 / REFERENCE_HZ
    compared_ref = compared - ERROR_START
    first = compared_ref - delay
    skipped = 0
    while first - period > EDGE:
        first -= period
        skipped += 1
    cycles = LAST_CYCLE + (STEP_CYCLES if step else 0)
    stop = compared_ref + cycles * period + 4e-9
    timing = {"reference": reference_wave(vdd, first, stop, skipped + LAST_CYCLE if step else None),
              "controls": controls(vdd, pump_on=compared_ref - 4e-9,
                                   enable=compared_ref + (ENABLE_CYCLE - 0.5) * period)}
    bench.run("loop_main", loop_deck(bench, band, vlock, c1_node, timing, stop, "loop_main"))
    return bench.wave("loop_main"), compared_ref


def power_window(wave, references, first_locked, vdd):
    starts = []
    for phase in PHASES:
        rising = measure.edges(wave["time"], wave[f"v({phase})"], vdd / 2)
        if rising.size == 0:
            raise BenchError(f"{phase} never toggles, so the outputs were never enabled")
        starts.append(rising[0])
    window = [k for k in range(first_locked, LAST_CYCLE) if references[k] >= max(starts)]
    if not window:
        raise BenchError("no locked cycle with the outputs enabled")
    start, end = references[window[0]], references[LAST_CYCLE]
    inside = (wave["time"] >= start) & (wave["time"] <= end)
    current = -wave["i(vdd_ip)"][inside]
    return vdd * np.trapezoid(current, wave["time"][inside]) / (end - start), window[0]


def main():
    parser = argparse.ArgumentParser(description="Closed loop on transistors at /12.")
    parser.add_argument("--plot", metavar="PATH", help="lock-transient PNG (default lock.png in $SIGNOFF_DIR)")
    parser.add_argument("--step", action="store_true",
                        help=f"add the {STEP * 1e12:.0f} ps reference phase step after cycle "
                             f"{LAST_CYCLE} and run {STEP_CYCLES} cycles more")
    arguments = parser.parse_args()

    bench = Bench(environment())
    vdd = bench.vdd
    band, vlock, c1_node, element = characterise(bench)
    compared, delay = find_feedback_edge(bench, band, vlock, c1_node)
    wave, compared_ref = run_loop(bench, band, vlock, c1_node, compared, delay, arguments.step)

    # lock, cycle by cycle
    references, error, periods, shift = phase_error_per_cycle(wave, compared_ref, vdd)
    if references.size < LAST_CYCLE + 1:
        raise BenchError(f"{references.size} compared reference edges, need {LAST_CYCLE + 1}")
    response = error[LAST_CYCLE:LAST_CYCLE + STEP_CYCLES]
    error = error[:LAST_CYCLE]
    periods = periods[:LAST_CYCLE]
    locked = (np.abs(error) <= LOCK_WINDOW) & (periods == DIVIDE)
    locked_cycles = LAST_CYCLE if locked.all() else int(np.argmin(locked[::-1]))
    first_locked = LAST_CYCLE - locked_cycles
    if locked_cycles:
        phase_error = np.mean(np.abs(error[first_locked:])) * 1e12
    else:
        phase_error = np.mean(np.abs(error[-32:])) * 1e12
        print("# no locked cycle: phase error taken over the last 32 cycles")

    runt_count = sum(measure.runts(wave["time"], wave[f"v({phase})"], 0.1 * vdd, 0.9 * vdd,
                                   min_width=0.5 / TARGET_HZ / 3) for phase in PHASES)

    print(f"locked_cycles = {locked_cycles}")
    print(f"phase_error_ps = {phase_error:.1f}")
    print(f"runts = {runt_count}")

    # sampled mid-cycle, clear of the pump pulse across R
    vctrl_mid = np.interp(references[:LAST_CYCLE] + 0.5 / REFERENCE_HZ, wave["time"], wave["v(vctrl)"])
    print(f"# corner {bench.corner}, band {band:04b}, lock voltage {vlock:.4f} V, "
          f"icp {element['pump_up'] * 1e6:.2f} uA")
    print(f"# first locked cycle {first_locked + 1}, error at cycle {LAST_CYCLE} "
          f"{error[-1] * 1e12:.1f} ps, vctrl at cycle {LAST_CYCLE} {vctrl_mid[-1]:.4f} V")
    print("# error per cycle (ps): " + " ".join(f"{value * 1e12:.0f}" for value in error))
    print(f"# ring periods per cycle, windows {shift * 1e12:.0f} ps after the reference edges: "
          + " ".join(str(value) for value in periods))
    if arguments.step:
        if response.size < STEP_CYCLES:
            raise BenchError(f"{response.size} cycles after the step, need {STEP_CYCLES}")
        print("# error after the step (ps): " + " ".join(f"{value * 1e12:.0f}" for value in response))
    for name in ["loop_edges", "loop_main"]:
        print(f"# {name}: {bench.cpu[name]:.0f} s cpu, {bench.timepoints.get(name, 0)} time points")
    characterisation = sum(value for key, value in bench.cpu.items() if not key.startswith("loop"))
    print(f"# characterisation: {characterisation:.0f} s cpu")
    plot(arguments.plot or bench.folder / "lock.png", error, vctrl_mid, locked)

    power, window_start = power_window(wave, references, first_locked, vdd)
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"# power over cycles {window_start + 1} to {LAST_CYCLE}")


def plot(path, error, vctrl, locked):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    cycle = np.arange(1, error.size + 1)
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(5, 4), sharex=True, dpi=80)
    top.plot(cycle, vctrl, color="tab:blue")
    top.set_ylabel("vctrl (V)")
    bottom.plot(cycle, error * 1e12, color="tab:red")
    bottom.plot(cycle[locked], error[locked] * 1e12, ".", color="tab:green", markersize=3)
    bottom.axhline(LOCK_WINDOW * 1e12, color="grey", linewidth=0.5)
    bottom.axhline(-LOCK_WINDOW * 1e12, color="grey", linewidth=0.5)
    bottom.set_ylabel("pfd error (ps)")
    bottom.set_xlabel("reference cycle")
    top.set_title("closed loop at /12, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
