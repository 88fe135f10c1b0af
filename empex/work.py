import argparse
import json
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

from empex.measure import MeasureError

ITERATIONS = re.compile(r"^Total iterations\s*=\s*(\d+)\s*$", re.MULTILINE)
EQUATIONS = re.compile(r"^Circuit Equations\s*=\s*(\d+)\s*$", re.MULTILINE)
CPU_SPLIT = re.compile(r"^# cpu split: ngspice ([0-9.]+) s, other ([0-9.]+) s$", re.MULTILINE)
BUDGET_KEY = "ci_cpu_budget"
GIGA = 1e9


def log_work(text, name="log"):
    """ngspice's own count of a run: its last Total iterations times its last Circuit Equations."""
    iterations = ITERATIONS.findall(text)
    equations = EQUATIONS.findall(text)
    if not iterations or not equations:
        missing = " and ".join(label for label, found in (("Total iterations", iterations),
                                                          ("Circuit Equations", equations)) if not found)
        raise MeasureError(f"{name}: no {missing} line")
    return int(iterations[-1]) * int(equations[-1])


def folder_work(folder):
    """Summed work and deck count of a run folder and its subfolders. Every deck NAME.sp has its
    log NAME.log beside it."""
    folder = Path(folder)
    decks = sorted(folder.rglob("*.sp"))
    total = 0
    for deck in decks:
        log = deck.with_suffix(".log")
        if not log.is_file():
            raise MeasureError(f"{deck}: no log beside the deck")
        total += log_work(log.read_text(errors="replace"), str(log))
    return total, len(decks)


def folder_cpu(folder):
    """ngspice and other CPU seconds of a run folder, from the one split line of its command log."""
    log = Path(folder) / "command.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{log}: {error.strerror}") from None
    found = CPU_SPLIT.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} cpu split lines, not one")
    return tuple(float(value) for value in found[0])


def simulating_benches(config):
    """Benches of a configuration that simulate cells, and so must leave ngspice logs."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: {error}") from None
    return {bench["name"] for bench in data.get("bench", []) if bench.get("cell")}


def run_folders(out):
    """(group, bench, folder) of every bench run of a signoff run: the spec check's under
    spec/BENCH/POINT, each fault's under faults/NAME/run/spec/BENCH/POINT."""
    out = Path(out)
    found = []
    for spec, group in [(out / "spec", None)] + [(fault / "run" / "spec", f"fault {fault.name}")
                                                  for fault in sorted((out / "faults").glob("*"))
                                                  if fault.is_dir()]:
        for bench in sorted(path for path in spec.glob("*") if path.is_dir()):
            for point in sorted(path for path in bench.glob("*") if path.is_dir()):
                found.append((group or bench.name, bench.name, point))
    if not found:
        raise MeasureError(f"{out}: no bench run folder")
    return found


def account(out, simulating):
    """Every run of a signoff run folder with its work and CPU."""
    runs = []
    for group, bench, folder in run_folders(out):
        work, decks = folder_work(folder)
        if bench in simulating and decks == 0:
            raise MeasureError(f"{folder}: bench {bench} simulates cells but left no ngspice log")
        spice, other = folder_cpu(folder)
        runs.append({"group": group, "bench": bench, "folder": str(folder), "work": work, "decks": decks,
                     "spice_s": spice, "other_s": other})
    return runs


