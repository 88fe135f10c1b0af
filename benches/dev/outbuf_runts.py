"""Runt check on the waveform written by benches/dev/outbuf.sp."""
import sys

import numpy as np

PERIOD = 1.3333e-9
VDD = 1.8
STOP_OPEN = (20e-9, 29e-9)
STOP_CLEAR = 31e-9


def main(path):
    data = np.loadtxt(path)
    time, out, rstn = data[:, 0], data[:, 1], data[:, 5]
    high = out > VDD / 2
    edges = np.flatnonzero(np.diff(high.astype(int)))
    if len(edges) < 10:
        print("failure: fewer than 10 output edges")
        return 1

    # crossing times by linear interpolation
    cross = time[edges] + (VDD / 2 - out[edges]) * (time[edges + 1] - time[edges]) / (out[edges + 1] - out[edges])
    rising = out[edges + 1] > out[edges]
    failures = 0
    widths = []
    for k in range(len(cross) - 1):
        width = cross[k + 1] - cross[k]
        inside = (time > cross[k] + 100e-12) & (time < cross[k + 1] - 100e-12)
        if rising[k]:
            widths.append(width)
            if abs(width - PERIOD / 2) > 0.1 * PERIOD / 2 or (inside.any() and out[inside].min() < VDD - 0.2):
                print("runt high pulse at %.3f ns, width %.1f ps" % (cross[k] * 1e9, width * 1e12))
                failures += 1
        else:
            if width < 0.9 * PERIOD / 2 or (inside.any() and out[inside].max() > 0.2):
                print("runt low pulse at %.3f ns, width %.1f ps" % (cross[k] * 1e9, width * 1e12))
                failures += 1

    held = rstn < 0.1
    held_max = out[held].max()
    if held_max > 0.2:
        print("output rose to %.3f V with rstn low" % held_max)
        failures += 1

    # copy whose ring stops with the gate open, then rstn falls
    if data.shape[1] < 8:
        print("failure: no column for the stopped ring")
        return 1
    stopped = data[:, 7]
    opened = stopped[(time > STOP_OPEN[0]) & (time < STOP_OPEN[1])].min()
    if opened < VDD - 0.2:
        print("stopped ring did not leave the output high (%.3f V)" % opened)
        failures += 1
    stopped_max = stopped[time > STOP_CLEAR].max()
    if stopped_max > 0.2:
        print("output on the stopped ring rose to %.3f V after rstn fell" % stopped_max)
        failures += 1

    widths = np.array(widths)
    print("pulses %d, high width %.1f to %.1f ps, max with rstn low %.1f mV, stopped ring max %.1f mV" % (
        len(widths), widths.min() * 1e12, widths.max() * 1e12, held_max * 1e3, stopped_max * 1e3))
    print("runt failures %d" % failures)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/dev/outbuf_tt.txt"))
