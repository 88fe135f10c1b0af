import math

import numpy as np
import pytest

from empex.measure import (
    MeasureError,
    lowest_rise,
    rise_supplies,
    settling_time,
    start_time,
    worst_start,
)

VDD = 1.8
TAU = 50e-9
CURRENT = 10e-6
SETTLE_5 = TAU * math.log(20)


def ramp(time, rise, top=VDD):
    return np.clip(time / rise, 0.0, 1.0) * top


def approach(time, begin, final=CURRENT, tau=TAU, above=False):
    # zero before begin, then an exponential approach to final from below or from twice final
    step = np.exp(-np.clip(time - begin, 0.0, None) / tau)
    value = final * (1 + step) if above else final * (1 - step)
    return np.where(time < begin, 0.0, value)


def test_settling_from_below():
    time = np.linspace(0, 2e-6, 20001)
    assert settling_time(time, approach(time, 0.0), 0.05, 300e-9) == pytest.approx(SETTLE_5, abs=0.5e-9)


def test_settling_from_above():
    time = np.linspace(0, 2e-6, 20001)
    value = approach(time, 0.0, above=True)
    assert settling_time(time, value, 0.05, 300e-9) == pytest.approx(SETTLE_5, abs=0.5e-9)


def test_settling_tolerance_scales_the_time():
    time = np.linspace(0, 2e-6, 20001)
    value = approach(time, 0.0)
    assert settling_time(time, value, 0.01, 300e-9) == pytest.approx(TAU * math.log(100), abs=0.5e-9)


def test_settling_negative_current():
    time = np.linspace(0, 2e-6, 20001)
    assert settling_time(time, -approach(time, 0.0), 0.05, 300e-9) == pytest.approx(SETTLE_5, abs=0.5e-9)


def test_settling_still_moving_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasureError, match="still moving"):
        settling_time(time, CURRENT * time / 2e-6, 0.05, 300e-9)


def test_settling_zero_current_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasureError, match="zero"):
        settling_time(time, np.zeros_like(time), 0.05, 300e-9)


@pytest.mark.parametrize("tolerance, window", [(0.0, 300e-9), (1.5, 300e-9), (0.05, 0.0), (0.05, 5e-6)])
def test_settling_bad_settings_fail(tolerance, window):
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasureError):
        settling_time(time, approach(time, 0.0), tolerance, window)


def test_settling_garbled_input_fails():
    time = np.linspace(0, 2e-6, 2001)
    value = approach(time, 0.0)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        settling_time(time, value, 0.05, 300e-9)
    with pytest.raises(MeasureError):
        settling_time(time, value[:-1], 0.05, 300e-9)


def test_start_from_the_supply_edge():
    time = np.linspace(0, 3e-6, 30001)
    supply = ramp(time, 1e-6)
    start = start_time(time, supply, [approach(time, 1.2e-6)], 0.99, 0.05, 300e-9)
    assert start == pytest.approx(1.2e-6 + SETTLE_5 - 0.99e-6, abs=0.5e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_start_takes_the_last_current(order):
    time = np.linspace(0, 3e-6, 30001)
    supply = ramp(time, 1e-6)
    currents = [approach(time, 1.1e-6), approach(time, 1.4e-6, final=2 * CURRENT)][::order]
    start = start_time(time, supply, currents, 0.99, 0.05, 300e-9)
    assert start == pytest.approx(1.4e-6 + SETTLE_5 - 0.99e-6, abs=0.5e-9)


def test_start_before_the_supply_arrives_is_negative():
    time = np.linspace(0, 3e-6, 30001)
    supply = ramp(time, 1e-6)
    start = start_time(time, supply, [approach(time, 0.5e-6)], 0.99, 0.05, 300e-9)
    assert start == pytest.approx(0.5e-6 + SETTLE_5 - 0.99e-6, abs=0.5e-9)


def test_start_without_supply_fails():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError, match="supply"):
        start_time(time, np.zeros_like(time), [approach(time, 0.5e-6)], 0.99, 0.05, 300e-9)


