from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from empex.measure import (
    MeasureError,
    band_cover,
    clock_runts,
    counting_windows,
    edges,
    frequency,
    local_slope,
    locked_run,
    periods_between,
    periods_per_cycle,
    phase_errors,
    power_window,
    read_wrdata,
    release_time,
    ring_start,
    runts,
    settled_frequency,
    spacing_and_duty,
    static_error,
    worst_error,
)

CASES = Path(__file__).parent / "cases"
VDD = 1.8
MID = VDD / 2
REFERENCE_HZ = 62.5e6
RING_HZ = 750e6


def uneven_time(stop, mean_step, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4 * mean_step, 1.6 * mean_step, int(1.2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def clock(cycles, duty=0.5, edge=0.05):
    # rises through MID at each whole cycle and falls through it at the duty fraction, edge in cycles
    fraction = np.mod(cycles, 1.0)
    points = [0.0, edge / 2, duty - edge / 2, duty + edge / 2, 1.0 - edge / 2, 1.0]
    levels = [MID, VDD, VDD, 0.0, 0.0, MID]
    return np.interp(fraction, points, levels)


# edges and frequency

def test_edges_rising_and_falling():
    time = uneven_time(20e-9, 5e-12)
    value = clock(RING_HZ * time - 0.25, duty=0.4)
    period = 1 / RING_HZ
    rising = edges(time, value, MID)
    falling = edges(time, value, MID, direction=-1)
    assert rising[0] == pytest.approx(0.25 * period, abs=0.1e-12)
    assert falling[0] == pytest.approx(0.65 * period, abs=0.1e-12)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, period), abs=0.1e-12)


def test_frequency_uneven_samples():
    time = uneven_time(40e-9, 6e-12)
    value = clock(RING_HZ * time + 0.3, edge=0.1)
    assert frequency(time, value, MID) == pytest.approx(RING_HZ, rel=1e-3)
    assert frequency(time, value, MID, start=10e-9, stop=30e-9) == pytest.approx(RING_HZ, rel=1e-3)


def test_frequency_too_few_edges():
    time = uneven_time(40e-9, 6e-12)
    value = clock(RING_HZ * time)
    with pytest.raises(MeasureError):
        frequency(time, value, MID, start=10e-9, stop=12e-9)
    with pytest.raises(MeasureError):
        frequency(time, np.zeros_like(time), MID)


def test_signal_checks():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        edges(time, np.zeros(10), MID)
    with pytest.raises(MeasureError):
        edges(time[::-1], np.zeros(11), MID)
    with pytest.raises(MeasureError):
        edges(time, np.full(11, np.nan), MID)
    with pytest.raises(MeasureError):
        edges(time, np.zeros(11), MID, direction=0)


# divider ratio

def test_periods_between_twelve():
    time = uneven_time(100e-9, 10e-12)
    reference = clock(REFERENCE_HZ * time - 0.1, edge=0.0125)
    ring = clock(RING_HZ * time - 0.5)
    counts = periods_between(time, reference, ring, MID)
    assert counts.size == 6
    assert np.all(counts == 12)
    assert counts.dtype.kind == "i"


def test_periods_between_one_long_cycle():
    time = uneven_time(100e-9, 10e-12)
    reference_cycles = REFERENCE_HZ * time - 0.1
    reference = clock(reference_cycles, edge=0.0125)

    # one extra ring period squeezed into the third reference cycle
    extra = np.clip(reference_cycles - 2, 0, 1)
    ring = clock(12 * reference_cycles + extra + 0.5)
    assert list(periods_between(time, reference, ring, MID)) == [12, 12, 13, 12, 12, 12]


# phase detector view

@pytest.mark.parametrize("offset", [200e-12, -300e-12])
def test_phase_errors_sign(offset):
    time = uneven_time(90e-9, 10e-12)
    reference = clock(REFERENCE_HZ * time - 0.2, edge=0.0125)
    feedback = clock(REFERENCE_HZ * (time - offset) - 0.2, edge=0.0125)
    errors = phase_errors(time, reference, feedback, MID)
    assert errors.size == 6
    assert errors == pytest.approx(np.full(6, offset), abs=0.5e-12)


def test_phase_errors_no_feedback():
    time = uneven_time(90e-9, 10e-12)
    reference = clock(REFERENCE_HZ * time - 0.2, edge=0.0125)
    with pytest.raises(MeasureError):
        phase_errors(time, reference, np.zeros_like(time), MID)


