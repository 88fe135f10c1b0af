import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from empex import noise
from empex.bench import Bench
from empex.noise import NoiseError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CARRIER = 750e6


def test_flat_spectrum_integrates_to_known_jitter():
    offsets = np.geomspace(1e3, 1e8, 50)
    level = np.full(offsets.size, -100.0)
    variance = 2 * 1e-10 * (31.25e6 - 10e3)
    expected = math.sqrt(variance) / (2 * math.pi * CARRIER)
    assert noise.integrate_jitter(offsets, level, CARRIER) == pytest.approx(expected, rel=1e-3)
    assert expected * 1e12 == pytest.approx(16.77, abs=0.01)


def test_falling_spectrum_integrates_to_known_jitter():
    offsets = np.geomspace(1e3, 1e8, 11)
    level = -90 - 20 * np.log10(offsets / 1e6)
    power = 1e-9 * 1e12 * (1 / 10e3 - 1 / 31.25e6)
    expected = math.sqrt(2 * power) / (2 * math.pi * CARRIER)
    assert noise.integrate_jitter(offsets, level, CARRIER) == pytest.approx(expected, rel=1e-3)


def test_jitter_follows_the_carrier_and_the_band():
    offsets = np.geomspace(1e3, 1e8, 50)
    level = np.full(offsets.size, -100.0)
    base = noise.integrate_jitter(offsets, level, CARRIER)
    assert noise.integrate_jitter(offsets, level, CARRIER / 2) == pytest.approx(2 * base, rel=1e-6)
    assert noise.integrate_jitter(offsets, level + 6.0206, CARRIER) == pytest.approx(2 * base, rel=1e-3)


@pytest.mark.parametrize("offsets, level", [
    ([1e3, 1e8], [-100.0]),
    ([1e3, float("nan"), 1e8], [-100.0, -100.0, -100.0]),
    ([1e8, 1e3], [-100.0, -100.0]),
    ([1e5, 1e8], [-100.0, -100.0]),
    ([1e3, 1e6], [-100.0, -100.0]),
    (["a", "b"], [-100.0, -100.0]),
    ([], []),
])
def test_garbled_spectrum_fails(offsets, level):
    with pytest.raises(NoiseError):
        noise.integrate_jitter(offsets, level, CARRIER)


def sensitivity(phase):
    return 0.02 + 0.05 * np.sin(phase) - 0.03 * np.cos(2 * phase)


def kick_record(kicks=20, spacing=6, period=1.333e-9, drift=True, drop=None):
    start = 15e-9
    times = start + (np.arange(kicks) * spacing + np.arange(kicks) / kicks + 0.37) * period
    crossings = []
    t = 0.3e-9
    for k in range(int((times[-1] - t) / period) + 8):
        local = period * (1 + (0.01 * math.exp(-t / 30e-9) if drift else 0))
        crossings.append(t)
        t += local
    crossings = np.array(crossings)
    expected_phase = []
    expected_shift = []
    for kick in times:
        last = crossings[crossings < kick][-1]
        local = crossings[crossings > kick][0] - last
        phase = 2 * math.pi * (kick - last) / local
        shift = float(sensitivity(phase))
        crossings[crossings > kick] -= shift * local / (2 * math.pi)
        # the kicked cycle itself settles over the next period
        after = np.nonzero(crossings > kick)[0][0]
        crossings[after] += 0.4 * shift * local / (2 * math.pi)
        expected_phase.append(phase)
        expected_shift.append(shift)
    if drop is not None:
        crossings = np.delete(crossings, drop)
    return crossings, times, np.array(expected_phase), np.array(expected_shift)


def test_kick_record_gives_known_sensitivity():
    crossings, kicks, phase, shift = kick_record()
    found_phase, found_shift, period = noise.kick_response(crossings, kicks)
    assert period == pytest.approx(1.333e-9 * (1 + 0.01 * math.exp(-7.5e-9 / 30e-9)), rel=2e-3)
    assert np.allclose(found_phase, phase, atol=2e-3)
    assert np.allclose(found_shift, shift, atol=1e-3 * np.max(np.abs(shift)) + 1e-5)
    assert np.argmax(found_shift) == np.argmax(shift)


