import math
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

import control
import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares

BANDS = 16
SEARCH_CYCLES = 32
TUNING_SPAN = (0.5, 1.3)
NORMALISED_AT = 0.9
SUBSTEP = 0.25e-9
FIT_POINTS = 5
WARM_CYCLES = 20
CLEAN_CYCLES = 16
ACQUISITION_CYCLES = 400
EPS = 1e-15

# (low, high) of every scalar field, SI units
LIMITS = {
    "reference_hz": (10e6, 200e6),
    "vdd": (1.5, 2.0),
    "preset_v": (0.3, 1.5),
    "pump_up_a": (1e-6, 200e-6),
    "pump_dn_a": (1e-6, 200e-6),
    "filter_r": (1e3, 1e6),
    "filter_c1": (1e-12, 1e-9),
    "filter_c2": (0.05e-12, 100e-12),
    "pfd_reset_s": (10e-12, 2e-9),
    "window_s": (50e-12, 5e-9),
    # also carries the drift current fitted to a transistor run (1.06 uA in the whole run at tt)
    "leakage_a": (-5e-6, 5e-6),
    "aux_divide": (2, 256),
    "ring_start_s": (0.0, 10e-6),
}
BAND_LIMITS = (10e6, 10e9)
RATIO_LIMITS = (0.05, 5.0)
PUMP_TABLE = ("pump_v", "pump_up_ratio", "pump_dn_ratio")


class ModelError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} is not a number ({value!r})")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite ({value!r})")
    return float(value)


def _series(name, values, length=None, least=None):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ModelError(f"{name} is not a list ({values!r})")
    values = tuple(_number(f"{name}[{k}]", value) for k, value in enumerate(values))
    if length is not None and len(values) != length:
        raise ModelError(f"{name} has {len(values)} values, not {length}")
    if least is not None and len(values) < least:
        raise ModelError(f"{name} has {len(values)} values, fewer than {least}")
    return values


