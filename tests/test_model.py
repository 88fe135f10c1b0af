import importlib.util
import math
from dataclasses import asdict
from pathlib import Path

import control
import numpy as np
import pytest

from empex.model import (
    ACQUISITION_CYCLES,
    FIT_POINTS,
    Controls,
    Loop,
    ModelError,
    Parameters,
    acquisition_s,
    bandwidth_hz,
    filter_admittance,
    fit_filter,
    lock_moved,
    lock_voltage,
    phase_margin_deg,
    phase_step,
    search,
    search_band,
    static_error,
    step_from_state,
    fit_start_state,
    tuning_gain,
    tuning_line,
)

CASES = Path(__file__).parent / "cases"
NOMINAL = CASES / "model_nominal.toml"


@pytest.fixture(scope="module")
def nominal():
    return Parameters.load(NOMINAL)


def fields(params, **changes):
    values = {name: value for name, value in asdict(params).items() if name != "source"}
    values.update(changes)
    return values


# the pump of a unit copied from the ring's bias: 0.7 times its 0.9 V value at 0.5 V, 1.32 at 1.3 V
FOLLOWING = dict(pump_v=(0.5, 0.7, 0.9, 1.1, 1.3), pump_up_ratio=(0.7, 0.84, 1.0, 1.16, 1.32),
                 pump_dn_ratio=(0.69, 0.84, 1.0, 1.15, 1.31))


@pytest.fixture(scope="module")
def following(nominal):
    return Parameters(**fields(nominal, **FOLLOWING))


def continuous(params, divide, current):
    band = search_band(params, divide)
    gain = tuning_gain(params, band, lock_voltage(params, band, divide))
    r, c1, c2 = params.filter_r, params.filter_c1, params.filter_c2
    s = control.tf("s")
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    loop = current * impedance * gain / (divide * s)
    _, margin, _, _ = control.margin(loop)
    return control.bandwidth(control.feedback(loop, 1)) / (2 * math.pi), margin


# known answers

def test_nominal_file_loads(nominal):
    assert nominal.reference_hz == 62.5e6
    assert len(nominal.band_hz) == 16
    assert nominal.pump_v is None
    assert nominal.pump(1, 0.9) == (20e-6, 20e-6)
    assert nominal.pump(3, 1.3) == pytest.approx((40e-6, 40e-6))


def test_search_takes_one_band_slower_on_a_high_count(nominal):
    # band 0101 counts 33 at 750 MHz, so the search moves on to 0110
    assert search_band(nominal, 12) == 6
    assert search([800e6] * 4 + [700e6] * 12, 12, 62.5e6) == 4


def test_lock_voltage(nominal):
    vlock = lock_voltage(nominal, 6, 12)
    assert float(nominal.frequency(6, vlock)) == pytest.approx(750e6, rel=1e-6)
    assert 0.9 < vlock < 1.0


@pytest.mark.parametrize("divide", [12, 8])
def test_sampled_loop_matches_continuous_hand_figure(nominal, divide):
    # at 1/30 of the reference the sampling moves little, so the continuous loop is the answer
    bandwidth, margin = continuous(nominal, divide, 20e-6)
    assert 1.8e6 < bandwidth < 2.2e6
    assert bandwidth_hz(nominal, divide) == pytest.approx(bandwidth, rel=0.03)
    assert phase_margin_deg(nominal, divide) == pytest.approx(margin, abs=2.0)


def test_pump_current_moves_bandwidth_and_margin(nominal):
    doubled = Parameters(**fields(nominal, pump_up_a=40e-6, pump_dn_a=40e-6))
    ratio = bandwidth_hz(doubled, 12) / bandwidth_hz(nominal, 12)
    assert 1.6 < ratio < 2.2
    assert phase_margin_deg(doubled, 12) < phase_margin_deg(nominal, 12) - 3
    assert bandwidth_hz(nominal, 12, pump_code=3) == pytest.approx(bandwidth_hz(doubled, 12), rel=1e-6)


def test_filter_fit_recovers_elements():
    hertz = np.geomspace(10e3, 30e6, 18)
    admittance = filter_admittance(hertz, 17.6e3, 26e-12, 1.6e-12)
    assert fit_filter(hertz, admittance) == pytest.approx((17.6e3, 26e-12, 1.6e-12), rel=1e-4)
    doubled = filter_admittance(hertz, 35.2e3, 26e-12, 1.6e-12)
    assert fit_filter(hertz, doubled)[0] == pytest.approx(35.2e3, rel=1e-4)
    swapped = filter_admittance(hertz, 17.6e3, 1.6e-12, 26e-12)
    assert fit_filter(hertz, swapped)[1:] == pytest.approx((1.6e-12, 26e-12), rel=1e-4)


