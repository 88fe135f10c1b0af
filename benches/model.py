#!/usr/bin/env python3
import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from empex import measure, model  # noqa: E402
from empex.bench import Bench, BenchError, oscillator_lines, tap_loads  # noqa: E402

REFERENCE_HZ = 62.5e6
BANDS = range(16)
BAND_CONTROL = 0.9
TUNING_CONTROLS = (0.5, 0.8, 1.0, 1.1, 1.3)
TUNING_SLOWEST = 0.6
PRESET_BAND = 8
JITTER_CORNER = "ss_125C_1v71"

# ring runs
SETTLE_PERIODS = 10
MEASURED_PERIODS = 4
STEPS_PER_PERIOD = 50
MISMATCH = 3e-3
SLOWEST_GUESS_HZ = 300e6
NEXT_RUN_MARGIN = 1.05
PROBE_PERIODS = 12
SIZING_EDGES = (6, 10)
AGAIN_LEAST = 2
AGAIN_GUESS = 0.8
SIZING_MEASURES = ("early", "late", "rose", "fell")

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

PFD_RESET = 250e-12
LOCK_WINDOW = 1e-9
AUX_DIVIDE = 16
LOGIC_CASES = "cold_start,relock"
SEARCH_PASSES = 3
VLOCK_TOLERANCE = 5e-3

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


def circuit(bench, title, band, vctrl, resetn=None, extra=()):
    """The oscillator level with its lane loads and first divider stages, and the bench's sources."""
    vdd = bench.vdd
    # trtol=20 leaves the step at the 50 a period that tmax sets instead of refining each edge.
    # It saves a fifth to a third of the time points, and reads the ring slow against the default
    # trtol by 0.01 % at tt in band 0100 and by 0.2 and 0.4 % at ss in bands 1111 and 0111, which
    # moves the model's lock voltage by up to about 10 mV and its gain ratios by far less
    lines = [title, bench.includes(), bench.options() + " trtol=20", "",
             "* supplies and controls",
             f"vdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vresetn resetn 0 {resetn or vdd}",
             "xclear resetn bias_ok vss vss vdd vdd out_rstn sky130_fd_sc_hd__and2_1",
             f"vout_en out_en 0 {vdd}", "vpump_c1 pump_c1 0 0", f"vpump_c0 pump_c0 0 {vdd}"]
    lines += [f"vband{bit} band{bit} 0 {value:g}" for bit, value in bits(band, vdd).items()]
    lines += list(extra)

    # the bench drives vctrl through a series resistor that the preset run opens
    lines += [f"vctrl vsource 0 dc {vctrl} ac 1", "rsource vsource vctrl 1m"]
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