def test_kick_sign_is_an_advance():
    crossings, kicks, phase, shift = kick_record(drift=False)
    found_phase, found_shift, _ = noise.kick_response(crossings, kicks)
    # earlier crossings after a kick read as a positive shift
    assert np.sign(found_shift[np.argmax(np.abs(shift))]) == np.sign(shift[np.argmax(np.abs(shift))])
    assert found_shift.max() == pytest.approx(shift.max(), rel=1e-3)
    assert found_shift.min() == pytest.approx(shift.min(), rel=1e-3)


def test_kick_record_with_a_missing_crossing_fails():
    crossings, kicks, _, _ = kick_record(drop=40)
    with pytest.raises(NoiseError):
        noise.kick_response(crossings, kicks)


def test_kick_record_that_ends_early_fails():
    crossings, kicks, _, _ = kick_record()
    with pytest.raises(NoiseError):
        noise.kick_response(crossings[:-8], kicks)


def test_kicks_before_the_ring_runs_fail():
    crossings, kicks, _, _ = kick_record()
    with pytest.raises(NoiseError):
        noise.kick_response(crossings[crossings > kicks[0] - 1e-9], kicks)


def test_rising_crossings_interpolate():
    time = np.linspace(0, 10e-9, 10001)
    wave = 0.9 + 0.8 * np.sin(2 * math.pi * 1e9 * time)
    found = noise.rising_crossings(time, wave, 0.9)
    assert np.allclose(np.diff(found), 1e-9, rtol=1e-6)
    assert found[0] == pytest.approx(1e-9, abs=1e-13)


# noise_spectra.txt is written by ngspice from tests/cases/noise_spectra.sp (its first lines say
# how to rerun it), and noise_spectra_garbled.txt is a copy of it with one number garbled
AMPLIFIER = {"xamp.xm1", "xamp.xm2", "xamp.xm3", "xamp.xr1", "xamp.xq1", "rsource"}
NFET = "onoise.m.xamp.xm1.msky130_fd_pr__nfet_01v8"
RESISTOR = "onoise_r.xamp.xr1."
PNP = "onoise_q.xamp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40"


def fixture():
    return noise.read_spectra(CASES / "noise_spectra.txt")


def test_fixture_says_it_is_generated():
    first = (CASES / "noise_spectra.txt").read_text().splitlines()[0]
    assert first.startswith("#") and "generated" in first and "noise_spectra.sp" in first
    deck = (CASES / "noise_spectra.sp").read_text().splitlines()
    assert "noise_spectra.txt" in deck[0] and any("ngspice -b tests/cases/noise_spectra.sp" in line
                                                 for line in deck[:5])


