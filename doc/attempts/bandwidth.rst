bandwidth and Kvco/f
====================

The loop gain Icp·R·Kvco is held by pumpref (Icp·R) and by the ring's degenerated converter with a fixed
share I0 from pumpref (Kvco/f). The aim is Kvco/f of 0.4 per volt within ±15 % over corners and
crossings. The figures below are local slopes through five points in band 0100 (design-aid decks,
schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Kvco/f at lock (per volt)
   * - 1
     - I0·R1 of about 2 V as planned (R1 39.6 kΩ, I0 50 µA)
     - 0.20 at tt
   * - 2
     - R1 13.2 kΩ
     - 0.34 at tt
   * - 3
     - R1 11 kΩ
     - tt 0.405, ss 0.364, ff 0.439, ss -40 °C 0.271, ff 125 °C 0.303
   * - 4
     - heads and feet doubled with their references
     - tt 0.430, ss -40 °C 0.303, ff 125 °C 0.339
   * - 5
     - pumpref regulated at vdd/8 on half its resistor
     - ss -40 °C 0.487, ff 125 °C 0.333

With the last change Kvco/f at 0.98 V is 0.374 to 0.449 over tt, ss and ff and 0.329 to 0.479 with the
crossings, and 0.283 to 0.555 over the lock points 0.82 to 1.14 V. The ring's frequency follows about
I^0.44 (125 °C) to I^0.56 (-40 °C) of its stage current, where the plan took it as proportional, so
I0·R1 had to be about 0.7 V, which leaves the dependence on the lock point.

The bias-chain change for the jitter row (``doc/attempts/jitter.rst``, attempt 16) moved part of the
ring current from I0 to the converter and put the feet at L = 1.2 µm. In the model bench it gives lock
in band 0011 at 0.864 V with Kvco/f 0.501 per volt at tt, band 0001 at 0.895 V with 0.376 at ss and band
1000 at 0.960 V with 0.531 at ff, so the bandwidth is 2.59, 1.83 and 2.92 MHz (``signoff sim``, model
bench, schematic block runs). The typical corner now misses 2.5 MHz as well. Before that change the
figures were 2.25, 1.76 and 2.85 MHz. The spread from ss to ff, 1.60, fits inside the 1.67 that the
1.5 to 2.5 MHz window allows, so a loop gain lowered by about 15 % (a smaller pump unit) would put the
three corners at about 2.19, 1.55 and 2.47 MHz, inside the window with little margin. That is the next
attempt. It was not made, because it needs the pump, model and loop benches again.

A uniform cut of the loop gain was then evaluated on the model rather than on transistors, because
the jitter row at the slow corner bounds it from below. The model of ss_125C_1v71 from the model
bench's sign-off run (schematic blocks) was rerun with both pump currents scaled, and the jitter of
each source was rescaled through the new loop: the ring and bias-chain sources as 1/f² (ring thermal)
or 1/f³ (the flicker-driven ones) through the high-pass, the pump and refbuf through the low-pass,
the pump's phase noise with 1/Icp. Each source starts from its figure in that run.

.. list-table::
   :header-rows: 1

   * - Pump current
     - Bandwidth at ss (MHz)
     - rj_ps at ss, estimate
   * - 1.00 (today)
     - 1.83
     - 14.29
   * - 0.95
     - 1.74
     - 14.86
   * - 0.90
     - 1.65
     - 15.48
   * - 0.85
     - 1.56
     - 16.17

The bias chain gives 13.2 of the 14.3 ps, and its flicker-driven phase noise falls as 1/f³, so the
jitter grows about as fast as the bandwidth falls. The jitter row holds down to about 1.74 MHz at ss,
where the fast corner would sit at 2.77 MHz. Both rows hold together only if the ratio of the fast
corner's bandwidth to the slow corner's falls from 1.60 to below 1.44. Of that ratio, 1.41 is the
spread of Kvco/f (0.376 at ss, 0.531 at ff, in different bands and at different lock points) and
1.11 is Icp·R, which follows the supply through pumpref's vdd/8 reference (0.338 V at ss, 0.374 V at
ff). A pump reference independent of the supply would take the ratio to about 1.44, the limit itself,
and the ring's Kvco/f spread must shrink as well, or the bias chain's flicker noise must fall, before
the row can be met. bandwidth_high stays open with its best figures, 2.59 MHz at tt and 2.92 MHz at ff.

On the ring with the scaled band bank
-------------------------------------

The ring with the scaled band bank and the larger shared references gives 2.08, 1.88 and 2.72 MHz at
tt, ss and ff (model bench in the sign-off run that ``.ci/run`` made on a clean clone of 5d4b299,
schematic, Kvco/f 0.401, 0.386 and 0.494 per volt at lock), so bandwidth_high is now
met at tt and still missed at ff. The ff/ss ratio is 1.44 against the 1.60 of the landed ring. No
further attempt was made on the loop gain here; the copied pump of the plan is the fix.