def ring_sweep(bench, name, settings, guess_hz):
    """Ring frequency at each (band, vctrl) in one ngspice process. Each run is sized from the
    early periods of the run before it, so the settings should go from slow to fast, and guess_hz
    must lie below the first setting's frequency. A setting slower than the one before it is run
    again on its own."""
    vdd = bench.vdd
    band, control = settings[0]
    release = f"pwl(0 0 {RELEASE:g} 0 {RELEASE + EDGE:g} {vdd})"
    lines = circuit(bench, f"empex {name}, ring released from its hold (schematic)", band, control,
                    resetn=release, extra=idle_pump(vdd))

    # sizing of the next run only. A setting much slower than the one before it (a band table
    # out of order) may not reach the sizing edges in its run: a failed meas keeps the zero set
    # before it, and the period then comes from the last rising and falling edges (half a period
    # apart), lengthened by AGAIN_GUESS; with no edge at all the period stays as it was. The
    # setting itself is run again on its own below.
    half = vdd / 2
    sizing = ["let early = 0", "let late = 0", "let rose = 0", "let fell = 0",
              f"meas tran early when v(tap0)={half:g} rise={SIZING_EDGES[0]}",
              f"meas tran late when v(tap0)={half:g} rise={SIZING_EDGES[1]}",
              "if late > early",
              f"  let period = (late - early) / {SIZING_EDGES[1] - SIZING_EDGES[0]}",
              "else",
              f"  meas tran rose when v(tap0)={half:g} rise=LAST",
              f"  meas tran fell when v(tap0)={half:g} fall=LAST",
              "  if abs(rose - fell) > 0",
              f"    let period = 2 * abs(rose - fell) / {AGAIN_GUESS:g}",
              "  else",
              "    let period = $period",
              "  end",
              "end",
              "set period = \"$&period\"", "destroy all", "let period = $period"]

    # a short probe from the guess, which is slower than the ring, sizes the first run
    step = 1 / (guess_hz * STEPS_PER_PERIOD)
    probe = START_ALLOWANCE + PROBE_PERIODS / guess_hz
    steps = [f"set period = \"{1 / guess_hz:.6g}\"", f"tran {step:.4g} {probe:.4g} 0 {step:.4g}"]
    steps += sizing

    periods = (START_PERIODS + SETTLE_PERIODS + MEASURED_PERIODS + 1) * NEXT_RUN_MARGIN
    for index, (band, control) in enumerate(settings):
        steps.append(f"alter vctrl dc={control}")
        steps += [f"alter vband{bit} dc={value:g}" for bit, value in bits(band, vdd).items()]
        steps += [f"let stop = {START_ALLOWANCE:g} + {periods:g} * period",
                  f"let step = period / {STEPS_PER_PERIOD}",
                  "set stop = \"$&stop\"", "set step = \"$&step\"",
                  "tran $step $stop 0 $step",
                  "let tap = v(tap0)", f"wrdata {name}_{index}.txt tap"] + sizing
    bench.run(name, "\n".join(lines + control_block(steps)), may_fail=SIZING_MEASURES)

    frequencies = []
    for index, (band, control) in enumerate(settings):
        wave = bench.wave(f"{name}_{index}")
        skipped = START_PERIODS + SETTLE_PERIODS
        try:
            rising = measure.edges(wave["time"], wave["tap"], vdd / 2)
            rising = rising[rising > RELEASE]
            if rising.size < skipped + MEASURED_PERIODS + 1:
                raise ShortRun(rising)
            frequency, _ = measure.settled_frequency(wave["time"], wave["tap"], vdd / 2,
                                                     start=rising[skipped],
                                                     tolerance=MISMATCH)
        except ShortRun as short:
            frequency = again(bench, f"{name}_{index}", band, control, short.rising)
        except measure.MeasureError as error:
            raise BenchError(f"band {band:04b} at {control:g} V: {error}") from None
        frequencies.append(frequency)
    return np.array(frequencies)


class ShortRun(Exception):
    def __init__(self, rising):
        super().__init__(f"{rising.size - 1} periods in the run")
        self.rising = rising


def again(bench, name, band, control, rising):
    """A setting slower than the one before it, run once more on its own and sized from the
    periods of the short run; a ring with fewer than two periods there has no estimate."""
    if rising.size < AGAIN_LEAST + 1:
        raise BenchError(f"band {band:04b} at {control:g} V: {rising.size - 1} periods in the "
                         f"run, too few to size a second run")
    estimate = AGAIN_LEAST / (rising[-1] - rising[-1 - AGAIN_LEAST])
    return ring_sweep(bench, f"{name}_again", [(band, control)], AGAIN_GUESS * estimate)[0]


