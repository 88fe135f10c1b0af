phase_spacing_mismatch
======================

The row takes the worst adjacent spacing error from 45° at 750 MHz over 20 fixed-seed mismatch samples at
the typical corner, with no trim. The phases bench runs ring, taps and loaded buffers in the band that
the search would take at 0.9 V and reads the spacing while vctrl ramps through 750 MHz.

In the failing samples the spacings alternate long and short around the ring (sample 1 on the first
degenerated ring: 50.5°, 41.1°, 51.1°, 40.6°, 47.3°, 41.6°, 49.6°, 39.1°). That was first taken for a
mismatch of the bias shared by all four stages, and attempt 1 enlarged the shared references.

A sensitivity deck then weakened one device at a time by 10 mV through a source in series with its
gate (tt, band 0011, vctrl ramped through 750 MHz, schematic, design-aid runs). The shared references
M11, M12 and M13 moved no spacing by more than 0.08°, which is the deck's noise floor, because every
stage sees them alike. The head of stage 0 moved alternate spacings by ±4.3° and its foot by ∓2.5°,
the main inverter devices by 0.5 to 0.9°, and the input pfet of one phase buffer (``xip``, W = 1.4 µm,
L = 0.15 µm) moved its own phase by 0.70°. The ring carries two interleaved chains of edges: one holds
the even phases' rising edges and the odd phases' falling edges, the other the reverse, and each
stage's head drives one chain and its foot the other. Threshold shifts read from each sample with an
operating point, times these sensitivities, give the 20 measured samples of the present ring within
0.58° rms against their spread of 1.50° rms. The largest contributors are the buffers' ``xip`` (1.32°
rms of spacing error), the heads (0.60°), the main inverter devices (0.23 to 0.44° each) and the feet
(0.22°).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst of 20 samples
     - Run
   * - 1
     - the ring's bias references enlarged for the jitter row (nbias diode and pbias mirror W = 14.4 µm,
       L = 1.2 µm against 4.8 µm, 0.3 µm, pbias diode W = 43.2 µm against 14.4 µm, feet at L = 1.2 µm,
       mirror ratios 3.3 against 10)
     - 4.48° (sample 1, 49.2°, 42.3°, 49.5°, 41.9°, 46.0°, 43.0°, 48.1°, 40.9°), one sample over 4°,
       against 6.05° with four samples over 4° before
     - phases bench (``signoff sim``, 20 samples at tt_027C_1v80), schematic
   * - 2
     - the pbias diode and the heads at twice the length with W/L kept (M13 W = 86.4 µm, L = 0.6 µm,
       heads W = 288 µm, L = 0.6 µm). The ring ran 12 % faster (band 1000 at 0.9 V, 590.0 against
       525.8 MHz), and 750 MHz came at 1.008 V in band 0101.
     - 4.06° (sample 1, 49.03°, 42.56°, 49.06°, 42.34°, 45.48°, 43.35°, 47.64°, 41.31°), one sample
       over 4°
     - phases bench (``signoff sim``, 20 samples at tt_027C_1v80), schematic, in a copy
   * - 3
     - attempt 2 with the nbias diode, its mirror and the feet at twice the length and width (M11, M12
       W = 28.8 µm, L = 2.4 µm, feet W = 96 µm, L = 2.4 µm)
     - not measured. The ring ran 29 % faster and its gain nearly vanished (735 to 748 MHz from 0.915
       to 1.023 V in band 0111), so the bench found no 750 MHz crossing at nominal or in 13 of 20
       samples. The worst of the other 7 was 3.74°.
     - phases bench (``signoff sim``, 20 samples at tt_027C_1v80), schematic, in a copy
   * - 4
     - heads and M13 at L = 0.6 µm, feet, M11 and M12 at L = 2.4 µm, all at their widths of today, so
       that the gate area doubles and no drain capacitance is added
     - 3.52° (sample 1, 48.40°, 43.10°, 48.52°, 42.86°, 45.02°, 43.69°, 47.08°, 41.76°), no sample
       over 4°
     - phases bench (``signoff sim``, 20 samples at tt_027C_1v80), schematic, in a copy

Attempt 4 meets the row but is not in the product. In the vco bench at tt it gives 307.9 and 1064.2 MHz
of cover, 4.2 ns of start-up and band spans of 1.282 to 1.425 against 1.399 to 1.561 today. The model
bench at ss_125C_1v71 stopped on it ("band 0001 at 0.5 V: not settled, -0.76 % between half-windows"),
because the ring still drifted 20 periods after release, so its jitter estimate, bandwidth and cold
start are not known. At tt with vctrl at 0.9 V the nbias node rises to 1.19 V and M12 leaves
saturation. Before it can go in, the nbias reference needs less overdrive, the model bench must run at
ss with rj_ps at most 15 ps, and the band spans and the loop bench must be run again at every corner.

The sensitivities point at a cheaper next attempt that leaves the ring alone: the phase buffers' input
inverter (``xip`` and ``xin`` of the outbuf) at four times its gate area. A linear estimate from the
sensitivities puts the worst of 20 at about 3.1 to 3.2° on attempt 2's ring. It adds gate load to the
ring nodes, so the tuning moves, and it has not been simulated.

Outcome on the changed ring
---------------------------

The ring with the scaled band bank and the larger shared references (feet and heads at 1.83 times
their references instead of 3.33) gives a worst spacing error of 3.48° over the 20 fixed-seed samples at
tt, none over 4° (phases bench, ``signoff run`` on the working tree of this change, schematic), and the
sign-off run that ``.ci/run`` made on a clean clone of 5d4b299 printed the same 3.480°. The row is met. The sensitivity study above was not repeated on this ring.

Outcome with the ring's bias in its own cell
--------------------------------------------

Moving the ring's bias chain into ringbias (commit 61871db) changed the order in which the fixed seeds
reach the devices, so each sample draws new offsets. The CI run of 5f6b8cc printed a worst spacing
error of 4.408° at tt, sample 19 (45.39°, 45.52°, 44.07°, 45.09°, 42.56°, 49.41°, 44.60°, 43.88°), one
sample of 20 over 4°; a ``signoff sim`` of the phases bench on 5f6b8cc at tt_027C_1v80 with 20 samples
printed the same 4.408° (sigma of the per-sample figure 0.745°, duty error 2.878 to 4.697 %).

The buffers' input inverter, the largest contributor above, was then enlarged. Both runs below are
``signoff sim`` of the phases bench, 20 samples at tt_027C_1v80, schematic, in copies of 5f6b8cc.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst of 20 samples
   * - 5
     - outbuf ``xip`` W = 2.8 µm and ``xin`` W = 1.2 µm at L = 0.15 µm, twice the width
     - 2.973° (sample 19, 45.23°, 45.24°, 44.37°, 45.23°, 43.23°, 47.97°, 44.70°, 44.51°), sigma 0.564°;
       duty error 1.969 to 2.799 % (sigma 0.181 %). The ring ran slower with the added gate load: the
       bench took band 0100 at 0.885 V in place of band 0101 at 1.000 V.
   * - 6
     - attempt 5 with every device of the buffer's data path at twice its width (``xcp``, ``xcn``, the
       output gate ``xgpa``, ``xgpb``, ``xgna``, ``xgnb`` and the output stage ``xop``, ``xon``)
     - 3.372° (sample 19), sigma 0.641°: worse than attempt 5, because the input inverter's load grew with
       it and its output edge stayed as slow

Attempt 5 is in the product. The trip point of the input inverter on the ring's slow edge sets most of
the spread, and a faster edge on its output keeps the next gate's offset small; widening the rest of the
buffer undoes the second part.
