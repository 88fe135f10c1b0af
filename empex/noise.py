import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CARRIER_HZ = 750e6
CARRIER_TOLERANCE = 0.05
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
STEPS_PER_PERIOD = 200

# frozen bias points across the cycle for .noise
SNAPSHOTS = 16
NOISE_POINTS = "dec 6 1e3 2e9"
CYCLE_GRID = 256

EDGE = 200e-12
TRIP_MARGIN = 0.005
SOURCES = ("ring thermal", "ring flicker", "bias chain", "pumpref and I0 mirror", "pump", "refbuf",
           "loop filter")
SUPPLIES = {"vdd", "vss", "0", "gnd"}

SUM_TOLERANCE = 0.01

# ngspice writes a MOSFET's parts as onoise.<element>.<part> and those of resistors, bipolars and
# diodes as onoise_<element>_<part>, each beside the element's total
MOSFET_PARTS = {"1overf": "flicker", **{part: "white" for part in (
    "id", "rd", "rs", "rg", "igs", "igd", "igb", "rbdb", "rbpb", "rbpd", "rbps", "rbsb")}}
SUFFIX_PARTS = {
    "r": {"1overf": "flicker", "thermal": "white"},
    "q": {"1overf": "flicker", "ib": "white", "ic": "white", "rb": "white", "rc": "white", "re": "white"},
    "d": {"1overf": "flicker", "id": "white", "rs": "white"},
}
NOT_PARTS = {"frequency", "inoise_spectrum", "onoise_spectrum"}

# loop filter run
FILTER_PATH = "rpath"
FILTER_PATH_OHMS = 1e10
FILTER_BRACKET_V = 1000
FILTER_BISECTIONS = 60
FILTER_SETTLE_V = 2e-3

# ring groups and the source names of the estimate
GROUP_NAMES = {"stage": "ring stages", "bias": "bias chain", "pumpref": "pumpref and I0 mirror"}
LISTED_GROUPS = ("bias", "pumpref")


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
    or V^2/Hz). Lines that start with '#' are comments."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror or error})") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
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


def noise_part(name):
    """(element, mechanism) of one noise vector, with mechanism None where the name can only be
    an element's total."""
    if name.startswith("onoise."):
        element, _, part = name[len("onoise."):].rpartition(".")
        if element and part in MOSFET_PARTS:
            return element, MOSFET_PARTS[part]
        return name[len("onoise."):], None
    if name.startswith("onoise_"):
        element = name[len("onoise_"):]
        head, _, part = element.rpartition("_")
        kinds = SUFFIX_PARTS.get(element[:1].lower(), {})
        if head and part in kinds:
            return head, kinds[part]
        return element, None
    raise NoiseError(f"{name} is not a noise vector this reader knows")


def device_of(element):
    """Instance path of the device that holds a noise element: m.xringtaps.xring.xm1.msky130_...
    and r.xringtaps.xring.xr2.rbody both give xringtaps.xring.x... A top-level element of the
    bench (rsource) is its own device."""
    parts = element.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else parts[-1]


def contributions(spectra, tolerance=SUM_TOLERANCE):
    """Each device's noise as {(device path, mechanism): spectrum}; mechanism is 'flicker' or
    'white'. Every part is read and every total skipped, so nothing is counted twice, and the
    parts must add up to onoise_spectrum within tolerance at every frequency."""
    found = {}
    for name in spectra:
        if name not in NOT_PARTS:
            found[name] = noise_part(name)
    elements = {element for element, kind in found.values() if kind is not None}
    result = {}
    for name, (element, kind) in found.items():
        if kind is None:
            if element not in elements:
                raise NoiseError(f"{name} is neither a noise part nor the total of one")
            continue
        if np.any(spectra[name] < 0):
            raise NoiseError(f"{name} is negative, so its model's noise can't be trusted here")
        key = (device_of(element), kind)
        result[key] = result.get(key, 0) + spectra[name]
    if not result:
        raise NoiseError("no device noise in the spectra (is sqrnoise set and the summary on?)")
    error = sum_mismatch(spectra, result)
    if error > tolerance:
        raise NoiseError(f"the noise parts add up to within {100 * error:.2f} % of onoise_spectrum, "
                         f"not {100 * tolerance:g} %")
    return result


