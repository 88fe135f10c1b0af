import numpy as np
import pytest

from empex.measure import MeasureError, distinct_offsets, divides, search_boundary, target_window

VDD = 1.8
LOW, HIGH = 0.1 * VDD, 0.9 * VDD
PERIOD = 1e-9


def square(time, period, delay=0.0, edge=0.05, low=0.0, high=VDD):
    # a clock that rises through the middle at delay plus whole periods, edges in periods
    fraction = np.mod((time - delay) / period, 1.0)
    shape = np.interp(fraction, [0, edge / 2, 0.5 - edge / 2, 0.5 + edge / 2, 1 - edge / 2, 1],
                      [0.5, 1, 1, 0, 0, 0.5])
    return low + (high - low) * shape


def divided(ratio, periods=24, delay=0.3e-9, **options):
    time = np.arange(0, periods * ratio * PERIOD, PERIOD / 40)
    clock = square(time, PERIOD)
    output = square(time, ratio * PERIOD, delay, edge=0.05 / ratio, **options)
    return time, clock, output


# division check

@pytest.mark.parametrize("ratio", [8, 12])
def test_divides_at_its_own_ratio(ratio):
    time, clock, output = divided(ratio)
    assert divides(time, clock, output, ratio, 16, 2e-9, LOW, HIGH)


@pytest.mark.parametrize("ratio, expected", [(12, 6), (12, 24), (12, 8), (8, 12), (8, 4), (8, 16)])
def test_wrong_ratio_fails(ratio, expected):
    time, clock, output = divided(ratio)
    assert not divides(time, clock, output, expected, 16, 2e-9, LOW, HIGH)


def test_one_long_period_fails():
    time, clock, output = divided(12)

    # hold the output high for one extra clock period in the middle of the window
    late = (time > 100.2e-9) & (time < 101.5e-9)
    output = output.copy()
    output[late] = VDD
    shifted = time >= 101.5e-9
    output[shifted] = square(time[shifted] - PERIOD, 12 * PERIOD, 0.3e-9, edge=0.05 / 12)
    assert not divides(time, clock, output, 12, 16, 2e-9, LOW, HIGH)


def test_half_swing_output_fails():
    time, clock, output = divided(12, low=0.5, high=1.3)
    assert not divides(time, clock, output, 12, 16, 2e-9, LOW, HIGH)


def test_output_that_stops_fails():
    time, clock, output = divided(12, periods=10)
    assert not divides(time, clock, output, 12, 16, 2e-9, LOW, HIGH)


def test_window_starts_after_settle():
    time, clock, output = divided(12)

    # a wrong first period is forgiven only when the window starts after it
    early = time < 12 * PERIOD
    output = np.where(early, square(time, 6 * PERIOD, 0.3e-9), output)
    assert not divides(time, clock, output, 12, 16, 0.0, LOW, HIGH)
    assert divides(time, clock, output, 12, 16, 13 * PERIOD, LOW, HIGH)


def test_clock_that_stops_raises():
    time, clock, output = divided(12)
    clock = np.where(time > 150e-9, 0.0, clock)
    with pytest.raises(MeasureError, match="clock stops"):
        divides(time, clock, output, 12, 16, 2e-9, LOW, HIGH)


@pytest.mark.parametrize("change", ["short", "swapped", "start", "ratio"])
def test_garbled_division_input_raises(change):
    time, clock, output = divided(8)
    arguments = [time, clock, output, 8, 16, 2e-9, LOW, HIGH]
    if change == "short":
        arguments[2] = output[:-5]
    elif change == "swapped":
        arguments[6], arguments[7] = HIGH, LOW
    elif change == "start":
        arguments[5] = 2 * time[-1]
    else:
        arguments[3] = 0
    with pytest.raises(MeasureError):
        divides(*arguments)


# boundary search

def counted(limit, upward=True):
    calls = []

    def passes(value):
        calls.append(value)
        return value <= limit if upward else value >= limit
    return passes, calls


def test_top_found_within_a_refined_step():
    passes, calls = counted(1.37)
    passed, failed = search_boundary(passes, 1.1, 1.15, 0.3, 3.0, refinements=2)
    assert passed <= 1.37 < failed
    assert failed / passed <= 1.15 ** 0.25 * (1 + 1e-9)
    assert len(calls) == len(set(calls))


def test_top_below_start_is_walked_down_to():
    passes, _ = counted(0.62)
    passed, failed = search_boundary(passes, 1.1, 1.3, 0.3, 3.0, refinements=1)
    assert passed <= 0.62 < failed < 1.1
    assert passed > 0.62 / 1.3


def test_bottom_found_walking_down():
    passes, _ = counted(90e6, upward=False)
    passed, failed = search_boundary(passes, 350e6, 0.5, 20e6, 3e9, refinements=2)
    assert failed < 90e6 <= passed
    assert passed / failed <= 2 ** 0.25 * (1 + 1e-9)


def test_bottom_above_start_is_walked_up_to():
    passes, _ = counted(500e6, upward=False)
    passed, failed = search_boundary(passes, 350e6, 0.5, 20e6, 3e9, refinements=0)
    assert (passed, failed) == (700e6, 350e6)