# eight phases

def eight_phases(time, lag_degrees, duties):
    return [clock(RING_HZ * time - lag / 360, duty=duty) for lag, duty in zip(lag_degrees, duties)]


def test_spacing_and_duty_nominal():
    time = uneven_time(30e-9, 4e-12)
    phases = eight_phases(time, [45.0 * k for k in range(8)], [0.5] * 8)
    spacing, duty = spacing_and_duty(time, phases, MID, start=5e-9)
    assert spacing == pytest.approx(np.full(8, 45.0), abs=0.05)
    assert duty == pytest.approx(np.full(8, 50.0), abs=0.05)


def test_spacing_and_duty_moved_phase():
    time = uneven_time(30e-9, 4e-12)
    lags = [45.0 * k for k in range(8)]
    lags[3] += 3.0
    duties = [0.5] * 8
    duties[5] = 0.4
    phases = eight_phases(time, lags, duties)
    spacing, duty = spacing_and_duty(time, phases, MID, start=5e-9)
    expected = np.full(8, 45.0)
    expected[2] = 48.0
    expected[3] = 42.0
    assert spacing == pytest.approx(expected, abs=0.05)
    expected_duty = np.full(8, 50.0)
    expected_duty[5] = 40.0
    assert duty == pytest.approx(expected_duty, abs=0.05)


def test_spacing_four_phases_wrap():
    time = uneven_time(30e-9, 4e-12)
    lags = [0.0, 1.0, 180.0, 359.0]
    phases = [clock(RING_HZ * time - lag / 360) for lag in lags]
    spacing, _ = spacing_and_duty(time, phases, MID, start=5e-9)
    assert spacing == pytest.approx([1.0, 179.0, 179.0, 1.0], abs=0.05)


def test_spacing_lag_alternates_around_zero():
    # lags of about +1 and 359 degrees must average to 0, not to 180
    time = uneven_time(30e-9, 4e-12)
    cycles = RING_HZ * time
    phases = [clock(cycles), clock(cycles - 0.003 * np.cos(np.pi * cycles))]
    spacing, _ = spacing_and_duty(time, phases, MID, start=5e-9)
    assert min(spacing[0], 360.0 - spacing[0]) < 0.1
    assert min(spacing[1], 360.0 - spacing[1]) < 0.1


def test_spacing_and_duty_missing_pulses():
    # two pulses of phase 4 missing leave a cycle of phase 3 with no partner within a period
    time = uneven_time(30e-9, 4e-12)
    phases = eight_phases(time, [45.0 * k for k in range(8)], [0.5] * 8)
    cycles = RING_HZ * time - 0.5
    phases[4][(cycles > 11.2) & (cycles < 13.9)] = 0.0
    with pytest.raises(MeasureError):
        spacing_and_duty(time, phases, MID, start=5e-9)


def test_spacing_and_duty_dead_phase():
    time = uneven_time(30e-9, 4e-12)
    phases = eight_phases(time, [45.0 * k for k in range(8)], [0.5] * 8)
    phases[6] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        spacing_and_duty(time, phases, MID)


# worst value

@pytest.mark.parametrize(
    ("values", "expected"),
    [
        ([1.3, 1.0, 0.9], (0, 0.3)),
        ([1.0, 0.9, 1.3], (2, 0.3)),
        ([0.6, 1.1, 1.0], (0, -0.4)),
        ([1.1, 1.0, 0.6], (2, -0.4)),
        ([0.75, 1.25], (0, -0.25)),
        ([1.25, 0.75], (0, 0.25)),
    ],
)
def test_worst_error(values, expected):
    index, error = worst_error(values, 1.0)
    assert index == expected[0]
    assert error == pytest.approx(expected[1])


def test_worst_error_per_item_nominal():
    assert worst_error([45.0, 48.0, 42.5], [45.0, 45.0, 45.0]) == (1, 3.0)
    with pytest.raises(MeasureError):
        worst_error([], 1.0)


# runt pulses

LOW = 0.2 * VDD
HIGH = 0.8 * VDD
GLITCHES_NS = [
    (0.0, 0.0), (1.0, 0.0), (1.1, VDD),
    (3.0, VDD), (3.1, 1.0), (3.2, VDD),
    (5.0, VDD), (5.1, 0.0),
    (7.0, 0.0), (7.1, 0.9), (7.2, 0.0),
    (9.0, 0.0), (9.05, VDD), (9.15, VDD), (9.2, 0.0),
    (11.0, 0.0), (11.1, VDD), (13.0, VDD),
]


