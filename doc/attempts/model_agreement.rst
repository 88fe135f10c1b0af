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

The next attempt settles the secant runs for about 80 ring periods and adds about 100 ns with the pump
off before the transistor run, about 350 s more CPU a corner.

On the degenerated ring, with the ring held through the operating point, the loop bench gave 7.0 % at
tt_027C_1v80 and 15.4 % at ss_125C_1v71 (``signoff sim``, schematic). With the secant taken on the runs
around lock alone it gives 6.2 % and 21.3 %, so the slow corner misses again by 1.3 points; the ring
level's lock voltage moved by 0.02 mV between the two runs, which shows how sensitive the comparison is
to the start. At ff_n40C_1v89 the bench stops in its secant step, so the row has no figure there.
