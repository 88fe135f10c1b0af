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

The table and the paragraph above describe the ring before the attempts below. In the sign-off run
of that ring the estimate stopped at its refbuf step at ss (the trigger-node gain read 7e-5 at 5 mV
below the trip point), so the row had no figure there. With a .nodeset on the trigger node the step
ran in every design-aid run below.

Attempts
--------

The attempts change only the ring's bias chain: the nbias diode M11, the pbias mirror M12 and diode
M13, the feet (M15, M27, M39, M51), and the mirrors M7 (I0 share) and M10 (converter) that feed nbias.
The heads, the stages and the band bank are as before. Every run is a design-aid run at
ss_125C_1v71 on the schematic. The estimates in the table were screened with the parameter set of a
loop bench run at ss and with the kick run of the ring before the change, so their impulse sensitivity
and snapshot states are those of that ring. The same screen gives 60.4 ps for the ring before the change.
The tuning figures are ring-level runs in band 0100 started from the hold, 30 ns at each control
voltage with the last 18 ns measured. Before the change they read 466.6, 563.5 and 645.1 MHz at 0.5,
0.9 and 1.3 V, and Kvco/f at 0.9 V (the slope through 0.5 and 1.3 V over the frequency at 0.9 V) is
0.396 per volt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Estimate, total (bias chain)
     - Tuning at ss, band 0100
   * - 1
     - M11, M12 and the feet at L = 1.2 µm, W as before
     - 21.1 ps (20.0 ps)
     - 482.3, 551.4, 617.9 MHz, with up to 1.9 % between the two halves of a window, nbias pole
       24 MHz
   * - 2
     - as 1 with W doubled (M11 and M12 9.6 µm, feet 96 µm)
     - 25.6 ps (24.5 ps)
     - not run
   * - 3
     - M11, M12 and the feet at L = 1.8 µm, W as before
     - 15.9 ps (14.7 ps)
     - 498.2, 538.2, 600.2 MHz, 2.3 % between halves, nbias pole 12.7 MHz
   * - 4
     - currents into nbias and pbias tripled (M7 144 µm, M10 60 µm, M11 and M12 14.4 µm, M13 43.2 µm,
       so feet and heads are 3.3 times their references), M11, M12 and the feet at L = 1.5 µm
     - 11.5 ps (10.3 ps)
     - 465.1, 546.6, 610.1 MHz, Kvco/f 0.332, nbias pole 41 MHz
   * - 5
     - as 4 with four times the current (M2 20 µm, M7 192 µm, M10 80 µm, M11 and M12 19.2 µm, M13
       57.6 µm) and L = 1.2 µm
     - 12.7 ps (11.7 ps)
     - 406.5, 510.1, 588.4 MHz, because M7 to M2 is held at 10 or less and the I0 share rose only
       3.2 times
   * - 6
     - as 4 with L = 1.2 µm
     - 13.4 ps (12.4 ps)
     - 461.9, 548.1, 614.2 MHz, Kvco/f 0.347, nbias pole 52 MHz
   * - 7
     - as 4 with feet 72 µm and M11 and M12 21.6 µm
     - 12.6 ps (11.5 ps)
     - 498.7, 585.2, 654.9 MHz, Kvco/f 0.334
   * - 8
     - as 6 with feet 64 µm and M11 and M12 19.2 µm
     - 14.4 ps (13.3 ps)
     - not run
   * - 9
     - as 4 with L = 0.9 µm
     - 16.7 ps (15.7 ps)
     - not run
   * - 10
     - tripled currents, with M11, M12 and the feet at their old W/L and four times W and L
     - 17.5 ps (16.4 ps)
     - not run, nbias pole 39 MHz
   * - 11
     - as 10 with three times W and L
     - 20.0 ps (18.9 ps)
     - not run, nbias pole 50 MHz
   * - 12
     - tripled currents alone, M11, M12 and the feet at L = 0.3 µm
     - not run
     - 450.3, 548.1, 631.8 MHz, Kvco/f 0.414
   * - 13
     - as 6 with M12 at L = 0.3 µm, to find what bends the tuning (not a design)
     - not run
     - 536.7, 627.4, 690.2 MHz, Kvco/f 0.306
   * - 14
     - as 6 with M13 and the heads doubled
     - not run
     - 495.6, 586.9, 655.2 MHz, Kvco/f 0.341
   * - 15
     - as 4 with M10 72 µm and M7 134 µm
     - 11.6 ps (10.5 ps)
     - 455.8, 553.9, 624.6 MHz, Kvco/f 0.381, 0.45 % between halves
   * - 16
     - as 6 with M10 72 µm and M7 134 µm
     - 13.4 ps (12.4 ps), and 14.13 ps in the run below
     - 452.5, 555.7, 629.6 MHz, Kvco/f 0.398, nbias pole 47 MHz
   * - 17
     - as 4 with M10 78 µm and M7 126 µm
     - not run
     - 446.2, 553.1, 629.3 MHz, Kvco/f 0.414, 0.76 % between halves
   * - 18
     - as 6 with M10 66 µm and M7 139 µm
     - 14.60 ps (13.49 ps) in a run like the one below, at 0.94 V (753.2 MHz)
     - 452.6, 548.0, 619.4 MHz, Kvco/f 0.380