def glitch_waveform():
    points = np.array(GLITCHES_NS)
    time = uneven_time(13e-9, 2e-12)
    return time, np.interp(time, points[:, 0] * 1e-9, points[:, 1])


def test_runts_high_and_low():
    time, value = glitch_waveform()
    assert runts(time, value, LOW, HIGH) == 2


@pytest.mark.parametrize(
    ("min_width", "expected"),
    [
        # the narrow pulse is 150 ps wide from the rise through HIGH to the fall through LOW
        (0.1e-9, 2),
        (0.2e-9, 3),
        # the low time after it is 1.89 ns
        (1.85e-9, 3),
        (1.95e-9, 4),
    ],
)
def test_runts_narrow_pulse(min_width, expected):
    time, value = glitch_waveform()
    assert runts(time, value, LOW, HIGH, min_width=min_width) == expected


def test_runts_clean_clock():
    time = uneven_time(20e-9, 5e-12)
    value = clock(RING_HZ * time)
    assert runts(time, value, LOW, HIGH, min_width=0.5 / RING_HZ - 0.1e-9) == 0


def test_runts_cannot_measure():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        runts(time, np.full(11, MID), LOW, HIGH)
    with pytest.raises(MeasureError):
        runts(time, np.zeros(11), HIGH, LOW)


# ngspice wrdata files
# rc_pulse.txt was written by ngspice 45 from tests/cases/rc_pulse.sp (run from the project root)

def test_read_wrdata_ngspice():
    data = read_wrdata(CASES / "rc_pulse.txt")
    assert list(data) == ["time", "v(in)", "v(out)"]
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(4e-9)
    assert all(column.size == data["time"].size for column in data.values())
    assert edges(data["time"], data["v(in)"], MID) == pytest.approx([0.6e-9, 2.6e-9], abs=1e-15)
    assert edges(data["time"], data["v(in)"], MID, -1) == pytest.approx([1.6e-9, 3.6e-9], abs=1e-15)

    # 50 ohm into 2 pF driven by a 200 ps ramp that starts at 0.5 ns
    tau = 100e-12
    ramp = 200e-12
    delay = brentq(lambda t: (t - tau * (1 - np.exp(-t / tau))) / ramp - 0.5, 0, ramp)
    assert edges(data["time"], data["v(out)"], MID)[0] == pytest.approx(0.5e-9 + delay, abs=2e-12)


def garbled(lines):
    source = (CASES / "rc_pulse.txt").read_text().splitlines()
    return "\n".join(lines(source)) + "\n"


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n  \n",
        garbled(lambda lines: lines[:1]),
        garbled(lambda lines: lines[:2]),
        garbled(lambda lines: lines[1:]),
        garbled(lambda lines: lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:]),
        garbled(lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:]),
        garbled(lambda lines: lines[:5] + [" ".join(lines[5].split()[:2])] + lines[6:]),
        garbled(lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:]),
        garbled(lambda lines: lines[:5] + [lines[4]] + lines[5:]),
        garbled(lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0] + " nan"] + lines[6:]),
        garbled(lambda lines: [lines[0] + " v(in)"] + [line + " 0.0" for line in lines[1:]]),
        garbled(lambda lines: [lines[0] + " v(in) - v(out)"] + lines[1:]),
        garbled(lambda lines: lines + lines),
    ],
    ids=[
        "empty",
        "blank",
        "header only",
        "one row",
        "no header",
        "non-numeric",
        "long row",
        "short row",
        "decreasing time",
        "repeated time",
        "nan",
        "repeated name",
        "name with spaces",
        "two runs appended",
    ],
)
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.txt")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path)


# locked run

def lock_trace(cycles, lost):
    errors = np.full(cycles, 20e-12)
    periods = np.full(cycles, 12)
    for index in lost:
        errors[index] = 450e-12
    return errors, periods


