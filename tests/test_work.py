from pathlib import Path

import pytest

from empex import work
from empex.measure import MeasureError

TAIL = """Total elapsed time (seconds) = 35.118
Total iterations = {iterations}
Transient iterations = 50441
Circuit Equations = {equations}
Circuit original non-zeroes = 9446
ngspice-45 done
"""

CONFIG = """
[[bench]]
name = "ring"
cell = ["ring"]
command = "python3 benches/ring.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "no corner acts"
"""


def split(spice, other):
    return f"# cpu split: ngspice {spice:.1f} s, other {other:.1f} s\n"


def make_run(folder, decks, spice=10.0, other=2.0):
    folder.mkdir(parents=True)
    for name, (iterations, equations) in decks.items():
        (folder / f"{name}.sp").write_text("title\n.end\n")
        (folder / f"{name}.log").write_text(TAIL.format(iterations=iterations, equations=equations))
    (folder / "command.log").write_text("figure = 1\n" + split(spice, other))


def test_log_work_is_the_product_of_the_last_counts():
    text = TAIL.format(iterations=100, equations=7) + TAIL.format(iterations=50586, equations=1554)
    assert work.log_work(text) == 50586 * 1554


def test_log_without_either_line_fails():
    with pytest.raises(MeasureError, match="Circuit Equations"):
        work.log_work("Total iterations = 12\n")
    with pytest.raises(MeasureError, match="Total iterations"):
        work.log_work("Circuit Equations = 12\n")
    with pytest.raises(MeasureError):
        work.log_work("Total iterations = twelve\nCircuit Equations = 12\n")


def test_folder_work_adds_every_deck_and_its_subfolders(tmp_path):
    make_run(tmp_path / "run", {"first": (1000, 30), "second": (200, 400)})
    make_run(tmp_path / "run" / "window", {"third": (5, 7)})
    assert work.folder_work(tmp_path / "run") == (1000 * 30 + 200 * 400 + 5 * 7, 3)


def test_deck_without_log_fails(tmp_path):
    make_run(tmp_path / "run", {"first": (1000, 30)})
    (tmp_path / "run" / "lost.sp").write_text("title\n.end\n")
    with pytest.raises(MeasureError, match="no log"):
        work.folder_work(tmp_path / "run")


def test_cpu_split_line_is_read_once(tmp_path):
    make_run(tmp_path / "run", {"first": (1, 1)}, spice=12.5, other=3.25)
    assert work.folder_cpu(tmp_path / "run") == (12.5, 3.2)
    (tmp_path / "run" / "command.log").write_text(split(1, 2) + split(3, 4))
    with pytest.raises(MeasureError, match="2 cpu split lines"):
        work.folder_cpu(tmp_path / "run")
    (tmp_path / "run" / "command.log").unlink()
    with pytest.raises(MeasureError):
        work.folder_cpu(tmp_path / "run")


def signoff_out(root):
    out = root / "empex"
    make_run(out / "spec" / "ring" / "tt", {"sweep": (1000, 2000)})
    make_run(out / "spec" / "ring" / "ss", {"sweep": (3000, 2000)})
    make_run(out / "spec" / "logic" / "all", {}, spice=0.0, other=40.0)
    make_run(out / "faults" / "band_order" / "run" / "spec" / "ring" / "tt", {"sweep": (500, 2000)})
    config = root / "empex.toml"
    config.write_text(CONFIG)
    return out, config


def test_runs_are_grouped_by_bench_and_by_fault(tmp_path):
    out, config = signoff_out(tmp_path)
    runs = work.account(out, work.simulating_benches(config))
    groups = work.summary(runs)
    assert list(groups) == ["ring", "fault band_order", "logic"]
    assert groups["ring"]["work"] == 8_000_000 and groups["ring"]["largest"] == 6_000_000
    assert groups["fault band_order"]["work"] == 1_000_000
    assert groups["logic"]["other_s"] == 40.0


def test_simulating_bench_without_log_fails(tmp_path):
    out, config = signoff_out(tmp_path)
    make_run(out / "spec" / "ring" / "ff", {})
    with pytest.raises(MeasureError, match="left no ngspice log"):
        work.account(out, work.simulating_benches(config))


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "empex" / "spec").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no bench run folder"):
        work.run_folders(tmp_path / "empex")


def test_limits_catch_the_sum_and_one_run_in_either_order():
    small = {"group": "ring", "folder": "a", "work": 1_000_000_000}
    large = {"group": "loop", "folder": "b", "work": 3_000_000_000}
    fault = {"group": "fault x", "folder": "c", "work": 3_000_000_000}
    for runs in ([small, large], [large, small]):
        problems = work.over_limits(runs, 18e9, 2.5e9)
        assert len(problems) == 1 and "b counts 3.00 G" in problems[0]
    assert work.over_limits([small, fault], 18e9, 2.5e9) == []
    assert "whole count 7.00 G" in work.over_limits([small, fault, fault], 6e9, 2.5e9)[0]


def test_report_fails_over_budget_unless_the_budget_is_open(tmp_path, capsys):
    out, config = signoff_out(tmp_path)
    reference = tmp_path / "reference.json"
    reference.write_text('{"cpu_s": 10.0, "work": 20000000}\n')
    pending = tmp_path / "pending"
    pending.write_text("empex:spec:bandwidth_high  2.5 MHz at ff\n")
    arguments = ([out], [config], reference, pending)
    assert work.report(*arguments, 9e6, 6e6) == 0
    shown = capsys.readouterr().out
    assert "0.01 G" in shown and "one reference unit is 10.00 s" in shown
    assert work.report(*arguments, 8e6, 6e6) == 1
    pending.write_text(pending.read_text() + "ci_cpu_budget  over by a little\n")
    assert work.report(*arguments, 8e6, 6e6) == 0


def test_garbled_reference_fails(tmp_path):
    reference = tmp_path / "reference.json"
    for text in ["", "{}", '{"cpu_s": 0, "work": 5}', '{"cpu_s": "ten", "work": 5}']:
        reference.write_text(text)
        with pytest.raises(MeasureError):
            work.read_reference(reference)
    with pytest.raises(MeasureError):
        work.read_reference(tmp_path / "absent.json")