def _extended(x, points, values):
    """Piecewise-linear table, extended beyond its ends along the end segments, never below 0."""
    points = np.asarray(points)
    values = np.asarray(values)
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, points, values)
    low = values[0] + (x - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    high = values[-1] + (x - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return np.maximum(np.where(x < points[0], low, np.where(x > points[-1], high, inside)), 0.0)


def _spans_tuning(name, volts):
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise ModelError(f"{name} is not strictly rising")
    if volts[0] > TUNING_SPAN[0] + 1e-6 or volts[-1] < TUNING_SPAN[1] - 1e-6:
        raise ModelError(f"{name} spans {volts[0]:g} to {volts[-1]:g} V, "
                         f"not {TUNING_SPAN[0]:g} to {TUNING_SPAN[1]:g} V")


def _ratios(name, volts, values):
    ratios = _series(name, values, length=len(volts))
    for k, value in enumerate(ratios):
        if not RATIO_LIMITS[0] <= value <= RATIO_LIMITS[1]:
            raise ModelError(f"{name}[{k}] = {value:g} is outside "
                             f"{RATIO_LIMITS[0]:g} to {RATIO_LIMITS[1]:g}")
    unity = float(np.interp(NORMALISED_AT, volts, ratios))
    if abs(unity - 1) > 0.02:
        raise ModelError(f"{name} at {NORMALISED_AT} V is {unity:.4f}, not 1")
    return ratios


@dataclass(frozen=True)
class Parameters:
    reference_hz: float
    vdd: float
    preset_v: float
    band_hz: tuple
    tuning_v: tuple
    tuning_ratio: tuple
    pump_up_a: float
    pump_dn_a: float
    filter_r: float
    filter_c1: float
    filter_c2: float
    pfd_reset_s: float
    window_s: float
    leakage_a: float
    aux_divide: int
    ring_start_s: float
    pump_v: tuple = None
    pump_up_ratio: tuple = None
    pump_dn_ratio: tuple = None
    source: dict = field(default_factory=dict, compare=False)

    def __init__(self, **values):
        names = [item.name for item in fields(self) if item.name != "source"]
        unknown = sorted(set(values) - set(names) - {"source"})
        if unknown:
            raise ModelError("unknown parameter " + ", ".join(unknown))
        missing = [name for name in names if name not in values and name not in PUMP_TABLE]
        if missing:
            raise ModelError("missing parameter " + ", ".join(missing))

        checked = {}
        for name, (low, high) in LIMITS.items():
            value = _number(name, values[name])
            if not low <= value <= high:
                raise ModelError(f"{name} = {value:g} is outside {low:g} to {high:g}")
            checked[name] = value
        aux = checked["aux_divide"]
        if aux != int(aux) or int(aux) % 2:
            raise ModelError(f"aux_divide = {aux:g} is not an even whole number")
        checked["aux_divide"] = int(aux)

        bands = _series("band_hz", values["band_hz"], length=BANDS)
        for k, value in enumerate(bands):
            if not BAND_LIMITS[0] <= value <= BAND_LIMITS[1]:
                raise ModelError(f"band_hz[{k}] = {value:g} is outside "
                                 f"{BAND_LIMITS[0]:g} to {BAND_LIMITS[1]:g}")
        # kept as measured, also out of order, because the search then shows what it does
        checked["band_hz"] = bands

        volts = _series("tuning_v", values["tuning_v"], least=5)
        _spans_tuning("tuning_v", volts)
        ratios = _ratios("tuning_ratio", volts, values["tuning_ratio"])
        if any(b <= a for a, b in zip(ratios, ratios[1:])):
            raise ModelError("tuning_ratio is not strictly rising, so the ring has no positive gain")
        checked["tuning_v"] = volts
        checked["tuning_ratio"] = ratios

        # pump table, all three fields or none
        given = [name for name in PUMP_TABLE if values.get(name) is not None]
        if given and len(given) < len(PUMP_TABLE):
            raise ModelError(", ".join(PUMP_TABLE) + " come together, only " + ", ".join(given)
                             + " given")
        if given:
            volts = _series("pump_v", values["pump_v"], least=5)
            _spans_tuning("pump_v", volts)
            checked["pump_v"] = volts
            checked["pump_up_ratio"] = _ratios("pump_up_ratio", volts, values["pump_up_ratio"])
            checked["pump_dn_ratio"] = _ratios("pump_dn_ratio", volts, values["pump_dn_ratio"])
        else:
            checked.update({name: None for name in PUMP_TABLE})

        if not 0 < checked["preset_v"] < checked["vdd"]:
            raise ModelError(f"preset_v = {checked['preset_v']:g} is not inside the supply")
        if checked["tuning_v"][-1] > checked["vdd"]:
            raise ModelError(f"tuning_v reaches {checked['tuning_v'][-1]:g} V, above vdd")
        if checked["filter_c2"] >= checked["filter_c1"]:
            raise ModelError(f"filter_c2 = {checked['filter_c2']:g} is not below filter_c1")
        period = 1 / checked["reference_hz"]
        if not checked["pfd_reset_s"] < checked["window_s"] < period / 2:
            raise ModelError(f"window_s = {checked['window_s']:g} is not between pfd_reset_s "
                             f"and half a reference period")

        source = values.get("source", {})
        if not isinstance(source, dict):
            raise ModelError("source is not a table")
        for name, value in checked.items():
            object.__setattr__(self, name, value)
        object.__setattr__(self, "source", dict(source))

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            values = tomllib.loads(path.read_text())
        except OSError as error:
            raise ModelError(f"can't read {path} ({error.strerror})") from None
        except tomllib.TOMLDecodeError as error:
            raise ModelError(f"{path} is not TOML ({error})") from None
        try:
            return cls(**values)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None

    def dump(self, path):
        def number(value):
            text = f"{value + 0.0:.9g}"
            return text if any(mark in text for mark in ".en") else text + ".0"

        lines = []
        for item in fields(self):
            if item.name == "source":
                continue
            value = getattr(self, item.name)
            if value is None:
                continue
            if isinstance(value, tuple):
                text = "[" + ", ".join(number(entry) for entry in value) + "]"
            elif isinstance(value, int):
                text = str(value)
            else:
                text = number(value)
            lines.append(f"{item.name} = {text}")
        if self.source:
            lines += ["", "[source]"]
            for name, value in self.source.items():
                lines.append(f"{name} = " + (f'"{value}"' if isinstance(value, str) else f"{value!r}"))
        Path(path).write_text("\n".join(lines) + "\n")

    @property
    def period(self):
        return 1 / self.reference_hz

    def pump(self, code, vctrl):
        """UP and DN currents at the code with vctrl at vctrl; flat without the pump table."""
        scale = (code + 1) / 2
        up, dn = self.pump_up_a * scale, self.pump_dn_a * scale
        if self.pump_v is None:
            return up, dn
        return (up * float(_extended(vctrl, self.pump_v, self.pump_up_ratio)),
                dn * float(_extended(vctrl, self.pump_v, self.pump_dn_ratio)))

    def ratio(self, vctrl):
        return _extended(vctrl, self.tuning_v, self.tuning_ratio)

    def frequency(self, band, vctrl):
        return self.band_hz[band] * self.ratio(vctrl)


@dataclass(frozen=True)
class Controls:
    band: int = 8
    pump_code: int = 1
    pump_en: bool = False
    preset: bool = True
    divider_run: bool = False
    divide: int = 12
    ring_run: bool = False
    reference: bool = True

    def __post_init__(self):
        if not isinstance(self.band, (int, np.integer)) or not 0 <= self.band < BANDS:
            raise ModelError(f"band = {self.band!r} is not 0 to 15")
        if not isinstance(self.pump_code, (int, np.integer)) or not 0 <= self.pump_code <= 3:
            raise ModelError(f"pump_code = {self.pump_code!r} is not 0 to 3")
        if self.divide not in (8, 12):
            raise ModelError(f"divide = {self.divide!r} is not 8 or 12")


@dataclass
class Cycle:
    feedback: list
    aux: list
    ref_edge: bool
    win_up: bool
    win_dn: bool
    phase_error_s: float
    vctrl: float
    frequency_hz: float


class Loop:
    def __init__(self, params):
        if not isinstance(params, Parameters):
            raise ModelError("Loop needs a Parameters")
        self.params = params
        self.start = 0.0
        self.v1 = params.preset_v
        self.v2 = params.preset_v
        self.phase = 0.0
        self.ring_on = False
        self.ring_ready = math.inf
        self.divider_on = False
        self.fb_level = False
        self.fb_next = math.inf
        self.aux_level = False
        self.aux_next = 0.5 + params.aux_divide / 2
        self.up = False
        self.dn = False
        self.up_time = None
        self.dn_time = None
        self.reset_at = None
        self.dn_samples = []
        self.controls = Controls()

    def frequency(self, vctrl=None):
        if not self.ring_on or self.start < self.ring_ready - EPS:
            return 0.0
        vctrl = self.v2 if vctrl is None else vctrl
        return float(self.params.frequency(self.controls.band, vctrl))

    # filter between events
    def _filter(self, current, duration, v1=None, v2=None):
        """v1 (C1) and v2 (vctrl) after a constant current into vctrl for duration, from the
        loop's state or from v1, v2."""
        p = self.params
        v1 = self.v1 if v1 is None else v1
        v2 = self.v2 if v2 is None else v2
        total = p.filter_c1 + p.filter_c2
        tau = p.filter_r * p.filter_c1 * p.filter_c2 / total
        mean = (p.filter_c1 * v1 + p.filter_c2 * v2) / total
        differ = v2 - v1
        final = current * p.filter_r * p.filter_c1 / total
        duration = np.asarray(duration, dtype=float)
        mean = mean + current * duration / total
        differ = final + (differ - final) * np.exp(-duration / tau)
        return mean - differ * p.filter_c2 / total, mean + differ * p.filter_c1 / total

    def _stepped(self, current, times):
        """v1 and v2 at times, and the current of each sub-step, with a current that follows vctrl
        taken at the start of each sub-step."""
        v1 = np.empty_like(times)
        v2 = np.empty_like(times)
        currents = np.empty(times.size - 1)
        v1[0], v2[0] = self.v1, self.v2
        for k in range(currents.size):
            currents[k] = current(float(np.clip(v2[k], 0, self.params.vdd)))
            v1[k + 1], v2[k + 1] = self._filter(currents[k], times[k + 1] - times[k], v1[k], v2[k])
        return v1, v2, currents

    def _advance(self, begin, end, current, running, preset):
        """Move from begin to end (times within the period); return the first threshold crossed.
        current is a number, or a function of vctrl while the pump follows it."""
        span = end - begin
        if span <= 0:
            return None
        targets = []
        if running:
            if self.divider_on:
                targets.append(("feedback", self.fb_next))
            targets.append(("aux", self.aux_next))
        steps = max(1, math.ceil(span / SUBSTEP))
        times = np.linspace(0.0, span, steps + 1)
        currents = None
        if preset:
            v1 = np.full_like(times, self.params.preset_v)
            v2 = v1
        elif callable(current):
            v1, v2, currents = self._stepped(current, times)
        else:
            v1, v2 = self._filter(current, times)
        if running:
            rate = self.params.frequency(self.controls.band, np.clip(v2, 0, self.params.vdd))
            cycles = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(times))])
        else:
            cycles = np.zeros_like(times)

        first = None
        for kind, target in targets:
            needed = target - self.phase
            if needed <= cycles[-1]:
                k = int(np.searchsorted(cycles, needed))
                k = max(k, 1)
                fraction = (needed - cycles[k - 1]) / max(cycles[k] - cycles[k - 1], 1e-30)
                when = max(times[k - 1] + fraction * (times[k] - times[k - 1]), 0.0)
                if first is None or when < first[1]:
                    first = (kind, when)

        if first is not None:
            span = first[1]
        if preset:
            self.v1 = self.v2 = self.params.preset_v
        else:
            if currents is None:
                v1, v2 = self._filter(current, span)
            else:
                k = min(max(int(np.searchsorted(times, span, side="right")) - 1, 0), currents.size - 1)
                v1, v2 = self._filter(currents[k], span - times[k], v1[k], v2[k])
            self.v1 = float(np.clip(v1, 0, self.params.vdd))
            self.v2 = float(np.clip(v2, 0, self.params.vdd))
        if first is not None:
            self.phase = {"feedback": self.fb_next, "aux": self.aux_next}[first[0]]
            return first[0], float(begin + first[1])
        self.phase += float(np.interp(span, times, cycles))
        return None

    def cycle(self, controls, stretch_s=0.0):
        """One reference period; stretch_s delays the next reference edge (a phase step)."""
        if not isinstance(controls, Controls):
            raise ModelError("cycle needs a Controls")
        p = self.params
        period = p.period + stretch_s
        if not 0 < period < 2 * p.period:
            raise ModelError(f"stretch_s = {stretch_s:g} is not within one reference period")
        feedback = []
        aux = []
        error = math.nan
        win_up = False
        win_dn = False
        self.controls = controls

        # controls taken at the reference edge
        if controls.ring_run and not self.ring_on:
            self.ring_ready = self.start + p.ring_start_s
        if not controls.ring_run:
            self.ring_ready = math.inf
        self.ring_on = controls.ring_run
        if controls.divider_run and not self.divider_on:
            self.fb_next = self.phase + controls.divide / 4
        if not controls.divider_run:
            if self.fb_level:
                feedback.append((0.0, False))
            self.fb_level = False
            self.fb_next = math.inf
        self.divider_on = controls.divider_run
        if not controls.pump_en:
            self.up = self.dn = False
            self.reset_at = None
            self.dn_samples = []
        if controls.preset:
            self.v1 = self.v2 = p.preset_v

        def drive(vctrl):
            up, dn = p.pump(controls.pump_code, vctrl)
            current = -p.leakage_a
            if self.up:
                current += up
            if self.dn:
                current -= dn
            return current

        def pair_done(now):
            nonlocal error
            error = self.dn_time - self.up_time
            self.reset_at = now + p.pfd_reset_s

        # reference edge
        if controls.reference and controls.pump_en and not self.up:
            self.up = True
            self.up_time = self.start
            if self.dn:
                pair_done(self.start)
        up_sample = p.window_s if controls.reference else None

        now = 0.0
        while now < period:
            fixed = [period]
            if up_sample is not None:
                fixed.append(up_sample)
            if self.reset_at is not None:
                fixed.append(self.reset_at - self.start)
            if self.ring_on and self.ring_ready > self.start + now + EPS:
                fixed.append(self.ring_ready - self.start)
            fixed += [sample - self.start for sample in self.dn_samples]
            stop = min(max(time, now) for time in fixed)

            if p.pump_v is not None and (self.up or self.dn):
                current = drive
            else:
                current = drive(self.v2)
            running = self.ring_on and self.ring_ready <= self.start + now + EPS
            crossed = self._advance(now, stop, current, running, controls.preset)

            if crossed is not None:
                kind, now = crossed
                if kind == "feedback":
                    self.fb_level = not self.fb_level
                    feedback.append((now, self.fb_level))
                    self.fb_next += controls.divide / 2
                    if self.fb_level and controls.pump_en:
                        self.dn_samples.append(self.start + now + p.window_s)
                        if not self.dn:
                            self.dn = True
                            self.dn_time = self.start + now
                            if self.up:
                                pair_done(self.start + now)
                else:
                    self.aux_level = not self.aux_level
                    aux.append((now, self.aux_level))
                    self.aux_next += p.aux_divide / 2
                continue

            now = stop
            if up_sample is not None and now >= up_sample:
                win_up = self.up
                up_sample = None
            if self.reset_at is not None and self.start + now >= self.reset_at - EPS:
                self.up = self.dn = False
                self.reset_at = None
            due = [sample for sample in self.dn_samples if sample <= self.start + now + EPS]
            if due:
                win_dn = win_dn or self.dn
                self.dn_samples = [sample for sample in self.dn_samples if sample not in due]

        self.start += period
        return Cycle(feedback=feedback, aux=aux, ref_edge=bool(controls.reference),
                     win_up=bool(win_up), win_dn=bool(win_dn), phase_error_s=error,
                     vctrl=self.v2, frequency_hz=self.frequency())

    def settle_locked(self, band, divide, pump_code=1):
        """Put the loop in lock at the static phase error, with the pump on and the preset off."""
        p = self.params
        vlock = lock_voltage(p, band, divide)
        self.v1 = self.v2 = vlock
        self.controls = Controls(band=band, pump_code=pump_code, pump_en=True, preset=False,
                                 divider_run=True, divide=divide, ring_run=True)
        self.ring_on = True
        self.ring_ready = self.start
        self.divider_on = True
        self.up = self.dn = False
        self.reset_at = None
        self.dn_samples = []
        offset = static_error(p, vlock, pump_code)
        rate = float(p.frequency(band, vlock))
        if offset >= 0:
            self.fb_level = False
            self.fb_next = self.phase + offset * rate
        else:
            # the feedback edge that leads has already set DN before this period
            self.fb_level = True
            self.fb_next = self.phase + divide / 2 + offset * rate
            self.dn = True
            self.dn_time = self.start + offset
            self.dn_samples = [self.dn_time + p.window_s]
        locked = self.controls
        for _ in range(WARM_CYCLES):
            self.cycle(locked)
        return locked