@pytest.mark.parametrize(
    ("lost", "expected"),
    [
        ([], (40, 0)),
        ([0, 1], (38, 2)),
        ([17], (22, 18)),
        ([39], (39, 0)),
        ([5, 30], (24, 6)),
        ([9, 34], (24, 10)),
    ],
    ids=["whole", "start", "middle", "end", "longer last", "longer first"],
)
def test_locked_run_lost(lost, expected):
    errors, periods = lock_trace(40, lost)
    assert locked_run(errors, periods) == expected


def test_locked_run_window_and_ratio():
    errors, periods = lock_trace(12, [])
    errors[3] = 290e-12
    errors[6] = -290e-12
    assert locked_run(errors, periods) == (12, 0)
    assert locked_run(errors, periods, window=150e-12) == (5, 7)

    # just outside the window on the early side, then a cycle of 13 periods
    errors[6] = -310e-12
    assert locked_run(errors, periods) == (6, 0)
    errors[6] = 20e-12
    periods[8] = 13
    assert locked_run(errors, periods) == (8, 0)
    assert locked_run(errors, periods, ratio=8) == (0, None)


def test_locked_run_unpaired_cycle():
    errors, periods = lock_trace(10, [])
    errors[2] = np.nan
    assert locked_run(errors, periods) == (7, 3)


def test_locked_run_bad_input():
    with pytest.raises(MeasureError):
        locked_run([], [])
    with pytest.raises(MeasureError):
        locked_run(np.zeros(5), np.full(4, 12))


# static phase error

def settling(cycles, start, final, constant):
    index = np.arange(cycles)
    return final + (start - final) * np.exp(-index / constant)


@pytest.mark.parametrize("final", [-130e-12, 65e-12])
def test_static_error_settled(final):
    errors = settling(96, 300e-12, final, 10)
    assert static_error(errors) == pytest.approx(abs(final), abs=0.2e-12)


def test_static_error_signed_mean():
    # errors alternating about +1 ps average to 1 ps, not to their 4 ps magnitude
    errors = np.concatenate((np.full(20, 200e-12), np.tile([-3e-12, 5e-12], 8)))
    assert static_error(errors) == pytest.approx(1e-12, abs=1e-15)


@pytest.mark.parametrize(
    "errors",
    [
        settling(96, 300e-12, -130e-12, 38),
        np.concatenate((np.zeros(20), np.linspace(-40e-12, -32e-12, 16))),
        np.concatenate((np.zeros(20), np.linspace(-32e-12, -40e-12, 16))),
        np.concatenate((np.zeros(20), [-40e-12, -28e-12] * 8)),
    ],
    ids=["slow tail", "rising drift", "falling drift", "spread"],
)
def test_static_error_not_settled(errors):
    with pytest.raises(MeasureError):
        static_error(errors)


def test_static_error_spread_on_limit():
    errors = np.concatenate((np.full(20, 200e-12), np.tile([0.0, 10e-12], 8)))
    assert static_error(errors) == pytest.approx(5e-12)


def test_static_error_bad_input():
    with pytest.raises(MeasureError):
        static_error(np.zeros(15))
    errors = np.zeros(40)
    errors[-3] = np.nan
    with pytest.raises(MeasureError):
        static_error(errors)


# counting windows

def reference_edges(count, first=5e-9):
    return first + np.arange(count) / REFERENCE_HZ


def test_periods_per_cycle_edges_on_reference():
    references = reference_edges(10)
    ring = references[0] + np.arange(-3, 120) / RING_HZ

    # ring edges within a picosecond either side of every reference edge
    wobble = 0.5e-12 * np.where(np.arange(ring.size) % 2, 1.0, -1.0)
    jittered = np.sort(ring + wobble)
    assert np.all(periods_per_cycle(references, jittered) == 12)
    windows = counting_windows(references, jittered)
    moved = windows - references
    assert np.allclose(moved, moved[0])
    assert abs(moved[0]) == pytest.approx(0.5 / RING_HZ, abs=2e-12)


def test_periods_per_cycle_extra_and_missing_edge():
    references = reference_edges(10)
    ring = np.arange(0.3e-9, 160e-9, 1 / RING_HZ)
    extra = np.sort(np.append(ring, references[3] + 0.4e-9))
    assert list(periods_per_cycle(references, extra)) == [12, 12, 12, 13, 12, 12, 12, 12, 12]
    missing = np.delete(ring, np.searchsorted(ring, references[6]) + 2)
    assert list(periods_per_cycle(references, missing)) == [12, 12, 12, 12, 12, 12, 11, 12, 12]