def test_filter_fit_refuses_bad_input():
    hertz = np.geomspace(10e3, 30e6, 18)
    admittance = filter_admittance(hertz, 17.6e3, 26e-12, 1.6e-12)
    with pytest.raises(ModelError, match="need 6"):
        fit_filter(hertz[:4], admittance[:4])
    broken = admittance.copy()
    broken[5] = np.nan
    with pytest.raises(ModelError, match="nan"):
        fit_filter(hertz, broken)
    with pytest.raises(ModelError, match="capacitive"):
        fit_filter(hertz, admittance.conj())
    with pytest.raises(ModelError, match="misses"):
        fit_filter(hertz, admittance + 1j * 2 * np.pi * hertz * 5e-12 * (hertz > 1e6))


# refused inputs

def test_missing_parameter_is_named(nominal):
    values = fields(nominal)
    del values["filter_c1"]
    with pytest.raises(ModelError, match="filter_c1"):
        Parameters(**values)


def test_out_of_range_parameter_is_named(nominal):
    with pytest.raises(ModelError, match="pump_dn_a"):
        Parameters(**fields(nominal, pump_dn_a=2e-3))
    with pytest.raises(ModelError, match=r"band_hz\[3\]"):
        Parameters(**fields(nominal, band_hz=nominal.band_hz[:3] + (-1.0,) + nominal.band_hz[4:]))
    with pytest.raises(ModelError, match="tuning_ratio"):
        Parameters(**fields(nominal, tuning_ratio=tuple(reversed(nominal.tuning_ratio))))
    with pytest.raises(ModelError, match="filter_r"):
        Parameters(**fields(nominal, filter_r="17.6k"))
    with pytest.raises(ModelError, match="tuning_ratio at 0.9 V"):
        Parameters(**fields(nominal, tuning_ratio=tuple(1.05 * r for r in nominal.tuning_ratio)))

    # a preset away from 0.9 V, as vdd/2 gives at 1.89 V, is legal
    assert Parameters(**fields(nominal, vdd=1.89, preset_v=0.945)).preset_v == 0.945


def test_unknown_and_garbled_inputs_fail(nominal, tmp_path):
    with pytest.raises(ModelError, match="pump_a"):
        Parameters(**fields(nominal, pump_a=1.0))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(NOMINAL.read_text().replace("filter_r = 17.6e3", "filter_r = = 17.6e3"))
    with pytest.raises(ModelError, match="not TOML"):
        Parameters.load(garbled)
    with pytest.raises(ModelError, match="can't read"):
        Parameters.load(tmp_path / "absent.toml")
    with pytest.raises(ModelError, match="divide"):
        Controls(divide=10)
    with pytest.raises(ModelError, match="band"):
        Controls(band=16)


def test_dump_and_load_agree(nominal, tmp_path):
    path = tmp_path / "again.toml"
    nominal.dump(path)
    assert Parameters.load(path) == nominal


def test_band_out_of_reach_fails(nominal):
    with pytest.raises(ModelError, match="band 0"):
        lock_voltage(nominal, 0, 12)


# time domain

@pytest.mark.parametrize("step", [500e-12, -500e-12])
def test_phase_step_corrects_with_the_right_sign(nominal, step):
    errors = phase_step(nominal, 6, 12, step, 200)

    # a later reference leaves the feedback edge early, so the error is negative first
    assert errors[0] == pytest.approx(-step, abs=5e-12)
    assert np.sign(errors[1]) == -np.sign(step)
    assert abs(errors[1]) < abs(errors[0])
    assert abs(errors[12]) < 0.2 * abs(step)
    assert np.all(np.abs(errors[-20:]) < 2e-12)


def test_band_table_out_of_order_is_searched_as_measured(nominal):
    # bit order reversed: code k runs as band reverse(k)
    def reverse(code):
        return int(f"{code:04b}"[::-1], 2)

    ordered = [1000e6 * 0.92 ** code for code in range(16)]
    reversed_bits = [ordered[reverse(code)] for code in range(16)]
    assert search(ordered, 12, 62.5e6) == 4
    assert search(reversed_bits, 12, 62.5e6) == 13

    bands = [nominal.band_hz[reverse(code)] for code in range(16)]
    params = Parameters(**fields(nominal, band_hz=bands))
    assert params.band_hz == tuple(bands)
    assert search_band(params, 12) == search(
        [float(params.frequency(code, params.preset_v)) for code in range(16)], 12, 62.5e6)


