#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from empex.bench import Bench, BenchError, fail, pump_neighbours  # noqa: E402

CONTROLS = (0.5, 0.9, 1.3)
REFERENCE_HZ = 62.5e6
EDGE = 200e-12
FIRST_EDGE = 4e-9
CYCLES = 6
MEASURED = 3
STEP = 5e-12

# The net charge is the small difference of the UP and DN pulses, about 1.5 fC each, and a 50 ps
# step across them moved it by 0.3 fC at tt. The rest of the cycle is quiet, so the step is short
# only from each rising edge through its pulses. Each breakpoint restarts the integration at first
# order, and at 0.5 V at tt breakpoints every 10, 14 and 20 ps read 0.009, 0.019 and 0.030 fC off
# a run at 10 ps throughout.
FINE_STEP = 10e-12
FINE_BEFORE = 50e-12
FINE_AFTER = 2e-9
MAX_STEP = 500e-12
SETTLED_FC = 0.05
PUMP_CODE = (0, 1)
OFF_FRACTION = 0.01


def label(control):
    return f"{control:.1f}".replace(".", "v")


def supplies(vdd):
    c1, c0 = (vdd * bit for bit in PUMP_CODE)
    return [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}", f"vc1 c1 0 {c1}",
            f"vc0 c0 0 {c0}", "vpreset preset 0 0"]


def neighbours():
    return [pump_neighbours(), "cw_vctrl vctrl vss 10f"]


def fine_windows(period):
    points = ["0 0"]
    for cycle in range(CYCLES):
        first = FIRST_EDGE + cycle * period - FINE_BEFORE
        count = round((FINE_BEFORE + FINE_AFTER) / FINE_STEP)
        points += [f"{first + k * FINE_STEP:.6e} 0" for k in range(count + 1)]
    return "pwl(" + " ".join(points) + ")"


def charge_deck(bench):
    period = 1 / REFERENCE_HZ
    stop = FIRST_EDGE + CYCLES * period
    high = period / 2 - EDGE
    lines = ["empex pump, net charge at zero offset (schematic)", bench.includes(levels=False),
             ".option method=trap", ""] + supplies(bench.vdd) + [
        "vhold vctrl 0 0.9", "",
        "* ref and fb through 50 ohm and equal buffers, edges aligned",
        f"vref refsource 0 pulse(0 {bench.vdd} {FIRST_EDGE} {EDGE} {EDGE} {high} {period})",
        f"vfb fbsource 0 pulse(0 {bench.vdd} {FIRST_EDGE} {EDGE} {EDGE} {high} {period})",
        "rref refsource ref_in 50", "rfb fbsource fb_in 50",
        "xrefbuf ref_in ref_clk vdd vss refbuf", "xfbbuf fb_in fb_clk vdd vss refbuf", "",
        "* detector and pump, the pfd held in reset by the pump enable",
        "xpfd ref_clk fb_clk en up upb dn dnb win_up win_dn vdd vss pfd",
        "xpump up upb dn dnb en c1 c0 icp ib_pump vctrl vdd vss pump", ""] + neighbours()
    lines += [f"cw_{net} {net} vss 2f" for net in
              ("ref_clk", "fb_clk", "up", "upb", "dn", "dnb", "win_up", "win_dn")]
    lines += ["", "* breakpoints over the edges", f"vfine fine 0 {fine_windows(period)}"]

    # integrate over windows that open 8 ns after a ref edge, where nothing switches
    lines += ["", ".control", "set num_threads=1", "echo > charge.txt"]
    for control in CONTROLS:
        name = label(control)
        lines += [f"alter vhold dc={control}", f"tran {STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}"]
        for cycle in range(CYCLES - MEASURED, CYCLES):
            start = FIRST_EDGE + (cycle - 0.5) * period
            lines += [f"meas tran q_{name}_{cycle} integ i(vhold) from={start:.5e} to={start + period:.5e}",
                      f"let fc = 1e15 * q_{name}_{cycle}",
                      f"echo charge {name} {cycle} $&fc >> charge.txt"]
        lines.append("destroy all")
    lines += ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines)


