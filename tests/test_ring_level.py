import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from empex import measure
from empex.bench import BenchError, first_fatal

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

VDD = 1.8
RELEASE = loop.RING_RELEASE + loop.EDGE
OPERATING_POINT = "Initial Transient Solution\n\nNode Voltage\n---- -------\nvctrl 0.9\n\n"


class FakeBench:
    """Runs a ring level deck's control lines the way ngspice does, on a ring that starts at the
    release and runs at the rate of its band from then on."""

    def __init__(self, rates, echo=None):
        self.vdd = VDD
        self.rates = rates
        self.echo = echo
        self.decks, self.waves = [], {}

    @staticmethod
    def includes():
        return ""

    @staticmethod
    def options():
        return ""

    def run(self, name, text, may_fail=()):
        self.decks.append(name)
        lines = text.splitlines()
        bits = {}
        for line in lines:
            found = re.match(r"vband(\d) band\d 0 pwl\(0 (\S+)\)", line)
            if found:
                bits[int(found.group(1))] = float(found.group(2)) > VDD / 2
        control = lines[lines.index(".control") + 1:lines.index(".endc")]
        log = OPERATING_POINT + self.control(control, name, bits)
        fatal = first_fatal(log, may_fail)
        if fatal is not None:
            raise BenchError(f"{name}: {fatal}")
        return log

    def control(self, lines, name=None, bits=None):
        vectors, variables, log, wave, skipping = {}, {}, [], None, []
        for line in lines:
            words = line.split()
            if skipping:
                skipping[-1] += {"if": 1, "end": -1}.get(words[0], 0)
                if not skipping[-1]:
                    skipping.pop()
                continue
            substituted = re.sub(r"\$&(\w+)", lambda match: f"{vectors[match.group(1)]:.6g}", line)
            if words[0] == "tran":
                step = float(words[1])
                stop = float(variables[words[2][1:]]) if words[2].startswith("$") else float(words[2])
                band = sum(1 << bit for bit, high in bits.items() if high)
                time = np.append(np.arange(0.0, stop - step / 2, step), stop)
                cycles = np.clip(time - RELEASE, 0.0, None) * self.rates[band]
                wave = {"time": time, "v(tap0)": VDD / 2 * (1 - np.cos(2 * np.pi * cycles))}
            elif words[0] == "wrdata":
                self.waves[words[1][:-4]] = wave
            elif words[0] == "alter" and words[1].startswith("vband"):
                bits[int(words[1][5])] = float(words[-2]) > VDD / 2
            elif words[0] == "destroy":
                vectors = {}
            elif words[0] == "let":
                vectors[words[1]] = eval(" ".join(words[3:]), {}, dict(vectors))
            elif words[0] == "meas":
                level = float(re.search(r"=(\S+)", words[4]).group(1))
                rise, delay = (int(words[5].split("=")[1]), float(words[6].split("=")[1]))
                edges = measure.edges(wave["time"], wave["v(tap0)"], level)
                edges = edges[edges > delay]
                if edges.size >= rise:
                    vectors[words[2]] = float(edges[rise - 1])
                else:
                    log.append(f"Error: measure  {words[2]}  when(WHEN) : out of interval")
            elif words[0] == "if":
                if not eval(" ".join(words[1:]), {}, dict(vectors)):
                    skipping.append(1)
            elif words[0] == "echo":
                echoed = substituted.split('"')[1]
                log.append(self.echo(echoed) if self.echo else echoed)
            elif words[0] == "set" and "$&" in line:
                variables[words[1]] = substituted.split('"')[1]
        return "\n".join(log) + "\n"

    def wave(self, name):
        return self.waves[name]


def first_bands(rates, echo=None):
    bench = FakeBench(rates, echo)
    ring = loop.RingLevel(bench)
    points = [(code, loop.PRESET_V, *loop.FIRST_BANDS[code], loop.ROUGH) for code in loop.FIRST_BANDS]
    found = ring.measure("ring_bands", points, ratio=loop.FIRST_RATIO)
    return dict(zip(loop.FIRST_BANDS, found)), bench