def test_periods_per_cycle_ring_stops_early():
    references = reference_edges(10)
    ring = np.arange(0.3e-9, 100e-9, 1 / RING_HZ)
    with pytest.raises(MeasureError):
        periods_per_cycle(references, ring)
    with pytest.raises(MeasureError):
        periods_per_cycle(references[:1], ring)


# power window

def running_phases(time, starts, stops=None):
    stops = stops or [None] * len(starts)
    phases = []
    for k, (start, stop) in enumerate(zip(starts, stops)):
        value = clock(RING_HZ * time - k / 8)
        value[time < start] = 0.0
        if stop is not None:
            value[time > stop] = 0.0
        phases.append(value)
    return phases


def test_power_window_after_the_last_phase_starts():
    time = uneven_time(180e-9, 10e-12)
    references = reference_edges(10)
    starts = [40e-9] * 8
    starts[2] = 66e-9
    assert power_window(time, running_phases(time, starts), references, MID) == (
        4, pytest.approx(references[4]), pytest.approx(references[-1]))

    starts[2], starts[7] = 40e-9, 66e-9
    assert power_window(time, running_phases(time, starts), references, MID)[0] == 4
    assert power_window(time, running_phases(time, [0.0] * 8), references, MID)[0] == 0


def test_power_window_phase_stops():
    time = uneven_time(180e-9, 10e-12)
    references = reference_edges(10)
    stops = [None] * 8

    # one rising edge and then nothing
    stops[5] = 0.3e-9 + 5 / 8 / RING_HZ
    with pytest.raises(MeasureError):
        power_window(time, running_phases(time, [0.0] * 8, stops), references, MID)
    stops[5] = 120e-9
    with pytest.raises(MeasureError):
        power_window(time, running_phases(time, [0.0] * 8, stops), references, MID)


def test_power_window_missing_pulse():
    time = uneven_time(180e-9, 10e-12)
    references = reference_edges(10)
    phases = running_phases(time, [0.0] * 8)
    phases[3][(time > 90.5e-9) & (time < 92.6e-9)] = 0.0
    assert power_window(time, phases, references, MID)[0] == 6


def test_power_window_bad_input():
    time = uneven_time(180e-9, 10e-12)
    phases = running_phases(time, [0.0] * 8)
    with pytest.raises(MeasureError):
        power_window(time, phases, reference_edges(1), MID)
    with pytest.raises(MeasureError):
        power_window(time, [], reference_edges(10), MID)
    with pytest.raises(MeasureError):
        power_window(time, phases, reference_edges(10), MID, ratio=6)


# runts of a clock

@pytest.mark.parametrize(("fraction", "expected"), [(0.35, 1), (0.75, 1), (0.9, 0), (1.0, 0)])
def test_clock_runts_truncated_pulse(fraction, expected):
    time = uneven_time(20e-9, 2e-12)
    period = 1 / RING_HZ
    cycles = RING_HZ * time
    value = clock(cycles, edge=0.03)

    # the high time of the sixth cycle cut short to fraction of a half period
    sixth = (cycles >= 5) & (cycles < 6)
    value[sixth] = clock(5 + (cycles[sixth] - 5) * 0.5 / (0.5 * fraction), edge=0.03 / fraction)
    value[sixth & (cycles >= 5 + 0.5 * fraction)] = 0.0
    assert clock_runts(time, value, VDD, period) == expected


def test_clock_runts_short_swing():
    time = uneven_time(20e-9, 2e-12)
    value = clock(RING_HZ * time)
    value[(time > 6.8e-9) & (time < 7.3e-9)] = np.minimum(value[(time > 6.8e-9) & (time < 7.3e-9)], 1.5)
    assert clock_runts(time, value, VDD, 1 / RING_HZ) == 1
    with pytest.raises(MeasureError):
        clock_runts(time, value, VDD, 0.0)


# settled frequency

def chirp(time, start_hz, end_hz, constant):
    # phase of a ring whose frequency moves from start_hz to end_hz with a time constant
    cycles = end_hz * time + (start_hz - end_hz) * constant * (1 - np.exp(-time / constant))
    return clock(cycles)


def test_settled_frequency_steady():
    time = uneven_time(40e-9, 5e-12)
    value = clock(RING_HZ * time + 0.2)
    found, mismatch = settled_frequency(time, value, MID, start=5e-9)
    assert found == pytest.approx(RING_HZ, rel=1e-4)
    assert abs(mismatch) < 1e-4


