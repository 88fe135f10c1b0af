import importlib.util
from pathlib import Path

import numpy as np
import pytest

from empex.bench import BenchError

SPEC = importlib.util.spec_from_file_location("vco_bench", Path(__file__).resolve().parent.parent / "benches" / "vco.py")
vco = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco)

VDD = 1.8


class FakeBench:
    vdd = VDD


def table_periods():
    # geometric in the band code, faster at 1.3 V, as the ring's band table is
    return {(band, control): (1.25e-9 if control == 0.5 else 0.9e-9) * 1.07 ** band
            for band in vco.BANDS for control in vco.CONTROLS}


TRUE = table_periods()


def ring(plans, law):
    """tap 0 of a ring that stands still until the release and then follows law(point, periods
    since its change) times its own frequency after each change."""
    waves = []
    for points, segments, step in plans:
        time = np.arange(0.0, segments[-1][2] + step, step)
        frequency = np.zeros_like(time)
        for point, (start, changed, stop) in zip(points, segments):
            inside = (time >= start) & (time <= stop)
            target = 1 / TRUE[point]
            since = np.clip(time[inside] - changed, 0.0, None) * target
            frequency[inside] = target * law(point, since)
        cycles = np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(time))))
        tap = VDD / 2 * (1 + np.sin(2 * np.pi * (cycles - 0.25)))
        waves.append({"time": time, "tap": tap, "iring": np.full_like(time, 1e-3)})
    return waves


def settled(point, since):
    return np.ones_like(since)


@pytest.fixture
def runs(monkeypatch):
    calls = []

    def fake(law):
        def continuous_runs(bench, name, plans, whole=True):
            calls.append(name)
            return ring(plans, law)
        monkeypatch.setattr(vco, "continuous_runs", continuous_runs)
        return calls
    return fake


# settling by what precedes each point

def test_settling_after_release_and_band_steps():
    points = [(0, 0.5), (1, 0.5), (2, 0.5)]
    assert vco.settling(points) == [12, 4, 4]
    assert vco.settling(points, release=25) == [25, 4, 4]


def test_settling_refuses_a_vctrl_step():
    with pytest.raises(BenchError):
        vco.settling([(0, 0.5), (0, 1.3)])


def test_partition_keeps_each_run_at_one_control_fastest_first():
    periods = table_periods()
    runs = vco.partition(list(periods), periods)
    assert sorted(point for run in runs for point in run) == sorted(periods)
    for run in runs:
        assert len({control for _, control in run}) == 1
        assert [periods[point] for point in run] == sorted(periods[point] for point in run)


def test_first_point_runs_longer_than_a_band_step():
    periods = table_periods()
    points = [(0, 0.5), (1, 0.5)]
    _, segments, _ = vco.plan(points, periods, vco.MARGIN)
    first = segments[0][2] - segments[0][1]
    second = segments[1][2] - segments[1][1]
    assert first == pytest.approx(vco.MARGIN * 20 * periods[points[0]])
    assert second == pytest.approx(vco.MARGIN * 11 * periods[points[1]])


# measured points

def test_known_frequencies(runs):
    calls = runs(settled)
    periods = table_periods()
    points = [(band, 0.5) for band in range(6)]
    found = vco.measure_runs(FakeBench(), "sweep", [points], periods, steps=vco.MEASURED_STEPS)
    assert calls == ["sweep"]
    for point in points:
        frequency, mismatch, power, steps = found[point]
        assert frequency == pytest.approx(1 / TRUE[point], rel=1e-4)
        assert abs(mismatch) < 1e-4
        assert power == pytest.approx(VDD * 1e-3, rel=0.01)
        assert steps >= vco.FEWEST_STEPS


def test_unsettled_point_is_rerun_from_the_hold(runs):
    # band 0011 creeps up by 5 % with a time constant of three periods after every change
    def creeping(point, since):
        return 1 - (0.05 * np.exp(-since / 3) if point == (3, 0.5) else 0.0)

    calls = runs(creeping)
    periods = table_periods()
    points = [(band, 0.5) for band in range(6)]
    found = vco.measure_runs(FakeBench(), "sweep", [points], periods, steps=vco.MEASURED_STEPS)
    assert calls == ["sweep", "sweep_retry"]
    assert found[(3, 0.5)][0] == pytest.approx(1 / TRUE[(3, 0.5)], rel=1e-4)
    assert found[(2, 0.5)][0] == pytest.approx(1 / TRUE[(2, 0.5)], rel=1e-4)


def test_point_that_never_settles_fails(runs):
    def drifting(point, since):
        return 1 + (0.002 * since if point == (3, 0.5) else 0.0)

    runs(drifting)
    periods = table_periods()
    points = [(band, 0.5) for band in range(6)]
    with pytest.raises(BenchError, match="band 0011 at 0.500 V in its own run: not settled"):
        vco.measure_runs(FakeBench(), "sweep", [points], periods, steps=vco.MEASURED_STEPS)


def test_stopped_ring_fails(runs):
    runs(lambda point, since: np.zeros_like(since))
    periods = table_periods()
    with pytest.raises(BenchError, match="band 0000 at 1.300 V"):
        vco.measure_runs(FakeBench(), "sweep", [[(0, 1.3), (1, 1.3)]], periods, steps=vco.MEASURED_STEPS)


def test_coarse_run_is_rerun_from_its_own_periods(runs):
    # estimates of twice the true period step the run at half the time points a period
    calls = runs(settled)
    periods = {point: 2 * period for point, period in table_periods().items()}
    points = [(0, 1.3), (1, 1.3)]
    found = vco.measure_runs(FakeBench(), "sweep", [points], periods, steps=vco.MEASURED_STEPS)
    assert calls == ["sweep", "sweep_retry"]
    for point in points:
        assert found[point][0] == pytest.approx(1 / TRUE[point], rel=1e-4)
        assert found[point][3] >= vco.FEWEST_STEPS