def read_columns(path, names):
    """A wrdata table of an ac run, whose first column is the frequency."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read {path.name} ({error.strerror})") from None
    if not lines or lines[0].split() != names:
        raise BenchError(f"{path.name} does not start with the header {' '.join(names)}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path.name} holds a field that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 2:
        raise BenchError(f"{path.name} is not a table of {len(names)} columns")
    return {name: rows[:, k] for k, name in enumerate(names)}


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


def blocks(bench, vlock, start_hz):
    """Pump currents and filter admittance at vlock, the preset's settling and the ring's start."""
    vdd = bench.vdd
    name = "blocks"
    pull = PRESET_START + PULL_TIME
    share = pull + PRESET_WAIT
    stop = share + SHARE_TIME

    def wave(points):
        return "pwl(" + " ".join(f"{time:.6g} {value:g}" for time, value in points) + ")"

    preset = wave([(0, vdd), (PRESET_START, vdd), (PRESET_START + EDGE, 0), (pull, 0),
                   (pull + EDGE, vdd), (share, vdd), (share + EDGE, 0)])
    dn = wave([(0, 0), (PRESET_START, 0), (PRESET_START + EDGE, vdd), (pull, vdd), (pull + EDGE, 0)])
    dnb = wave([(0, vdd), (PRESET_START, vdd), (PRESET_START + EDGE, 0), (pull, 0),
                (pull + EDGE, vdd)])
    sources = [f"vpreset preset 0 dc 0 {preset}", f"vpump_en pump_en 0 {vdd}",
               "vup up 0 dc 0", f"vupb upb 0 dc {vdd}",
               f"vdn dn 0 dc 0 {dn}", f"vdnb dnb 0 dc {vdd} {dnb}"]
    # resetn stays low (ring held) until the start run moves its edge
    resetn = f"pulse(0 {vdd} 1 {EDGE} {EDGE} 10 20)"
    lines = circuit(bench, "empex pump, filter, preset and ring start (schematic)", PRESET_BAND,
                    vlock, resetn=resetn, extra=sources)

    start_step = 1 / (start_hz * STEPS_PER_PERIOD)
    steps = [
        "op", "let idle = i(vctrl)", "print idle",
        f"alter vup dc={vdd}", "alter vupb dc=0",
        "op", "let up = i(vctrl)", "print up",
        "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
        "op", "let dn = i(vctrl)", "print dn",
        "alter vdn dc=0", f"alter vdnb dc={vdd}",
        f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
        "let yreal = -real(i(vctrl))", "let yimag = -imag(i(vctrl))",
        "let hertz = real(frequency)", "wrdata blocks_ac.txt hertz yreal yimag",
        "destroy all",
        "alter rsource 1e12",
        f"tran {PRESET_STEP:g} {stop:g} 0 {PRESET_STEP:g}",
        "wrdata blocks_preset.txt v(vctrl) v(preset)",
        "destroy all",
        "alter rsource 1m", f"alter vctrl dc={BAND_CONTROL}",
        f"alter @vresetn[pulse] = [ 0 {vdd} {START_DELAY:g} {EDGE:g} {EDGE:g} 1 2 ]",
        f"tran {start_step:.4g} {START_DELAY + START_WINDOW:g} 0 {start_step:.4g}",
        "let run = v(out_rstn)",
    ]
    steps += [f"let n{k} = v(xringtaps.n{k})" for k in range(8)]
    steps.append("wrdata blocks_start.txt run " + " ".join(f"n{k}" for k in range(8)))
    text = bench.run(name, "\n".join(lines + control_block(steps)))

    # pump: the source takes what the pump pushes into vctrl
    found = parse_log(text, ["idle", "up", "dn"], name)
    leakage = 0.0 - found["idle"]
    pump_up = found["up"] - found["idle"]
    pump_dn = found["idle"] - found["dn"]
    if pump_up <= 0 or pump_dn <= 0:
        raise BenchError(f"{name}: pump currents UP {pump_up:.3g} A, DN {pump_dn:.3g} A")

    # filter from its admittance
    ac = read_columns(bench.folder / "blocks_ac.txt", ["frequency", "hertz", "yreal", "yimag"])
    try:
        r, c1, c2 = model.fit_filter(ac["hertz"], ac["yreal"] + 1j * ac["yimag"])
    except model.ModelError as error:
        raise BenchError(f"{name}: {error}") from None

    # preset: vctrl within the limit PRESET_WAIT after the preset rises, and still there once
    # the preset opens and vctrl shares its charge with C1
    preset = bench.wave("blocks_preset")
    time, vctrl = preset["time"], preset["v(vctrl)"]
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: preset run ends at {time[-1]:.4g} s")
    held = float(np.interp(PRESET_START / 2, time, vctrl))
    pulled = float(np.interp(pull, time, vctrl))
    settled = float(np.interp(pull + EDGE + PRESET_WAIT, time, vctrl))
    shared = float(vctrl[-1])
    if held - pulled < 10 * PRESET_LIMIT:
        raise BenchError(f"{name}: DN moved vctrl by only {1e3 * (held - pulled):.1f} mV")
    outside = np.flatnonzero((time > pull) & (time <= share) & (np.abs(vctrl - held) > PRESET_LIMIT))
    settle = (time[outside[-1]] - pull) if outside.size else 0.0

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

    return {"pump_up_a": pump_up, "pump_dn_a": pump_dn, "leakage_a": leakage,
            "filter_r": r, "filter_c1": c1, "filter_c2": c2, "preset_v": held,
            "preset_error": max(abs(settled - held), abs(shared - held)), "preset_settle": settle,
            "ring_start_s": ring_start}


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


def jitter_figure(bench, params):
    try:
        from empex import noise
    except ImportError:
        return None, "empex.noise is not there yet"
    try:
        result = noise.estimate(bench, params)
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
        # every band at 0.9 V, then the band the search leaves at 750 MHz; the first search
        # counts at 0.9 V and is repeated once the preset voltage and the tuning are known
        # slowest band first, because the code counts switched capacitance
        sweep = ring_sweep(bench, "bands", [(band, BAND_CONTROL) for band in reversed(BANDS)],
                           SLOWEST_GUESS_HZ)
        bands = sweep[::-1]
        band = model.search(list(bands), 12, REFERENCE_HZ)
        tuning = {}
        found = None
        for _ in range(SEARCH_PASSES):
            wanted = [control for control in TUNING_CONTROLS if (band, control) not in tuning]
            if wanted:
                # the lowest vctrl first, sized from a floor on the curve
                measured = ring_sweep(bench, f"tuning_b{band:04b}", [(band, v) for v in wanted],
                                      TUNING_SLOWEST * bands[band])
                tuning.update({(band, v): f for v, f in zip(wanted, measured)})
            curve = tuning_curve(tuning, bands, band)
            try:
                vlock = model.lock_voltage(parameters(bench, bands, curve, found), band, 12)
            except model.ModelError as error:
                # the search leaves a band that can't reach 750 MHz (a band table out of
                # order): the blocks are measured at the preset voltage, the loop figures below
                # report the missing lock, and cold_start shows it
                unreachable = str(error)
                vlock = BAND_CONTROL
            else:
                unreachable = None
            if found is None or abs(found["vlock"] - vlock) > VLOCK_TOLERANCE:
                found = blocks(bench, vlock, bands[PRESET_BAND])
                found["vlock"] = vlock
            params = parameters(bench, bands, curve, found)
            searched = model.search_band(params, 12)
            if searched == band and (unreachable or abs(found["vlock"] - vlock) <= VLOCK_TOLERANCE):
                break
            band = searched
        else:
            raise BenchError(f"the band and lock voltage still move after {SEARCH_PASSES} passes "
                             f"(band {band:04b})")
    except (BenchError, model.ModelError) as error:
        fail(str(error))

    path = bench.folder / f"model_{bench.corner}.toml"
    params.dump(path)

    # the sampled loop at both divides. A divide whose searched band can't lock is a failure
    # of the design, not of the bench: it is reported, its figures get no value (so signoff fails
    # bandwidth_mhz and phase_margin_deg for /12), and cold_start and relock, run from the
    # measured band table, show its effect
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

    icp = (params.pump_up_a + params.pump_dn_a) / 2
    main_loop = figures.get(12)
    print(f"# model of {bench.corner} from block runs on the schematic, written to {path.name}")
    for k in BANDS:
        print(f"# band {k:04b} runs at {bands[k] / 1e6:.1f} MHz at {BAND_CONTROL} V")
    print("# tuning in band {:04b}: ".format(band) + ", ".join(
        f"{v:.2f} V {r:.4f}" for v, r in zip(params.tuning_v, params.tuning_ratio)))
    print(f"# pump UP {params.pump_up_a * 1e6:.2f} uA, DN {params.pump_dn_a * 1e6:.2f} uA at "
          f"{found['vlock']:.3f} V, mismatch {100 * (params.pump_up_a / params.pump_dn_a - 1):+.2f} %, "
          f"leakage {params.leakage_a * 1e9:.3f} nA")
    print(f"# filter R {params.filter_r / 1e3:.2f} kohm, C1 {params.filter_c1 * 1e12:.2f} pF, "
          f"C2 {params.filter_c2 * 1e12:.3f} pF from its admittance")
    print(f"# preset {params.preset_v:.4f} V, within {PRESET_LIMIT * 1e3:.0f} mV after "
          f"{found['preset_settle'] * 1e9:.1f} ns, {found['preset_error'] * 1e3:.2f} mV off after "
          f"{PRESET_WAIT * 1e9:.0f} ns and after sharing with C1")
    print(f"# ring start {params.ring_start_s * 1e9:.2f} ns after run in band {PRESET_BAND:04b}")
    for divide, figure in figures.items():
        print(f"# /{divide}: band {figure['band']:04b}, lock {figure['vlock']:.3f} V, "
              f"Kvco {figure['gain'] / 1e6:.0f} MHz/V, Kvco/f {figure['ratio']:.3f} /V, "
              f"crossover {figure['crossover'] / 1e6:.2f} MHz, bandwidth "
              f"{figure['bandwidth'] / 1e6:.2f} MHz, phase margin {figure['margin']:.1f} deg")
    for divide, reason in unlocked.items():
        print(f"# /{divide}: no lock in the searched band ({reason})")
    print(f"# Icp.R {icp * params.filter_r:.3f} V")
    if main_loop is None:
        print(f"model: no bandwidth_mhz or phase_margin_deg: the loop at /12 does not lock in "
              f"band {model.search_band(params, 12):04b} ({unlocked[12]})", file=sys.stderr)
    else:
        print(f"bandwidth_mhz = {main_loop['bandwidth'] / 1e6:.3f}")
        print(f"phase_margin_deg = {main_loop['margin']:.2f}")

    problems = []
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
            for name, value in result.source_jitter().items():
                print(f"# jitter from {name} {value * 1e12:.2f} ps rms, estimate")
            print("# rj_ps is an estimate from the ring's impulse sensitivity and simulated noise")
            print(f"rj_ps = {result.rj_s * 1e12:.3f}")

    used = resource.getrusage(resource.RUSAGE_SELF)
    python = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = children.ru_utime + children.ru_stime
    print(f"# cpu {bench.cpu_total():.0f} s in ngspice, {total - bench.cpu_total():.0f} s in the "
          f"logic bench and other tools, {python:.0f} s in python; time points "
          + ", ".join(f"{name} {count}" for name, count in bench.timepoints.items()))
    if problems:
        fail("; ".join(problems))


def parameters(bench, bands, curve, found=None):
    """The corner's parameter set; before the block runs, the pump, filter and preset take
    design values, which play no part in the search or the lock voltage."""
    found = found or DESIGN_BLOCKS
    return model.Parameters(
        reference_hz=REFERENCE_HZ, vdd=bench.vdd, preset_v=found["preset_v"],
        band_hz=tuple(float(f) for f in bands), **curve,
        pump_up_a=found["pump_up_a"], pump_dn_a=found["pump_dn_a"],
        filter_r=found["filter_r"], filter_c1=found["filter_c1"], filter_c2=found["filter_c2"],
        pfd_reset_s=PFD_RESET, window_s=LOCK_WINDOW, leakage_a=found["leakage_a"],
        aux_divide=AUX_DIVIDE, ring_start_s=found["ring_start_s"],
        source={"corner": bench.corner, "run": "model bench, schematic"})


def tuning_curve(tuning, bands, band):
    points = {BAND_CONTROL: bands[band]}
    points.update({control: frequency for (code, control), frequency in tuning.items()
                   if code == band})
    controls = sorted(points)
    return {"tuning_v": tuple(controls),
            "tuning_ratio": tuple(points[v] / bands[band] for v in controls)}


if __name__ == "__main__":
    main()