def sum_mismatch(spectra, parts):
    """Largest relative difference over frequency between the sum of the parts and onoise_spectrum."""
    reference = np.asarray(spectra["onoise_spectrum"], dtype=float)
    total = sum(parts.values())
    difference = np.abs(total - reference)
    if np.any(difference[reference <= 0] > 0):
        return math.inf
    return float(np.max(difference / np.where(reference > 0, reference, 1.0)))


def read_parts(path):
    """The checked parts of one noise run's wrdata file, with its frequency and spectra."""
    axis, spectra = read_spectra(path)
    try:
        parts = contributions(spectra)
    except NoiseError as error:
        raise NoiseError(f"{Path(path).name}: {error}") from None
    return axis, spectra, parts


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


def _channels(element):
    terminals = element[1]
    if len(terminals) >= 4:
        return [terminals[0], terminals[2]]
    return terminals[:2]


def ring_groups(netlist_text, nodes):
    """The ring's stage elements (reached from the ring nodes through channels and two-terminal
    parts) and the ring bias's I0 mirror elements (on the i0 port or behind it through channels
    and resistors, so its low-pass and bypass too). The rest of the ring bias is its bias chain."""
    _, elements = subcircuit(netlist_text, "ring")
    stage = set()
    reached = set(nodes)
    changed = True
    while changed:
        changed = False
        for element in elements:
            ends = _channels(element)
            if element[0] not in stage and any(end in reached for end in ends):
                stage.add(element[0])
                for end in ends:
                    if end not in SUPPLIES and end not in reached:
                        reached.add(end)
                changed = True

    ports, elements = subcircuit(netlist_text, "ringbias")
    if "i0" not in ports:
        raise NoiseError("the ring bias has no i0 port")
    behind = {"i0"}
    for _ in range(len(elements)):
        grown = set(behind)
        for element in elements:
            if set(_channels(element)) & behind:
                grown |= set(_channels(element)) - SUPPLIES
        if grown == behind:
            break
        behind = grown
    mirror = {instance for instance, terminals in elements if set(terminals) & behind}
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


