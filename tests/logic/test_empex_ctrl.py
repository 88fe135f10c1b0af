import math
import os

import cocotb

from closed_loop import PRESET_BAND, Checks, ClosedLoop, load, parameter_sets
from empex.model import lock_voltage, search_band

COLD_START_US = 10.0
RELOCK_US = 6.0

# a lock later than its budget still gives a figure, up to this many budgets
HORIZON = 3
DIVIDE = {1: 12, 0: 8}


def single_set():
    return bool(os.environ.get("EMPEX_LOGIC_PARAMETERS"))


async def locked_loop(dut, params, checks, label, mode=1):
    loop = ClosedLoop(dut, params, checks, label)
    await loop.start()
    await loop.power_up(mode)
    horizon = HORIZON * COLD_START_US
    locked = await loop.lock_up(horizon)
    checks.check(locked is not None, f"{label}: no lock within {horizon} us of reset")
    return loop, locked


def finish(loop):
    loop.stop()
    loop.check_invariants()


def check_pump_off(loop, lost, label):
    """pump_en low within two fb_clk cycles after the edge that the missing reference would meet."""
    fall = loop.change_time("pump_en", 0, after=lost)
    window = round(loop.params.window_s * 1e12)
    cycles = None
    if fall is not None:
        cycles = sum(1 for time in loop.feedback_rising if lost + window < time <= fall)
    loop.checks.check(cycles is not None and cycles <= 2,
                      f"{label}: pump_en low after {cycles} fb_clk cycles")


def check_return(loop, lost, returned, label):
    """Nothing moves while the reference is away, and on its return the outputs stop first."""
    check = loop.checks.check
    period = loop.period_ps
    check(not loop.changes_between("out_en", lost, returned),
          f"{label}: the outputs changed while the reference was away")
    check(not loop.changes_between("band", lost, returned),
          f"{label}: the band moved while the reference was away")
    held = loop.change_time("div_rstn", 0, after=returned)
    check(held is not None and loop.level_at("preset", held) == 1,
          f"{label}: no preset and divider reset after the reference returned")
    if held is None or not loop.level_at("out_en", lost):
        return
    stop = loop.change_time("out_en", 0, after=returned)
    preset = loop.change_time("preset", 1, after=returned)
    check(stop is not None and held - stop >= 2 * period - 1000 and
          (preset is None or preset - stop >= 2 * period - 1000),
          f"{label}: outputs stopped at {stop} ps, preset at {preset} ps, divider held at "
          f"{held} ps")


async def relock_after(loop, since, label, budget_us=RELOCK_US):
    """Run until lock after since; the time in us, checked against the budget, or None."""
    limit = math.ceil(HORIZON * budget_us * 1e-6 * loop.params.reference_hz)
    await loop.until(lambda: loop.change_time("lock", 1, after=since) is not None, limit)
    locked = loop.change_time("lock", 1, after=since)
    elapsed = None if locked is None else (locked - since) * 1e-6
    loop.checks.check(elapsed is not None and elapsed <= budget_us,
                      f"{label}: lock {elapsed} us after the change, against {budget_us} us")
    return elapsed