def test_spectra_file_skips_comment_lines():
    frequency, spectra = fixture()
    assert list(frequency) == pytest.approx([1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    assert "onoise_spectrum" in spectra and "inoise_spectrum" in spectra


def test_every_device_of_the_run_is_read():
    _, spectra = fixture()
    parts = noise.contributions(spectra)
    assert {device for device, _ in parts} == AMPLIFIER
    assert set(parts) == {(device, kind) for device in AMPLIFIER for kind in ("flicker", "white")}


def test_parts_add_up_to_the_output_noise():
    _, spectra = fixture()
    parts = noise.contributions(spectra)
    assert np.allclose(sum(parts.values()), spectra["onoise_spectrum"], rtol=1e-6, atol=0)
    assert noise.sum_mismatch(spectra, parts) < 1e-6


def test_mosfet_parts_have_known_sums():
    _, spectra = fixture()
    parts = noise.contributions(spectra)
    white = sum(spectra[f"{NFET}.{part}"] for part in
                ("id", "rd", "rs", "rg", "igs", "igd", "igb", "rbdb", "rbpb", "rbpd", "rbps", "rbsb"))
    assert np.allclose(parts[("xamp.xm1", "flicker")], spectra[f"{NFET}.1overf"], rtol=1e-12)
    assert np.allclose(parts[("xamp.xm1", "white")], white, rtol=1e-12)
    # the device total is the sum of its parts and is not added again
    assert np.allclose(parts[("xamp.xm1", "flicker")] + parts[("xamp.xm1", "white")], spectra[NFET],
                       rtol=1e-6)
    # flicker falls with frequency, the channel's white noise does not
    assert parts[("xamp.xm1", "flicker")][0] > 100 * parts[("xamp.xm1", "flicker")][4]
    assert parts[("xamp.xm1", "white")][0] == pytest.approx(parts[("xamp.xm1", "white")][3], rel=0.05)


def test_resistor_and_bipolar_parts_have_their_mechanism():
    _, spectra = fixture()
    parts = noise.contributions(spectra)
    thermal = spectra[RESISTOR + "rbody_thermal"] + spectra[RESISTOR + "rhead_thermal"]
    flicker = spectra[RESISTOR + "rbody_1overf"] + spectra[RESISTOR + "rhead_1overf"]
    assert np.all(thermal > 0)
    assert np.allclose(parts[("xamp.xr1", "white")], thermal, rtol=1e-12)
    assert np.allclose(parts[("xamp.xr1", "flicker")], flicker, rtol=1e-12, atol=0)
    assert np.allclose(parts[("rsource", "white")], spectra["onoise_rsource_thermal"], rtol=1e-12)
    assert np.allclose(parts[("xamp.xq1", "flicker")], spectra[PNP + "_1overf"], rtol=1e-12, atol=0)
    bipolar = sum(spectra[f"{PNP}_{part}"] for part in ("ib", "ic", "rb", "rc", "re"))
    assert np.allclose(parts[("xamp.xq1", "white")], bipolar, rtol=1e-12)


@pytest.mark.parametrize("name, element, kind", [
    ("onoise.m.xringtaps.xring.xm14.msky130_fd_pr__pfet_01v8.1overf",
     "m.xringtaps.xring.xm14.msky130_fd_pr__pfet_01v8", "flicker"),
    ("onoise.m.xbias.xm3.msky130_fd_pr__nfet_01v8.rbps", "m.xbias.xm3.msky130_fd_pr__nfet_01v8", "white"),
    ("onoise.m.xbias.xm3.msky130_fd_pr__nfet_01v8", "m.xbias.xm3.msky130_fd_pr__nfet_01v8", None),
    ("onoise_r.xringtaps.xring.xr2.rbody_thermal", "r.xringtaps.xring.xr2.rbody", "white"),
    ("onoise_r.xringtaps.xring.xr2.rhead_1overf", "r.xringtaps.xring.xr2.rhead", "flicker"),
    ("onoise_r.xringtaps.xring.xr2.rbody", "r.xringtaps.xring.xr2.rbody", None),
    ("onoise_r.xbias.xr9.rend1_thermal", "r.xbias.xr9.rend1", "white"),
    ("onoise_rsource_thermal", "rsource", "white"),
    ("onoise_rsource", "rsource", None),
    ("onoise_q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic",
     "q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40", "white"),
    ("onoise_q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40",
     "q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40", None),
    ("onoise_d1_1overf", "d1", "flicker"),
])
def test_noise_names_give_element_and_mechanism(name, element, kind):
    assert noise.noise_part(name) == (element, kind)


@pytest.mark.parametrize("element, device", [
    ("m.xringtaps.xring.xm14.msky130_fd_pr__pfet_01v8", "xringtaps.xring.xm14"),
    ("r.xringtaps.xring.xr2.rbody", "xringtaps.xring.xr2"),
    ("r.xfilter.xr1.rhead", "xfilter.xr1"),
    ("q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40", "xbias.xq1"),
    ("rpath", "rpath"),
])
def test_resistor_paths_come_out_like_the_mosfets(element, device):
    assert noise.device_of(element) == device


def test_one_part_missing_fails_the_sum_check():
    _, spectra = fixture()
    # the largest single part at 1 kHz, so that the sum falls well short there
    largest = max((name for name in spectra
                   if name not in noise.NOT_PARTS and noise.noise_part(name)[1] is not None),
                  key=lambda name: spectra[name][0])
    del spectra[largest]
    with pytest.raises(NoiseError, match="onoise_spectrum"):
        noise.contributions(spectra)


def test_sum_check_holds_its_tolerance():
    _, spectra = fixture()
    for factor, passes in ((1.009, True), (1.011, False), (0.991, True), (0.989, False)):
        changed = dict(spectra)
        changed["onoise_spectrum"] = spectra["onoise_spectrum"] * factor
        if passes:
            noise.contributions(changed)
        else:
            with pytest.raises(NoiseError):
                noise.contributions(changed)


@pytest.mark.parametrize("row", [0, -1])
def test_sum_mismatch_finds_the_worst_frequency_in_either_place(row):
    _, spectra = fixture()
    parts = noise.contributions(spectra)
    changed = dict(spectra)
    changed["onoise_spectrum"] = spectra["onoise_spectrum"].copy()
    changed["onoise_spectrum"][row] *= 1.2
    other = 1 if row == 0 else -2
    changed["onoise_spectrum"][other] *= 1.05
    assert noise.sum_mismatch(changed, parts) == pytest.approx(1 - 1 / 1.2, rel=1e-5)


def test_a_total_is_not_counted_twice():
    _, spectra = fixture()
    doubled = dict(spectra)
    doubled["onoise_spectrum"] = 2 * spectra["onoise_spectrum"]
    with pytest.raises(NoiseError):
        noise.contributions(doubled)
    parts = noise.contributions(spectra)
    assert sum(parts.values())[0] == pytest.approx(spectra["onoise_spectrum"][0], rel=1e-6)


@pytest.mark.parametrize("name", [
    "onoise.m.xamp.xm1.msky130_fd_pr__nfet_01v8.corl",
    "onoise_z1_thermal",
    "onoise_r.xamp.xr1.rbody_shot",
    "v(out)",
])
def test_a_name_of_an_unknown_form_fails(name):
    _, spectra = fixture()
    spectra[name] = np.zeros_like(spectra["onoise_spectrum"])
    with pytest.raises(NoiseError):
        noise.contributions(spectra)


def test_garbled_spectra_file_fails():
    with pytest.raises(NoiseError):
        noise.read_spectra(CASES / "noise_spectra_garbled.txt")


def test_missing_spectra_file_fails():
    with pytest.raises(NoiseError):
        noise.read_spectra(CASES / "no_such_noise_file.txt")


RING = """
.subckt ring nbias pbias run n0 n1 vdd vss
XM3 top0 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=8
XM4 n0 n1 top0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4
XM5 n1 n0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
XC1 n0 sw0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XM8 sw0 run vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends ring
.subckt ringbias vctrl ibias i0 icp nbias pbias vdd vss
XM1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2
XM2 pbias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2
XR1 lp i0 vss sky130_fd_pr__res_high_po W=0.35 L=50
XR2 i0f lp vss sky130_fd_pr__res_high_po W=0.35 L=50
XM6 i0 i0 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
XM7 pbias i0f vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
XM9 pbias vctrl deg vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8
XR3 deg1 deg vss sky130_fd_pr__res_high_po W=1 L=10
XR4 vss deg1 vss sky130_fd_pr__res_high_po W=1 L=10
XM10 icp nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends ringbias
"""


def test_ring_devices_are_grouped():
    stage, mirror = noise.ring_groups(RING, ["n0", "n1"])
    assert stage == {"xm3", "xm4", "xm5", "xc1", "xm8"}
    assert mirror == {"xr1", "xr2", "xm6", "xm7"}


def test_ring_bias_without_i0_fails():
    with pytest.raises(NoiseError):
        noise.ring_groups(RING.replace("ibias i0 icp", "ibias ix icp"), ["n0", "n1"])


@pytest.mark.parametrize("name, group", [
    ("onoise_r.xringbias.xr1.rbody_thermal", "pumpref"),
    ("onoise_r.xringbias.xr2.rhead_1overf", "pumpref"),
    ("onoise_r.xringbias.xr3.rbody_thermal", "bias"),
    ("onoise_r.xringbias.xr4.rbody_1overf", "bias"),
    ("onoise.m.xringbias.xm9.msky130_fd_pr__nfet_01v8_lvt.1overf", "bias"),
    ("onoise.m.xringbias.xm10.msky130_fd_pr__nfet_01v8.id", "bias"),
    ("onoise.m.xringtaps.xring.xm4.msky130_fd_pr__pfet_01v8.id", "stage"),
    ("onoise_r.xpumpref.xr9.rbody_thermal", "pumpref"),
    ("onoise_q.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic", "bias"),
    ("onoise_r.xfilter.xr1.rbody_thermal", None),
])
def test_resistors_fall_in_their_ring_group(name, group):
    stage, mirror = noise.ring_groups(RING, ["n0", "n1"])
    element, _ = noise.noise_part(name)
    assert noise._group_of(noise.device_of(element), stage, mirror) == group


def test_missing_ring_fails():
    with pytest.raises(NoiseError):
        noise.ring_groups(RING.replace("ring", "loop"), ["n0"])


class Corner:
    vdd = 1.71
    control = Bench.control
    options = staticmethod(Bench.options)

    def includes(self, levels=True, buffers=True):
        return "* models and netlist" if buffers else "* models, netlist and buffer input stages"


def test_filter_run_leaves_vctrl_to_the_filter():
    deck = noise._filter_deck(Corner(), "* oscillator", 0.8512, 1).splitlines()
    assert not any(line.split()[:3] == ["vhold", "vctrl", "0"] for line in deck if line.split())
    assert "vpreset preset 0 0" in deck
    assert "vpumpen pump_en 0 1.71" in deck
    assert "vup up 0 0" in deck and "vdn dn 0 0" in deck
    assert "vupb upb 0 1.71" in deck and "vdnb dnb 0 1.71" in deck
    assert f"{noise.FILTER_PATH} pathset vctrl {noise.FILTER_PATH_OHMS:g}" in deck
    assert any(line.startswith("noise v(vctrl) vpath ") for line in deck)
    assert not any("klu" in line.lower() for line in deck)


def test_pump_run_has_both_paths_on():
    deck = noise._pump_deck(Corner(), "* oscillator", 0.8512, 1).splitlines()
    assert "vpumpen pump_en 0 1.71" in deck and "vup up 0 1.71" in deck and "vdn dn 0 1.71" in deck
    assert "vupb upb 0 0" in deck and "vdnb dnb 0 0" in deck


def test_kick_run_steps_two_hundred_a_period():
    deck, _, _ = noise._isf_deck(Corner(), "* oscillator", 0.85, 1, 1 / 750e6)
    analysis = next(line for line in deck.splitlines() if line.startswith("tran "))
    step = float(analysis.split()[1])
    assert noise.STEPS_PER_PERIOD == 200
    assert step == pytest.approx(1 / 750e6 / 200, rel=1e-3)


def test_parts_are_ranked_largest_first_in_either_order():
    flat = np.full(noise.OFFSETS.size, 1e-12)
    parts = {("xbias.xm1", "flicker"): 4 * flat, ("xbias.xr1", "white"): flat}
    group = noise.phase_jitter(5 * flat)
    for order in (list(parts), list(parts)[::-1]):
        rows = noise.ranked({key: parts[key] for key in order}, np.ones(flat.size), group)
        assert [row[:2] for row in rows] == [("xbias.xm1", "flicker"), ("xbias.xr1", "white")]
        assert rows[0][3] == pytest.approx(0.8, rel=1e-3)
        assert rows[1][3] == pytest.approx(0.2, rel=1e-3)


def test_negative_device_noise_fails():
    _, spectra = fixture()
    name = f"{NFET}.id"
    spectra[name] = -spectra[name]
    with pytest.raises(NoiseError, match="negative"):
        noise.contributions(spectra)
def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pulses(time, starts, widths, level=1.8):
    wave = np.zeros(time.size)
    for start, width in zip(starts, widths):
        wave[(time >= start) & (time < start + width)] = level
    return wave


@pytest.mark.parametrize("up_shorter", [True, False])
def test_reset_width_is_the_shorter_pulse_in_either_order(up_shorter):
    bench = model_bench()
    period = 16e-9
    edges = [2e-9 + k * period for k in range(10)]
    time = np.arange(0, 12 * period, 1e-12)
    short = [300e-12 + 2e-12 * (k % 3) for k in range(10)]
    long = [width + 20e-12 for width in short]
    up = pulses(time, [edge + 80e-12 for edge in edges], short if up_shorter else long)
    dn = pulses(time, [edge + 85e-12 for edge in edges], long if up_shorter else short)
    widths = bench.reset_widths(time, up, dn, edges, 0.9)
    assert widths == pytest.approx(short, abs=2e-12)
    assert float(np.median(widths)) == pytest.approx(302e-12, abs=2e-12)


@pytest.mark.parametrize("fault", ["missing", "doubled", "few"])
def test_reset_width_without_one_pulse_a_cycle_fails(fault):
    bench = model_bench()
    period = 16e-9
    edges = [2e-9 + k * period for k in range(10)]
    time = np.arange(0, 12 * period, 1e-12)
    starts = [edge + 80e-12 for edge in edges]
    widths = [300e-12] * 10
    up = pulses(time, starts, widths)
    if fault == "missing":
        dn = pulses(time, starts[:4] + starts[5:], widths[:9])
    elif fault == "doubled":
        dn = pulses(time, sorted(starts + [starts[6] + 2e-9]), widths + [300e-12])
    else:
        dn = up
        edges = edges[:5]
    with pytest.raises(bench.measure.MeasureError):
        bench.reset_widths(time, up, dn, edges, 0.9)


def ring_record(bench, frequencies, estimates, drift=0.0, points=60, settle=4, kick=0.0):
    """tap0 of a continuous run whose spans run at the given frequencies, sized from estimates.
    drift ramps each span's frequency over its length, and kick starts each later span that far
    off, settling with a time constant of two of its periods."""
    spans = bench.segments([1 / f for f in estimates], settle)
    step = min(1 / f for f in frequencies) / points
    time = np.arange(0, spans[-1][1], step)
    rate = np.zeros(time.size)
    for (start, stop), frequency in zip(spans, frequencies):
        inside = (time >= start) & (time < stop)
        elapsed = time[inside] - start
        rate[inside] = frequency * (1 + drift * elapsed / (stop - start))
        if start > 0:
            rate[inside] *= 1 + kick * np.exp(-elapsed * frequency / 2)
    phase = np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
    return time, 0.9 - 0.8 * np.cos(2 * math.pi * phase), spans


@pytest.mark.parametrize("settle", [4, 12])
def test_continuous_run_reads_each_span(settle):
    bench = model_bench()
    frequencies = [300e6, 420e6, 610e6]
    time, tap, spans = ring_record(bench, frequencies, frequencies, settle=settle)
    results = bench.read_spans(time, tap, 0.9, spans, settle)
    assert [result[0] for result in results] == pytest.approx(frequencies, rel=2e-4)
    # the fastest span holds the fewest points a period
    assert results[2][1] == pytest.approx(60, abs=1.5)
    assert results[0][1] == pytest.approx(120, abs=3)


def test_span_estimated_too_short_is_marked_for_a_run_of_its_own():
    bench = model_bench()
    time, tap, spans = ring_record(bench, [300e6, 350e6, 610e6], [300e6, 500e6, 610e6])
    results = bench.read_spans(time, tap, 0.9, spans, 4)
    assert results[1][1] is None
    assert results[1][0] == pytest.approx(350e6, rel=1e-3)
    assert results[0][1] is not None and results[2][1] is not None


def test_drifting_span_fails_the_settle_check():
    bench = model_bench()
    time, tap, spans = ring_record(bench, [300e6, 420e6], [300e6, 420e6], drift=0.05)
    with pytest.raises(bench.measure.MeasureError, match="not settled"):
        bench.read_spans(time, tap, 0.9, spans, 4)


def test_vctrl_step_needs_the_longer_settle():
    bench = model_bench()
    frequencies = [420e6, 480e6]
    time, tap, spans = ring_record(bench, frequencies, frequencies, settle=12, kick=0.14)
    results = bench.read_spans(time, tap, 0.9, spans, 12)
    assert results[1][0] == pytest.approx(480e6, rel=5e-4)
    time, tap, spans = ring_record(bench, frequencies, frequencies, settle=4, kick=0.14)
    with pytest.raises(bench.measure.MeasureError, match="not settled"):
        bench.read_spans(time, tap, 0.9, spans, 4)