def test_start_without_currents_fails():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError, match="no currents"):
        start_time(time, ramp(time, 1e-6), [], 0.99, 0.05, 300e-9)


def test_start_with_an_unsettled_current_fails():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError, match="still moving"):
        start_time(time, ramp(time, 1e-6), [CURRENT * time], 0.99, 0.05, 300e-9)


def test_rise_at_the_threshold():
    time = np.linspace(0, 12e-6, 12001)
    supply = ramp(time, 10e-6)
    signal = np.where(supply >= 1.55, supply, 0.0)
    rises = rise_supplies(time, supply, signal, 0.1)
    assert rises.size == 1
    assert rises[0] == pytest.approx(1.55, abs=3e-3)


def test_rise_counts_from_half_the_supply():
    time = np.linspace(0, 12e-6, 12001)
    supply = ramp(time, 10e-6)
    signal = np.where(supply >= 1.55, 0.6, 0.1) * supply
    assert rise_supplies(time, supply, signal, 0.1) == pytest.approx([1.55], abs=3e-3)


def test_rise_while_the_signal_follows_a_low_supply():
    time = np.linspace(0, 12e-6, 12001)
    supply = ramp(time, 10e-6)
    signal = np.where((supply > 0.5) & (supply < 0.75) | (supply >= 1.6), supply, 0.0)
    rises = rise_supplies(time, supply, signal, 0.1)
    assert rises == pytest.approx([0.5, 1.6], abs=3e-3)


def test_rise_ignores_falling_edges():
    time = np.linspace(0, 12e-6, 12001)
    supply = ramp(time, 10e-6)
    signal = np.where(supply < 1.0, 0.0, np.where(supply < 1.2, supply, 0.0))
    rises = rise_supplies(time, supply, signal, 0.1)
    assert rises == pytest.approx([1.0], abs=3e-3)


def test_rise_high_at_the_floor_counts_there():
    time = np.linspace(0, 12e-6, 12001)
    supply = ramp(time, 10e-6)
    rises = rise_supplies(time, supply, supply.copy(), 0.2)
    assert rises[0] == pytest.approx(0.2, abs=3e-3)


def test_no_rise_below_half_the_supply():
    time = np.linspace(0, 12e-6, 12001)
    supply = ramp(time, 10e-6, top=1.4)
    assert rise_supplies(time, supply, 0.4 * supply, 0.1).size == 0


def test_rise_bad_input_fails():
    time = np.linspace(0, 12e-6, 1201)
    supply = ramp(time, 10e-6)
    with pytest.raises(MeasureError):
        rise_supplies(time, supply, supply[:-1], 0.1)
    with pytest.raises(MeasureError):
        rise_supplies(time, supply, supply, 0.0)
    with pytest.raises(MeasureError, match="never reaches"):
        rise_supplies(time, 0.05 * supply / VDD, supply, 0.1)


@pytest.mark.parametrize("starts, index", [([100e-9, 300e-9], 1), ([300e-9, 100e-9], 0)])
def test_worst_start_in_both_orders(starts, index):
    assert worst_start(starts) == (index, pytest.approx(300e-9))


def test_worst_start_before_the_supply_counts_zero():
    assert worst_start([-60e-9, -400e-9]) == (0, 0.0)


@pytest.mark.parametrize("starts", [[], [100e-9, np.nan]])
def test_worst_start_bad_input_fails(starts):
    with pytest.raises(MeasureError):
        worst_start(starts)


@pytest.mark.parametrize("rises, index", [([[1.6], [1.55, 1.7]], 1), ([[1.55, 1.7], [1.6]], 0)])
def test_lowest_rise_in_both_orders(rises, index):
    assert lowest_rise(rises) == (index, pytest.approx(1.55))


@pytest.mark.parametrize("rises", [[], [[1.6], []]])
def test_lowest_rise_without_a_rise_fails(rises):
    with pytest.raises(MeasureError):
        lowest_rise(rises)
