import math

import numpy as np
import pytest

from empex.measure import (
    MeasureError,
    band_search,
    phase_edges,
    pulse_widths,
    secant_voltage,
    step_correction,
    step_difference,
)

VDD = 1.8
MID = VDD / 2
REFERENCE_HZ = 62.5e6


def bands(fastest, step):
    return [fastest / (1 + step) ** band for band in range(16)]


def square(time, hertz, duty=0.5, delay=0.0):
    fraction = np.mod((time - delay) * hertz, 1.0)
    return np.where(fraction < duty, VDD, 0.0)


# band search

def test_band_search_keeps_the_slowest_band_that_counts_32():
    # 750 MHz sits between band 5 (about 757 MHz) and band 6 (about 721 MHz)
    rates = bands(966e6, 0.05)
    band, steps, count = band_search(rates.__getitem__, REFERENCE_HZ, 12)
    assert [code for code, _, _ in steps] == [8, 4, 6, 5]
    assert [kept for _, _, kept in steps] == [False, True, False, True]
    assert band == 5
    assert count == 32


def test_band_search_takes_one_band_slower_on_a_high_count():
    # band 4 runs at 790 MHz (count 33) and band 5 at 700 MHz
    rates = [2e9] * 4 + [790e6] + [700e6] * 11
    band, steps, count = band_search(rates.__getitem__, REFERENCE_HZ, 12)
    assert count == 33
    assert band == 5


def test_band_search_count_follows_the_divide_ratio():
    rates = [2e9] * 4 + [790e6] + [700e6] * 11
    band, _, count = band_search(rates.__getitem__, REFERENCE_HZ, 8)
    assert count == math.floor(32 * 700e6 / 8 / REFERENCE_HZ)
    assert band == 15


def test_band_search_asks_only_for_the_bands_it_visits():
    rates = bands(966e6, 0.05)
    asked = []
    band_search(lambda code: asked.append(code) or rates[code], REFERENCE_HZ, 12)
    assert sorted(set(asked)) == [4, 5, 6, 8]


def test_band_search_rejects_a_broken_frequency():
    rates = bands(966e6, 0.05)
    rates[4] = float("nan")
    with pytest.raises(MeasureError):
        band_search(rates.__getitem__, REFERENCE_HZ, 12)
    rates[4] = 0.0
    with pytest.raises(MeasureError):
        band_search(rates.__getitem__, REFERENCE_HZ, 12)
    with pytest.raises(MeasureError):
        band_search(lambda code: None, REFERENCE_HZ, 12)


# lock voltage

def test_secant_voltage_on_a_straight_curve():
    curve = {0.5: 500e6, 0.9: 700e6, 1.3: 900e6}
    assert secant_voltage(curve, 750e6) == pytest.approx(1.0, abs=1e-9)


def test_secant_voltage_stays_inside_the_bracket():
    # the two nearest points lie above 750 MHz on a flat stretch and would extrapolate far below 0.5 V
    curve = {0.5: 600e6, 0.9: 760e6, 0.95: 760.1e6, 1.3: 900e6}
    assert secant_voltage(curve, 750e6) == pytest.approx(0.5, abs=1e-9)


def test_secant_voltage_refuses_a_target_outside_or_a_falling_curve():
    with pytest.raises(MeasureError, match="outside"):
        secant_voltage({0.5: 500e6, 1.3: 700e6}, 750e6)
    with pytest.raises(MeasureError, match="rise"):
        secant_voltage({0.5: 800e6, 1.3: 700e6}, 750e6)
    with pytest.raises(MeasureError):
        secant_voltage({0.9: 750e6}, 750e6)


# behavioural ring edges and detector pulses

def test_phase_edges_at_whole_cycles():
    time = np.linspace(0, 10e-9, 1001)
    phase = 750e6 * time + 0.25
    found = phase_edges(time, phase)
    assert found[0] == pytest.approx(0.75 / 750e6, abs=1e-15)
    assert np.diff(found) == pytest.approx(np.full(found.size - 1, 1 / 750e6), abs=1e-15)


def test_phase_edges_rejects_a_backward_phase():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        phase_edges(time, -750e6 * time)
    with pytest.raises(MeasureError):
        phase_edges(time, np.full(101, 0.3))


def test_pulse_widths_of_short_pulses():
    time = np.arange(0, 64e-9, 2e-12)
    value = square(time, REFERENCE_HZ, duty=250e-12 * REFERENCE_HZ, delay=1e-9)
    widths = pulse_widths(time, value, MID)
    assert widths.size == 4
    assert widths == pytest.approx(np.full(4, 250e-12), abs=3e-12)


def test_pulse_widths_needs_a_whole_pulse():
    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(MeasureError):
        pulse_widths(time, np.where(time > 5e-9, VDD, 0.0), MID)


# phase step comparison

def test_step_difference_as_a_percentage_of_the_step():
    model = np.array([-500e-12, -400e-12, -300e-12])
    measured = np.array([-500e-12, -350e-12, -300e-12])
    assert step_difference(model, measured, 500e-12) == pytest.approx(10.0)
    assert step_difference(measured, model, 500e-12) == pytest.approx(10.0)
    assert step_difference(model, measured, -500e-12) == pytest.approx(10.0)


def test_step_difference_refuses_bad_input():
    with pytest.raises(MeasureError):
        step_difference([1e-12, 2e-12], [1e-12], 500e-12)
    with pytest.raises(MeasureError):
        step_difference([1e-12, float("nan")], [1e-12, 2e-12], 500e-12)
    with pytest.raises(MeasureError):
        step_difference([1e-12], [1e-12], 0.0)


def test_step_correction_sign():
    right = np.array([-500e-12, -420e-12, -340e-12, -270e-12, -200e-12])
    wrong = np.array([-500e-12, -560e-12, -620e-12, -700e-12, -760e-12])
    assert step_correction(right, -500e-12) == pytest.approx(230e-12)
    assert step_correction(wrong, -500e-12) == pytest.approx(-200e-12)
    assert step_correction(-right, 500e-12) == pytest.approx(230e-12)


def test_step_correction_needs_the_step_at_the_detector():
    with pytest.raises(MeasureError):
        step_correction(np.array([480e-12, 400e-12, 300e-12, 200e-12]), -500e-12)
    with pytest.raises(MeasureError):
        step_correction(np.array([-500e-12, -400e-12]), -500e-12)