@cocotb.test()
async def cold_start(dut):
    checks = Checks("cold_start", dut._log)
    horizon = HORIZON * COLD_START_US
    unlocked = []
    for name, params in parameter_sets().items():
        # the figure is the slower of the two modes; a mode without lock gives the horizon,
        # a lower bound
        slowest = 0.0
        for mode in (1, 0):
            label = f"{name} /{DIVIDE[mode]}"
            loop, locked = await locked_loop(dut, params, checks, label, mode)
            if locked is None:
                unlocked.append(label)
                slowest = horizon
            else:
                elapsed = (locked - loop.reset_release) * 1e-6
                checks.check(elapsed <= COLD_START_US,
                             f"{label}: lock {elapsed:.2f} us after reset")
                slowest = max(slowest, elapsed)
                band = loop.outputs["band"]
                expected = search_band(params, DIVIDE[mode])
                checks.check(abs(band - expected) <= 1,
                             f"{label}: band {band:04b}, the model's search gives {expected:04b}")
                vctrl = loop.records[-1]["vctrl"]
                checks.check(0.5 <= vctrl <= 1.3, f"{label}: lock at {vctrl:.3f} V")
                checks.check(len(loop.changes_between("lock", locked + 1, loop.now() + 1)) == 0,
                             f"{label}: lock did not hold")
                checks.check(loop.outputs["out_en"] == 1, f"{label}: outputs not enabled in lock")
            checks.check(not any(record["outputs"]["lor"] or record["outputs"]["lol"]
                                 for record in loop.records),
                         f"{label}: lor or lol raised during a clean cold start")
            checks.check(loop.internal("sequencer.search_fail") == 0, f"{label}: search_fail set")
            finish(loop)
        checks.figure("cold_start_us" if single_set() else f"cold_start_us_{name}",
                      round(slowest, 3))
    checks.figure("cold_start_unlocked", unlocked)
    checks.figure("cold_start_horizon_us", horizon)
    checks.finish()


@cocotb.test()
async def relock(dut):
    checks = Checks("relock", dut._log)
    horizon = HORIZON * RELOCK_US
    unlocked = []
    for name, params in parameter_sets().items():
        for start, target in ((0, 1), (1, 0)):
            label = f"{name} /{DIVIDE[start]} to /{DIVIDE[target]}"
            # without a lock before it the change is still made, and the relock is timed
            # from the change as the row defines it
            loop, locked = await locked_loop(dut, params, checks, label, start)
            await loop.run(16)
            loop.mode = target
            await loop.run(1)
            changed = loop.mode_changes[-1]
            elapsed = await relock_after(loop, changed, label)
            if start == 0:
                # no lock within the horizon gives the horizon, a lower bound
                if elapsed is None:
                    unlocked.append(label)
                checks.figure("relock_us" if single_set() else f"relock_us_{name}",
                              horizon if elapsed is None else round(elapsed, 3))
            if elapsed is not None:
                checks.check(loop.internal("div_mode") == target,
                             f"{label}: prescaler mode not switched")
            stop = loop.change_time("out_en", 0, after=changed)
            held = loop.change_time("div_rstn", 0, after=changed)
            preset = loop.change_time("preset", 1, after=changed)
            checks.check(None not in (stop, held, preset) and stop < held and stop < preset,
                         f"{label}: outputs stopped at {stop} ps, divider held at {held} ps, "
                         f"preset at {preset} ps")
            await loop.run(16)
            finish(loop)
    checks.figure("relock_unlocked", unlocked)
    checks.figure("relock_horizon_us", horizon)
    checks.finish()


@cocotb.test()
async def fast_ring(dut):
    checks = Checks("fast_ring", dut._log)
    label = "typical /12, ring two bands fast"
    loop, locked = await locked_loop(dut, load("typical"), checks, label)
    if locked is not None:
        loop.band_shift = -2
        shifted = loop.origin + loop.index * loop.period_ps
        await loop.run(16)
        rise = loop.change_time("lol", 1, after=shifted)
        checks.check(rise is not None and rise - shifted <= 12 * loop.period_ps,
                     f"{label}: lol at {rise} ps, {None if rise is None else rise - shifted} ps "
                     f"after the ring went fast")
        fall = loop.change_time("lock", 0, after=shifted)
        checks.check(fall is not None and (rise is None or fall <= rise),
                     f"{label}: lock still high with the ring fast")
        loop.band_shift = 0
        restored = loop.origin + loop.index * loop.period_ps
        await relock_after(loop, restored, label, COLD_START_US)
        checks.check(loop.outputs["lol"] == 1, f"{label}: lol did not stay set")
    finish(loop)
    checks.finish()


