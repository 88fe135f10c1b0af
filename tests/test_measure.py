from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from empex.measure import (
    MeasureError,
    edges,
    frequency,
    periods_between,
    phase_errors,
    read_wrdata,
    runts,
    spacing_and_duty,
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