@pytest.mark.parametrize(("start_hz", "end_hz"), [(645e6, 588e6), (588e6, 645e6)])
def test_settled_frequency_drifting(start_hz, end_hz):
    time = uneven_time(40e-9, 5e-12)
    value = chirp(time, start_hz, end_hz, 6e-9)
    with pytest.raises(MeasureError):
        settled_frequency(time, value, MID, start=4e-9)
    found, _ = settled_frequency(time, value, MID, start=30e-9)
    assert found == pytest.approx(end_hz, rel=1e-3)


@pytest.mark.parametrize(("step", "settled"), [(-0.0015, True), (-0.0045, False), (0.0045, False)])
def test_settled_frequency_small_step(step, settled):
    # the frequency moves by step at the middle of a ten-period window
    time = uneven_time(40e-9, 5e-12)
    middle = 5e-9 + 5 / RING_HZ
    cycles = RING_HZ * time + step * RING_HZ * np.clip(time - middle, 0, None)
    value = clock(cycles + 0.5)
    stop = 5e-9 + 10.1 / RING_HZ
    if settled:
        _, mismatch = settled_frequency(time, value, MID, start=5e-9, stop=stop)
        assert mismatch == pytest.approx(step, abs=2e-4)
    else:
        with pytest.raises(MeasureError):
            settled_frequency(time, value, MID, start=5e-9, stop=stop)


def test_settled_frequency_too_short():
    time = uneven_time(40e-9, 5e-12)
    value = clock(RING_HZ * time)
    with pytest.raises(MeasureError):
        settled_frequency(time, value, MID, start=30e-9, stop=34e-9)


# band cover

def band_table(steps, span=1.3, fastest=1100e6):
    high = fastest / np.cumprod(np.concatenate(([1.0], 1 + np.asarray(steps))))
    return high / span, high


def test_band_cover_known():
    low, high = band_table([0.09] * 15)
    lower, upper = band_cover(low, high, 750e6)
    assert lower == pytest.approx(low[14])
    assert upper == pytest.approx(high[1])
    assert band_cover(low[::-1], high[::-1], 750e6) == (lower, upper)


def test_band_cover_gap():
    steps = [0.09] * 15
    steps[9] = 0.35
    low, high = band_table(steps)

    # no pair of codes holds the frequencies between the bands either side of the wide step
    assert band_cover(low, high, 900e6) == (pytest.approx(low[8]), pytest.approx(high[1]))
    assert band_cover(low, high, 300e6) == (pytest.approx(low[14]), pytest.approx(high[11]))
    with pytest.raises(MeasureError):
        band_cover(low, high, 0.5 * (high[11] + low[8]))


def test_band_cover_touching_pairs():
    # codes 1 and 2 cover 200 to 400 MHz together and codes 0 and 1 from 400 MHz up
    low = np.array([400e6, 200e6, 100e6])
    high = np.array([800e6, 500e6, 400e6])
    assert band_cover(low, high, 450e6) == (200e6, 500e6)


def test_band_cover_bad_input():
    low, high = band_table([0.09] * 15)
    with pytest.raises(MeasureError):
        band_cover(high, low, 750e6)
    with pytest.raises(MeasureError):
        band_cover(low, high, 2e9)
    with pytest.raises(MeasureError):
        band_cover(low[:1], high[:1], 750e6)


# local tuning slope

def test_local_slope_linear_and_curved():
    controls = np.linspace(0.7, 1.1, 9)
    control, slope = local_slope(controls, 500e6 + 300e6 * controls, 750e6)
    assert control == pytest.approx(250 / 300)
    assert slope == pytest.approx(300e6)

    # f = 400 MHz + 400 MHz/V^2 (v - 0.3 V)^2 reaches 750 MHz at 1.2354 V with 748.3 MHz/V
    curve = 400e6 + 400e6 * (controls + 0.2 - 0.3) ** 2
    control, slope = local_slope(controls + 0.2, curve, 750e6)
    assert control == pytest.approx(0.3 + np.sqrt(350 / 400))
    assert slope == pytest.approx(800e6 * np.sqrt(350 / 400), rel=1e-6)