def test_step_from_lock_matches_phase_step(nominal):
    errors = step_from_state(nominal, 6, 12, 500e-12, 5, 30)
    assert np.allclose(errors[5:], phase_step(nominal, 6, 12, 500e-12, 30), atol=1e-15)
    assert np.all(np.abs(errors[:5] - errors[0]) < 1e-13)


@pytest.mark.parametrize("offset, drift", [(2e-3, 0.0), (0.0, 30e-9)])
def test_faster_start_leaves_feedback_early(nominal, offset, drift):
    # a ring above its lock frequency, or creeping upward, brings fb_clk early
    errors = step_from_state(nominal, 6, 12, 0.0, 6, 1, offset, drift)
    assert errors[3] < errors[0] - 5e-12
    slower = step_from_state(nominal, 6, 12, 0.0, 6, 1, -offset, -drift)
    assert slower[3] > slower[0] + 5e-12


@pytest.mark.parametrize("offset, drift", [(1.5e-3, -20e-9), (-1e-3, 40e-9)])
def test_start_state_fit_recovers_offset_and_drift(nominal, offset, drift):
    errors = step_from_state(nominal, 6, 12, 0.0, 10, 1, offset, drift)[:10]
    found = fit_start_state(nominal, 6, 12, errors)
    assert found[0] == pytest.approx(offset, abs=0.05e-3)
    assert found[1] == pytest.approx(drift, abs=2e-9)


@pytest.mark.parametrize("errors", [[0.0, 1e-12, 2e-12], [0.0, 1e-12, float("nan"), 0.0, 1e-12]])
def test_start_state_fit_refuses_short_or_garbled_runs(nominal, errors):
    with pytest.raises(ModelError):
        fit_start_state(nominal, 6, 12, errors)


def test_pump_mismatch_sets_static_error(nominal):
    strong_dn = Parameters(**fields(nominal, pump_dn_a=21e-6))
    vlock = lock_voltage(nominal, 6, 12)
    errors = phase_step(strong_dn, 6, 12, 0.0, 60)
    expected = static_error(strong_dn, vlock)
    assert expected == pytest.approx(250e-12 * (21 / 20 - 1), rel=1e-6)
    assert np.mean(errors[-20:]) == pytest.approx(expected, abs=1e-12)
    strong_up = Parameters(**fields(nominal, pump_up_a=21e-6))
    assert static_error(strong_up, vlock) < 0
    assert np.mean(phase_step(strong_up, 6, 12, 0.0, 60)[-20:]) == pytest.approx(
        static_error(strong_up, vlock), abs=1e-12)


def test_lock_window_sees_both_signs(nominal):
    loop = Loop(nominal)
    locked = loop.settle_locked(6, 12)
    quiet = loop.cycle(locked)
    assert not quiet.win_up and not quiet.win_dn

    early = Loop(nominal)
    early.settle_locked(6, 12)
    early.cycle(locked, stretch_s=3e-9)
    cycle = early.cycle(locked)
    assert cycle.phase_error_s < -2e-9
    assert cycle.win_dn and not cycle.win_up

    late = Loop(nominal)
    late.settle_locked(6, 12)
    late.cycle(locked, stretch_s=-3e-9)
    cycle = late.cycle(locked)
    assert cycle.phase_error_s > 2e-9
    assert cycle.win_up and not cycle.win_dn


def count_feedback(loop, controls, cycles):
    return sum(sum(1 for _, level in loop.cycle(controls).feedback if level) for _ in range(cycles))


