"""Drift and plate ranges from the runs of benches/dev/ring_hold.sp.

usage: python3 benches/dev/ring_hold.py build/dev/ring_hold_0000.data build/dev/ring_hold_1111.data
"""
import sys

import numpy as np

STOP = 2e-6
# the first fifth is read from 50 ns on, past the ring's start-up from the hold
FIRST = (50e-9, STOP / 5)
LAST = (STOP * 4 / 5, STOP)
PLATES = ("pl0_b3", "pl0_b0", "pl0_b02")


def rising(time, wave, level):
    above = wave > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def frequency(edges, window):
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    if inside.size < 20:
        raise SystemExit(f"failure: {inside.size} rising edges in {window[0] * 1e9:.0f} to "
                         f"{window[1] * 1e9:.0f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def mean(time, wave, inside):
    return np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def main(paths):
    if not paths:
        raise SystemExit(__doc__)
    for path in paths:
        data = np.loadtxt(path, skiprows=1)
        time = data[:, 0]
        if time[-1] < STOP * (1 - 1e-6):
            raise SystemExit(f"failure: {path} ends at {time[-1]:.4g} s")
        tap, node = data[:, 1], data[:, 2]
        supply = tap.max()
        edges = rising(time, tap, supply / 2)
        first, last = frequency(edges, FIRST), frequency(edges, LAST)
        print(f"{path}: {first / 1e6:.2f} MHz in the first fifth, {last / 1e6:.2f} MHz in the last, "
              f"drift {100 * (last / first - 1):+.3f} %")
        settled = time >= FIRST[0]
        print(f"  n0 {node[settled].min():+.3f} to {node[settled].max():+.3f} V")
        for column, name in zip((3, 4, 5), PLATES):
            plate = data[:, column]
            print(f"  {name} {plate[settled].min():+.3f} to {plate[settled].max():+.3f} V, "
                  f"mean {mean(time, plate, settled & (time <= FIRST[1])):+.3f} V in the first fifth, "
                  f"{mean(time, plate, time >= LAST[0]):+.3f} V in the last")


if __name__ == "__main__":
    main(sys.argv[1:])
