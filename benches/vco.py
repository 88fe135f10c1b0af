#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from empex import measure  # noqa: E402

BANDS = range(16)
CONTROLS = (0.5, 0.9, 1.3)
PRESET_BAND = 8
PRESET_CONTROL = 0.9
TARGET_HZ = 750e6
STEPS_PER_PERIOD = 50
MEASURED_PERIODS = 4
SETTLE = 2.5e-9
RELEASE = 2e-9
HOLD = 20e-9
START_WINDOW = 200e-9

# frequency bounds used only to size the time step and the run length
FASTEST_HZ = 1.8e9
SLOWEST_HZ = 0.7e9
BAND_SLOPE = 0.1


def fail(message):
    print(f"vco: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing " + ", ".join(missing))
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            fail(f"{name} {os.environ[name]} does not exist")
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            work.resolve(), os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))


def bits(band, vdd):
    return {f"b{bit}": vdd * ((band >> bit) & 1) for bit in range(4)}


def circuit(header, netlist, vdd, release):
    lines = [f".include {header}", f".include {netlist}", ".option method=trap", "",
             "* supplies, the ring on its own source for its power",
             f"vdd vdd 0 {vdd}", f"vring vddring 0 {vdd}", "vss vss 0 0", "",
             "* bench inputs",
             "vctrl vctrl 0 0.9",
             f"vrun run 0 pwl 0 0 {release} 0 {release + 100e-12} {vdd}"]
    lines += [f"v{name} {name} 0 0" for name in ["b3", "b2", "b1", "b0"]]
    lines += ["", "* bias, with a diode-connected pmos on every other sink",
              "xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd vss bias"]
    for sink in ["ib_pref", "ib_pump", "ib_filt"]:
        lines.append(f"xload_{sink} {sink} {sink} vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1")
    lines += ["", "xring vctrl ib_ring run b3 b2 b1 b0 n0 n1 n2 n3 n4 n5 n6 n7 vddring vss ring", ""]

    lines.append("* taps and phase buffers, enabled")
    for k in range(8):
        lines.append(f"xtap{k} n{k} tap{k} vdd vss tap")
        lines.append(f"xout{k} n{k} vdd vdd ph{k} vdd vss outbuf")
        lines.append(f"cph{k} ph{k} vss 50f")

    # The dummies carry the prescaler's clock charge (11 fF), as in the core, so every ring node
    # sees the same tap Miller load and the phase spacing is not skewed by what hangs behind tap 0.
    # Tap 4 gets 5.5 fF more beside the aux divider's first stage.
    lines += ["", "* tap loads", "xprescaler tap0 vdd vdd pre vdd vss prescaler",
              "xdiv2 tap4 vdd aux aux_b vdd vss div2"]
    lines += [f"xdummy{k} tap{k} vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1" for k in (1, 2, 3, 5, 6, 7)]
    lines.append("xdummy4 tap4 vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1")

    lines += ["", "* estimated wire loads", "cw_vctrl vctrl vss 10f", "cw_ib_ring ib_ring vss 2f"]
    lines += [f"cw_n{k} n{k} vss 10f" for k in range(8)]
    lines += [f"cw_ph{k} ph{k} vss 10f" for k in range(8)]
    lines += [f"cw_tap{k} tap{k} vss 2f" for k in range(8)]
    return lines


def run_times(band):
    step = 1 / (STEPS_PER_PERIOD * FASTEST_HZ / (1 + BAND_SLOPE * band))
    stop = RELEASE + SETTLE + (MEASURED_PERIODS + 1.5) / (SLOWEST_HZ / (1 + BAND_SLOPE * band))
    return round(step, 14), round(stop, 11)


