import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from empex.model import Controls, Loop, Parameters

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
OUTPUTS = ["band", "pump_code", "pump_en", "preset", "div_rstn", "div_mode", "out_en", "lock",
           "lol", "lor", "reg_rdata"]
WATCHED = ["band", "pump_en", "preset", "div_rstn", "div_mode", "out_en", "lock", "lol", "lor"]
PRESET_BAND = 8

# offsets of the bench's own pin changes within a reference period, in ps
PIN_OFFSET = 3000
WRITE_OFFSET = 4000


class CaseError(RuntimeError):
    pass


def parameter_sets():
    """The sets a case runs with: the one named by the caller, or every nominal and corner set."""
    chosen = os.environ.get("EMPEX_LOGIC_PARAMETERS")
    if chosen:
        return {Path(chosen).stem: Parameters.load(chosen)}
    names = ["typical", "slow", "fast"]
    return {name: Parameters.load(CASES / f"logic_{name}.toml") for name in names}


def load(name):
    return Parameters.load(CASES / f"logic_{name}.toml")


class Checks:
    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.count = 0
        self.failures = []
        self.figures = {}

    def check(self, condition, text):
        self.count += 1
        if not condition:
            self.failures.append(text)
            self.log.error("check failed: %s", text)
        return bool(condition)

    def figure(self, name, value):
        self.figures[name] = value
        self.log.info("%s = %s", name, value)

    def finish(self):
        folder = os.environ.get("EMPEX_LOGIC_RESULTS")
        if folder:
            record = {"case": self.case, "finished": True, "checks": self.count,
                      "failures": self.failures, "figures": self.figures}
            Path(folder, f"{self.case}.json").write_text(json.dumps(record, indent=1) + "\n")
        if self.failures:
            raise AssertionError(f"{len(self.failures)} of {self.count} checks failed, "
                                 f"first: {self.failures[0]}")