@cocotb.test()
async def lol_write_one_to_clear(dut):
    checks = Checks("lol_write_one_to_clear", dut._log)
    label = "typical /12, address parked at 3"
    loop, locked = await locked_loop(dut, load("typical"), checks, label)
    if locked is not None:
        loop.address = 3
        await loop.run(4)
        checks.check(loop.outputs["reg_rdata"] & 0x40 == 0, f"{label}: lol set before the loss")
        loop.band_shift = -2
        await loop.run(16)
        loop.band_shift = 0
        await relock_after(loop, loop.now(), label, COLD_START_US)
        raised = loop.change_time("lol", 1)
        reads = [record["outputs"]["reg_rdata"] for record in loop.records
                 if raised is not None and record["start"] > raised + 2 * loop.period_ps]
        checks.check(raised is not None and reads and all(value & 0x40 for value in reads),
                     f"{label}: lol not held while the address was parked at 3")
        await loop.write(3, 0xBF)
        await loop.run(2)
        checks.check(loop.outputs["lol"] == 1 and loop.outputs["reg_rdata"] & 0x40,
                     f"{label}: lol cleared by a write of 0 to its bit")
        checks.check(loop.outputs["lock"] == 1 and loop.outputs["band"] ==
                     loop.outputs["reg_rdata"] & 0x0F,
                     f"{label}: a status write moved lock or band")
        await loop.write(3, 0x40)
        await loop.run(2)
        checks.check(loop.outputs["lol"] == 0 and loop.outputs["reg_rdata"] & 0x40 == 0,
                     f"{label}: lol not cleared by a write of 1")

        # reserved bits
        expected = {0: 0x00, 1: 0x00, 2: 0x03}
        for address, value in expected.items():
            read = await loop.read(address)
            checks.check(read == value, f"{label}: register {address} reads {read:#04x}")
        await loop.write(2, 0xFB)
        await loop.write(1, 0xE0)
        await loop.write(0, 0xFC)
        for address, value in expected.items():
            read = await loop.read(address)
            checks.check(read == value,
                         f"{label}: register {address} reads {read:#04x} after reserved bits")
        checks.check(loop.outputs["lock"] == 1, f"{label}: reserved bits disturbed lock")
    finish(loop)
    checks.finish()


@cocotb.test()
async def reference_absent(dut):
    checks = Checks("reference_absent", dut._log)
    label = "typical /12, no reference at power-up"
    loop = ClosedLoop(dut, load("typical"), checks, label)
    await loop.start()
    loop.reference = False
    await loop.power_up(1)
    count = await loop.until(lambda: loop.outputs["lor"] == 1, 100)
    checks.check(count is not None, f"{label}: lor not raised")
    raised = loop.change_time("lor", 1)
    if raised is not None:
        cycles = sum(1 for time in loop.aux_rising if time < raised)
        checks.check(16 <= cycles <= 22, f"{label}: lor after {cycles} aux_clk cycles")
    await loop.run(50)
    idle = {"pump_en": 0, "out_en": 0, "div_rstn": 0, "preset": 1, "lock": 0, "band": PRESET_BAND}
    for name, value in idle.items():
        checks.check(all(record["outputs"][name] == value for record in loop.records),
                     f"{label}: {name} left {value} without a reference")
    loop.reference = True
    returned = loop.origin + loop.index * loop.period_ps
    count = await loop.until(lambda: loop.outputs["lor"] == 0, 40)
    checks.check(count is not None, f"{label}: lor not cleared after the reference started")
    elapsed = await relock_after(loop, returned, label, COLD_START_US)
    if elapsed is not None:
        checks.figure("lock_after_reference_us", round(elapsed, 3))
    finish(loop)
    checks.finish()


async def lose_reference(loop, length):
    """Drop length reference edges and run two cycles past their return."""
    lost = loop.index + 1
    loop.missing.update(range(lost, lost + length))
    await loop.run(length + 3)
    start = loop.origin + lost * loop.period_ps
    return start, start + length * loop.period_ps