def test_cold_start_reaches_lock_voltage(nominal):
    loop = Loop(nominal)
    assert loop.cycle(Controls()).frequency_hz == 0.0

    # ring start in the preset band, then 16 aux_clk cycles
    start = Controls(band=8, ring_run=True)
    aux = []
    for _ in range(40):
        aux += [edge for edge in loop.cycle(start).aux if edge[1]]
    assert len(aux) >= 16

    # binary search by counting feedback edges over 32 reference cycles
    code = 0
    for bit in (8, 4, 2, 1):
        loop.cycle(Controls(band=code | bit, ring_run=True))
        counting = Controls(band=code | bit, ring_run=True, divider_run=True)
        loop.cycle(counting)
        loop.cycle(counting)
        if count_feedback(loop, counting, 32) >= 32:
            code |= bit
    loop.cycle(Controls(band=code, ring_run=True))
    counting = Controls(band=code, ring_run=True, divider_run=True)
    loop.cycle(counting)
    if count_feedback(loop, counting, 32) >= 33:
        code += 1
    assert code == search_band(nominal, 12)

    # pull-in from the preset
    run = Controls(band=code, ring_run=True, divider_run=True, pump_en=True, preset=False)
    cycles = [loop.cycle(run) for _ in range(400)]
    assert cycles[-1].vctrl == pytest.approx(lock_voltage(nominal, code, 12), abs=1e-3)
    assert cycles[-1].frequency_hz == pytest.approx(750e6, rel=1e-3)
    assert all(abs(cycle.phase_error_s) < 5e-12 for cycle in cycles[-16:])
    assert not any(cycle.win_up or cycle.win_dn for cycle in cycles[-16:])
    assert all(len(cycle.feedback) == 2 for cycle in cycles[-16:])


def test_lost_reference_drives_vctrl_down(nominal):
    loop = Loop(nominal)
    locked = loop.settle_locked(6, 12)
    vlock = loop.cycle(locked).vctrl
    missing = Controls(**{**asdict(locked), "reference": False})
    cycles = [loop.cycle(missing) for _ in range(3)]
    assert all(not cycle.ref_edge for cycle in cycles)
    assert cycles[-1].vctrl < vlock - 0.05
    assert cycles[-1].win_dn


# pump table

def test_pump_is_flat_without_its_table(nominal):
    assert {nominal.pump(1, v) for v in (0.3, 0.5, 0.9, 1.3, 1.6)} == {(20e-6, 20e-6)}
    assert Parameters(**fields(nominal, pump_v=None, pump_up_ratio=None, pump_dn_ratio=None)) == nominal


def test_pump_table_interpolates_and_extends(following):
    assert following.pump(1, 0.9) == pytest.approx((20e-6, 20e-6))
    assert following.pump(1, 0.5) == pytest.approx((14e-6, 13.8e-6))
    assert following.pump(1, 1.2) == pytest.approx((20e-6 * 1.24, 20e-6 * 1.23))
    assert following.pump(3, 1.0) == pytest.approx((40e-6 * 1.08, 40e-6 * 1.075))

    # beyond the ends along the end segments
    assert following.pump(1, 0.4)[0] == pytest.approx(20e-6 * 0.63)
    assert following.pump(1, 1.4)[0] == pytest.approx(20e-6 * 1.40)


def test_pump_currents_scale_the_table(following):
    scaled = Parameters(**fields(following, pump_up_a=30e-6, pump_dn_a=30e-6))
    for vctrl in (0.45, 0.6, 0.82, 1.14, 1.35):
        assert scaled.pump(1, vctrl) == pytest.approx(tuple(1.5 * i for i in following.pump(1, vctrl)))


def test_pump_table_is_checked(nominal):
    with pytest.raises(ModelError, match="come together"):
        Parameters(**fields(nominal, pump_v=FOLLOWING["pump_v"]))
    with pytest.raises(ModelError, match="pump_up_ratio has 4 values"):
        Parameters(**fields(nominal, **{**FOLLOWING, "pump_up_ratio": (0.7, 1.0, 1.16, 1.32)}))
    with pytest.raises(ModelError, match="pump_v spans"):
        Parameters(**fields(nominal, **{**FOLLOWING, "pump_v": (0.6, 0.7, 0.9, 1.1, 1.3)}))
    with pytest.raises(ModelError, match="pump_v is not strictly rising"):
        Parameters(**fields(nominal, **{**FOLLOWING, "pump_v": (0.5, 0.9, 0.7, 1.1, 1.3)}))
    with pytest.raises(ModelError, match="pump_dn_ratio at 0.9 V"):
        Parameters(**fields(nominal, **{**FOLLOWING, "pump_dn_ratio": (0.7, 0.9, 1.1, 1.2, 1.3)}))
    with pytest.raises(ModelError, match=r"pump_up_ratio\[0\]"):
        Parameters(**fields(nominal, **{**FOLLOWING, "pump_up_ratio": (0.0, 0.84, 1.0, 1.16, 1.32)}))


def test_pump_table_dump_and_load_agree(nominal, following, tmp_path):
    path = tmp_path / "following.toml"
    following.dump(path)
    assert "pump_v = [0.5, 0.7, 0.9, 1.1, 1.3]" in path.read_text()
    assert Parameters.load(path) == following
    nominal.dump(path)
    assert "pump_v" not in path.read_text()


