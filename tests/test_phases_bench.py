import importlib.util
from pathlib import Path

import pytest

from empex.bench import FEWEST_STEPS, BenchError

SPEC = importlib.util.spec_from_file_location("phases_bench",
                                              Path(__file__).resolve().parent.parent / "benches" / "phases.py")
phases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(phases)

# band 0000 at the search control in the clean-clone run of 0cd3341
BAND_ZERO_HZ = {"tt_027C_1v80": 985.3e6, "ss_125C_1v71": 802.5e6, "ff_n40C_1v89": 1275.6e6}


def test_default_step_is_fifty_points_at_1200_mhz():
    assert phases.search_step("tt_027C_1v80") == pytest.approx(1 / 60e9, rel=1e-12)
    assert phases.search_step("ss_125C_1v71") == pytest.approx(1 / 60e9, rel=1e-12)
    assert f"{phases.search_step('tt_027C_1v80'):.4g}" == "1.667e-11"


def test_fast_corner_takes_the_step_of_its_rerun():
    step = phases.search_step("ff_n40C_1v89")
    rerun = 1 / (BAND_ZERO_HZ["ff_n40C_1v89"] * phases.SEARCH_STEPS)
    assert f"{step:.4g}" == f"{rerun:.4g}" == "1.452e-11"
    assert step < phases.search_step("tt_027C_1v80")


@pytest.mark.parametrize("corner", sorted(BAND_ZERO_HZ))
def test_every_corner_gets_the_fewest_points_in_band_zero(corner):
    points = 1 / (BAND_ZERO_HZ[corner] * phases.search_step(corner))
    assert FEWEST_STEPS <= points < 2 * FEWEST_STEPS


def test_guess_sets_the_step():
    assert phases.search_step("x", {"x": 500e6}) == pytest.approx(1 / (500e6 * FEWEST_STEPS))
    assert phases.search_step("x", {"x": 1e9}) == pytest.approx(phases.search_step("x", {"x": 500e6}) / 2)
    assert phases.search_step("y", {"x": 500e6}) == pytest.approx(1 / (phases.SEARCH_GUESS_HZ * FEWEST_STEPS))


@pytest.mark.parametrize("corner", ["", None])
def test_missing_corner_fails(corner):
    with pytest.raises(BenchError):
        phases.search_step(corner)


@pytest.mark.parametrize("guess", [0.0, -1.2e9, float("nan"), float("inf"), "fast", None])
def test_garbled_guess_fails(guess):
    with pytest.raises(BenchError):
        phases.search_step("x", {"x": guess})
