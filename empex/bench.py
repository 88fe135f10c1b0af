import atexit
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from empex import measure, work

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [ROOT / "spice" / name for name in ("auxdiv.spice", "ring_taps.spice", "phase_buffers.spice",
                                             "empex_core.spice")]
BUFFERS_LEVEL = "phase_buffers.spice"
NEEDED = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
          "SIGNOFF_TEMP"]

# an ngspice line that voids a run
FATAL = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|aborted|"
                   r"simulation interrupted|no such vector", re.IGNORECASE)


# the first Newton pass of an operating point can meet a singular matrix, which the gmin
# stepping that follows resolves
RECOVERED = re.compile(r"^\s*Note: Dynamic gmin stepping completed")
RECOVERY_LINES = 4

# ngspice's line for a measure that finds no answer
MEASURE_MISS = re.compile(r"^\s*Error: measure\s+(\S+)\s")


def recovered(lines, index):
    """A singular-matrix warning that the next lines show resolved by gmin stepping."""
    if not lines[index].lstrip().startswith("Warning: singular matrix"):
        return False
    return any(RECOVERED.search(line) for line in lines[index + 1:index + 1 + RECOVERY_LINES])


def expected_miss(line, may_fail):
    """The error line of a measure that the deck expects may fail and has a fallback for."""
    found = MEASURE_MISS.match(line)
    return found is not None and found.group(1) in may_fail


def first_fatal(output, may_fail=()):
    """The first line of an ngspice log that voids its run, or None. may_fail names measures
    whose failure the deck handles itself."""
    lines = output.splitlines()
    for index, line in enumerate(lines):
        if FATAL.search(line) and not recovered(lines, index) and not expected_miss(line, may_fail):
            return line.strip()
    return None


# time points a period that every ring run needs wherever a frequency, period, phase or count is read
FEWEST_STEPS = 50

# After each breakpoint ngspice cuts the integration order to one and the step to a tenth of the
# interval, so a breakpoint interval takes five to six time points. Twelve intervals a ring period
# gave 64 to 81 points a period on the outputs bench's start-up at tt.
BREAKPOINTS_PER_PERIOD = 12


def breakpoints(first, last, step):
    """PWL points of a source that holds 0 V, with a breakpoint every step from first to last, so
    that ngspice steps no longer than that over the window."""
    count = int((last - first) / step) + 1
    return " ".join(["0 0"] + [f"{first + k * step:.6e} 0" for k in range(count)])


class BenchError(RuntimeError):
    pass