@cocotb.test()
async def reference_lost(dut):
    checks = Checks("reference_lost", dut._log)
    label = "typical /12, reference lost in lock for 40 cycles"
    loop, locked = await locked_loop(dut, load("typical"), checks, label)
    if locked is not None:
        band = loop.outputs["band"]
        lost, returned = await lose_reference(loop, 40)
        check_pump_off(loop, lost, label)
        raised = loop.change_time("lor", 1, after=lost)
        checks.check(raised is not None, f"{label}: lor not raised")
        checks.check(loop.change_time("lock", 0, after=lost) == raised,
                     f"{label}: lock did not fall with lor")
        checks.check(loop.level_at("out_en", returned - 1) == 1,
                     f"{label}: outputs not held while the reference was away")
        checks.check(loop.outputs["band"] == band, f"{label}: band moved")
        elapsed = await relock_after(loop, returned, label)
        check_return(loop, lost, returned, label)
        if elapsed is not None:
            checks.figure("relock_after_loss_us", round(elapsed, 3))
    finish(loop)
    checks.finish()


@cocotb.test()
async def return_order(dut):
    checks = Checks("return_order", dut._log)
    for mode, length in ((0, 60), (1, 3)):
        label = f"typical /{DIVIDE[mode]}, {length} missing edges"
        loop, locked = await locked_loop(dut, load("typical"), checks, label, mode)
        if locked is not None:
            lost, returned = await lose_reference(loop, length)
            await relock_after(loop, returned, label)
            check_return(loop, lost, returned, label)
        finish(loop)
    checks.finish()


@cocotb.test()
async def reference_gaps(dut):
    checks = Checks("reference_gaps", dut._log)
    for mode in (1, 0):
        label = f"typical /{DIVIDE[mode]}"
        loop, locked = await locked_loop(dut, load("typical"), checks, label, mode)
        if locked is not None:
            for length in range(2, 9):
                gap = f"{label}, gap of {length}"
                await loop.run(16)
                lost, returned = await lose_reference(loop, length)
                check_pump_off(loop, lost, gap)
                raised = loop.change_time("lor", 1, after=lost)
                checks.check(raised is not None and raised <= returned + 4 * loop.period_ps,
                             f"{gap}: lor not raised")
                await relock_after(loop, returned, gap)
                check_return(loop, lost, returned, gap)
        finish(loop)
    checks.finish()


@cocotb.test()
async def fast_aux(dut):
    checks = Checks("fast_aux", dut._log)
    label = "fast aux set /12"
    loop, locked = await locked_loop(dut, load("fast_aux"), checks, label)
    if locked is not None:
        await loop.write(1, 0x10)
        overridden = loop.now()
        await loop.run(300)
        checks.check(loop.outputs["band"] == 0, f"{label}: band override 0000 not applied")
        edges = [time for time in loop.aux_rising if time > overridden + 20 * loop.period_ps]
        if len(edges) > 2:
            slowest = max(b - a for a, b in zip(edges, edges[1:]))
            checks.figure("aux_low_mhz", round(1e6 / slowest, 1))
            checks.check(1e6 / slowest > 62.5, f"{label}: aux_clk fell to {1e6 / slowest:.1f} MHz")
        checks.check(loop.change_time("lor", 1) is None,
                     f"{label}: lor raised with the reference on")
        checks.check(loop.change_time("lock", 1, after=overridden) is None,
                     f"{label}: lock flagged in a band that can't lock")
        lost, returned = await lose_reference(loop, 30)
        raised = loop.change_time("lor", 1, after=lost)
        checks.check(raised is not None, f"{label}: lor not raised at the fastest aux_clk")
        count = await loop.until(lambda: loop.outputs["lor"] == 0, 40)
        checks.check(count is not None, f"{label}: lor not cleared at the fastest aux_clk")
        await loop.write(1, 0x00)
        searched = loop.now()
        await relock_after(loop, searched, label, COLD_START_US)
    finish(loop)
    checks.finish()


