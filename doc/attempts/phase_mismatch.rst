phase_spacing_mismatch
======================

The row takes the worst adjacent spacing error from 45° at 750 MHz over 20 fixed-seed mismatch samples at
the typical corner, with no trim. The phases bench runs ring, taps and loaded buffers in the band that
the search would take at 0.9 V and reads the spacing while vctrl ramps through 750 MHz.

In the failing samples the spacings alternate long and short around the ring (sample 1 on the first
degenerated ring: 50.5°, 41.1°, 51.1°, 40.6°, 47.3°, 41.6°, 49.6°, 39.1°). Every stage's rising edge is
slower than its falling edge, or the reverse, by the same amount, which points at the bias shared by all
four stages: the pbias and nbias references set the ratio of the heads' current to the feet's, and a
mismatch between a reference and its mirror shifts that ratio in every stage at once.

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

The nominal spacing error is 0.31° at tt. The remaining alternation is about ±3.5° in sample 1. The
pbias diode M13 (W = 43.2 µm, L = 0.3 µm) and the heads (L = 0.3 µm) are now the smallest shared
devices, and a longer pbias diode with longer heads is the next attempt. It moves the ring's tuning and
the jitter estimate, so it needs the vco, model and loop benches again. Not made yet.
