#!/usr/bin/env python3
import argparse
import atexit
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from empex.bench import cpu_split  # noqa: E402

RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
TOP = "empex_ctrl"
MODULE = "test_empex_ctrl"
CASES = ["cold_start", "relock", "fast_ring", "lol_write_one_to_clear", "reference_absent",
         "reference_lost", "return_order", "reference_gaps", "fast_aux", "band_override",
         "search_fail", "slower_band", "lowest_lock", "mode_during_search", "divider_release",
         "reference_lost_in_search", "bias_dip"]
MODEL_FIGURES = {"cold_start": "cold_start_us", "relock": "relock_us"}
MODEL_EXTRAS = {"cold_start": ("cold_start_unlocked", "cold_start_horizon_us"),
                "relock": ("relock_unlocked", "relock_horizon_us")}


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def arguments():
    parser = argparse.ArgumentParser(description="controller bench in Icarus around the loop model")
    parser.add_argument("--parameters", type=Path, help="one parameter set for every case run")
    parser.add_argument("--cases", help="comma-separated cases to run (default: all)")
    parser.add_argument("--report", type=Path, help="JSON file for cold_start_us and relock_us")
    options = parser.parse_args()
    if options.cases:
        options.cases = [name.strip() for name in options.cases.split(",") if name.strip()]
        unknown = [name for name in options.cases if name not in CASES]
        if unknown:
            parser.error("unknown case " + ", ".join(unknown))
    else:
        options.cases = list(CASES)
    if options.parameters is not None:
        options.parameters = options.parameters.resolve()
        if not options.parameters.is_file():
            parser.error(f"no parameter file {options.parameters}")
    if options.report is not None and options.parameters is None:
        parser.error("--report needs --parameters")
    return options


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not found:
        fail(f"no SystemVerilog under {RTL}")
    return found


def run_cases(work, cases, parameters):
    try:
        from cocotb_tools.runner import get_results, get_runner
    except ImportError as error:
        fail(f"cocotb can't be imported ({error})")

    results = work / "cases"
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)
    sys.path[:0] = [str(TESTS), str(ROOT)]
    # Assert rewriting is kept to the test modules, because cocotb otherwise rewrites every module
    # imported and the model's scipy and control imports then take about 20 s of CPU.
    environment = {"EMPEX_LOGIC_RESULTS": str(results),
                   "COCOTB_REWRITE_ASSERTION_FILES": "test_empex_ctrl.py closed_loop.py"}
    if parameters is not None:
        environment["EMPEX_LOGIC_PARAMETERS"] = str(parameters)

    runner = get_runner("icarus")
    log = work / "cocotb.log"
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=work / "sim_build",
                     timescale=("1ps", "1ps"), always=True, log_file=work / "build.log")
    except (RuntimeError, SystemExit) as error:
        fail(f"Icarus can't compile the RTL ({error}), see {work / 'build.log'}")
    try:
        runner.test(hdl_toplevel=TOP, test_module=MODULE, testcase=cases,
                    build_dir=work / "sim_build", test_dir=work / "run",
                    results_xml=str(work / "results.xml"), extra_env=environment,
                    seed=1, log_file=log)
    except (RuntimeError, SystemExit) as error:
        fail(f"the cocotb run stopped ({error}), see {log}")

    xml = work / "results.xml"
    if not xml.is_file():
        fail(f"cocotb wrote no {xml}, see {log}")
    try:
        tests, failed = get_results(xml)
    except (RuntimeError, SyntaxError, ValueError) as error:
        fail(f"{xml} can't be read ({error})")
    if tests != len(cases):
        fail(f"{xml} lists {tests} cases, not {len(cases)}")

    records = {}
    for case in cases:
        path = results / f"{case}.json"
        if not path.is_file():
            fail(f"case {case} did not finish, see {log}")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            fail(f"{path} is not JSON ({error})")
        if not record.get("finished") or not isinstance(record.get("failures"), list):
            fail(f"case {case} left an incomplete record in {path}")
        records[case] = record
    if failed != sum(1 for record in records.values() if record["failures"]):
        fail(f"{xml} counts {failed} failed cases, which the case records don't show")
    return records


def run_reset(work):
    image = work / "reset.vvp"
    compile_log = work / "reset_build.log"
    command = ["iverilog", "-g2012", "-o", str(image), str(TESTS / "reset_tb.sv")]
    with open(compile_log, "w") as output:
        result = subprocess.run(command + [str(path) for path in sources()],
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"Icarus can't compile the reset test, see {compile_log}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"the reset test stopped with exit {result.returncode}, see {work / 'reset.log'}")
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    checked = re.findall(r"^checked_bits = (\d+)$", result.stdout, re.MULTILINE)
    if len(found) != 1 or len(checked) != 1 or int(checked[0]) == 0:
        fail(f"the reset test printed no count of unknown outputs, see {work / 'reset.log'}")
    return int(found[0])


def main():
    atexit.register(lambda: print(cpu_split(0.0), flush=True))
    options = arguments()
    for tool in ["iverilog", "vvp"]:
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    before = children_cpu()
    records = run_cases(work, options.cases, options.parameters)
    failures = sum(len(record["failures"]) for record in records.values())
    for case, record in records.items():
        for text in record["failures"]:
            print(f"logic: {case}: {text}", file=sys.stderr)

    # A late lock is a figure for signoff to judge, so only a missing lock stops the report.
    if options.report is not None:
        figures = {}
        for case in options.cases:
            name = MODEL_FIGURES.get(case)
            if name is None:
                continue
            value = records[case]["figures"].get(name)
            if value is None:
                fail(f"case {case} reached no lock, so it gives no {name}")
            figures[name] = value
            for extra in MODEL_EXTRAS.get(case, ()):
                if extra not in records[case]["figures"]:
                    fail(f"case {case} gives no {extra}")
                figures[extra] = records[case]["figures"][extra]
        figures["logic_failures"] = failures
        options.report.write_text(json.dumps(figures, indent=1) + "\n")
        return

    unknown = run_reset(work)
    print(f"failures = {failures}")
    print(f"cases = {len(records)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {children_cpu() - before:.1f}")


if __name__ == "__main__":
    main()