def test_bandwidth_follows_the_pump_at_lock(nominal, following):
    for vctrl in (lock_voltage(following, 6, 12), 1.14):
        table = lock_moved(following, 6, 12, vctrl)
        up, dn = table.pump(1, vctrl)
        flat = Parameters(**fields(table, pump_up_a=up, pump_dn_a=dn, pump_v=None, pump_up_ratio=None,
                                   pump_dn_ratio=None))
        assert bandwidth_hz(table, 12, band=6) == pytest.approx(bandwidth_hz(flat, 12, band=6), rel=1e-9)
        assert phase_margin_deg(table, 12, band=6) == pytest.approx(
            phase_margin_deg(flat, 12, band=6), rel=1e-9)
        assert static_error(table, vctrl) == pytest.approx(static_error(flat, vctrl), rel=1e-9)
    assert up == pytest.approx(20e-6 * 1.192)

    # the same ring locked low meets a weaker pump, and high a stronger one
    low = bandwidth_hz(lock_moved(following, 6, 12, 0.82), 12, band=6)
    high = bandwidth_hz(lock_moved(following, 6, 12, 1.14), 12, band=6)
    assert low < bandwidth_hz(following, 12) < high


def test_loop_settles_at_the_static_error_of_the_lock_voltage(following):
    errors = phase_step(following, 6, 12, 500e-12, 200)
    vlock = lock_voltage(following, 6, 12)
    assert abs(errors[1]) < abs(errors[0])
    assert np.mean(errors[-20:]) == pytest.approx(static_error(following, vlock), abs=1e-12)


def test_pump_follows_vctrl_within_a_pulse(nominal, following):
    # from the preset a long UP pulse carries vctrl up, and the pump with it
    def first_cycle(params):
        loop = Loop(params)
        loop.cycle(Controls(band=6, ring_run=True))
        loop.cycle(Controls(band=6, ring_run=True, pump_en=True, preset=False, divider_run=True))
        return loop.v2

    vctrl = first_cycle(following)
    flat = Parameters(**fields(nominal, pump_up_a=following.pump(1, 0.9)[0],
                               pump_dn_a=following.pump(1, 0.9)[1]))
    assert vctrl > first_cycle(flat) > nominal.preset_v


# lock window ends

def test_lock_moved_keeps_the_curve_and_pump(following):
    moved = lock_moved(following, 6, 12, 1.14)
    assert float(moved.frequency(6, 1.14)) == pytest.approx(750e6, rel=1e-9)
    assert moved.tuning_ratio == following.tuning_ratio
    assert moved.pump_up_ratio == following.pump_up_ratio
    assert moved.band_hz[:6] + moved.band_hz[7:] == following.band_hz[:6] + following.band_hz[7:]


def test_acquisition_from_the_preset(nominal, following):
    at_lock = acquisition_s(nominal, 6, 12)
    assert 16 * nominal.period < at_lock < 2e-6
    low = acquisition_s(lock_moved(following, 6, 12, 0.82), 6, 12)
    high = acquisition_s(lock_moved(following, 6, 12, 1.14), 6, 12)
    assert at_lock < low < ACQUISITION_CYCLES * nominal.period
    assert at_lock < high < ACQUISITION_CYCLES * nominal.period

    # a band that can't reach the reference never flags lock
    assert acquisition_s(nominal, 0, 12, cycles=60) is None


# tuning slope

def bent(vctrl):
    """A tuning ratio whose Kvco/f falls from 0.72 /V at 0.5 V to 0.08 /V at 1.3 V."""
    offset = vctrl - 0.9
    return math.exp(0.4 * offset - 0.4 * offset ** 2)


def bent_slope(vctrl):
    return bent(vctrl) * 0.4 * (1 - 2 * (vctrl - 0.9))


# a sweep's points with a 0.1 V gap above the band table's point at 0.9 V
GAPPED = (0.5, 0.76, 0.79, 0.82, 0.85, 0.88, 0.9, 1.0, 1.08, 1.11, 1.14, 1.17, 1.2, 1.3)


def bent_table(nominal, vlock):
    bands = list(nominal.band_hz)
    bands[6] = 750e6 / bent(vlock)
    return Parameters(**fields(nominal, band_hz=tuple(bands), tuning_v=GAPPED,
                               tuning_ratio=tuple(bent(v) for v in GAPPED)))


