from empex.bench import breakpoints, first_fatal, nodeset_lines

RECOVERED = """early = 8.386268e-09
Warning: singular matrix:  check node q.xbias.xq3#emitter

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""

UNRECOVERED = """Warning: singular matrix:  check node vctrl

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true source stepping
"""


def test_clean_log_passes():
    assert first_fatal("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") is None


def test_singular_matrix_resolved_by_gmin_stepping_passes():
    assert first_fatal(RECOVERED) is None


def test_singular_matrix_left_unresolved_fails():
    assert first_fatal(UNRECOVERED).startswith("Warning: singular matrix")


def test_singular_matrix_outside_a_warning_fails():
    assert first_fatal("Error: singular matrix\nNote: Dynamic gmin stepping completed\n") is not None


def test_stopped_transient_fails():
    assert first_fatal("doAnalyses: TRAN:  Timestep too small\n") is not None


MISSED = """Error: measure  late  when(WHEN) : out of interval
 meas tran late when v(tap0)=0.9 rise=10 failed!
"""


def test_failed_measure_voids_the_run_unless_the_deck_expects_it():
    assert first_fatal(MISSED).startswith("Error: measure  late")
    assert first_fatal(MISSED, may_fail=("early", "late")) is None
    assert first_fatal(MISSED, may_fail=("lat", "early")) is not None


def test_expected_measure_miss_does_not_hide_a_later_error():
    assert first_fatal(MISSED + "Error: no such vector period\n", may_fail=("late",)) is not None


def test_breakpoints_cover_the_window_at_the_step():
    points = breakpoints(1e-6, 1.0004e-6, 100e-12).split()
    times = [float(value) for value in points[0::2]]
    assert points[:2] == ["0", "0"]
    assert set(points[1::2]) == {"0"}
    assert times[1] == 1e-6 and abs(times[-1] - 1.0004e-6) < 1e-18
    assert len(times) == 6


def test_nodeset_lines_leave_out_driven_nets_and_group_by_eight():
    voltages = {f"n{k}": 0.1 * k for k in range(10)}
    voltages["vdd"] = 1.8
    lines = nodeset_lines(voltages, {"vdd", "n3"})
    assert lines[0] == (".nodeset v(n0)=0 v(n1)=0.1 v(n2)=0.2 v(n4)=0.4 v(n5)=0.5 v(n6)=0.6 "
                        "v(n7)=0.7 v(n8)=0.8")
    assert lines[1:] == [".nodeset v(n9)=0.9"]
    assert nodeset_lines({"vdd": 1.8}, {"vdd"}) == []