def _fixed_lines(bench, vctrl, band, running, pump="off", hold=True):
    """Bench sources of the oscillator level. pump is 'off' (disabled), 'idle' (enabled with both
    paths off, as in lock between pulses) or 'on' (both paths on, as during the detector's reset)."""
    vdd = bench.vdd
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    if hold:
        lines.append(f"vhold vctrl 0 {vctrl:.6f}")
    lines += [f"vrun run 0 {vdd if running else 0}", "vpreset preset 0 0", f"vouten out_en 0 {vdd}",
              f"voutrstn out_rstn 0 {vdd}", "vc1 pump_c1 0 0", f"vc0 pump_c0 0 {vdd}"]
    lines += [f"vband{3 - k} band{3 - k} 0 {vdd * bit}" for k, bit in enumerate(bits)]
    if pump == "on":
        lines += [f"vpumpen pump_en 0 {vdd}", f"vup up 0 {vdd}", "vupb upb 0 0",
                  f"vdn dn 0 {vdd}", "vdnb dnb 0 0"]
    elif pump in ("off", "idle"):
        enable = vdd if pump == "idle" else 0
        lines += [f"vpumpen pump_en 0 {enable}", "vup up 0 0", f"vupb upb 0 {vdd}",
                  "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    else:
        raise NoiseError(f"pump state {pump!r}")
    return lines


def _noise_control(analysis, data):
    return [".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
            analysis, "setplot noise1", f"wrdata {data} all", "rusage all", "quit", ".endc", ".end"]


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
    # a transient, so it takes the bench's solver (KLU), which breaks only .noise. The buffers stay
    # whole and enabled, as in lock, because their input stages alone move the ring's slope
    lines = ["empex ring impulse sensitivity, charge kicks on n0 (schematic)", bench.includes(),
             bench.options(), ""] + _fixed_lines(bench, vctrl, band, True) + [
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
    lines += _fixed_lines(bench, vctrl, band, False, pump="on", hold=False)
    lines += ["", oscillator, "", "* vctrl held through a sense source",
              "vsense vctrl held 0", f"vhold held 0 dc {vctrl:.6f} ac 1", "hsense sensed 0 vsense 1"]
    lines += _noise_control(f"noise v(sensed) vhold {NOISE_POINTS} 1", "pump_noise.txt")
    return "\n".join(lines)


def _filter_deck(bench, oscillator, vctrl, band):
    # The bench resistor is the only DC path that sets vctrl, and it is far above the filter's
    # impedance over the offsets. The leakage into vctrl is strongly nonlinear (the node rests near
    # 0.1 V with no path at ss), so its source is found by bisection until vctrl sits at vlock.
    lines = ["empex loop filter noise at vctrl in lock, pump idle and ring held (schematic)",
             bench.includes(), ""]
    lines += _fixed_lines(bench, vctrl, band, False, pump="idle", hold=False)
    lines += ["", oscillator, "", "* operating point of vctrl through a bench resistor",
              f"vpath pathset 0 dc {vctrl:.6f} ac 1", f"{FILTER_PATH} pathset vctrl {FILTER_PATH_OHMS:g}",
              ".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
              f"set low = {vctrl - FILTER_BRACKET_V:.6f}", f"set high = {vctrl + FILTER_BRACKET_V:.6f}",
              f"repeat {FILTER_BISECTIONS}",
              "  let middle = ($low + $high) / 2", "  alter vpath dc=$&middle", "  op",
              f"  let error = v(vctrl) - {vctrl:.6f}", "  let settled = v(vctrl)",
              f"  if abs(error) < {FILTER_SETTLE_V / 10:g}", "    break", "  end",
              "  if error < 0", "    set low = \"$&middle\"", "  else", "    set high = \"$&middle\"", "  end",
              "end",
              "echo settled $&settled > filter_op.txt",
              # each op leaves a plot, so the spectra are the plot before the integrated noise
              f"noise v(vctrl) vpath {NOISE_POINTS} 1", "setplot previous", "wrdata filter_noise.txt all",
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
    if parts[0] == "xringbias" and len(parts) >= 2:
        return "pumpref" if parts[1] in mirror else "bias"
    if parts[0] == "xringtaps" and len(parts) >= 3 and parts[1] == "xring":
        return "stage" if parts[2] in stage else "bias"
    if parts[0] == "xringtaps":
        return "stage"
    return None


def _on_offsets(axis, spectra):
    """Spectra (one a row) interpolated in log-log onto OFFSETS."""
    spectra = np.atleast_2d(spectra)
    return np.array([np.exp(np.interp(np.log(OFFSETS), np.log(axis), np.log(row + 1e-60)))
                     for row in spectra])


def _cycle_weights(phase, grid):
    """Matrix that carries values at the snapshot phases onto the periodic grid, so that
    weights @ values equals periodic(phase, values, grid)."""
    unit = np.eye(phase.size)
    return np.column_stack([periodic(phase, unit[k], grid) for k in range(phase.size)])


def _ring_noise(bench, oscillator, vctrl, band, params, netlist_text, tolerance=CARRIER_TOLERANCE,
                ring_hz=CARRIER_HZ):
    """Free-running ring phase noise S_phi (rad^2/Hz, one-sided) at the offsets, by source, with
    the part of each device of the listed groups, scaled to the carrier. ring_hz, the ring's
    expected frequency, sizes the kick run."""
    period_guess = 1 / ring_hz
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
    if abs(frequency / CARRIER_HZ - 1) > tolerance:
        raise NoiseError(f"the ring runs at {frequency / 1e6:.1f} MHz in band {band} at "
                         f"{vctrl:.3f} V, not within {100 * tolerance:g} % of 750 MHz")
    sensitivity = shift / KICK_CHARGE
    steps = np.count_nonzero((time > crossings[0]) & (time <= crossings[-1])) / (crossings.size - 1)

    # node voltages at the snapshot phases, in the cycle before the first kick
    reference = crossings[crossings < kicks[0] - period][-1]
    grid = np.arange(SNAPSHOTS) / SNAPSHOTS
    states = [[float(np.interp(reference + x * period, time, wave[name])) for name in names]
              for x in grid]
    _run_noise(bench, "noise_snapshots", _snapshot_deck(bench, oscillator, vctrl, band, states))

    stage, mirror = ring_groups(netlist_text, [f"n{k}" for k in range(8)])
    fine = np.linspace(0, 2 * math.pi, CYCLE_GRID, endpoint=False)
    h = periodic(phase, sensitivity, fine)
    weights = _cycle_weights(2 * math.pi * grid, fine)
    # white noise near the harmonics: eight nodes, each on its own
    thermal_weight = 8 * (h ** 2 @ weights) / CYCLE_GRID
    # slow noise moves the stage current, which speeds up both edges, so it is weighted with |h|
    slow_weight = (np.abs(h) @ weights) / CYCLE_GRID

    groups = {"stage": {}, "bias": {}, "pumpref": {}}
    frequency_axis = None
    worst = 0.0
    unplaced = 0.0
    for index in range(SNAPSHOTS):
        axis, spectra, parts = read_parts(bench.folder / f"snapshot{index}.txt")
        if frequency_axis is None:
            frequency_axis = axis
        elif axis.size != frequency_axis.size or np.any(axis != frequency_axis):
            raise NoiseError(f"snapshot{index}.txt has a frequency axis of its own")
        worst = max(worst, sum_mismatch(spectra, parts))
        rest = np.zeros(axis.size)
        for key, spectrum in parts.items():
            group = _group_of(key[0], stage, mirror)
            if group is None:
                rest += spectrum
                continue
            groups[group].setdefault(key, np.zeros((SNAPSHOTS, axis.size)))[index] = spectrum
        unplaced = max(unplaced, float(np.max(rest / np.maximum(spectra["onoise_spectrum"], 1e-60))))

    radians = (2 * math.pi * OFFSETS) ** 2
    white = sum((np.array([np.interp(CARRIER_HZ, frequency_axis, row) for row in spectrum])
                 for (device, kind), spectrum in groups["stage"].items() if kind == "white"),
                np.zeros(SNAPSHOTS))
    thermal = float(thermal_weight @ white) / radians

    # A stage's two nodes share head and foot and add in amplitude; shared bias adds over all eight.
    def modulation(spectra, coherent):
        amplitude = np.sqrt(_on_offsets(frequency_axis, spectra))
        return coherent * (slow_weight @ amplitude) ** 2 / radians

    def summed(group, kinds):
        return sum((spectrum for (device, kind), spectrum in groups[group].items() if kind in kinds),
                   np.zeros((SNAPSHOTS, frequency_axis.size)))

    scale = (CARRIER_HZ / frequency) ** 2
    flicker = modulation(summed("stage", ["flicker"]), 16)
    bias = modulation(summed("bias", ["flicker", "white"]), 64)
    pumpref = modulation(summed("pumpref", ["flicker", "white"]), 64)
    devices = {GROUP_NAMES[group]: {key: modulation(spectrum, 64) * scale
                                    for key, spectrum in groups[group].items()}
               for group in LISTED_GROUPS}
    resistors = {GROUP_NAMES[group]: sorted({device.split(".")[-1] for device, kind in groups[group]
                                             if device.startswith(("xringbias.xr", "xringtaps.xring.xr"))},
                                            key=lambda name: (len(name), name))
                 for group in groups}
    return ({"ring thermal": thermal * scale, "ring flicker": flicker * scale,
             "bias chain": bias * scale, "pumpref and I0 mirror": pumpref * scale},
            {"ring_hz": frequency, "isf_phase": phase, "isf_rad_per_c": sensitivity,
             "isf_steps_per_period": steps, "stage_devices": len(stage), "mirror_devices": len(mirror),
             "snapshot_sum_error": worst, "snapshot_unplaced": unplaced, "device_parts": devices,
             "ring_resistors": resistors})


def _pump_noise(bench, oscillator, vctrl, band, params):
    _run_noise(bench, "noise_pump", _pump_deck(bench, oscillator, vctrl, band))
    axis, spectra, parts = read_parts(bench.folder / "pump_noise.txt")
    on_time = params.pfd_reset_s * params.reference_hz
    white = np.zeros(axis.size)
    flicker = np.zeros(axis.size)
    for (device, kind), spectrum in parts.items():
        # the pump unit is a copy of the ring's bias, so the ring bias's noise reaches the pump too
        if device.split(".")[0] in ("xpump", "xpumpref", "xbias", "xringbias"):
            if kind == "flicker":
                flicker += spectrum
            else:
                white += spectrum
    # white noise passes for the on-time only, slow noise is chopped by it
    current = on_time * white + on_time ** 2 * flicker
    return _on_offsets(axis, current)[0], on_time, sum_mismatch(spectra, parts)


def _filter_noise(bench, oscillator, vctrl, band):
    """Noise voltage at vctrl (V^2/Hz) with the filter as in lock, and its share from the filter
    cell itself."""
    (bench.folder / "filter_op.txt").unlink(missing_ok=True)
    _run_noise(bench, "noise_filter", _filter_deck(bench, oscillator, vctrl, band))
    try:
        fields = (bench.folder / "filter_op.txt").read_text().split()
        settled = float(fields[1])
    except (OSError, IndexError, ValueError):
        raise NoiseError("filter_op.txt gives no vctrl of the operating point") from None
    if not abs(settled - vctrl) <= FILTER_SETTLE_V:
        raise NoiseError(f"the filter run sets vctrl to {settled:.4f} V, not within "
                         f"{FILTER_SETTLE_V * 1e3:g} mV of {vctrl:.4f} V")
    axis, spectra, parts = read_parts(bench.folder / "filter_noise.txt")
    if (FILTER_PATH, "white") not in parts:
        raise NoiseError(f"the filter run lists no noise of {FILTER_PATH}, so it can't be left out")
    volts = sum((spectrum for (device, kind), spectrum in parts.items() if device != FILTER_PATH),
                np.zeros(axis.size))
    own = sum((spectrum for (device, kind), spectrum in parts.items()
               if device.split(".")[0] == "xfilter"), np.zeros(axis.size))
    at_offsets = _on_offsets(axis, volts)[0]
    share = float(np.interp(math.log(OFFSET_LOW), np.log(axis), own / np.maximum(volts, 1e-60)))
    return at_offsets, {"filter_settled_v": settled, "filter_cell_share": share,
                        "filter_sum_error": sum_mismatch(spectra, parts)}


def _refbuf_noise(bench, params):
    _run_noise(bench, "noise_refbuf", _refbuf_deck(bench))
    axis, spectra, parts = read_parts(bench.folder / "refbuf_noise.txt")
    if "inoise_spectrum" not in spectra:
        raise NoiseError("refbuf_noise.txt: no inoise_spectrum")
    gain = spectra["inoise_spectrum"] / np.maximum(spectra["onoise_spectrum"], 1e-60)
    if gain[0] > 1:
        raise NoiseError(f"refbuf gain to its trigger node is {gain[0] ** -0.5:.3g} at "
                         f"{TRIP_MARGIN * 1e3:g} mV below the trip point, not above 1")
    own = np.zeros(axis.size)
    for (device, kind), spectrum in parts.items():
        if device.startswith("xrefbuf."):
            own += spectrum * gain
    slew = bench.vdd / EDGE
    variance = np.trapezoid(own, axis)
    reference = params.reference_hz
    at_offsets = _on_offsets(axis, own)[0]
    # sampled once a reference edge, so the broadband part folds into half the reference
    timing = (at_offsets + 2 * variance / reference) / slew ** 2
    return (2 * math.pi * reference) ** 2 * timing, sum_mismatch(spectra, parts)


def phase_jitter(phase_noise):
    """Rms jitter (s) of a one-sided phase noise S_phi (rad^2/Hz) at OFFSETS."""
    return integrate_jitter(OFFSETS, 10 * np.log10(np.maximum(np.asarray(phase_noise) / 2, 1e-300)))


def ranked(parts, shaping, group_jitter):
    """(device, mechanism, jitter in s, share of the group's variance) of each part, largest first."""
    rows = []
    for (device, kind), phase_noise in parts.items():
        jitter = phase_jitter(phase_noise * shaping)
        rows.append((device, kind, jitter, (jitter / group_jitter) ** 2 if group_jitter > 0 else 0.0))
    return sorted(rows, key=lambda row: (-row[2], row[0], row[1]))


def estimate(bench, params, band=None, vctrl=None, tolerance=CARRIER_TOLERANCE, ring_hz=CARRIER_HZ):
    """Integrated random jitter at 750 MHz with the phase noise of each source through the loop
    in band, which the search leaves unless given. Every figure is an estimate from .noise and a
    kick run, never from a noisy transient. A ring away from 750 MHz at vctrl, expected at
    ring_hz, is accepted within tolerance and its noise scaled to the carrier."""
    from empex import bench as benches
    from empex import model

    band = model.search_band(params, DIVIDE) if band is None else band
    if vctrl is None:
        vctrl = model.lock_voltage(params, band, DIVIDE)
    loop = model.open_loop(params, DIVIDE, band=band)
    netlist_text = Path(bench.netlist).read_text(errors="replace")
    oscillator = benches.oscillator_lines()

    ring, details = _ring_noise(bench, oscillator, vctrl, band, params, netlist_text, tolerance, ring_hz)
    pump_current, on_time, pump_error = _pump_noise(bench, oscillator, vctrl, band, params)
    reference, refbuf_error = _refbuf_noise(bench, params)
    filter_volts, filter_details = _filter_noise(bench, oscillator, vctrl, band)
    kvco = model.tuning_gain(params, band, vctrl)

    gain = np.array([complex(loop(np.exp(2j * math.pi * f / params.reference_hz))) for f in OFFSETS])
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    up, down = params.pump(1, vctrl)
    current = (up + down) / 2

    shaped = {name: ring[name] * high_pass for name in ring}
    shaped["pump"] = pump_current * (2 * math.pi * DIVIDE / current) ** 2 * low_pass
    shaped["refbuf"] = reference * DIVIDE ** 2 * low_pass
    # a vctrl noise moves the ring's frequency, so it enters as the ring's own sources do
    shaped["loop filter"] = (kvco / OFFSETS) ** 2 * filter_volts * high_pass

    sources = {name: (OFFSETS.copy(), 10 * np.log10(shaped[name] / 2)) for name in SOURCES}
    total = sum(shaped.values())
    rj = integrate_jitter(OFFSETS, 10 * np.log10(total / 2))
    free = sum(ring.values())
    parts = details.pop("device_parts")
    details["devices"] = {name: ranked(parts[name], high_pass, phase_jitter(shaped[name]))
                          for name in parts}
    details.update(filter_details)
    details["sum_error"] = max(details["snapshot_sum_error"], pump_error, refbuf_error,
                               filter_details["filter_sum_error"])
    details.update({"band": band, "vctrl": vctrl, "kvco_hz_per_v": kvco, "pump_on_time": on_time,
                    "cpu_s": bench.cpu_total()})
    return Estimate(rj_s=rj, sources=sources, corner=bench.corner,
                    ring_free_dbc_1mhz=float(np.interp(np.log(1e6), np.log(OFFSETS),
                                                       10 * np.log10(free / 2))),
                    details=details)