def pending_keys(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


def run_reference(deck, folder):
    """Run the reference deck once and keep its CPU seconds and work."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    target = folder / "reference.sp"
    target.write_text(Path(deck).read_text().replace("$PDK_ROOT", pdk))
    log = folder / "reference.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", target.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise MeasureError(f"reference deck: ngspice exit {result.returncode}, see {log}")
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    record = {"cpu_s": seconds, "work": log_work(log.read_text(errors="replace"), str(log))}
    (folder / "reference.json").write_text(json.dumps(record) + "\n")
    return record


def read_reference(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: no reference record ({error})") from None
    seconds, work = record.get("cpu_s"), record.get("work")
    if not isinstance(seconds, (int, float)) or not isinstance(work, int) or seconds <= 0 or work <= 0:
        raise MeasureError(f"{path}: reference record without positive cpu_s and work")
    return float(seconds), work


def summary(runs):
    """Work and CPU summed by group, the largest group first."""
    groups = {}
    for run in runs:
        entry = groups.setdefault(run["group"], {"work": 0, "spice_s": 0.0, "other_s": 0.0, "runs": 0,
                                                 "largest": 0})
        entry["work"] += run["work"]
        entry["spice_s"] += run["spice_s"]
        entry["other_s"] += run["other_s"]
        entry["runs"] += 1
        entry["largest"] = max(entry["largest"], run["work"])
    return dict(sorted(groups.items(), key=lambda item: -item[1]["work"]))


def over_limits(runs, total_limit, run_limit):
    """The ways in which the runs pass the budget: the sum, and each spec-check run of a bench."""
    total = sum(run["work"] for run in runs)
    problems = []
    if total > total_limit:
        problems.append(f"the whole count {total / GIGA:.2f} G is over {total_limit / GIGA:g} G")
    for run in runs:
        if not run["group"].startswith("fault ") and run["work"] > run_limit:
            problems.append(f"{run['folder']} counts {run['work'] / GIGA:.2f} G, over "
                            f"{run_limit / GIGA:g} G for a bench at one point")
    return problems


def report(outs, configs, reference, pending, total_limit, run_limit):
    seconds, work = read_reference(reference)
    simulating = set()
    for config in configs:
        simulating |= simulating_benches(config)
    runs = [run for out in outs for run in account(out, simulating)]
    total = sum(run["work"] for run in runs)
    spice = sum(run["spice_s"] for run in runs)
    other = sum(run["other_s"] for run in runs)
    print(f"counted work: {total / GIGA:.2f} G of ngspice iterations times circuit equations over "
          f"{len(runs)} bench runs ({sum(run['decks'] for run in runs)} decks)")
    print(f"reference deck: {work / GIGA:.4f} G in {seconds:.2f} CPU s, so one reference unit is "
          f"{seconds:.2f} s here")
    print(f"{'group':<28} {'G':>7} {'share':>7} {'largest run G':>14} {'ngspice s':>10} {'other s':>9} "
          f"{'other units':>12}")
    for name, entry in summary(runs).items():
        print(f"{name:<28} {entry['work'] / GIGA:7.3f} {100 * entry['work'] / total:6.1f}% "
              f"{entry['largest'] / GIGA:14.3f} {entry['spice_s']:10.0f} {entry['other_s']:9.0f} "
              f"{entry['other_s'] / seconds:12.1f}")
    print(f"{'all':<28} {total / GIGA:7.3f} {100.0:6.1f}% {'':>14} {spice:10.0f} {other:9.0f} "
          f"{other / seconds:12.1f}")
    print("CPU seconds are recorded beside the count and set no limit")
    problems = over_limits(runs, total_limit, run_limit)
    for problem in problems:
        print(f"work: {problem}")
    if not problems:
        print(f"work within budget: {total / GIGA:.2f} G of {total_limit / GIGA:g} G, each bench run "
              f"within {run_limit / GIGA:g} G")
        return 0
    if BUDGET_KEY in pending_keys(pending):
        print(f"work over budget, open in {pending} as {BUDGET_KEY}")
        return 0
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m empex.work")
    commands = parser.add_subparsers(dest="command", required=True)
    reference = commands.add_parser("reference")
    reference.add_argument("deck", type=Path)
    reference.add_argument("folder", type=Path)
    totals = commands.add_parser("report")
    totals.add_argument("outs", type=Path, nargs="+")
    totals.add_argument("--config", type=Path, action="append", required=True)
    totals.add_argument("--reference", type=Path, required=True)
    totals.add_argument("--pending", type=Path, required=True)
    totals.add_argument("--limit", type=float, required=True, help="whole count in G")
    totals.add_argument("--run-limit", type=float, required=True, help="one bench run in G")
    options = parser.parse_args(argv)
    try:
        if options.command == "reference":
            record = run_reference(options.deck, options.folder)
            print(f"reference deck: {record['work'] / GIGA:.4f} G in {record['cpu_s']:.2f} CPU s")
            return 0
        return report(options.outs, options.config, options.reference, options.pending,
                      options.limit * GIGA, options.run_limit * GIGA)
    except MeasureError as error:
        print(f"work: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