def filter_admittance(hertz, r, c1, c2):
    s = 2j * np.pi * np.asarray(hertz, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(hertz, admittance):
    """(R, C1, C2) of the filter whose admittance at vctrl best matches the measured one."""
    hertz = np.asarray(hertz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if hertz.ndim != 1 or hertz.shape != admittance.shape:
        raise ModelError("frequencies and admittances differ in shape")
    if hertz.size < 6:
        raise ModelError(f"{hertz.size} admittance points, need 6")
    if not (np.isfinite(hertz).all() and np.isfinite(admittance).all()):
        raise ModelError("nan or inf among the admittance points")
    if np.any(np.diff(hertz) <= 0) or hertz[0] <= 0:
        raise ModelError("admittance frequencies do not rise from above zero")
    omega = 2 * np.pi * hertz
    if np.any(admittance.imag <= 0):
        raise ModelError("the admittance is not capacitive at every point")

    # start from the asymptotes: C1 + C2 at the lowest point, C2 and 1/R at the highest
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    conductance = admittance[-1].real
    if not 0 < c2 < total or conductance <= 0:
        raise ModelError("the admittance does not look like R in series with C1, C2 across")
    guess = np.log([1 / conductance, total - c2, c2])

    def residual(logs):
        model = filter_admittance(hertz, *np.exp(logs))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, guess, method="lm", xtol=1e-12, ftol=1e-12)
    worst = np.max(np.abs(residual(result.x)))
    if not result.success or worst > 0.02:
        raise ModelError(f"the filter fit misses the admittance by {100 * worst:.1f} %")
    return tuple(float(value) for value in np.exp(result.x))


def static_error(params, vctrl, pump_code=1):
    """Feedback edge time against the reference that makes the net charge per cycle zero, with
    the pump at vctrl."""
    up, dn = params.pump(pump_code, vctrl)
    reset = params.pfd_reset_s
    drain = params.leakage_a * params.period
    late = (dn * reset + drain) / up - reset
    if late >= 0:
        return late
    return -((up * reset - drain) / dn - reset)


def search(frequencies, divide, reference_hz):
    """Band left by the binary search, MSB first, from each band's frequency at the preset
    voltage; a count of 33 or more at the end takes one band slower."""
    def count(band):
        return math.floor(SEARCH_CYCLES * frequencies[band] / divide / reference_hz + 1e-9)

    code = 0
    for bit in (8, 4, 2, 1):
        if count(code | bit) >= SEARCH_CYCLES:
            code |= bit
    if count(code) > SEARCH_CYCLES and code < BANDS - 1:
        code += 1
    return code


def search_band(params, divide):
    frequencies = [float(params.frequency(band, params.preset_v)) for band in range(BANDS)]
    return search(frequencies, divide, params.reference_hz)


def lock_voltage(params, band, divide):
    target = divide * params.reference_hz
    low, high = params.tuning_v[0], params.tuning_v[-1]

    def offset(vctrl):
        return float(params.frequency(band, vctrl)) - target

    if offset(low) > 0 or offset(high) < 0:
        raise ModelError(f"band {band} does not reach {target / 1e6:g} MHz between "
                         f"{low:g} and {high:g} V")
    return brentq(offset, low, high, xtol=1e-7)


def lock_moved(params, band, divide, vctrl):
    """The parameters with the band's frequency scaled so that the loop at divide locks at vctrl;
    the tuning ratio and the pump table stay as they are."""
    rate = float(params.frequency(band, vctrl))
    if rate <= 0:
        raise ModelError(f"band {band} does not run at {vctrl:g} V")
    values = {item.name: getattr(params, item.name) for item in fields(params)}
    bands = list(params.band_hz)
    bands[band] *= divide * params.reference_hz / rate
    values["band_hz"] = bands
    return Parameters(**values)


def acquisition_s(params, band, divide, pump_code=1, cycles=ACQUISITION_CYCLES):
    """Time from the release of the preset, with the ring running in band and the divider
    released at the same reference edge, to the lock flag: CLEAN_CYCLES periods in a row with
    both window samples low. None when the flag has not risen within cycles periods."""
    loop = Loop(params)
    held = Controls(band=band, pump_code=pump_code, divide=divide, ring_run=True)
    for _ in range(math.ceil(params.ring_start_s / params.period) + 1):
        loop.cycle(held)

    # The flag's other condition, a count of 32 +-1 over 32 cycles, holds at a fixed band in
    # any window whose phase error stays within a period, so it is not counted here.
    released = Controls(band=band, pump_code=pump_code, pump_en=True, preset=False,
                        divider_run=True, divide=divide, ring_run=True)
    clean = 0
    for index in range(cycles):
        cycle = loop.cycle(released)
        clean = 0 if cycle.win_up or cycle.win_dn else clean + 1
        if clean == CLEAN_CYCLES:
            return (index + 1) * params.period
    return None


def tuning_gain(params, band, vctrl):
    """Local Kvco in Hz/V: the slope at vctrl of a parabola through the FIT_POINTS tuning points
    nearest it. The table's own slope there would be the chord of the segment that holds vctrl,
    which read Kvco 5 % low at ss_125C_1v71, where lock fell at the start of a 0.1 V segment."""
    volts, ratios = nearest_tuning(params, vctrl)
    gain = params.band_hz[band] * float(np.polyfit(volts - vctrl, ratios, 2)[1])
    if gain <= 0:
        raise ModelError(f"the tuning fit gives no positive gain at {vctrl:g} V")
    return gain


def tuning_line(params, band, vctrl, count=FIT_POINTS):
    """Kvco in Hz/V of a straight line through the count tuning points nearest vctrl."""
    volts, ratios = nearest_tuning(params, vctrl, count)
    return params.band_hz[band] * float(np.polyfit(volts, ratios, 1)[0])


def nearest_tuning(params, vctrl, count=FIT_POINTS):
    """The count tuning points nearest vctrl, in rising order, as volts and ratios."""
    vctrl = _number("vctrl", vctrl)
    volts = np.asarray(params.tuning_v)
    if count < 2 or len(volts) < count:
        raise ModelError(f"{count} tuning points asked for, of {len(volts)}")
    chosen = np.sort(np.argsort(np.abs(volts - vctrl), kind="stable")[:count])
    return volts[chosen], np.asarray(params.tuning_ratio)[chosen]


def open_loop(params, divide, pump_code=1, band=None):
    """Sampled open loop from the phase error (s) to the feedback edge advance (s)."""
    band = search_band(params, divide) if band is None else band
    vlock = lock_voltage(params, band, divide)
    gain = tuning_gain(params, band, vlock)
    up, dn = params.pump(pump_code, vlock)
    current = (up + dn) / 2
    r, c1, c2 = params.filter_r, params.filter_c1, params.filter_c2
    period = params.period

    # states v1, vctrl and feedback advance; one charge impulse at each reference edge
    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                  [1 / (r * c2), -1 / (r * c2), 0.0],
                  [0.0, gain * period / divide, 0.0]])
    b = np.array([[0.0], [1 / c2], [0.0]])
    transition = expm(a * period)
    system = control.ss(transition, transition @ b * current, [[0.0, 0.0, 1.0]], [[0.0]], period)
    return control.minreal(control.ss2tf(system), tol=1e-9, verbose=False)


