import math
from pathlib import Path

import numpy as np
import pytest

from empex import noise
from empex.noise import NoiseError

CASES = Path(__file__).resolve().parent / "cases"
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


def test_spectra_file_reads_devices_once():
    frequency, spectra = noise.read_spectra(CASES / "noise_spectra.txt")
    assert list(frequency) == [1e3, 1e6, 1e9]
    parts = noise.contributions(spectra)
    assert set(parts) == {("xring.xm1", "flicker"), ("xring.xm1", "white"), ("xbias.xr1", "white")}
    assert parts[("xring.xm1", "flicker")][0] == pytest.approx(4e-20)
    assert parts[("xring.xm1", "white")][2] == pytest.approx(3e-22)
    assert parts[("xbias.xr1", "white")][1] == pytest.approx(5e-23)


def test_garbled_spectra_file_fails():
    with pytest.raises(NoiseError):
        noise.read_spectra(CASES / "noise_spectra_garbled.txt")


def test_missing_spectra_file_fails():
    with pytest.raises(NoiseError):
        noise.read_spectra(CASES / "no_such_noise_file.txt")


RING = """
.subckt ring vctrl ibias i0 run n0 n1 vdd vss
XM1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2
XM2 pbias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2
XM3 top0 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=8
XM4 n0 n1 top0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4
XM5 n1 n0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
XR1 i0 i0f vss sky130_fd_pr__res_high_po W=0.35 L=50
XM6 i0 i0 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
XM7 pbias i0f vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
XC1 n0 sw0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XM8 sw0 run vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends ring
"""


def test_ring_devices_are_grouped():
    stage, mirror = noise.ring_groups(RING, ["n0", "n1"])
    assert stage == {"xm3", "xm4", "xm5", "xc1", "xm8"}
    assert mirror == {"xr1", "xm6", "xm7"}


def test_missing_ring_fails():
    with pytest.raises(NoiseError):
        noise.ring_groups(RING.replace("ring", "loop"), ["n0"])


def test_negative_device_noise_fails():
    frequency, spectra = noise.read_spectra(CASES / "noise_spectra.txt")
    name = "onoise.m.xring.xm1.msky130_fd_pr__nfet_01v8.id"
    spectra[name] = -spectra[name]
    with pytest.raises(NoiseError):
        noise.contributions(spectra)
