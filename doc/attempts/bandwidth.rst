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

The pump copied from the ring's bias
------------------------------------

The pump unit is now a copy of the ring's bias current (``ringbias``, M14, a fifth of the nbias diode),
so that Icp·R·Kvco/f keeps no term of the converter's transconductance, the supply or the resistor
process. Three further attempts follow. Figures are from ``signoff sim`` of the model bench
(schematic block runs); "window" is the bandwidth at 0.82 and 1.14 V in the band the search leaves.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 6
     - whole copy (converter share plus I0), pump diode of thirteen units
     - at lock 1.83, 1.60 and 2.34 MHz at tt, ss and ff on the model bench's earlier five-point
       tuning sweep. The design-aid decks show the copy rising 1.28 times from 0.82 to 1.14 V
       while the ring's Kvco/f falls 1.56 times, so the window ends spread about 1.23 at a corner;
       the window ends of this attempt were not simulated.
   * - 7
     - PTAT share in the copy's ratio from two resistor types (not built)
     - res_high_po against res_xhigh_po rises only 1.09 times from -40 to 125 °C (design-aid deck
       ``benches/dev/resistor_ratio.sp`` at tt: 4164, 4278 and 4522 Ω against 13512, 13517 and
       13485 Ω at -40, 27 and 125 °C). n-diffusion against res_xhigh_po rises 1.265 times, but
       diffusion follows the MOS corner and poly the resistor corner, so the ratio spreads about
       ±10 % at the corners in the wrong direction; a degenerated-mirror scaler on that pair gave
       a ratio of 1.01 between ss and ff. A translinear multiplier on the bias block's ΔVbe current
       is the remaining route and was not built.
   * - 8
     - 0.77 of the copy's I0 share taken back (ringbias M16), pump diode of six units
     - ss_125C_1v71: 1.605 MHz at lock (0.846 V), window 1.585 and 1.549 MHz, jitter at the window
       ends 12.26 and 8.62 ps. ff_n40C_1v89: 2.681 MHz at lock (1.031 V), window 2.418 and
       2.778 MHz.

Attempt 8 makes the window flat at ss (2 %) but not at ff, where Kvco/f falls only 1.44 times over the
window (0.644 to 0.448 per volt) against 1.58 times at ss (0.375 to 0.237), while the pump rises 1.65
times at ff and 1.54 times at ss. The cause is the corner spread that the copy does not touch: at the
same vctrl the converter's dlnI/dV is 0.875 per volt at ss and 0.893 at ff (design-aid deck on the
pump bench's netlists: nbias diode 454 and 647 µA at 0.82 V), so the ring's current exponent α alone
sets Kvco/f 1.72 times higher at ff -40 °C than at ss 125 °C at 0.82 V and 1.89 times at 1.14 V. The
copy's I0 share is 1.59 times larger at ff than at ss (pumpref follows the supply and the resistor
corner), which the take-back partly removes. Scaling the measured figures with the copy's parts
(M14 and M16 currents at 0.82, 0.98 and 1.14 V at ss and ff) over take-back fractions of 0 to 1 gives
a best spread of the six window and lock figures of 1.78 at 0.8, against the 1.67 that the 1.5 to
2.5 MHz window allows, and 1.64 to 1.71 for the lock figures alone. No choice of unit count and
take-back meets both corners with margin. The bandwidth rows at ss are kept with 3 % margin, and
bandwidth_high and bandwidth_window_high stay open at ff with their best figures, 2.681 and 2.778 MHz.
Only a share that follows temperature as α does (attempt 7's aim, about T^0.6) closes the gap.

In the clean-clone CI run of 01ba398, which adds the phase buffers' wider input inverter (a slightly
slower ring; tt locks in band 0100 at 0.848 V) and takes the model bench's pump points from a deck of
the pump and its bias chain, the bandwidth is 1.963, 1.552 and 2.547 MHz at tt, ss and ff, and the
window ends give 1.930 to 1.984, 1.585 to 1.622 and 2.340 to 2.597 MHz (model, schematic block runs).
bandwidth_high and bandwidth_window_high stay open at ff with these figures.

With the ring's PMOS rail switches widened and its NMOS ones narrowed for the band cover at
ss -40 °C 1.71 V (``doc/attempts/band_cover.rst``), the search at ff_n40C_1v89 still leaves band 1010,
but its lock moves from 1.005 to 0.947 V, where the copied pump is smaller, and the bandwidth there
reads 2.458 MHz (model bench, ``signoff sim`` of 29ce867), under 2.5 MHz. bandwidth_high is then met
at every corner by the lock's place in its band, not by a smaller spread of Kvco/f, and its margin is
1.7 %. The window ends at ff give 2.247 and 2.573 MHz, so bandwidth_window_high stays open.