@cocotb.test()
async def band_override(dut):
    checks = Checks("band_override", dut._log)
    label = "typical /12"
    params = load("typical")
    loop, locked = await locked_loop(dut, params, checks, label)
    if locked is not None:
        band = loop.outputs["band"]
        chosen_band = band + 1 if band < 15 else band - 1
        await loop.write(1, 0x10 | chosen_band)
        written = loop.now()
        await relock_after(loop, written, label)
        seen = {value for time, value in loop.changes_between("band", written, loop.now() + 1)}
        checks.check(seen == {chosen_band}, f"{label}: band took {sorted(seen)} under override "
                                            f"{chosen_band}")
        checks.check(loop.internal("sequencer.search_fail") == 0, f"{label}: search_fail set")
        await loop.write(1, 0x00)
        released = loop.now()
        await relock_after(loop, released, label)
        expected = search_band(params, 12)
        checks.check(abs(loop.outputs["band"] - expected) <= 1,
                     f"{label}: band {loop.outputs['band']:04b} after the override was cleared")
    finish(loop)
    checks.finish()


@cocotb.test()
async def search_fail(dut):
    checks = Checks("search_fail", dut._log)
    label = "every band too slow"
    loop = ClosedLoop(dut, load("unreachable"), checks, label)
    await loop.start()
    await loop.power_up(1)
    for mode in (1, 0):
        failed = lambda: loop.internal("sequencer.search_fail") == 1
        count = await loop.until(failed, 700)
        checks.check(count is not None, f"{label} /{DIVIDE[mode]}: search_fail not set")
        since = loop.index
        status = await loop.read(3)
        checks.check(status & 0x10, f"{label} /{DIVIDE[mode]}: search_fail not in the status")
        await loop.run(200)
        after = [record["outputs"] for record in loop.records if record["index"] > since]
        for name in ("out_en", "lock", "pump_en"):
            checks.check(all(outputs[name] == 0 for outputs in after),
                         f"{label} /{DIVIDE[mode]}: {name} high after the search failed")
        if mode == 1:
            loop.mode = 0
            await loop.run(24)
            checks.check(loop.internal("sequencer.search_fail") == 0,
                         f"{label}: search_fail not cleared by a mode change")
    finish(loop)
    checks.finish()


@cocotb.test()
async def slower_band(dut):
    checks = Checks("slower_band", dut._log)
    label = "band 0111 counts 33 at /12"
    loop, locked = await locked_loop(dut, load("slower_band"), checks, label)
    bands = [value for time, value in loop.changes["band"]]
    checks.check(len(bands) >= 2 and bands[-2:] == [0b0111, 0b1000],
                 f"{label}: band sequence {[f'{value:04b}' for value in bands]}")
    if locked is not None:
        checks.figure("slower_band_lock_v", round(loop.records[-1]["vctrl"], 3))
    finish(loop)
    checks.finish()


@cocotb.test()
async def lowest_lock(dut):
    checks = Checks("lowest_lock", dut._log)
    label = "band 1111 counts 35 at /8"
    params = load("lowest_lock")
    loop, locked = await locked_loop(dut, params, checks, label, 0)
    checks.check(loop.outputs["band"] == 15, f"{label}: band {loop.outputs['band']:04b}")
    checks.check(loop.internal("sequencer.search_fail") == 0, f"{label}: search_fail set")
    if locked is not None:
        vctrl = loop.records[-1]["vctrl"]
        expected = lock_voltage(params, 15, 8)
        checks.figure("lowest_lock_v", round(vctrl, 3))
        checks.check(abs(vctrl - expected) < 0.02 and vctrl >= 0.5,
                     f"{label}: lock at {vctrl:.3f} V, expected {expected:.3f} V")
    finish(loop)
    checks.finish()