A longer channel did far more than more area at the same W/L (attempts 1 and 2, 10 and 11), because
the flicker that reaches the feet falls with the reference's gm/I as well as with its area. The feet
must keep the length of their reference, and with their larger saturation voltage the ring's
frequency follows its current more weakly at the top of the band, so Kvco/f at 0.9 V fell by 12 to
16 % (attempts 4, 6 and 7). Attempts 13 and 14 show that this comes from the feet and not from the
headroom of M12. Tripling the reference currents alone leaves the tuning as it was (attempt 12) and
raises the nbias pole. Moving part of the ring current from the I0 share to the converter (M10 3.6
times M9, M7 8.4 times M2) brings Kvco/f at 0.9 V back at ss (attempt 16). Attempt 15 is about 2 ps
lower, but its Kvco/f is 4 % low, its nbias pole is at 39 MHz and it settles more slowly after a
control step.

Present bias chain
------------------

Attempt 16 is in the schematic. Its estimate by source, from a design-aid run at ss_125C_1v71 with
the parameter set of the model bench run at ss and the kick run of the changed ring (band 0001 at
0.913 V, 751.5 MHz, schematic):

.. list-table::
   :header-rows: 1

   * - Source
     - rms jitter, 10 kHz to 31.25 MHz
     - at 1 MHz in the loop
   * - bias chain
     - 12.99 ps
     - -90.8 dBc/Hz
   * - ring flicker
     - 4.11 ps
     - -100.8 dBc/Hz
   * - pumpref and I0 mirror
     - 2.97 ps
     - -103.8 dBc/Hz
   * - ring thermal
     - 1.94 ps
     - -107.3 dBc/Hz
   * - pump
     - 1.19 ps
     - -111.4 dBc/Hz
   * - refbuf
     - 0.04 ps
     - -141.4 dBc/Hz
   * - total
     - 14.13 ps
     -

The free-running ring reads -89.3 dBc/Hz at 1 MHz. The ring before the change gave 52.6 ps in the same
run (band 0001 at 0.907 V, 747.3 MHz, bias chain 51.8 ps, free-running ring -77.9 dBc/Hz). At 0.94 V
(758.4 MHz) the changed ring gives 13.19 ps, so the figure moves by about 1 ps with the lock point.
Of the bias chain, M11 is still the largest source, then M12 and the converter's diode M9.

