from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from empex.model import ModelError, Parameters, fit_step_record, phase_step, step_record

NOMINAL = Path(__file__).parent / "cases" / "model_nominal.toml"
BAND = 6
DIVIDE = 12
STEP = 500e-12
BEFORE = 10
AFTER = 20


@pytest.fixture(scope="module")
def nominal():
    return Parameters.load(NOMINAL)


def scaled(params, factor):
    values = {name: value for name, value in asdict(params).items() if name != "source"}
    values.update(pump_up_a=params.pump_up_a * factor, pump_dn_a=params.pump_dn_a * factor)
    return Parameters(**values)


# record alignment

def test_step_record_delays_the_edge_at_the_step_index(nominal):
    errors = step_record(nominal, BAND, DIVIDE, STEP, BEFORE, AFTER)
    assert errors.size == BEFORE + AFTER
    assert np.all(np.abs(errors[:BEFORE] - errors[0]) < 0.1e-12)
    assert errors[BEFORE] - errors[0] == pytest.approx(-STEP, abs=5e-12)
    assert np.allclose(errors[BEFORE:], phase_step(nominal, BAND, DIVIDE, STEP, AFTER), atol=1e-15)


def test_step_record_scales_the_pump_by_the_gain(nominal):
    stronger = step_record(nominal, BAND, DIVIDE, STEP, BEFORE, AFTER, gain=1.25)
    assert np.allclose(stronger, step_record(scaled(nominal, 1.25), BAND, DIVIDE, STEP, BEFORE, AFTER),
                       atol=1e-15)


def test_creep_into_the_filter_brings_feedback_early(nominal):
    rising = step_record(nominal, BAND, DIVIDE, 0.0, BEFORE, 1, creep_a=300e-9, creep_rate=1 / 150e-9)
    falling = step_record(nominal, BAND, DIVIDE, 0.0, BEFORE, 1, creep_a=-300e-9, creep_rate=1 / 150e-9)
    assert rising[BEFORE] < rising[0] - 10e-12
    assert falling[BEFORE] > falling[0] + 10e-12


def test_fast_creep_fades_and_a_constant_one_holds_a_static_error(nominal):
    # the pump answers a steady 300 nA with 300 nA / 20 uA of each 16 ns period, 240 ps early
    fading = step_record(nominal, BAND, DIVIDE, 0.0, 80, 1, creep_a=300e-9, creep_rate=1 / 20e-9)
    constant = step_record(nominal, BAND, DIVIDE, 0.0, 80, 1, creep_a=300e-9)
    assert abs(fading[-1] - fading[0]) < 2e-12
    assert constant[-1] - constant[0] == pytest.approx(-240e-12, rel=0.05)


# joint fit

def test_fit_returns_the_gain_under_an_offset_and_a_creep(nominal):
    # a held start state fitted to the pull-in before the step returns about 1.39 here
    errors = step_record(nominal, BAND, DIVIDE, STEP, BEFORE, AFTER, offset_v=1e-3, creep_a=300e-9,
                         creep_rate=1 / 150e-9, gain=1.25)
    fit = fit_step_record(nominal, BAND, DIVIDE, errors, BEFORE, STEP)
    assert fit.gain == pytest.approx(1.25, rel=0.02)
    assert fit.offset_v == pytest.approx(1e-3, abs=0.1e-3)
    assert fit.creep_a == pytest.approx(300e-9, rel=0.1)


def test_fit_of_a_weak_pump_with_noise_states_its_error(nominal):
    errors = step_record(nominal, BAND, DIVIDE, STEP, BEFORE, AFTER, offset_v=-1e-3, creep_a=-100e-9,
                         gain=0.8)
    errors = errors + 1e-12 * np.random.default_rng(5).standard_normal(errors.size)
    fit = fit_step_record(nominal, BAND, DIVIDE, errors, BEFORE, STEP)
    assert fit.gain == pytest.approx(0.8, rel=0.03)
    assert 0 < fit.gain_error < 0.02
    assert abs(fit.gain - 0.8) < 4 * fit.gain_error
    assert fit.residual_s == pytest.approx(1e-12, rel=0.5)


@pytest.mark.parametrize("before, after", [(2, 20), (10, 3)])
def test_fit_refuses_a_short_record(nominal, before, after):
    errors = step_record(nominal, BAND, DIVIDE, STEP, before, after)
    with pytest.raises(ModelError):
        fit_step_record(nominal, BAND, DIVIDE, errors, before, STEP)


def test_fit_refuses_a_garbled_record(nominal):
    errors = step_record(nominal, BAND, DIVIDE, STEP, BEFORE, AFTER)
    garbled = errors.copy()
    garbled[14] = np.nan
    with pytest.raises(ModelError):
        fit_step_record(nominal, BAND, DIVIDE, garbled, BEFORE, STEP)
    with pytest.raises(ModelError):
        fit_step_record(nominal, BAND, DIVIDE, errors.reshape(5, 6), BEFORE, STEP)
    with pytest.raises(ModelError):
        step_record(nominal, BAND, DIVIDE, STEP, BEFORE, AFTER, creep_a=1e-7, creep_rate=-1e6)