@cocotb.test()
async def mode_during_search(dut):
    checks = Checks("mode_during_search", dut._log)
    label = "typical, /12 to /8 in the second search step"
    params = load("typical")
    loop = ClosedLoop(dut, params, checks, label)
    await loop.start()
    await loop.power_up(1)
    count = await loop.until(lambda: loop.outputs["div_rstn"] == 1, 100)
    checks.check(count is not None, f"{label}: divider never released")
    await loop.run(40)
    loop.mode = 0
    await loop.run(1)
    elapsed = await relock_after(loop, loop.mode_changes[-1], label, COLD_START_US)
    if elapsed is not None:
        expected = search_band(params, 8)
        checks.check(abs(loop.outputs["band"] - expected) <= 1,
                     f"{label}: band {loop.outputs['band']:04b}, the model's search gives "
                     f"{expected:04b}")
        checks.check(loop.internal("div_mode") == 0, f"{label}: prescaler left at /12")
    finish(loop)
    checks.finish()


@cocotb.test()
async def divider_release(dut):
    checks = Checks("divider_release", dut._log)
    label = "slow set, late ring start, bias_ok after resetn"
    loop = ClosedLoop(dut, load("slow"), checks, label)
    await loop.start()
    await loop.power_up(1, delay=20, bias_first=False)
    count = await loop.until(lambda: loop.outputs["div_rstn"] == 1, 200)
    checks.check(count is not None, f"{label}: divider never released")
    release = loop.change_time("div_rstn", 1)
    if release is not None and loop.ring_start is not None:
        cycles = sum(1 for time in loop.aux_rising if time < release)
        checks.figure("release_aux_cycles", cycles)
        checks.figure("release_after_bias_ns", round((release - loop.bias_rise) * 1e-3, 1))
    await loop.run(8)
    finish(loop)
    checks.finish()


@cocotb.test()
async def reference_lost_in_search(dut):
    checks = Checks("reference_lost_in_search", dut._log)
    label = "typical, /8 to /12, reference lost in the search"
    params = load("typical")
    loop, locked = await locked_loop(dut, params, checks, label, 0)
    if locked is not None:
        loop.mode = 1
        await loop.run(1)
        changed = loop.mode_changes[-1]
        count = await loop.until(lambda: loop.outputs["div_rstn"] == 1, 40)
        checks.check(count is not None, f"{label}: divider not released after the mode change")
        await loop.run(40)
        lost, returned = await lose_reference(loop, 40)
        raised = loop.change_time("lor", 1, after=lost)
        checks.check(raised is not None, f"{label}: lor not raised")
        elapsed = await relock_after(loop, returned, label, COLD_START_US)
        check_return(loop, lost, returned, label)
        if elapsed is not None:
            expected = search_band(params, 12)
            checks.check(abs(loop.outputs["band"] - expected) <= 1,
                         f"{label}: band {loop.outputs['band']:04b}, the model's search gives "
                         f"{expected:04b}")
        checks.check(loop.change_time("lock", 1, after=changed) is None or
                     loop.change_time("lock", 1, after=changed) > returned,
                     f"{label}: lock flagged while the reference was away")
    finish(loop)
    checks.finish()


@cocotb.test()
async def bias_dip(dut):
    checks = Checks("bias_dip", dut._log)
    label = "typical /12, bias_ok low for 20 cycles in lock"
    loop, locked = await locked_loop(dut, load("typical"), checks, label)
    if locked is not None:
        loop.bias_ok = False
        dropped = loop.origin + (loop.index + 1) * loop.period_ps
        await loop.run(21)
        stop = loop.change_time("out_en", 0, after=dropped)
        checks.check(stop is not None and stop - dropped <= 4 * loop.period_ps,
                     f"{label}: outputs stopped {None if stop is None else stop - dropped} ps "
                     f"after bias_ok fell")
        loop.bias_ok = True
        back = loop.origin + loop.index * loop.period_ps
        elapsed = await relock_after(loop, back, label, COLD_START_US)
        release = loop.change_time("div_rstn", 1, after=back)
        if release is not None:
            cycles = sum(1 for time in loop.aux_rising if back < time < release)
            checks.check(cycles >= 16, f"{label}: divider released after {cycles} aux_clk cycles")
        if elapsed is not None:
            checks.figure("lock_after_bias_us", round(elapsed, 3))
    finish(loop)
    checks.finish()