Ring-level tuning before and after the change (frequency in MHz at 0.5, 0.9 and 1.3 V, Kvco/f at
0.9 V in per volt):

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Before
     - After
   * - tt_027C_1v80, 0100
     - 568.8, 697.9, 812.1 (0.436)
     - 557.0, 705.3, 817.9 (0.462)
   * - tt_027C_1v80, 1000
     - 427.4, 530.7, 623.7 (0.462)
     - 413.4, 531.0, 624.4 (0.497)
   * - ss_125C_1v71, 0100
     - 466.6, 563.5, 645.1 (0.396)
     - 452.5, 555.7, 629.6 (0.398)
   * - ss_125C_1v71, 1000
     - 337.5, 413.4, 480.2 (0.431)
     - 326.4, 408.0, 469.2 (0.437)
   * - ff_n40C_1v89, 0100
     - 736.9, 914.4, 1078.0 (0.466)
     - 727.2, 943.6, 1122.0 (0.523)

Kvco/f rises by 6 to 8 % at tt and by 12 % at ff, where the bandwidth row is already over its limit, so
the change widens the spread of the loop bandwidth over corners. Attempt 18 holds Kvco/f at tt (561.4,
697.7 and 804.2 MHz in band 0100, 0.435 per volt, and 0.469 in band 1000) and gives 4 % more at ff (742.1, 939.4 and
1106.4 MHz, 0.485) and 4 % less at ss, but its estimate leaves only 0.4 ps to the limit, so it was
not taken.

The ring reaches full swing 2.39 ns after run rises at ss in band 0100 at 0.5 V (2.35 ns before the
change). From vctrl, nbias now has its -3 dB point at 47 MHz instead of 125 MHz and pbias at 44 MHz
instead of 56 MHz (ss, ring nodes at their mid point), which adds up to 2° of lag at 2 MHz. The sampled
model takes Kvco as a static gain, so its phase margin does not see this pole. The reference branches
draw 574 µA instead of 189 µA at tt, about 0.7 mW more.

The vco, model and loop benches, the crossings and the mismatch runs were not run on the changed
ring.

Every part counted, references at a tenth
-----------------------------------------

The estimate above kept only MOSFET noise. Read with every part (resistor, bipolar and diode parts
too, the sum checked against ngspice's total within 1 %), the loop filter's noise through its impedance,
the impulse run at 200 steps a period and the pump's on-time from the pfd's reset width at the corner
(340 ps at ss against the 250 ps design value), the same ring gives 14.83 ps at ss (model bench,
schematic, the ring of 82f1a76). Its bias chain is 13.41 ps, of which the nbias diode M11 (flicker 35 %,
white 8 %), its mirror M12 (flicker 16 %, white 4 %) and the converter's diode M9 (white 10 %) are
most.

The shared references were then made at least a tenth of the area they feed, with the whole reference
branch scaled in width and current: M11 26.2 µm (0.119 of the feet and M12), M12 28.8 µm, M13 86.4 µm
(0.15 of the heads), M10 216 µm, M9 30 µm, M7 236 µm, and the I0 diode as two 32 µm devices in series,
with the stage current raised a tenth for the new band bank. The reference currents rose from about
290 to 580 µA (nbias) and 284 to 640 µA (pbias) at tt.

.. list-table::
   :header-rows: 1

   * - Source
     - Landed ring, every part
     - Changed ring, every part
   * - bias chain
     - 13.41 ps
     - 9.23 ps
   * - ring flicker
     - 3.92 ps
     - 3.32 ps
   * - pumpref and I0 mirror
     - 4.14 ps
     - 2.99 ps
   * - ring thermal
     - 1.92 ps
     - 1.69 ps
   * - loop filter
     - 1.39 ps
     - 1.45 ps
   * - pump
     - 1.38 ps
     - 1.43 ps
   * - refbuf
     - 0.04 ps
     - 0.04 ps
   * - total
     - 14.83 ps
     - 10.59 ps

Both columns are model bench runs at ss_125C_1v71 on the schematic (the second on the changed ring,
band 0001 at 0.841 V, bandwidth 1.88 MHz); the sign-off run that ``.ci/run`` made on a clean clone
of 5d4b299 printed the same 10.591 ps and the same parts. The changed ring meets the 12 ps aim and misses the 10 ps
stretch row by 0.6 ps. In its bias chain M11 is still the largest part (flicker 30 %), then M9 (white
20 %), which the wider M9 did not move. A branch scaled three times would reach about 10 ps at about
1.2 mW more, which was not done.
