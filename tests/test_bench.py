from pathlib import Path

import pytest

from empex.bench import BenchError, breakpoints, buffer_inputs, device_width, first_fatal, nodeset_lines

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


BUFFER = (Path(__file__).parent / "cases" / "buffer_netlist.spice").read_text()


def stand_in_devices(text):
    body = text.split(".subckt buffer_input", 1)[1].split(".ends", 1)[0]
    return [line.split() for line in body.splitlines()[1:] if line.strip()]


def test_buffer_inputs_keep_the_input_devices_and_lump_their_loads():
    devices = stand_in_devices(buffer_inputs(BUFFER))
    assert [words[0] for words in devices[:2]] == ["Xxip", "Xxin"]
    assert devices[0][-1] == "m=1" and "ad='int((nf+1)/2)" in " ".join(devices[0])
    loads = {words[5]: words for words in devices[2:]}
    assert len(devices) == 4
    nfet, pfet = loads["sky130_fd_pr__nfet_01v8"], loads["sky130_fd_pr__pfet_01v8"]
    assert nfet[1:5] == ["vss", "inb", "vss", "vss"] and "W=0.7" in nfet
    assert pfet[1:5] == ["vdd", "inb", "vdd", "vdd"] and "W=1.5" in pfet


def test_buffer_inputs_lump_the_same_whatever_the_device_order():
    lines = BUFFER.splitlines()
    first, last = (next(k for k, line in enumerate(lines) if line.startswith(name)) for name in ("Xa", "Xe"))
    lines[first], lines[last] = lines[last], lines[first]
    reordered = "\n".join(lines)
    assert reordered != BUFFER
    assert stand_in_devices(buffer_inputs(reordered))[2:] == stand_in_devices(buffer_inputs(BUFFER))[2:]


def test_buffer_inputs_give_eight_buffers_with_resting_outputs():
    text = buffer_inputs(BUFFER)
    assert ".subckt phase_buffers n0 n1 n2 n3 n4 n5 n6 n7 out_en out_rstn ph0" in text
    assert sum(line.startswith("xout") for line in text.splitlines()) == 8
    assert "rout7 ph7 vss 1k" in text


def test_buffer_inputs_fail_without_the_cell():
    with pytest.raises(BenchError, match="no subcircuit outbuf"):
        buffer_inputs(BUFFER.replace(".subckt outbuf", ".subckt outbuf_old"))


def test_buffer_inputs_fail_on_a_cut_netlist():
    with pytest.raises(BenchError, match="no .ends"):
        buffer_inputs(BUFFER.rsplit(".ends", 1)[0])


def test_buffer_inputs_fail_when_the_input_drives_two_nets():
    with pytest.raises(BenchError, match="not one net"):
        buffer_inputs(BUFFER.replace("Xxin inb in", "Xxin inc in"))


def test_buffer_inputs_fail_on_a_device_without_width():
    with pytest.raises(BenchError, match="no width"):
        buffer_inputs(BUFFER.replace("L=0.15 W=0.4 nf=1", "L=0.15 nf=1"))


def test_buffer_inputs_read_lower_case_parameters_as_signoff_writes_them():
    lower = BUFFER.replace(" L=", " l=").replace(" W=", " w=")
    devices = stand_in_devices(buffer_inputs(lower))
    widths = sorted(device_width(" ".join(words)) for words in devices[2:])
    assert widths == [0.7, 1.5]


def test_read_columns_reads_an_ac_table_and_refuses_garbled_ones(tmp_path):
    from empex.bench import read_columns
    names = ["frequency", "hertz", "yreal", "yimag"]
    path = tmp_path / "ac.txt"
    path.write_text("frequency hertz yreal yimag\n1e4 1e4 2e-6 -3e-7\n1e5 1e5 4e-6 -5e-6\n")
    table = read_columns(path, names)
    assert list(table["hertz"]) == [1e4, 1e5] and list(table["yimag"]) == [-3e-7, -5e-6]
    for text in ["hertz yreal yimag\n1 2 3\n4 5 6\n", "frequency hertz yreal yimag\n1 2 x 4\n1 2 3 4\n",
                 "frequency hertz yreal yimag\n1 2 3 4\n", ""]:
        path.write_text(text)
        with pytest.raises(BenchError):
            read_columns(path, names)
    with pytest.raises(BenchError):
        read_columns(tmp_path / "absent.txt", names)