@pytest.mark.parametrize("vlock", [0.91, 0.95, 0.985])
def test_kvco_at_lock_inside_a_segment_follows_the_curve(nominal, vlock):
    params = bent_table(nominal, vlock)
    found = lock_voltage(params, 6, 12)
    assert 0.9 < found < 1.0
    assert tuning_gain(params, 6, found) == pytest.approx(params.band_hz[6] * bent_slope(found), rel=0.015)


@pytest.mark.parametrize("vlock", [0.91, 0.985])
def test_segment_chord_misses_the_curve(nominal, vlock):
    # the slope of the table itself, 5 mV each side, is the chord of the 0.9 to 1.0 V segment
    params = bent_table(nominal, vlock)
    found = lock_voltage(params, 6, 12)
    chord = (float(params.frequency(6, found + 5e-3)) - float(params.frequency(6, found - 5e-3))) / 10e-3
    assert abs(chord / (params.band_hz[6] * bent_slope(found)) - 1) > 0.05


def test_tuning_slope_of_a_straight_table(nominal):
    # Kvco/f 0.4 /V everywhere: 296 MHz/V in band 6, also between points and at the ends
    for vctrl in (0.5, 0.73, 0.9, 1.02, 1.3):
        assert tuning_gain(nominal, 6, vctrl) == pytest.approx(0.4 * nominal.band_hz[6], rel=1e-9)
        assert tuning_line(nominal, 6, vctrl) == pytest.approx(0.4 * nominal.band_hz[6], rel=1e-9)
    assert tuning_gain(nominal, 3, 0.9) == pytest.approx(0.4 * nominal.band_hz[3], rel=1e-9)


def test_tuning_line_takes_the_nearest_points(nominal):
    # lines through 0.76 to 0.88 V and through 1.08 to 1.2 V see the bend on either side
    params = bent_table(nominal, 0.9)
    below = tuning_line(params, 6, 0.82) / params.band_hz[6]
    above = tuning_line(params, 6, 1.14) / params.band_hz[6]
    assert below == pytest.approx(bent_slope(0.82), rel=0.02)
    assert above == pytest.approx(bent_slope(1.14), rel=0.02)
    assert below > 1.4 * above


def test_tuning_slope_refuses_bad_input(nominal):
    with pytest.raises(ModelError, match="vctrl"):
        tuning_gain(nominal, 6, float("nan"))
    with pytest.raises(ModelError, match="vctrl"):
        tuning_line(nominal, 6, "0.9")
    with pytest.raises(ModelError, match="tuning points"):
        tuning_line(nominal, 6, 0.9, count=len(nominal.tuning_v) + 1)


def model_bench():
    path = Path(__file__).parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sweep_points_are_close_around_any_lock_in_the_window():
    bench = model_bench()
    volts = sorted({bench.BAND_CONTROL, *bench.TUNING_CONTROLS})
    assert FIT_POINTS == 5
    for vctrl in np.arange(0.82, 1.1401, 0.005):
        assert bench.close_points(volts, vctrl), vctrl
    # beyond the window the sweep leaves a gap, and points around lock are swept again
    assert not bench.close_points(volts, 0.7)
    assert not bench.close_points(volts, 1.25)
    assert not bench.close_points(GAPPED, 0.95)
    assert not bench.close_points(volts[:4], 0.9)


def test_settling_counts_for_each_setting():
    bench = model_bench()
    assert bench.per_setting(4, 3) == [4, 4, 4]
    assert bench.per_setting([4, 4, 12], 3) == [4, 4, 12]
    with pytest.raises(bench.BenchError, match="2 settling counts for 3"):
        bench.per_setting([4, 12], 3)


class StubBench:
    corner = "tt_027C_1v80"
    timepoints = {}

    @staticmethod
    def cpu_total():
        return 0.0


def test_unlocked_search_stops_with_the_logic_horizons(nominal, capsys):
    bench = model_bench()
    started = bench.resource.getrusage(bench.resource.RUSAGE_SELF)
    with pytest.raises(SystemExit) as stop:
        bench.stop_unlocked(StubBench(), started, nominal.preset_v,
                            {"tuning_v": nominal.tuning_v, "tuning_ratio": nominal.tuning_ratio},
                            nominal.band_hz, 1.0, 0, 60.0, "band 0 does not reach 750 MHz")
    assert stop.value.code == 0
    printed = capsys.readouterr()
    assert "cold_start_us = 30.000\nrelock_us = 18.000\n" in printed.out
    assert "lower bounds" in printed.out
    assert "band 0000" in printed.err
    assert "bandwidth_mhz" not in printed.out