def test_no_passing_value_gives_none_and_the_last_failure():
    passed, failed = search_boundary(lambda value: False, 1.1, 1.5, 0.3, 3.0)
    assert passed is None
    assert 0.3 <= failed < 0.3 * 1.5


def test_no_failing_value_gives_none_and_the_last_pass():
    passed, failed = search_boundary(lambda value: True, 1.1, 1.5, 0.3, 3.0)
    assert failed is None
    assert passed == pytest.approx(1.1 * 1.5 ** 2)


def test_ceiling_reached_exactly_is_tried():
    passes, calls = counted(10.0)
    passed, failed = search_boundary(passes, 1.1, 2.2, 0.3, 1.1 * 2.2)
    assert passed == pytest.approx(2.42) and failed is None
    assert len(calls) == 2


@pytest.mark.parametrize("start, step, floor, ceiling", [
    (4.0, 1.2, 0.3, 3.0), (0.2, 1.2, 0.3, 3.0), (1.1, 1.0, 0.3, 3.0), (1.1, -2.0, 0.3, 3.0),
    (1.1, 1.2, 0.0, 3.0)])
def test_bad_search_settings_raise(start, step, floor, ceiling):
    with pytest.raises(MeasureError):
        search_boundary(lambda value: True, start, step, floor, ceiling)


# enable offsets

def test_offsets_walking_across_the_cycle_fill_every_bin():
    references = np.arange(0, 200) * PERIOD
    toggles = 10e-9 + np.arange(32) * (2 + 1 / 32) * PERIOD + 0.01 * PERIOD
    assert distinct_offsets(toggles, references, 32) == 32


def test_reference_period_twice_too_long_halves_the_bins():
    references = np.arange(0, 100) * 2 * PERIOD
    toggles = 10e-9 + np.arange(32) * (2 + 1 / 32) * PERIOD + 0.01 * PERIOD
    assert distinct_offsets(toggles, references, 32) == 16


def test_toggles_at_one_offset_fill_one_bin():
    references = np.arange(0, 100) * PERIOD
    toggles = 5.3e-9 + np.arange(40) * 2 * PERIOD
    assert distinct_offsets(toggles, references, 32) == 1


def test_offset_follows_the_local_period():
    # the second half of the reference runs slower, and each toggle sits a quarter into its cycle
    references = np.concatenate([np.arange(0, 50) * PERIOD, 50 * PERIOD + np.arange(1, 50) * 1.5 * PERIOD])
    toggles = references[[10, 60]] + np.array([0.25 * PERIOD, 0.25 * 1.5 * PERIOD])
    assert distinct_offsets(toggles, references, 32) == 1


@pytest.mark.parametrize("change", ["before", "after", "order", "empty", "nan", "bins"])
def test_garbled_offset_input_raises(change):
    references = np.arange(0, 50) * PERIOD
    toggles = np.array([3.2e-9, 7.7e-9])
    bins = 32
    if change == "before":
        toggles = np.array([-1e-9, 7.7e-9])
    elif change == "after":
        toggles = np.array([3.2e-9, 60e-9])
    elif change == "order":
        references = references[::-1]
    elif change == "empty":
        toggles = np.array([])
    elif change == "nan":
        toggles = np.array([3.2e-9, np.nan])
    else:
        bins = 0
    with pytest.raises(MeasureError):
        distinct_offsets(toggles, references, bins)


# cycles near the target frequency

def chirp(first, last, cycles):
    # rising edges of a clock whose cycle frequency steps evenly from first to last
    frequencies = np.linspace(first, last, cycles)
    return np.concatenate(([0.0], np.cumsum(1 / frequencies)))


def test_window_brackets_the_crossing():
    rising = chirp(700e6, 800e6, 21)
    start, stop, crossing = target_window(rising, 750e6, 0.021)

    # cycle 10 runs at exactly 750 MHz, and cycles 7 to 13 lie within 2.1 % of it
    assert crossing == pytest.approx((rising[10] + rising[11]) / 2, rel=1e-9)
    assert (start, stop) == (rising[7], rising[14])


def test_falling_frequency_is_crossed_too():
    rising = chirp(800e6, 700e6, 21)
    start, stop, crossing = target_window(rising, 750e6, 0.02)
    assert start < crossing < stop
    assert crossing == pytest.approx((rising[10] + rising[11]) / 2, rel=1e-9)


def test_target_twice_too_high_is_not_crossed():
    with pytest.raises(MeasureError, match="never crosses"):
        target_window(chirp(700e6, 800e6, 21), 1.5e9, 0.02)


def test_too_steep_a_ramp_raises():
    with pytest.raises(MeasureError):
        target_window(chirp(600e6, 900e6, 5), 750e6, 0.02)


@pytest.mark.parametrize("rising", [np.array([0.0, 1e-9]), np.array([0.0, 2e-9, 1e-9, 3e-9]),
                                    np.array([0.0, np.nan, 2e-9, 3e-9])])
def test_garbled_edges_raise(rising):
    with pytest.raises(MeasureError):
        target_window(rising, 750e6, 0.02)