# the stop of a run from the run before it

def test_chained_stop_from_a_known_count():
    # 8 periods of 1 ns counted from the 13th edge after 0.3 ns: 21 periods at 0.55 GHz
    lines = loop.chained_stop("ring_stop_1", (0.3e-9, 12, 8), 0.3e-9, 21, 60e-9, 0.55, 0.9)
    assert "meas tran ring_stop_1_first when v(tap0)=0.9 rise=13 td=3e-10" in lines
    assert "meas tran ring_stop_1_last when v(tap0)=0.9 rise=21 td=3e-10" in lines
    scale = float(re.search(r"\+ (\S+) \*", next(line for line in lines if "_ended =" in line)).group(1))
    assert 0.3e-9 + scale * 8e-9 == pytest.approx(0.3e-9 + 21 / 0.55e9, rel=1e-8)


def test_chained_stop_refuses_inconsistent_input():
    window = (0.3e-9, 12, 8)
    for ratio in (0.0, -0.5, 1.2):
        with pytest.raises(BenchError):
            loop.chained_stop("ring_stop_1", window, 0.3e-9, 21, 60e-9, ratio, 0.9)
    with pytest.raises(BenchError):
        loop.chained_stop("ring_stop_1", (0.3e-9, 12, 0), 0.3e-9, 21, 60e-9, 0.55, 0.9)
    with pytest.raises(BenchError):
        loop.chained_stop("ring_stop_1", window, 0.3e-9, 0, 60e-9, 0.55, 0.9)
    with pytest.raises(BenchError):
        loop.chained_stop("ring_stop_1", window, 60e-9, 21, 60e-9, 0.55, 0.9)


# the first two bands in one deck

def test_band_1000_ends_on_the_rate_of_band_0000():
    found, bench = first_bands({0: 1274e6, 8: 807e6})
    assert bench.decks == ["ring_bands"]
    assert found[0] == pytest.approx(1274e6, rel=1e-5)
    assert found[8] == pytest.approx(807e6, rel=1e-5)
    assert bench.waves["ring_bands_1"]["time"][-1] == pytest.approx(RELEASE + 21 / (0.55 * 1274e6), rel=1e-4)


def test_band_1000_keeps_its_bound_when_that_ends_first():
    # 0.55 of 720 MHz is below band 1000's own bound of 0.4 GHz
    found, bench = first_bands({0: 720e6, 8: 450e6})
    planned = RELEASE + 21 / loop.FIRST_BANDS[8][0]
    assert bench.waves["ring_bands_1"]["time"][-1] == pytest.approx(planned, rel=1e-4)
    assert found[8] == pytest.approx(450e6, rel=1e-5)


def test_band_1000_slower_than_the_ratio_runs_again_alone():
    found, bench = first_bands({0: 1000e6, 8: 500e6})
    assert bench.decks == ["ring_bands", "ring_bands_again"]
    assert found[8] == pytest.approx(500e6, rel=1e-5)


def test_band_0000_short_of_its_count_leaves_band_1000_its_bound():
    found, bench = first_bands({0: 650e6, 8: 420e6})
    assert bench.decks == ["ring_bands", "ring_bands_again"]
    planned = RELEASE + 21 / loop.FIRST_BANDS[8][0]
    assert bench.waves["ring_bands_1"]["time"][-1] == pytest.approx(planned, rel=1e-4)
    assert found[0] == pytest.approx(650e6, rel=1e-5)
    assert found[8] == pytest.approx(420e6, rel=1e-5)


def test_missing_or_garbled_stop_fails():
    for echo in (lambda line: "", lambda line: line.replace("=", ":"), lambda line: line.split("=")[0] + "= nan",
                 lambda line: line.split("=")[0] + "= 1e-3"):
        with pytest.raises(BenchError, match="prints no stop"):
            first_bands({0: 1274e6, 8: 807e6}, echo)