def test_local_slope_bad_input():
    controls = np.linspace(0.7, 1.1, 5)
    with pytest.raises(MeasureError):
        local_slope(controls[:4], 300e6 * controls[:4], 270e6)
    with pytest.raises(MeasureError):
        local_slope(controls, 300e6 * controls, 400e6)
    with pytest.raises(MeasureError):
        local_slope(controls, -300e6 * controls, -270e6)


# ring start-up

def starting_ring(time, release, grow, phases=4):
    # each node held at its rail, then a swing that grows from 10 % of its final size
    amplitude = np.clip(0.1 + (time - release) / grow, 0.1, 1.0)
    nodes = []
    for k in range(phases):
        wave = np.sin(2 * np.pi * (RING_HZ * (time - release) - k / phases))
        value = MID + MID * 1.1 * np.clip(amplitude * wave, -1 / 1.1, 1 / 1.1)
        held = VDD if k % 2 else 0.0
        value[time < release] = held
        nodes.append(value)
    return nodes


def test_ring_start_known():
    time = uneven_time(80e-9, 5e-12)
    nodes = starting_ring(time, 10e-9, 20e-9)
    found = ring_start(time, nodes, 10e-9, 0.1 * VDD, 0.9 * VDD)

    # full swing needs a relative amplitude of 0.8 / 1.1, reached 12.5 ns after release
    assert 12.5e-9 < found < 12.5e-9 + 1.5 / RING_HZ

    nodes[2] = starting_ring(time, 10e-9, 40e-9)[2]
    assert 25.1e-9 < ring_start(time, nodes, 10e-9, 0.1 * VDD, 0.9 * VDD) < 25.1e-9 + 1.5 / RING_HZ


def test_ring_start_first_full_cycle():
    # half swing until 20 ns, full swing from there; 90 % is reached where 1.1 sin = 0.8
    time = uneven_time(60e-9, 2e-12)
    phase = 2 * np.pi * RING_HZ * (time - 20e-9)
    amplitude = np.where(time < 20e-9, 0.5, 1.0)
    node = MID + MID * np.clip(1.1 * amplitude * np.sin(phase), -1, 1)
    node[time < 10e-9] = 0.0
    expected = 10e-9 + np.arcsin(0.8 / 1.1) / (2 * np.pi * RING_HZ)
    assert ring_start(time, [node], 10e-9, 0.1 * VDD, 0.9 * VDD) == pytest.approx(expected, abs=5e-12)


def test_ring_start_one_pulse_in_hold():
    time = uneven_time(80e-9, 5e-12)
    nodes = starting_ring(time, 10e-9, 20e-9)
    nodes[1] = np.where((time > 4e-9) & (time < 4.6e-9), 0.0, nodes[1])
    with pytest.raises(MeasureError):
        ring_start(time, nodes, 10e-9, 0.1 * VDD, 0.9 * VDD)

    # a held node that rises once with the supply has not toggled
    ramp = np.clip(time / 8e-9, 0, 1) * VDD
    nodes = starting_ring(time, 10e-9, 20e-9)
    nodes[1] = np.where(time < 10e-9, ramp, nodes[1])
    assert ring_start(time, nodes, 10e-9, 0.1 * VDD, 0.9 * VDD) > 0


def test_ring_start_on_a_ramp():
    # full swing of a supply still ramping, where 90 % of the final supply is out of reach
    time = uneven_time(80e-9, 5e-12)
    supply = VDD * (0.8 + time / 1e-6)
    nodes = [node * supply / VDD for node in starting_ring(time, 10e-9, 20e-9)]
    with pytest.raises(MeasureError):
        ring_start(time, nodes, 10e-9, 0.1 * VDD, 0.9 * VDD)
    found = ring_start(time, nodes, 10e-9, 0.1, 0.9, supply=supply)
    assert 12.5e-9 < found < 12.5e-9 + 1.5 / RING_HZ


def test_ring_start_toggles_in_hold():
    time = uneven_time(80e-9, 5e-12)
    nodes = starting_ring(time, 10e-9, 20e-9)
    early = starting_ring(time, 4e-9, 1e-9)
    nodes[3] = early[3]
    with pytest.raises(MeasureError):
        ring_start(time, nodes, 10e-9, 0.1 * VDD, 0.9 * VDD)


