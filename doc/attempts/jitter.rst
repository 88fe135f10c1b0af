jitter
======

The estimate combines the ring's impulse sensitivity (20 charge kicks of 4 fC on n0 in one transient)
with .noise of the ring, its bias chain, pumpref with the I0 mirror, the pump (scaled by its on-time)
and refbuf, shaped by the sampled loop. It is an estimate from simulated sensitivities and device
noise, never from a noiseless transient.

.. list-table::
   :header-rows: 1

   * - Source
     - rms jitter, 10 kHz to 31.25 MHz
     - at 1 MHz in the loop
   * - bias chain
     - 55.0 ps
     - -78.2 dBc/Hz
   * - pumpref and I0 mirror
     - 6.19 ps
     - -97.5 dBc/Hz
   * - ring flicker
     - 5.67 ps
     - -97.9 dBc/Hz
   * - ring thermal
     - 2.11 ps
     - -106.9 dBc/Hz
   * - pump
     - 1.46 ps
     - -109.8 dBc/Hz
   * - refbuf
     - 0.04 ps
     - -141.2 dBc/Hz
   * - total
     - 55.7 ps
     -

These figures are from a design-aid run at ss_125C_1v71 on the degenerated ring (band 0001 at 0.9 V,
745 MHz) with a hand-made parameter set for the loop, schematic. The free-running ring reads
-76.4 dBc/Hz at 1 MHz, about 11 dB short of the -87 dBc/Hz that 15 ps needs. The bias chain's share is
the flicker noise of the ring's nbias diode and pbias mirror references (nfet W = 4.8 µm, L = 0.3 µm),
which need about 12 times the gate area or degeneration. The I0 mirror's output device sits after the
low-pass, so its own noise is not filtered. The first ring gave 53.1 ps by the same method, 53.0 ps of
it from its bias chain.

No attempt on the ring's noise has been made yet. In the sign-off run the estimate stops at its refbuf
step at ss (the trigger-node gain reads 7e-5 at 5 mV below the trip point), so the row has no figure
there.