def sweep_deck(header, netlist, work, vdd):
    lines = ["vco tuning sweep"] + circuit(header, netlist, vdd, RELEASE)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for band in BANDS:
        step, stop = run_times(band)
        for control in CONTROLS:
            lines.append(f"alter vctrl dc={control}")
            lines += [f"alter v{name} dc={value}" for name, value in bits(band, vdd).items()]
            lines.append(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
            lines.append("let tap = v(tap0)")
            lines.append("let iring = -i(vring)")
            lines.append("let ok = v(bias_ok)")
            lines.append(f"wrdata {work}/sweep_{band}_{control}.data tap iring ok")
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return lines


def start_deck(header, netlist, work, vdd):
    step, _ = run_times(PRESET_BAND)
    lines = ["vco start-up from the equal-pair state"] + circuit(header, netlist, vdd, HOLD)

    # every stage's two outputs equal and alternating around the ring, the state that
    # the crossed loop of eight inverters can hold for good without the start-up hold
    lines.append(".ic " + " ".join(f"v(n{k})={vdd if k % 2 == 0 else 0}" for k in range(8)))
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"alter vctrl dc={PRESET_CONTROL}"]
    lines += [f"alter v{name} dc={value}" for name, value in bits(PRESET_BAND, vdd).items()]
    lines += [f"tran {step:.4e} {HOLD + START_WINDOW:.4e} 0 {step:.4e}",
              "let tap = v(tap0)", "let ring = v(n0)", "let run = v(run)",
              "let ok = v(bias_ok)", f"wrdata {work}/start.data tap ring run ok", "quit", ".endc", ".end"]
    return lines


def simulate(path, lines, log):
    path.write_text("\n".join(lines) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                cwd=ROOT, timeout=1800)
    except FileNotFoundError:
        fail("ngspice not found")
    except subprocess.TimeoutExpired:
        fail(f"{path.name} timed out")
    log.write_text(result.stdout + result.stderr)
    text = (result.stdout + result.stderr).lower()
    for marker in ["error", "timestep too small", "singular matrix", "aborted"]:
        if marker in text:
            fail(f"{path.name}: ngspice reported '{marker}', see {log}")
    if result.returncode:
        fail(f"{path.name}: ngspice exit code {result.returncode}, see {log}")


def read(path, stop, release=RELEASE):
    try:
        data = measure.read_wrdata(path)
    except measure.MeasureError as error:
        fail(str(error))
    if data["time"][-1] < stop * (1 - 1e-6):
        fail(f"{path.name} ends at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    if data["ok"][np.searchsorted(data["time"], release)] < 0.5 * data["ok"].max() or data["ok"].max() < 1:
        fail(f"{path.name}: bias_ok is low at the release of run")
    return data


def tuning(work, vdd):
    frequency = np.zeros((len(BANDS), len(CONTROLS)))
    power = np.zeros_like(frequency)
    for band in BANDS:
        step, stop = run_times(band)
        for column, control in enumerate(CONTROLS):
            data = read(work / f"sweep_{band}_{control}.data", stop)
            time, tap = data["time"], data["tap"]
            start = RELEASE + SETTLE
            try:
                frequency[band, column] = measure.frequency(time, tap, vdd / 2, start=start)
                rising = measure.edges(time, tap, vdd / 2)
            except measure.MeasureError as error:
                fail(f"band {band:04b} at {control} V: {error}")
            rising = rising[rising >= start]
            periods = rising.size - 1
            if periods < 4:
                fail(f"band {band:04b} at {control} V: {periods} periods measured, need 4")
            inside = (time >= rising[0]) & (time <= rising[-1])
            if np.count_nonzero(inside) < STEPS_PER_PERIOD * periods:
                fail(f"band {band:04b} at {control} V: under {STEPS_PER_PERIOD} steps a period")
            power[band, column] = vdd * np.trapezoid(data["iring"][inside], time[inside]) / (
                rising[-1] - rising[0])
    return frequency, power


def cover(frequency):
    low, high = frequency[:, 0], frequency[:, -1]
    if np.any(np.diff(frequency, axis=1) <= 0):
        fail("a band does not tune upwards with vctrl")

    # the double cover of each pair of adjacent codes, merged into spans
    pairs = sorted((max(low[k], low[k + 1]), min(high[k], high[k + 1])) for k in range(len(low) - 1))
    spans = []
    for lower, upper in pairs:
        if upper <= lower:
            continue
        if spans and lower <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], upper)
        else:
            spans.append([lower, upper])
    for lower, upper in spans:
        if lower <= TARGET_HZ <= upper:
            return lower, upper
    fail(f"{TARGET_HZ / 1e6:.0f} MHz is not in two adjacent bands")


