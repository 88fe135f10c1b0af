model_agreement
===============

The row compares the model's phase error after a 500 ps reference step with the transistor run's, as
the largest difference over the step in per cent of the step. At ss_125C_1v71 it read 32.9 % against
20 % (loop bench on the first ring, schematic). The core's ring creeps about 930 ppm above the ring
level's lock voltage during its first 100 ns, longer than the 56 ns secant runs of the ring level, so
the error drifts from -24 ps to -120 ps before the step and the transistor step looks slower than the
model's.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Measured
     - Run
   * - 1
     - the mean of the four cycles before the step subtracted from the transistor error
     - 32.9 %
     - loop bench, ss_125C_1v71, first ring, schematic
   * - 2
     - a fitted constant drift given to the model
     - 35.0 % (the drift accelerates), reverted
     - loop bench, ss_125C_1v71, first ring, schematic
   * - 3
     - the model started from the transistor run's own state: a vctrl offset and a drift current into
       the filter, fitted to the ten cycles before the step, both runs taken from their first cycle
     - 13.8 % at ss_125C_1v71, 10.3 % at tt_027C_1v80
     - loop bench (``signoff sim``), degenerated ring before its bias-chain change, schematic

On the degenerated ring, with the ring held through the operating point and the baseline of attempt 1,
the loop bench gave 7.0 % at tt_027C_1v80 and 15.4 % at ss_125C_1v71 (``signoff sim``, schematic). With
the secant taken on the runs around lock alone it gave 6.2 % and 21.3 %, so the comparison moved by six
points for a 0.02 mV change of the ring level's lock voltage.

The drift comes from the ring itself. In a 320 ns ring-level run at ss (band 0001 at 0.906 V, design-aid
deck) the frequency rose from 749.97 MHz at 34 ns to 751.19 MHz at 290 ns and was still rising, while the
floating bottom plates of the off band capacitors climbed and every bias node stayed within 2 mV. A
loop sees such a creep as a frequency ramp, and the model sees the same ramp from a current into the
filter, so attempt 3 gives the model an offset and a drift current. On the errors of the run that gave
21.3 %, the fit gave +2.29 mV and 36 nA out of the filter at ss and 15.0 %, and a fit of the offset
alone gave 19.8 % at ss and 5.3 % at tt (design-aid script on that run's printed errors).

With the band bank's off plates held (drift bench 0.0001 to 0.0040 % over 2 µs), the split runs of
the sign-off run of 5d4b299 fit 108.4, 134.1 and 110.5 nA out of the filter at tt, ss and ff, 0.44 to
0.84 % of the pump current, and give 6.9, 7.1 and 7.7 %. The whole run from the preset (``make loop``
on a clean clone of 5d4b299, schematic) fits -41.5 mV and 1,249 nA into the filter and gives 4.9 %.
That drift is not a creep: the fit starts the model in lock with vctrl moved, and takes both runs from
their first cycle, while the whole run's first cycle carries 1,001 ps of phase error that falls to
20.6 ps before the step. The model can only follow that 0.98 ns walk as a static error, which needs
0.98 ns / 16 ns of the 20.18 µA pump, 1.24 µA. The model run from that run's saved parameters
(``step_from_state``, band 0101, 130 cycles) ends 5 ps from its first cycle with the fitted offset
alone and -980 ps with the fitted drift too, the transistor run's -980 ps. A start state that carries the first cycle's phase is
not built yet.