class ClosedLoop:
    """The RTL and the loop model, advanced together one reference period at a time."""

    def __init__(self, dut, params, checks, label=""):
        self.dut = dut
        self.params = params
        self.checks = checks
        self.label = label
        self.loop = Loop(params)
        self.period_ps = round(1e12 / params.reference_hz)
        self.index = 0
        self.origin = 0

        # bench pins, applied in the next period
        self.resetn = False
        self.bias_ok = False
        self.mode = 1
        self.reference = True
        self.missing = set()
        self.band_shift = 0
        self.writes = []
        self.address = 0

        self.records = []
        self.feedback_rising = []
        self.aux_rising = []
        self.ring_start = None
        self.reset_release = None
        self.bias_rise = None
        self.mode_changes = []
        self.applied_mode = None
        self.changes = {name: [] for name in WATCHED}
        self.watchers = []
        self.outputs = {}

    # set-up
    async def start(self):
        dut = self.dut
        for name in ["ref_clk", "fb_clk", "aux_clk", "win_up", "win_dn", "resetn", "bias_ok",
                     "reg_we"]:
            getattr(dut, name).value = 0
        dut.mode.value = self.mode
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        await Timer(self.period_ps - PIN_OFFSET, unit="ps")
        self.origin = round(get_sim_time(unit="ps")) + PIN_OFFSET
        await Timer(PIN_OFFSET, unit="ps")
        for name in WATCHED:
            self.watchers.append(cocotb.start_soon(self.watch(name)))
        self.changes_at_start()

    def changes_at_start(self):
        for name in WATCHED:
            self.changes[name].append((self.now(), self.value(name)))

    def stop(self):
        for task in self.watchers:
            task.cancel()
        self.watchers = []

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self.changes[name].append((self.now(), self.value(name)))

    def now(self):
        return round(get_sim_time(unit="ps"))

    def value(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            raise CaseError(f"{name} is {value} at {self.now()} ps")
        return int(value)

    def internal(self, path):
        handle = self.dut
        for part in path.split("."):
            handle = getattr(handle, part)
        return int(handle.value)

    # one reference period
    async def period(self):
        dut = self.dut
        period = self.period_ps
        start = self.origin + self.index * period
        reference = self.reference and self.index not in self.missing
        ring_run = self.resetn and self.bias_ok

        if reference:
            dut.ref_clk.value = 1
        await ReadOnly()
        outputs = {name: self.value(name) for name in OUTPUTS}
        self.outputs = outputs

        band = min(15, max(0, outputs["band"] + self.band_shift))
        controls = Controls(band=band, pump_code=outputs["pump_code"],
                            pump_en=bool(outputs["pump_en"]), preset=bool(outputs["preset"]),
                            divider_run=bool(outputs["div_rstn"]),
                            divide=12 if outputs["div_mode"] else 8, ring_run=ring_run,
                            reference=reference)
        if ring_run and self.ring_start is None:
            self.ring_start = start
        cycle = self.loop.cycle(controls)

        events = []
        if reference:
            events.append((period // 2, "ref_clk", 0))
        for time, level in cycle.feedback:
            events.append((self.offset(time), "fb_clk", int(level)))
            if level:
                self.feedback_rising.append(start + self.offset(time))
        for time, level in cycle.aux:
            events.append((self.offset(time), "aux_clk", int(level)))
            if level:
                self.aux_rising.append(start + self.offset(time))

        # window samples appear a window after their own edge
        window = self.offset(self.params.window_s)
        events.append((window, "win_up", int(cycle.win_up)))
        dn_time = window
        rising = [time for time, level in cycle.feedback if level]
        if rising:
            dn_time = self.offset(rising[0] + self.params.window_s)
        events.append((dn_time, "win_dn", int(cycle.win_dn)))

        # bench pins
        events.append((PIN_OFFSET, "resetn", int(self.resetn)))
        events.append((PIN_OFFSET, "bias_ok", int(self.bias_ok)))
        events.append((PIN_OFFSET, "mode", int(self.mode)))
        if self.resetn and self.reset_release is None:
            self.reset_release = start + PIN_OFFSET
        if self.bias_ok and self.bias_rise is None:
            self.bias_rise = start + PIN_OFFSET
        if self.applied_mode is not None and self.mode != self.applied_mode:
            self.mode_changes.append(start + PIN_OFFSET)
        self.applied_mode = self.mode
        if self.writes:
            address, data = self.writes.pop(0)
            events += [(WRITE_OFFSET, "reg_addr", address), (WRITE_OFFSET, "reg_wdata", data),
                       (WRITE_OFFSET, "reg_we", 1)]
        else:
            events += [(WRITE_OFFSET, "reg_we", 0), (WRITE_OFFSET, "reg_addr", self.address)]

        events.sort(key=lambda event: event[0])
        elapsed = 0
        for time, name, value in events:
            if time > elapsed:
                await Timer(time - elapsed, unit="ps")
                elapsed = time
            getattr(dut, name).value = value
        await Timer(period - elapsed, unit="ps")

        self.records.append({"index": self.index, "start": start, "reference": reference,
                             "controls": controls, "outputs": outputs,
                             "error": cycle.phase_error_s, "vctrl": cycle.vctrl,
                             "win_up": cycle.win_up, "win_dn": cycle.win_dn,
                             "frequency": cycle.frequency_hz})
        self.index += 1

    def offset(self, seconds):
        return min(self.period_ps - 1, max(1, round(seconds * 1e12)))

    async def run(self, periods):
        for _ in range(periods):
            await self.period()

    async def until(self, condition, limit):
        """Run until condition() holds after a period; the count of periods, or None."""
        for count in range(1, limit + 1):
            await self.period()
            if condition():
                return count
        return None

    # bench actions
    async def power_up(self, mode=1, delay=4, bias_first=True):
        self.mode = mode
        await self.run(4)
        if bias_first:
            self.bias_ok = True
        else:
            self.resetn = True
        await self.run(delay)
        self.bias_ok = True
        self.resetn = True
        await self.run(1)

    async def write(self, address, data):
        self.writes.append((address, data))
        await self.run(2)

    async def read(self, address):
        self.address = address
        await self.run(3)
        return self.outputs["reg_rdata"]

    async def lock_up(self, limit_us=10.0, hold=64):
        """Run until the lock flag and hold; the time of the lock edge in ps, or None."""
        limit = math.ceil(limit_us * 1e-6 * self.params.reference_hz) + 8
        count = await self.until(lambda: self.outputs["lock"] == 1, limit)
        if count is None:
            return None
        locked_at = self.change_time("lock", 1)
        await self.run(hold)
        return locked_at

    def change_time(self, name, value, after=0):
        for time, level in self.changes[name]:
            if time >= after and level == value:
                return time
        return None

    def changes_between(self, name, begin, end):
        return [(time, level) for time, level in self.changes[name] if begin <= time < end]

    def level_at(self, name, time):
        level = None
        for when, value in self.changes[name]:
            if when > time:
                break
            level = value
        return level

    # invariants of every run
    def check_invariants(self):
        check = self.checks.check
        label = self.label
        period = self.period_ps

        # the band moves only behind stopped outputs
        for time, band in self.changes["band"][1:]:
            stops = [when for when, level in self.changes["out_en"] if level == 0 and when <= time]
            stopped = stops[-1] if stops else None
            check(self.level_at("out_en", time) == 0 and
                  (stopped is None or time - stopped >= 2 * period - 1000),
                  f"{label}: band {band:04b} at {time} ps while the outputs were not stopped")

        # the preset never rises under live outputs
        for time, level in self.changes["preset"][1:]:
            if level == 1:
                check(self.level_at("out_en", time) == 0,
                      f"{label}: preset rose at {time} ps with the outputs enabled")

        # the prescaler mode moves only while the divider is held
        for time, _ in self.changes["div_mode"][1:]:
            check(self.level_at("div_rstn", time) == 0,
                  f"{label}: div_mode changed at {time} ps with the divider running")

        # first divider release after 16 aux_clk cycles and the preset
        releases = [time for time, level in self.changes["div_rstn"] if level == 1]
        if releases and self.ring_start is not None:
            release = releases[0]
            cycles = sum(1 for time in self.aux_rising if self.ring_start <= time < release)
            check(cycles >= 16, f"{label}: divider released after {cycles} aux_clk cycles")
            preset_from = max([time for time, level in self.changes["preset"]
                               if level == 1 and time <= release] or [0])
            preset_from = max(preset_from, self.ring_start, self.bias_rise or 0)
            check(release - preset_from >= 100_000,
                  f"{label}: divider released {release - preset_from} ps into the preset")

        # lock never beside loss of reference, and the pump off with it
        for record in self.records:
            outputs = record["outputs"]
            if outputs["lor"]:
                check(not outputs["lock"] and not outputs["pump_en"],
                      f"{label}: lock or pump_en high beside lor in period {record['index']}")

        # lock only after clean cycles, outputs one edge later
        for time, level in self.changes["lock"][1:]:
            if level != 1:
                continue
            index = (time - self.origin) // period
            recent = [record for record in self.records if index - 12 <= record["index"] <= index]
            errors = [abs(record["error"]) for record in recent if not math.isnan(record["error"])]
            check(errors and max(errors) <= self.params.window_s,
                  f"{label}: lock at {time} ps with a phase error of "
                  f"{max(errors) * 1e9 if errors else math.nan:.2f} ns in the 12 cycles before")
            enable = self.change_time("out_en", 1, after=time)
            if enable is not None and self.level_at("lock", enable) == 1:
                check(enable - time <= period,
                      f"{label}: outputs enabled {enable - time} ps after lock")