def test_ring_start_never_full():
    time = uneven_time(80e-9, 5e-12)
    nodes = starting_ring(time, 10e-9, 400e-9)
    with pytest.raises(MeasureError):
        ring_start(time, nodes, 10e-9, 0.1 * VDD, 0.9 * VDD)
    with pytest.raises(MeasureError):
        ring_start(time, [np.zeros_like(time)] * 4, 10e-9, 0.1 * VDD, 0.9 * VDD)


# exact boundaries

def square(samples, rises, width):
    # a clock on a 10 ps grid that reaches MID exactly on each rising sample
    value = np.zeros(samples)
    for rise in rises:
        value[rise] = MID
        value[rise + 1:rise + width] = VDD
    return np.arange(samples) * 10e-12, value


def test_periods_between_edge_on_reference_edge():
    # the ring's first edge lands on the second reference edge and belongs to the cycle it starts
    time, reference = square(5000, range(100, 5000, 1560), 780)
    _, ring = square(5000, range(1660, 5000, 130), 65)
    assert list(periods_between(time, reference, ring, MID)) == [0, 12, 12]


def test_edges_pause_on_level():
    # a rising edge that pauses exactly at the threshold is timed where it reaches it
    time = np.arange(12) * 10e-12
    value = np.array([0.0, 0.0, 0.45, MID, MID, MID, 1.35, VDD, VDD, MID, MID, 0.0])
    assert edges(time, value, MID) == pytest.approx([30e-12], abs=1e-18)
    assert edges(time, value, MID, -1) == pytest.approx([100e-12], abs=1e-18)


def test_frequency_window_ends_on_edges():
    time = uneven_time(40e-9, 5e-12)
    value = chirp(time, 900e6, 600e6, 10e-9)
    rising = edges(time, value, MID)
    expected = 4 / (rising[6] - rising[2])
    assert frequency(time, value, MID, start=rising[2], stop=rising[6]) == pytest.approx(expected, rel=1e-12)


def test_runts_pulse_to_threshold():
    # a pulse whose flat top or floor sits exactly on a threshold reaches it
    points = np.array([(0.0, 0.0), (1.0, 0.0), (1.1, HIGH), (2.0, HIGH), (2.1, 0.0), (4.0, 0.0),
                       (4.1, VDD), (6.0, VDD), (6.1, LOW), (7.0, LOW), (7.1, VDD), (9.0, VDD)])
    time = np.linspace(0, 9e-9, 9001)
    value = np.interp(time, points[:, 0] * 1e-9, points[:, 1])
    assert runts(time, value, LOW, HIGH) == 0


def test_runts_width_exactly_minimum():
    time, value = glitch_waveform()
    up = edges(time, value, HIGH)
    down = edges(time, value, LOW, -1)
    narrow = down[down > 9e-9][0] - up[up > 9e-9][0]
    assert runts(time, value, LOW, HIGH, min_width=narrow) == 2
    assert runts(time, value, LOW, HIGH, min_width=narrow * (1 + 1e-9)) == 3


def test_locked_run_error_on_window():
    errors, periods = lock_trace(10, [])
    errors[4] = 300e-12
    errors[7] = -300e-12
    assert locked_run(errors, periods) == (10, 0)


def test_phase_errors_missing_feedback_edge():
    # the fourth feedback edge is missing, so its reference edge gets no error at all
    time = uneven_time(110e-9, 10e-12)
    reference = clock(REFERENCE_HZ * time - 0.2, edge=0.0125)
    cycles = REFERENCE_HZ * (time - 200e-12) - 0.2
    feedback = clock(cycles, edge=0.0125)
    feedback[(cycles > 2.8) & (cycles < 3.6)] = 0.0
    errors = phase_errors(time, reference, feedback, MID)
    assert errors == pytest.approx(np.full(6, 200e-12), abs=0.5e-12)


# release from a supply ramp

def test_release_time_on_ramp():
    time = np.linspace(0, 2e-6, 2001)
    supply = np.clip(time / 1e-6, 0, 1) * VDD

    # a glitch from 0.05 to 0.15 us, low, then high from 0.86 us
    value = np.where(((time >= 0.05e-6) & (time < 0.15e-6)) | (time >= 0.86e-6), supply, 0.0)
    assert release_time(time, value, supply) == pytest.approx(0.86e-6, abs=1.1e-9)
    value[time > 1.5e-6] = 0.0
    with pytest.raises(MeasureError):
        release_time(time, value, supply)
    with pytest.raises(MeasureError):
        release_time(time, supply, supply[:-1])