def _response(loop, hertz, period):
    return complex(loop(np.exp(2j * np.pi * hertz * period)))


def crossover_hz(params, divide, pump_code=1, band=None):
    loop = open_loop(params, divide, pump_code, band)
    return _crossover(loop, params.period)


def _crossover(loop, period):
    nyquist = 0.5 / period
    grid = np.geomspace(1e3, nyquist * 0.999, 400)
    gains = np.array([abs(_response(loop, f, period)) for f in grid])
    below = np.nonzero(gains < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the open loop has no unity-gain crossing below half the reference")
    k = below[0]
    return brentq(lambda f: abs(_response(loop, f, period)) - 1, grid[k - 1], grid[k], xtol=1.0)


def bandwidth_hz(params, divide, pump_code=1, band=None):
    loop = open_loop(params, divide, pump_code, band)
    period = params.period
    nyquist = 0.5 / period

    def closed(f):
        value = _response(loop, f, period)
        return abs(value / (1 + value)) - 1 / math.sqrt(2)

    grid = np.geomspace(1e3, nyquist * 0.999, 400)
    values = np.array([closed(f) for f in grid])
    below = np.nonzero(values < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the closed loop has no -3 dB point below half the reference")
    k = below[0]
    return brentq(closed, grid[k - 1], grid[k], xtol=1.0)


def phase_margin_deg(params, divide, pump_code=1, band=None):
    loop = open_loop(params, divide, pump_code, band)
    period = params.period
    crossing = _crossover(loop, period)
    angle = math.degrees(np.angle(_response(loop, crossing, period)))
    return 180.0 + angle if angle <= 0 else angle - 180.0


def phase_step(params, band, divide, step_s, cycles, pump_code=1):
    """Phase error per reference cycle after the reference is delayed by step_s, started in lock."""
    return step_from_state(params, band, divide, step_s, 0, cycles, pump_code=pump_code)


def step_from_state(params, band, divide, step_s, before, after, offset_v=0.0, drift_a=0.0,
                    pump_code=1):
    """Phase error per cycle from lock with vctrl moved by offset_v and drift_a flowing into the
    filter, before cycles, then the reference delayed by step_s, then after cycles: step_record
    without the cycle that the step stretches. drift_a stands for a ring whose frequency creeps at a
    fixed control voltage, which a loop sees as a ramp."""
    if before < 0 or after < 1:
        raise ModelError("step_from_state needs at least one cycle after the step")
    record = step_record(params, band, divide, step_s, int(before) + 1, int(after), offset_v, drift_a,
                         pump_code=pump_code)
    return np.delete(record, int(before))


def fit_start_state(params, band, divide, errors, pump_code=1):
    """offset_v and drift_a that make the model's errors follow the given cycles in lock, each
    taken from its first cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 4 or not np.isfinite(errors).all():
        raise ModelError("fit_start_state needs four or more finite errors")

    def residual(x):
        model = step_from_state(params, band, divide, 0.0, errors.size, 1, x[0] * 1e-3, x[1] * 1e-9,
                                pump_code)[:errors.size]
        return 1e12 * ((model - model[0]) - (errors - errors[0]))

    # offset in mV, drift in nA; the differencing step must be larger than the model's resolution
    fit = least_squares(residual, [0.0, 0.0], diff_step=[0.1, 0.1])
    if not fit.success:
        raise ModelError(f"no start state fits the errors ({fit.message})")
    return float(fit.x[0] * 1e-3), float(fit.x[1] * 1e-9)


def step_record(params, band, divide, step_s, before, after, offset_v=0.0, creep_a=0.0,
                creep_rate=0.0, gain=1.0, pump_code=1):
    """Phase error at each of before + after reference edges from lock, with vctrl moved by
    offset_v, a current creep_a * exp(-creep_rate * t) into the filter from the first edge, both
    pump currents times gain, and the reference delayed by step_s from edge before on. The cycle
    stretched by the step is the last one before it and stays in the record, as in a transistor
    run whose reference moves at that edge."""
    if before < 1 or after < 1:
        raise ModelError("step_record needs a cycle before the step and one after it")
    if not (math.isfinite(creep_a) and math.isfinite(creep_rate) and creep_rate >= 0):
        raise ModelError(f"creep {creep_a:g} A at {creep_rate:g} per second is not a decaying creep")
    values = {item.name: getattr(params, item.name) for item in fields(params)}
    values["pump_up_a"] = params.pump_up_a * gain
    values["pump_dn_a"] = params.pump_dn_a * gain
    scaled = Parameters(**values)
    loop = Loop(scaled)
    locked = loop.settle_locked(band, divide, pump_code)
    loop.v1 += offset_v
    loop.v2 += offset_v
    origin = loop.start

    errors = []
    for index in range(int(before) + int(after)):
        stretch = step_s if index == before - 1 else 0.0
        begin = loop.start - origin
        length = params.period + stretch
        # the creep's mean over the cycle
        mean = creep_a
        if creep_rate > 0:
            fading = -math.expm1(-creep_rate * length) / (creep_rate * length)
            mean = creep_a * math.exp(-creep_rate * begin) * fading
        values["leakage_a"] = scaled.leakage_a - mean
        loop.params = Parameters(**values)
        errors.append(loop.cycle(locked, stretch_s=stretch).phase_error_s)
    return np.array(errors)


@dataclass(frozen=True)
class StepFit:
    gain: float
    gain_error: float
    offset_v: float
    creep_a: float
    creep_rate: float
    residual_s: float


def fit_step_record(params, band, divide, errors, before, step_s, pump_code=1):
    """Loop-gain factor k on both pump currents, fitted together with the start offset of vctrl
    and a creep current into the filter that decays at a fitted rate (zero for a constant drift),
    over every cycle of a record from step_record's alignment. Both records are taken from their
    first cycle. gain_error is k's standard error from the fit's Jacobian."""
    errors = np.asarray(errors, dtype=float)
    before = int(before)
    after = errors.size - before
    if errors.ndim != 1 or before < 3 or after < 4 or not np.isfinite(errors).all():
        raise ModelError("fit_step_record needs three or more cycles before the step, four or more "
                         "after it, and finite errors")
    measured = errors - errors[0]

    pump_low, pump_high = LIMITS["pump_up_a"]
    strong = max(params.pump_up_a, params.pump_dn_a)
    weak = min(params.pump_up_a, params.pump_dn_a)
    low, high = max(0.2, pump_low / weak), min(5.0, pump_high / strong)
    if not low < 1 < high:
        raise ModelError(f"the pump currents leave no room to scale the loop gain ({low:g} to {high:g})")

    # offset in mV, creep in nA, k, creep rate per microsecond
    def residual(x):
        model = step_record(params, band, divide, step_s, before, after, x[0] * 1e-3, x[1] * 1e-9,
                            x[3] * 1e6, x[2], pump_code)
        return 1e12 * ((model - model[0]) - measured)

    # A creep that starts at zero has no slope in its rate, so the fit starts from a constant
    # drift and from two time constants (500 ns, 100 ns) and keeps the best.
    best = None
    for rate in (0.0, 2.0, 10.0):
        fit = least_squares(residual, [0.0, 0.0, 1.0, rate], bounds=([-np.inf, -np.inf, low, 0.0],
                                                                      [np.inf, np.inf, high, 100.0]),
                            diff_step=[0.1, 0.1, 0.01, 0.02], x_scale=[1.0, 30.0, 0.1, 1.0])
        if fit.success and (best is None or fit.cost < best.cost):
            best = fit
    if best is None:
        raise ModelError(f"no loop gain fits the errors ({fit.message})")

    if not np.any(best.jac[:, 2]):
        raise ModelError("the errors do not depend on the loop gain")
    freedom = errors.size - best.x.size
    variance = 2 * best.cost / freedom
    covariance = variance * np.linalg.pinv(best.jac.T @ best.jac)
    gain_error = math.sqrt(max(covariance[2, 2], 0.0))
    offset, creep, gain, rate = best.x
    return StepFit(gain=float(gain), gain_error=gain_error, offset_v=float(offset * 1e-3),
                   creep_a=float(creep * 1e-9), creep_rate=float(rate * 1e6),
                   residual_s=math.sqrt(variance) * 1e-12)
