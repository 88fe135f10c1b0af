import numpy as np
import pytest

from empex.measure import (
    MeasureError,
    band_steps,
    frequency_drift,
    points_per_period,
    slice_frequencies,
    step_range,
    worst_error,
)


def bands(fastest, steps):
    return fastest / np.cumprod(np.concatenate(([1.0], 1 + np.asarray(steps))))


def table(low_steps, high_steps):
    return np.column_stack([bands(700e6, low_steps), bands(950e6, high_steps)])


# band steps

def test_band_steps_known():
    steps = np.linspace(0.04, 0.09, 15)
    found = band_steps(table(steps, steps[::-1]))
    assert found.shape == (15, 2)
    assert found[:, 0] == pytest.approx(steps)
    assert found[:, 1] == pytest.approx(steps[::-1])


def test_band_steps_one_control():
    assert band_steps([800e6, 720e6, 600e6]) == pytest.approx(np.array([[800 / 720 - 1], [0.2]]))


@pytest.mark.parametrize("reverse", [False, True])
def test_step_range_keeps_min_and_max_apart(reverse):
    low_steps = np.full(15, 0.06)
    high_steps = np.full(15, 0.06)
    low_steps[2], high_steps[11] = 0.045, 0.139
    if reverse:
        low_steps, high_steps = high_steps[::-1], low_steps[::-1]
    (lowest, low_code, low_column), (highest, high_code, high_column) = step_range(table(low_steps, high_steps))
    assert lowest == pytest.approx(0.045)
    assert highest == pytest.approx(0.139)
    assert (low_code, low_column) == ((12, 1) if reverse else (2, 0))
    assert (high_code, high_column) == ((3, 0) if reverse else (11, 1))


def test_step_range_non_monotonic_table():
    # band 0110 runs faster than band 0101, so that step is negative
    frequencies = bands(900e6, np.full(15, 0.06))
    frequencies[6] = 1.01 * frequencies[5]
    (lowest, code, column), (highest, _, _) = step_range(frequencies)
    assert lowest == pytest.approx(1 / 1.01 - 1)
    assert (code, column) == (5, 0)
    assert highest == pytest.approx(1.01 * 1.06 ** 2 - 1)


@pytest.mark.parametrize("garbled", [
    [800e6],
    [[800e6, 900e6]],
    [800e6, np.nan, 600e6],
    [800e6, np.inf, 600e6],
    [800e6, 0.0, 600e6],
    [800e6, -700e6, 600e6],
    np.ones((2, 2, 2)),
    [],
])
def test_band_steps_garbled_input_fails(garbled):
    with pytest.raises(MeasureError):
        band_steps(garbled)


def test_step_range_text_fails():
    with pytest.raises(ValueError):
        step_range(["800e6", "x"])


# time points a period

def test_points_per_period_uniform_and_uneven():
    time = np.arange(0, 20e-9, 20e-12)
    rising = np.arange(1e-9, 19e-9, 1e-9)
    assert points_per_period(time, rising) == pytest.approx(50, abs=0.1)
    assert points_per_period(time[::2], rising) == pytest.approx(25, abs=0.1)


def test_points_per_period_bad_edges():
    time = np.arange(0, 20e-9, 20e-12)
    with pytest.raises(MeasureError):
        points_per_period(time, [1e-9])
    with pytest.raises(MeasureError):
        points_per_period(time, [2e-9, 1e-9])


# drift

def edges_of(frequency, start, stop, phase=0.3):
    # rising edges of a ring whose frequency(t) is given, from the integral of the frequency
    time = np.linspace(start, stop, 400001)
    cycles = phase + np.concatenate(([0.0], np.cumsum(frequency(time[1:]) * np.diff(time))))
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


def test_steady_ring_has_no_drift():
    rising = edges_of(lambda t: np.full_like(t, 800e6), 0, 2.2e-6)
    assert frequency_drift(rising, 0.1e-6, 2.1e-6) == pytest.approx(0, abs=1e-6)
    assert slice_frequencies(rising, 0.1e-6, 2.1e-6, 5) == pytest.approx(np.full(5, 800e6), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_linear_drift_known(sign):
    # 0.5 % over 2 us in either direction: the fifths' middles lie 1.6 us apart
    slope = sign * 0.005 / 2e-6
    rising = edges_of(lambda t: 300e6 * (1 + slope * (t - 0.1e-6)), 0, 2.2e-6)
    drift = frequency_drift(rising, 0.1e-6, 2.1e-6)
    expected = (1 + slope * 1.8e-6) / (1 + slope * 0.2e-6) - 1
    assert drift == pytest.approx(expected, rel=0.01)
    assert np.sign(drift) == sign


def test_settling_ring_drift_sits_in_the_first_slices():
    # the ring starts 1 % slow and settles with 100 ns
    rising = edges_of(lambda t: 900e6 * (1 - 0.01 * np.exp(-t / 100e-9)), 0, 2.1e-6)
    slices = slice_frequencies(rising, 10e-9, 1.01e-6, 10)
    assert slices[0] < slices[1] < slices[2]
    assert slices[0] / 900e6 - 1 == pytest.approx(-0.01 * (np.exp(-0.1) - np.exp(-1.1)), rel=0.03)
    assert frequency_drift(rising, 10e-9, 2.01e-6) == pytest.approx(
        0.01 * (np.exp(-0.1) - np.exp(-4.1)) / 4, rel=0.05)


def test_group_ignores_a_three_period_pattern():
    # periods of 0.996, 1.0 and 1.004 ns, as the divide-by-3 load gives tap 0
    pattern = np.tile([0.996e-9, 1.0e-9, 1.004e-9], 700)
    rising = np.concatenate(([0.0], np.cumsum(pattern)))
    stop = rising[-1] - 0.5e-9
    assert abs(frequency_drift(rising, 0.2e-9, stop, group=3)) < 1e-7
    assert abs(frequency_drift(rising, 0.2e-9, stop, group=1)) > abs(frequency_drift(rising, 0.2e-9, stop, group=3))


def test_worst_drift_over_two_bands_in_both_orders():
    assert worst_error([0.0004, -0.0012], 0.0) == (1, pytest.approx(-0.0012))
    assert worst_error([-0.0012, 0.0004], 0.0) == (0, pytest.approx(-0.0012))


@pytest.mark.parametrize("start, stop, parts", [
    (0.1e-6, 0.1e-6, 5),
    (0.1e-6, 2.5e-6, 5),
    (-0.1e-6, 2e-6, 5),
    (0.1e-6, 2e-6, 1),
])
def test_drift_bad_window_fails(start, stop, parts):
    rising = edges_of(lambda t: np.full_like(t, 800e6), 0, 2.2e-6)
    with pytest.raises(MeasureError):
        frequency_drift(rising, start, stop, parts)


def test_drift_stopped_ring_fails():
    rising = edges_of(lambda t: np.full_like(t, 800e6), 0, 2.2e-6)
    gap = np.concatenate((rising[rising < 0.5e-6], rising[rising > 0.9e-6]))
    with pytest.raises(MeasureError, match="slice 2"):
        frequency_drift(gap, 0.1e-6, 2.1e-6)


@pytest.mark.parametrize("garbled", [[1e-9, np.nan, 3e-9], [3e-9, 2e-9, 1e-9], []])
def test_drift_garbled_edges_fail(garbled):
    with pytest.raises(MeasureError):
        frequency_drift(garbled, 0, 2e-9, 2)