def cpu_split(spice):
    """The line that CI's count reads: ngspice's CPU and the rest of this process's and its children's."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return f"# cpu split: ngspice {spice:.1f} s, other {max(total - spice, 0.0):.1f} s"


# every bench of the process, for the split line printed once at exit, a failed run's too
OPENED = []


def print_split():
    if OPENED:
        print(cpu_split(sum(bench.cpu_total() for bench in OPENED)), flush=True)


atexit.register(print_split)


def fail(bench, error):
    print(f"{bench}: {error}", file=sys.stderr)
    sys.exit(1)


class Bench:
    """One corner's run folder, models and netlist, as signoff hands them to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in NEEDED if not environ.get(name)]
        if missing:
            raise BenchError("not set: " + " ".join(missing))
        for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
            if not Path(environ[name]).is_file():
                raise BenchError(f"{name} {environ[name]} is not a file")
        for level in LEVELS:
            if not level.is_file():
                raise BenchError(f"missing {level.relative_to(ROOT)}")
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = environ["SIGNOFF_CORNER"]
        self.process = environ.get("SIGNOFF_PROCESS", "")
        self.seed = environ.get("SIGNOFF_SEED", "")
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise BenchError(f"corner setting is not a number ({error})") from None
        self.cpu = {}
        self.timepoints = {}
        OPENED.append(self)

    def includes(self, levels=True, buffers=True):
        """The models, the cells and the levels above them. buffers=False puts the phase buffers'
        input stages (buffer_inputs) in place of the buffers, for ring runs with the outputs
        disabled that read no phase output."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if levels:
            for level in LEVELS:
                if level.name == BUFFERS_LEVEL and not buffers:
                    level = self.folder / "buffer_inputs.spice"
                    level.write_text(buffer_inputs(self.netlist.read_text(errors="replace")))
                lines.append(f".include {level}")
        lines.append(f".temp {self.temp:g}")
        return "\n".join(lines)

    @staticmethod
    def options(klu=True):
        """Transient options. Device bypass (bypass=1) cut a ring-level run by a fifth, but with the
        previous solution as the first guess it let the operating point of the next run in the same
        deck converge falsely (a ring at ss read 1.1 GHz where it runs at 680 MHz), so it stays off.
        klu=False keeps ngspice's default solver."""
        return ".option method=trap klu" if klu else ".option method=trap"

    def control(self, analysis, vectors, data):
        # numdgt=15 keeps the time points that ngspice places within a femtosecond of a breakpoint
        # distinct in the written table
        return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                          "set numdgt=15", analysis, "rusage all", f"wrdata {data} {' '.join(vectors)}", ".endc"])

    def run(self, name, text, stop=None, data=None, may_fail=()):
        """Run one deck; a failed or short run raises. stop and data check the end of a transient;
        may_fail names measures that the deck expects may fail and handles itself."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text if text.endswith("\n") else text + "\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            try:
                result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                        stdout=output, stderr=subprocess.STDOUT)
            except OSError as error:
                raise BenchError(f"{name}: can't run ngspice ({error})") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        output = log.read_text(errors="replace")
        found = re.findall(r"Transient timepoints\s*=\s*(\d+)", output)
        if found:
            self.timepoints[name] = int(found[-1])
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exit {result.returncode}, see {log}")
        fatal = first_fatal(output, may_fail)
        if fatal is not None:
            raise BenchError(f"{name}: {fatal} (see {log})")
        # CI's count reads every log, so a deck without rusage fails here and not only in CI
        try:
            work.log_work(output, name)
        except measure.MeasureError as error:
            raise BenchError(f"{error} (the deck needs rusage all)") from None
        if data is not None:
            wave = self.wave(data)
            if stop is not None and wave["time"][-1] < stop * (1 - 1e-6):
                raise BenchError(f"{name}: ends at {wave['time'][-1]:.4g} s, before {stop:.4g} s")
            return wave
        return output

    def wave(self, name):
        path = self.folder / (name if "." in name else f"{name}.txt")
        try:
            return measure.read_wrdata(path)
        except measure.MeasureError as error:
            raise BenchError(str(error)) from None

    def cpu_total(self):
        return sum(self.cpu.values())


def read_columns(path, names):
    """A wrdata table of an ac run, whose first column is the frequency."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read {path.name} ({error.strerror})") from None
    if not lines or lines[0].split() != names:
        raise BenchError(f"{path.name} does not start with the header {' '.join(names)}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path.name} holds a field that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 2:
        raise BenchError(f"{path.name} is not a table of {len(names)} columns")
    return {name: rows[:, k] for k, name in enumerate(names)}


def subckt_lines(netlist, name):
    """Ports and device lines of one subcircuit of a netlist, continuation lines joined."""
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    start = next((k for k, line in enumerate(joined)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise BenchError(f"no subcircuit {name} in the netlist")
    body = []
    for line in joined[start + 1:]:
        if line.lower().startswith(".ends"):
            return joined[start].split()[2:], body
        if line and not line.startswith("*"):
            body.append(line)
    raise BenchError(f"subcircuit {name} has no .ends")


def device_width(line):
    found = re.search(r"\bW=([0-9.eE+-]+)(?=\s)", line + " ", re.IGNORECASE)
    if found is None:
        raise BenchError(f"no width in: {line[:60]}")
    return float(found.group(1))


def buffer_inputs(netlist, cell="outbuf"):
    """The level phase_buffers as the ring sees it with the outputs disabled, for ring runs that
    read no phase output. Each buffer keeps the devices whose gate is its input, as drawn; the
    devices whose gates those drive stand in as their gate capacitance, one device of each kind and
    length, as wide as their sum, with drain and source on its body; the output rests at vss
    through 1 kohm. The buffers are 264 of a ring deck's 711 transistors and
    the stand-in 32; the vco bench's probe deck at tt ran in 0.60 of the time with it and read the
    ring in band 1111 0.015 % fast at 1.3 V and 0.12 % fast at 0.5 V. Enabled buffers load the ring
    differently: in place of them the stand-in read the tuning slope 2 % low at ff_n40C_1v89."""
    ports, devices = subckt_lines(netlist, cell)
    if len(ports) != 6:
        raise BenchError(f"{cell} has ports {' '.join(ports)}, not in en rstn out vdd vss")
    source, _, _, _, vdd, vss = ports
    first = [line.split() for line in devices if line.lower().startswith("x") and line.split()[2] == source]
    if not first:
        raise BenchError(f"no device of {cell} has its gate on {source}")
    inner = {words[1] for words in first}
    if len(inner) != 1:
        raise BenchError(f"{cell}'s input devices drive {' '.join(sorted(inner))}, not one net")
    inner = inner.pop()
    loads = {}
    for line in devices:
        words = line.split()
        if words[0].lower().startswith("x") and words[2] == inner:
            length = next((word for word in words if word.lower().startswith("l=")), None)
            if length is None:
                raise BenchError(f"no length in: {line[:60]}")
            key = (words[5], length, words[4])
            loads[key] = loads.get(key, 0.0) + device_width(line)
    stand_in = [f"{' '.join(words[:5])} {' '.join(words[5:])}" for words in first]
    stand_in += [f"xload{k} {body} {inner} {body} {body} {model} {length} W={width:.6g} nf=1"
                 for k, ((model, length, body), width) in enumerate(sorted(loads.items()))]
    lines = [f"* generated by empex/bench.py buffer_inputs from the netlist's {cell}", "",
             f".subckt buffer_input {source} {vdd} {vss}", *stand_in, f".ends buffer_input", "",
             ".subckt phase_buffers " + " ".join(f"n{k}" for k in range(8)) + " out_en out_rstn "
             + " ".join(f"ph{k}" for k in range(8)) + " vdd vss"]
    lines += [f"xout{k} n{k} vdd vss buffer_input" for k in range(8)]
    lines += [f"rout{k} ph{k} vss 1k" for k in range(8)]
    lines += [".ends phase_buffers", ""]
    return "\n".join(lines)


def oscillator_lines(run="run", preset="preset", out_en="out_en", out_rstn="out_rstn",
                     bands=("band3", "band2", "band1", "band0"), pump_en="pump_en",
                     pump_code=("pump_c1", "pump_c0"), vctrl="vctrl", ring_supply="vdd", loop=True):
    """The ring with its taps and buffers, fed by bias and pumpref, with the pump and filter as
    the loads of their bias lines. Benches build on this, so the core's wiring is written once more
    here and nowhere else. up, dn and their complements are idle (pump off) unless a bench drives them.
    loop=False leaves the pump and filter out, for a ring whose vctrl a source holds and whose pump
    unit (icp) nothing reads."""
    band = " ".join(bands)
    loop_lines = [f"xpump up upb dn dnb {pump_en} {pump_code[0]} {pump_code[1]} icp ib_pump {vctrl} vdd vss pump",
                  f"xfilter {vctrl} {preset} ib_filt vdd vss filter"] if loop else []
    return "\n".join([
        "* bias, pump reference, pump and filter" if loop else "* bias and pump reference",
        "xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd vss bias",
        "xpumpref ib_pref i0 vdd vss pumpref",
        *loop_lines,
        "",
        "* ring bias and the pump unit",
        f"xringbias {vctrl} ib_ring i0 {preset} icp nbias pbias {ring_supply} vss ringbias",
        "",
        "* ring with taps and loaded buffers",
        f"xringtaps nbias pbias {run} {band} {out_en} {out_rstn} tap0 tap4",
        f"+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 {ring_supply} vss ring_taps",
        "",
        "* estimated wire loads of the bias lines",
        "cw_ib_ring ib_ring vss 2f", "cw_ib_pref ib_pref vss 2f", "cw_ib_pump ib_pump vss 2f",
        "cw_ib_filt ib_filt vss 2f", "cw_icp icp vss 2f", "cw_i0 i0 vss 2f",
        "cw_nbias nbias vss 2f", "cw_pbias pbias vss 2f",
        f"cw_{vctrl} {vctrl} vss 10f",
    ])


# the four stages' feet and heads, as gate loads where the stages are not simulated
STAGE_FEET = "sky130_fd_pr__nfet_01v8 L=1.2 W=192 nf=1"
STAGE_HEADS = "sky130_fd_pr__pfet_01v8 L=0.3 W=576 nf=1"


def pump_neighbours(vctrl="vctrl", preset="preset"):
    """Bias, pump reference, the ring's bias chain and the filter, for decks that hold the pump but
    not the ring. The pump unit is a copy of the ring's bias current, so the chain stays on
    transistors; the stages' feet and heads stand in as the gate loads of nbias and pbias."""
    return "\n".join([
        "* bias, pump reference, ring bias and filter",
        "xbias ib_ring ib_pref ib_pump ib_filt bias_ok vdd vss bias",
        "xpumpref ib_pref i0 vdd vss pumpref",
        f"xringbias {vctrl} ib_ring i0 {preset} icp nbias pbias vdd vss ringbias",
        f"xfilter {vctrl} {preset} ib_filt vdd vss filter",
        "",
        "* gates of the four stages' feet and heads",
        f"xfeet vss nbias vss vss {STAGE_FEET}",
        f"xheads vdd pbias vdd vdd {STAGE_HEADS}",
        "",
        "* estimated wire loads of the bias lines",
        "cw_ib_ring ib_ring vss 2f", "cw_ib_pref ib_pref vss 2f", "cw_ib_pump ib_pump vss 2f",
        "cw_ib_filt ib_filt vss 2f", "cw_icp icp vss 2f", "cw_i0 i0 vss 2f",
        "cw_nbias nbias vss 2f", "cw_pbias pbias vss 2f", "cw_bias_ok bias_ok vss 2f",
    ])


def tap_loads(mode="mode", rstn="div_rstn"):
    """The first stage of the feedback divider on tap 0 and of the aux divider on tap 4. They are
    all that the ring sees of the dividers, and the later stages held a fifth of a ring deck's
    transistors."""
    return [f"xprescaler tap0 {mode} {rstn} pre vdd vss prescaler",
            "xaux tap4 bias_ok aux aux_b vdd vss div2"]


def nodeset_lines(voltages, driven):
    """.nodeset lines from an earlier operating point, leaving out the nets that sources drive."""
    pairs = [f"v({node})={volts:.6g}" for node, volts in voltages.items() if node not in driven]
    return [".nodeset " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