def current_deck(bench):
    # static levels through kit inverters, so each pump path is on alone
    lines = ["empex pump, UP and DN currents (schematic)", bench.includes(levels=False), ""]
    lines += supplies(bench.vdd) + ["vhold vctrl 0 0.9", "vup upin 0 0", "vdn dnin 0 0"]
    for net in ("up", "dn"):
        lines += [f"xi_{net}1 {net}x {net}in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1",
                  f"xi_{net}2 {net}x {net}in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1",
                  f"xi_{net}3 {net} {net}x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1",
                  f"xi_{net}4 {net} {net}x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1",
                  f"xi_{net}5 {net}b {net} vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1",
                  f"xi_{net}6 {net}b {net} vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1"]
    lines += ["xpump up upb dn dnb en c1 c0 icp ib_pump vctrl vdd vss pump", ""] + neighbours()
    values = " ".join(f"{control}" for control in CONTROLS)
    sweep = f"dc vhold {CONTROLS[0]} {CONTROLS[-1]} {CONTROLS[1] - CONTROLS[0]}"
    lines += ["", ".control", "set num_threads=1", "echo > currents.txt",
              f"alter vup dc={bench.vdd}", sweep, "let iup = i(vhold)",
              "alter vup dc=0", f"alter vdn dc={bench.vdd}", sweep,
              "let idn = -i(vhold)",
              f"alter vup dc={bench.vdd}", "alter ven dc=0", sweep, "let ioff = i(vhold)",
              f"echo volts {values} >> currents.txt",
              "echo up $&dc1.iup >> currents.txt", "echo dn $&dc2.idn >> currents.txt",
              "echo off $&ioff >> currents.txt",
              "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines)


def read_charges(path):
    charges = {label(control): {} for control in CONTROLS}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or fields[0] != "charge" or fields[1] not in charges:
            raise BenchError(f"{path.name}: unexpected line '{line}'")
        charges[fields[1]][int(fields[2])] = float(fields[3])
    for name, cycles in charges.items():
        if len(cycles) != MEASURED:
            raise BenchError(f"{path.name}: {len(cycles)} cycles at {name}, expected {MEASURED}")
    return charges


def read_currents(path):
    rows = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields:
            rows[fields[0]] = [float(value) for value in fields[1:]]
    if sorted(rows) != ["dn", "off", "up", "volts"] or any(len(row) != len(CONTROLS) for row in rows.values()):
        raise BenchError(f"{path.name}: expected volts, up, dn and off rows of {len(CONTROLS)} values")
    if [round(value, 3) for value in rows["volts"]] != list(CONTROLS):
        raise BenchError(f"{path.name}: swept {rows['volts']}, expected {CONTROLS}")
    return rows["up"], rows["dn"], rows["off"]


def main():
    try:
        bench = Bench()
        bench.run("pump_charge", charge_deck(bench))
        charges = read_charges(bench.folder / "charge.txt")
        bench.run("pump_currents", current_deck(bench))
        up, dn, off = read_currents(bench.folder / "currents.txt")
    except (BenchError, OSError, ValueError) as error:
        fail("pump", error)

    figures = {}
    for name, cycles in charges.items():
        values = list(cycles.values())
        if max(values) - min(values) > SETTLED_FC:
            fail("pump", f"charge at {name} not settled over the last {MEASURED} cycles: "
                 + ", ".join(f"{value:.3f}" for value in values) + " fC")
        figures[f"charge_{name}_fc"] = sum(values) / len(values)
    for control, current_up, current_dn in zip(CONTROLS, up, dn):
        if current_up <= 0 or current_dn <= 0:
            fail("pump", f"no pump current at {control} V (UP {current_up:.3g} A, DN {current_dn:.3g} A)")
    # loss of reference clears pump_en, which must leave vctrl with no more than leakage
    worst_off = max(off, key=abs)
    if abs(worst_off) > OFF_FRACTION * min(up + dn):
        fail("pump", f"{worst_off * 1e9:.1f} nA into vctrl with pump_en low and UP and DN driven")
    mismatch = [200 * (current_up - current_dn) / (current_up + current_dn)
                for current_up, current_dn in zip(up, dn)]
    figures["mismatch_pct"] = max(mismatch, key=abs)

    for control, current_up, current_dn, part in zip(CONTROLS, up, dn, mismatch):
        print(f"# vctrl {control} V: UP {current_up * 1e6:.3f} uA, DN {current_dn * 1e6:.3f} uA, "
              f"mismatch {part:+.2f} %")
    print(f"# pump_en low with UP and DN driven: at most {abs(worst_off) * 1e9:.3f} nA into vctrl "
          f"over {CONTROLS[0]} to {CONTROLS[-1]} V")
    print(f"# cpu {bench.cpu_total():.1f} s, corner {bench.corner}, schematic")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