def start_time(work, vdd):
    stop = HOLD + START_WINDOW
    data = read(work / "start.data", stop, HOLD)
    time, tap = data["time"], data["tap"]

    # full swing is a tap 0 cycle that goes below 10 % and above 90 % of vdd, and the ring has
    # started at the first rising 90 % crossing from which every later cycle does the same
    high = measure.edges(time, tap, 0.9 * vdd, +1)
    low = measure.edges(time, tap, 0.1 * vdd, -1)
    middle = measure.edges(time, tap, 0.5 * vdd, +1)
    high, low, middle = (edges[edges > HOLD] for edges in (high, low, middle))
    if middle.size < 8:
        fail(f"start-up: {middle.size} tap 0 cycles after release, ring did not start")
    full = [np.any((high > a) & (high < b)) and np.any((low > a) & (low < b))
            for a, b in zip(middle[:-1], middle[1:])]
    missing = [index for index, ok in enumerate(full) if not ok]
    first = missing[-1] + 1 if missing else 0
    if first > len(full) - 5:
        fail("start-up: tap 0 is not at full swing by the end of the run")
    settled = high[high > middle[first]][0]
    return (settled - HOLD) * 1e9


def plot(frequency, corner, work):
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
    path = work / "tuning.png"
    figure.savefig(path)
    return path


def main():
    header, netlist, work, corner, vdd = environment()

    simulate(work / "vco_sweep.sp", sweep_deck(header, netlist, work, vdd), work / "vco_sweep.log")
    frequency, power = tuning(work, vdd)
    simulate(work / "vco_start.sp", start_deck(header, netlist, work, vdd), work / "vco_start.log")
    start = start_time(work, vdd)
    lower, upper = cover(frequency)

    print(f"# ring tuning at {corner}, schematic, MHz at vctrl " + " / ".join(f"{c} V" for c in CONTROLS))
    for band in BANDS:
        kvco = (frequency[band, -1] - frequency[band, 0]) / (CONTROLS[-1] - CONTROLS[0]) / frequency[band, 1]
        print(f"# band {band:04b}: " + " ".join(f"{f / 1e6:7.1f}" for f in frequency[band])
              + f"  span {frequency[band, -1] / frequency[band, 0]:.3f}  kvco/f {kvco:.2f} /V"
              + f"  ring {power[band, 1] * 1e3:.2f} mW at 0.9 V")
    steps = frequency[:-1, 1] / frequency[1:, 1] - 1
    print(f"# band step at 0.9 V: {100 * steps.min():.1f} to {100 * steps.max():.1f} %")

    # ring power at 750 MHz in the band that reaches it nearest mid-range
    best = None
    for band in BANDS:
        if frequency[band, 0] <= TARGET_HZ <= frequency[band, -1]:
            control = np.interp(TARGET_HZ, frequency[band], CONTROLS)
            if best is None or abs(control - 0.9) < abs(best[1] - 0.9):
                best = (band, control, np.interp(TARGET_HZ, frequency[band], power[band]))
    if best is not None:
        print(f"# ring power at 750 MHz: {best[2] * 1e3:.2f} mW (band {best[0]:04b}, vctrl {best[1]:.2f} V)")
    print(f"# tuning curves in {plot(frequency, corner, work)}")

    print(f"cover_low_mhz = {lower / 1e6:.1f}")
    print(f"cover_high_mhz = {upper / 1e6:.1f}")
    print(f"start_ns = {start:.1f}")


if __name__ == "__main__":
    main()
