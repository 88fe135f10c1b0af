import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CARRIER_HZ = 750e6
DIVIDE = 12
OFFSET_LOW = 10e3
OFFSET_HIGH = 31.25e6
OFFSETS = np.geomspace(OFFSET_LOW, OFFSET_HIGH, 61)

# kick record of the impulse sensitivity run
KICKS = 20
KICK_SPACING = 6
KICK_SETTLE = 2
KICK_CHARGE = 4e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
WARM_UP = 15e-9
STEPS_PER_PERIOD = 100

# frozen bias points across the cycle for .noise
SNAPSHOTS = 16
NOISE_POINTS = "dec 6 1e3 2e9"
CYCLE_GRID = 256

EDGE = 200e-12
TRIP_MARGIN = 0.005
SOURCES = ("ring thermal", "ring flicker", "bias chain", "pumpref and I0 mirror", "pump", "refbuf")
SUPPLIES = {"vdd", "vss", "0", "gnd"}


class NoiseError(ValueError):
    pass


def _checked(name, values, least=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < least:
        raise NoiseError(f"{name} needs at least {least} values")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds nan or inf")
    return array


def integrate_jitter(offset_hz, dbc_hz, carrier_hz=CARRIER_HZ, low=OFFSET_LOW, high=OFFSET_HIGH):
    """Rms jitter in seconds of a single-sideband phase noise L(f) in dBc/Hz, from low to high."""
    offset = _checked("offset_hz", offset_hz)
    level = _checked("dbc_hz", dbc_hz)
    if offset.size != level.size:
        raise NoiseError(f"{offset.size} offsets against {level.size} levels")
    if np.any(np.diff(offset) <= 0) or offset[0] <= 0:
        raise NoiseError("offsets are not positive and rising")
    if offset[0] > low * (1 + 1e-9) or offset[-1] < high * (1 - 1e-9):
        raise NoiseError(f"offsets {offset[0]:g} to {offset[-1]:g} Hz do not span {low:g} to {high:g} Hz")
    if carrier_hz <= 0:
        raise NoiseError("carrier is not positive")

    # straight lines in dB against log offset between the given points
    grid = np.geomspace(low, high, 4001)
    level_grid = np.interp(np.log(grid), np.log(offset), level)
    variance = 2 * np.trapezoid(10 ** (level_grid / 10), grid)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def rising_crossings(time, wave, level):
    time = _checked("time", time)
    wave = _checked("wave", wave)
    if time.size != wave.size:
        raise NoiseError("time and wave differ in length")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("time does not increase")
    below = wave[:-1] < level
    index = np.nonzero(below & (wave[1:] >= level))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def kick_response(crossings, kicks, settle=KICK_SETTLE):
    """Phase of each kick in the cycle (rad, 0 at the rising crossing) and the lasting phase shift
    it left (rad, advance positive), from the rising crossing times of the kicked node.

    Each step is fitted on the settled crossings on either side of its kick, with a common
    cubic time base, so the slow drift of a ring that is still settling does not leak in."""
    crossings = _checked("crossings", crossings, least=8)
    kicks = _checked("kicks", kicks, least=1)
    if np.any(np.diff(crossings) <= 0):
        raise NoiseError("crossings do not increase")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kicks do not increase")
    before = crossings[crossings < kicks[0]]
    if before.size < 4:
        raise NoiseError("fewer than 4 crossings before the first kick")
    period = float(np.median(np.diff(before)))
    gaps = np.diff(crossings) / period
    if np.any((gaps < 0.5) | (gaps > 1.5)):
        raise NoiseError("a crossing is missing or doubled")
    if kicks[-1] + (settle + 3) * period > crossings[-1]:
        raise NoiseError("the record ends before the last kick has settled")

    cycle = np.arange(crossings.size, dtype=float)
    bounds = np.concatenate([[crossings[0] - period], kicks, [crossings[-1] + period]])
    phase = np.zeros(kicks.size)
    shift = np.zeros(kicks.size)
    for k, kick in enumerate(kicks):
        late = (crossings > kick + settle * period) & (crossings < bounds[k + 2])
        opening = bounds[k] + settle * period if k else kick - (bounds[k + 2] - kick)
        early = (crossings > opening) & (crossings < kick)
        if early.sum() < 3 or late.sum() < 3:
            raise NoiseError(f"kick {k} has fewer than 3 settled crossings on a side")
        used = early | late
        centre = cycle[np.searchsorted(crossings, kick)]
        offset = cycle[used] - centre
        design = np.column_stack([np.ones(offset.size), offset, offset ** 2, offset ** 3, late[used]])
        solution, *_ = np.linalg.lstsq(design, crossings[used], rcond=None)
        local = solution[1]
        shift[k] = -2 * math.pi * solution[4] / local
        last = crossings[crossings < kick][-1]
        phase[k] = 2 * math.pi * ((kick - last) / local % 1.0)
    return phase, shift, period


def periodic(phase, values, grid):
    order = np.argsort(phase)
    x = np.concatenate([phase[order] - 2 * math.pi, phase[order], phase[order] + 2 * math.pi])
    y = np.tile(np.asarray(values)[order], 3)
    return np.interp(grid, x, y)


def read_spectra(path):
    """Frequency and every noise vector of a wrdata file of a noise plot (sqrnoise, so A^2/Hz
    or V^2/Hz)."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror or error})") from None
    if len(lines) < 3:
        raise NoiseError(f"{path}: no noise data")
    names = lines[0].split()
    if not names or names[0] != "frequency":
        raise NoiseError(f"{path}: header does not start with frequency")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path}: a data line is not all numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise NoiseError(f"{path}: rows do not match the {len(names)} names of the header")
    if not np.all(np.isfinite(rows)):
        raise NoiseError(f"{path}: holds nan or inf")
    frequency = rows[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency does not rise")
    spectra = {}
    for column, name in enumerate(names[1:], 1):
        if name != "frequency":
            spectra[name] = rows[:, column]
    if "onoise_spectrum" not in spectra:
        raise NoiseError(f"{path}: no onoise_spectrum")
    return frequency, spectra


def contributions(spectra):
    """Each device's noise mechanisms as {(device path, mechanism): spectrum}; mechanism is
    'flicker' or 'white'. Device totals are skipped so nothing is counted twice."""
    names = [name for name in spectra if name.startswith("onoise.")]
    parents = set()
    for name in names:
        parts = name.split(".")
        parents.update(".".join(parts[:end]) for end in range(1, len(parts)))
    result = {}
    for name in names:
        if name in parents:
            continue
        parts = name.split(".")[2:]
        device = ".".join(part for part in parts if part.startswith("x"))
        if not device:
            continue
        if np.any(spectra[name] < 0):
            raise NoiseError(f"{name} is negative, so its model's noise can't be trusted here")
        kind = "flicker" if parts[-1] == "1overf" else "white"
        key = (device, kind)
        result[key] = result.get(key, 0) + spectra[name]
    if not result:
        raise NoiseError("no device noise in the spectra (is sqrnoise set and the summary on?)")
    return result


def subcircuit(netlist_text, name):
    """Elements of one .subckt as (instance, nodes) with instance names in lower case."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    ports = []
    elements = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = True
            ports = [field.lower() for field in fields[2:] if "=" not in field]
        elif head.startswith(".ends") and inside:
            return ports, elements
        elif inside and head[0] in "xrcm":
            nodes = [field.lower() for field in fields[1:] if "=" not in field][:-1]
            elements.append((head, nodes))
    raise NoiseError(f"no .subckt {name} in the netlist")


def ring_groups(netlist_text, nodes):
    """Split the ring's elements into those of the stages (reached from the ring nodes through
    channels and two-terminal parts), those of the I0 mirror (on the i0 port or behind it through
    channels and resistors, so its low-pass and bypass too) and the rest, its bias chain."""
    ports, elements = subcircuit(netlist_text, "ring")

    def channels(element):
        terminals = element[1]
        if len(terminals) >= 4:
            return [terminals[0], terminals[2]]
        return terminals[:2]

    stage = set()
    reached = set(nodes)
    changed = True
    while changed:
        changed = False
        for element in elements:
            ends = channels(element)
            if element[0] not in stage and any(end in reached for end in ends):
                stage.add(element[0])
                for end in ends:
                    if end not in SUPPLIES and end not in reached:
                        reached.add(end)
                changed = True

    mirror = set()
    if "i0" in ports:
        behind = {"i0"}
        for _ in range(len(elements)):
            grown = set(behind)
            for element in elements:
                if element[0] not in stage and set(channels(element)) & behind:
                    grown |= set(channels(element)) - SUPPLIES
            if grown == behind:
                break
            behind = grown
        mirror = {instance for instance, terminals in elements
                  if instance not in stage and set(terminals) & behind}
    return stage, mirror


@dataclass
class Estimate:
    rj_s: float
    sources: dict
    corner: str = ""
    ring_free_dbc_1mhz: float = float("nan")
    details: dict = field(default_factory=dict)

    def source_jitter(self):
        return {name: integrate_jitter(offset, level) for name, (offset, level) in self.sources.items()}

    def plot(self, path):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
        total = None
        for name, (offset, level) in self.sources.items():
            axis.semilogx(offset, level, label=name)
            power = 10 ** (np.asarray(level) / 10)
            total = power if total is None else total + power
        axis.semilogx(OFFSETS, 10 * np.log10(total), "k", linewidth=2,
                      label=f"total, {self.rj_s * 1e12:.2f} ps rms")
        axis.set_xlabel("offset (Hz)")
        axis.set_ylabel("L(f) (dBc/Hz)")
        axis.set_title(f"Phase noise at 750 MHz by source, estimate ({self.corner})", fontsize=10)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(path)
        plt.close(figure)


def _ring_nodes():
    return [f"xringtaps.n{k}" for k in range(8)]


def _fixed_lines(bench, vctrl, band, running, pump=False):
    vdd = bench.vdd
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vhold vctrl 0 {vctrl:.6f}",
             f"vrun run 0 {vdd if running else 0}", "vpreset preset 0 0", f"vouten out_en 0 {vdd}",
             f"voutrstn out_rstn 0 {vdd}", "vc1 pump_c1 0 0", f"vc0 pump_c0 0 {vdd}"]
    lines += [f"vband{3 - k} band{3 - k} 0 {vdd * bit}" for k, bit in enumerate(bits)]
    if pump:
        # both pump paths on, as during the detector's reset pulse
        lines += [f"vpumpen pump_en 0 {vdd}", f"vup up 0 {vdd}", "vupb upb 0 0",
                  f"vdn dn 0 {vdd}", "vdnb dnb 0 0"]
    else:
        lines += ["vpumpen pump_en 0 0", "vup up 0 0", f"vupb upb 0 {vdd}",
                  "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    return lines


def _isf_deck(bench, oscillator, vctrl, band, period_guess):
    vdd = bench.vdd
    stop = float(f"{WARM_UP + (KICKS * KICK_SPACING + KICK_SETTLE + 4) * period_guess:.4e}")
    step = float(f"{period_guess / STEPS_PER_PERIOD:.4e}")
    current = KICK_CHARGE / KICK_WIDTH
    kicks = [WARM_UP + (k * KICK_SPACING + k / KICKS) * period_guess for k in range(KICKS)]
    # one pwl of rectangular pulses, so each kick carries exactly KICK_CHARGE
    points = ["0 0"]
    for kick in kicks:
        begin = kick - KICK_WIDTH / 2 - KICK_EDGE / 2
        end = kick + KICK_WIDTH / 2 - KICK_EDGE / 2
        points += [f"{begin:.6e} 0", f"{begin + KICK_EDGE:.6e} {current:.6e}",
                   f"{end:.6e} {current:.6e}", f"{end + KICK_EDGE:.6e} 0"]
    snapshot = [vdd * (0.5 + 0.45 * math.cos(math.pi * k / 4)) for k in range(8)]
    lines = ["empex ring impulse sensitivity, charge kicks on n0 (schematic)", bench.includes(),
             ".option method=trap", ""] + _fixed_lines(bench, vctrl, band, True) + [
        "", oscillator, "", "* charge kicks into n0",
        "ikick 0 xringtaps.n0 pwl(" + " ".join(points) + ")", "",
        ".ic " + " ".join(f"v({node})={value:.3f}" for node, value in zip(_ring_nodes(), snapshot))]
    vectors = " ".join(f"v({node})" for node in _ring_nodes())
    lines += [bench.control(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", [vectors], "isf.txt"),
              ".end"]
    return "\n".join(lines), np.array(kicks), stop


def _snapshot_deck(bench, oscillator, vctrl, band, states):
    lines = ["empex ring noise at frozen points of the cycle (schematic)", bench.includes(), ""]
    lines += _fixed_lines(bench, vctrl, band, True) + ["", oscillator, "", "* ring nodes held"]
    for k, node in enumerate(_ring_nodes()):
        if k == 0:
            lines += [f"vsense {node} held0 0", f"vforce0 held0 0 dc {states[0][0]:.5f} ac 1",
                      "hsense sensed 0 vsense 1"]
        else:
            lines.append(f"vforce{k} {node} 0 dc {states[0][k]:.5f}")
    control = [".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale", "set wr_vecnames"]
    for index, state in enumerate(states):
        control += [f"alter vforce{k} dc={value:.5f}" for k, value in enumerate(state)]
        control += [f"noise v(sensed) vforce0 {NOISE_POINTS} 1", f"setplot noise{2 * index + 1}",
                    f"wrdata snapshot{index}.txt all"]
    control += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines + control)


def _pump_deck(bench, oscillator, vctrl, band):
    lines = ["empex pump noise with both paths on (schematic)", bench.includes(), ""]
    lines += _fixed_lines(bench, vctrl, band, False, pump=True)
    lines = [line for line in lines if not line.startswith("vhold")]
    lines += ["", oscillator, "", "* vctrl held through a sense source",
              "vsense vctrl held 0", f"vhold held 0 dc {vctrl:.6f} ac 1", "hsense sensed 0 vsense 1",
              ".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
              f"noise v(sensed) vhold {NOISE_POINTS} 1", "setplot noise1", "wrdata pump_noise.txt all",
              "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines)


def _refbuf_deck(bench):
    vdd = bench.vdd
    return "\n".join([
        "empex refbuf input noise below its trip point (schematic)", bench.includes(levels=False), "",
        f"vdd vdd 0 {vdd}", "vss vss 0 0", "vin source 0 dc 0 ac 1", "rsource source ref_in 50",
        "xrefbuf ref_in ref_clk vdd vss refbuf", "xload ref_clk load vdd vss refbuf", "cw ref_clk 0 2f",
        # below its rising trip the Schmitt trigger has two states; the one before the trip has
        # the trigger node high, and without this hint .noise took the other (gain 7e-5 at ss)
        f".nodeset v(ref_clk)=0 v(xrefbuf.trig)={vdd}",
        ".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
        f"dc vin 0 {vdd} 0.001",
        f"meas dc trip when v(ref_clk)={vdd / 2:.4f} rise=1",
        f"let bias = trip - {TRIP_MARGIN}",
        "alter vin dc=$&bias",
        f"noise v(xrefbuf.trig) vin {NOISE_POINTS} 1", "setplot noise1",
        "wrdata refbuf_noise.txt all", "echo trip $&dc1.trip > refbuf_trip.txt",
        "rusage all", "quit", ".endc", ".end"])


def _run_noise(bench, name, deck):
    output = bench.run(name, deck)
    if re.search(r"\bKLU\b", output):
        raise NoiseError(f"{name}: ngspice used KLU, which breaks .noise")
    return output


def _group_of(device, stage, mirror):
    parts = device.split(".")
    if parts[0] == "xpumpref":
        return "pumpref"
    if parts[0] == "xbias":
        return "bias"
    if parts[0] == "xringtaps" and len(parts) >= 3 and parts[1] == "xring":
        if parts[2] in mirror:
            return "pumpref"
        return "stage" if parts[2] in stage else "bias"
    if parts[0] == "xringtaps":
        return "stage"
    return None


def _ring_noise(bench, oscillator, vctrl, band, params, netlist_text):
    """Free-running ring phase noise S_phi (rad^2/Hz, one-sided) at the offsets, by source."""
    period_guess = 1 / CARRIER_HZ
    deck, kicks, stop = _isf_deck(bench, oscillator, vctrl, band, period_guess)
    wave = bench.run("noise_isf", deck, stop=stop, data="isf.txt")
    names = [f"v({node})" for node in _ring_nodes()]
    missing = [name for name in names if name not in wave]
    if missing:
        raise NoiseError("the kick run lacks " + ", ".join(missing))
    time = wave["time"]
    crossings = rising_crossings(time, wave[names[0]], bench.vdd / 2)
    phase, shift, period = kick_response(crossings, kicks)
    frequency = 1 / period
    if abs(frequency / CARRIER_HZ - 1) > 0.05:
        raise NoiseError(f"the ring runs at {frequency / 1e6:.1f} MHz in band {band} at "
                         f"{vctrl:.3f} V, not within 5 % of 750 MHz")
    sensitivity = shift / KICK_CHARGE

    # node voltages at the snapshot phases, in the cycle before the first kick
    reference = crossings[crossings < kicks[0] - period][-1]
    grid = np.arange(SNAPSHOTS) / SNAPSHOTS
    states = [[float(np.interp(reference + x * period, time, wave[name])) for name in names]
              for x in grid]
    _run_noise(bench, "noise_snapshots", _snapshot_deck(bench, oscillator, vctrl, band, states))

    stage, mirror = ring_groups(netlist_text, [f"n{k}" for k in range(8)])
    fine = np.linspace(0, 2 * math.pi, CYCLE_GRID, endpoint=False)
    h = periodic(phase, sensitivity, fine)
    snapshot_phase = 2 * math.pi * grid
    per_group = {"stage": [], "bias": [], "pumpref": []}
    white = []
    frequency_axis = None
    for index in range(SNAPSHOTS):
        axis, spectra = read_spectra(bench.folder / f"snapshot{index}.txt")
        frequency_axis = axis if frequency_axis is None else frequency_axis
        parts = contributions(spectra)
        sums = {group: {"flicker": np.zeros(axis.size), "white": np.zeros(axis.size)} for group in per_group}
        for (device, kind), spectrum in parts.items():
            group = _group_of(device, stage, mirror)
            if group is not None:
                sums[group][kind] += spectrum
        for group in per_group:
            per_group[group].append(sums[group])
        white.append(float(np.interp(CARRIER_HZ, axis, sums["stage"]["white"])))

    def on_offsets(spectrum):
        return np.exp(np.interp(np.log(OFFSETS), np.log(frequency_axis), np.log(spectrum + 1e-60)))

    def weighted(values):
        return periodic(snapshot_phase, np.array(values), fine)

    radians = (2 * math.pi * OFFSETS) ** 2
    # white noise near the harmonics: eight nodes, each on its own
    thermal = 8 * np.mean(h ** 2 * weighted(white)) / radians

    # Slow noise moves the stage current, which speeds up both edges, so it is weighted with |h|.
    # A stage's two nodes share head and foot and add in amplitude; shared bias adds over all eight.
    def modulation(group, kinds, coherent):
        amplitude = np.array([np.sqrt(sum(on_offsets(item[kind]) for kind in kinds))
                              for item in per_group[group]])
        mean = np.array([np.mean(np.abs(h) * weighted(amplitude[:, j])) for j in range(OFFSETS.size)])
        return coherent * mean ** 2 / radians

    flicker = modulation("stage", ["flicker"], 16)
    bias = modulation("bias", ["flicker", "white"], 64)
    pumpref = modulation("pumpref", ["flicker", "white"], 64)
    scale = (CARRIER_HZ / frequency) ** 2
    return ({"ring thermal": thermal * scale, "ring flicker": flicker * scale,
             "bias chain": bias * scale, "pumpref and I0 mirror": pumpref * scale},
            {"ring_hz": frequency, "isf_phase": phase, "isf_rad_per_c": sensitivity,
             "stage_devices": len(stage), "mirror_devices": len(mirror)})


def _pump_noise(bench, oscillator, vctrl, band, params):
    _run_noise(bench, "noise_pump", _pump_deck(bench, oscillator, vctrl, band))
    axis, spectra = read_spectra(bench.folder / "pump_noise.txt")
    on_time = params.pfd_reset_s * params.reference_hz
    white = np.zeros(axis.size)
    flicker = np.zeros(axis.size)
    for (device, kind), spectrum in contributions(spectra).items():
        if device.split(".")[0] in ("xpump", "xpumpref", "xbias"):
            if kind == "flicker":
                flicker += spectrum
            else:
                white += spectrum
    # white noise passes for the on-time only, slow noise is chopped by it
    current = on_time * white + on_time ** 2 * flicker
    return np.exp(np.interp(np.log(OFFSETS), np.log(axis), np.log(current + 1e-60))), on_time


def _refbuf_noise(bench, params):
    _run_noise(bench, "noise_refbuf", _refbuf_deck(bench))
    axis, spectra = read_spectra(bench.folder / "refbuf_noise.txt")
    if "inoise_spectrum" not in spectra:
        raise NoiseError("refbuf_noise.txt: no inoise_spectrum")
    gain = spectra["inoise_spectrum"] / np.maximum(spectra["onoise_spectrum"], 1e-60)
    if gain[0] > 1:
        raise NoiseError(f"refbuf gain to its trigger node is {gain[0] ** -0.5:.3g} at "
                         f"{TRIP_MARGIN * 1e3:g} mV below the trip point, not above 1")
    own = np.zeros(axis.size)
    for (device, kind), spectrum in contributions(spectra).items():
        if device.startswith("xrefbuf."):
            own += spectrum * gain
    slew = bench.vdd / EDGE
    variance = np.trapezoid(own, axis)
    reference = params.reference_hz
    at_offsets = np.exp(np.interp(np.log(OFFSETS), np.log(axis), np.log(own + 1e-60)))
    # sampled once a reference edge, so the broadband part folds into half the reference
    timing = (at_offsets + 2 * variance / reference) / slew ** 2
    return (2 * math.pi * reference) ** 2 * timing


def estimate(bench, params, band=None, vctrl=None):
    """Integrated random jitter at 750 MHz with the phase noise of each source through the loop.
    Every figure is an estimate from .noise and a kick run, never from a noisy transient."""
    from empex import bench as benches
    from empex import model

    searched = model.search_band(params, DIVIDE)
    band = searched if band is None else band
    if vctrl is None:
        vctrl = model.lock_voltage(params, band, DIVIDE)
    loop = model.open_loop(params, DIVIDE, band=searched)
    netlist_text = Path(bench.netlist).read_text(errors="replace")
    oscillator = benches.oscillator_lines()

    ring, details = _ring_noise(bench, oscillator, vctrl, band, params, netlist_text)
    pump_current, on_time = _pump_noise(bench, oscillator, vctrl, band, params)
    reference = _refbuf_noise(bench, params)

    gain = np.array([complex(loop(np.exp(2j * math.pi * f / params.reference_hz))) for f in OFFSETS])
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    up, down = params.pump(1)
    current = (up + down) / 2

    shaped = {name: ring[name] * high_pass for name in ring}
    shaped["pump"] = pump_current * (2 * math.pi * DIVIDE / current) ** 2 * low_pass
    shaped["refbuf"] = reference * DIVIDE ** 2 * low_pass

    sources = {name: (OFFSETS.copy(), 10 * np.log10(shaped[name] / 2)) for name in SOURCES}
    total = sum(shaped.values())
    rj = integrate_jitter(OFFSETS, 10 * np.log10(total / 2))
    free = sum(ring.values())
    details.update({"band": band, "vctrl": vctrl, "pump_on_time": on_time,
                    "cpu_s": bench.cpu_total()})
    return Estimate(rj_s=rj, sources=sources, corner=bench.corner,
                    ring_free_dbc_1mhz=float(np.interp(np.log(1e6), np.log(OFFSETS),
                                                       10 * np.log10(free / 2))),
                    details=details)
