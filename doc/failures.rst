Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are schematic simulations at the typical
corner unless a corner is named.

Filter
------

Preset switch resistance
   The standard-Vt preset switches (4 µm and 8 µm) showed about 7 kΩ at 0.9 V because of the body
   effect. Low-Vt switches of 10 µm and 20 µm give 211 Ω, and the switch on C1's top plate is doubled.

Preset settling at the slow corner
   The preset took 120 ns at ss_125C_1v71. The buffer's output mirrors were raised to 20 times with a
   60 µA tail, which together with the doubled C1 switch gives 98 ns.

Charge pump
-----------

UP and DN mismatch at the top of the range
   With L = 1 µm current units the mismatch reached -3.4 % at 1.3 V and 1.71 V. Units of L = 2 µm at the
   same headroom give -2.0 %.

Bias
----

bias_ok during a slow supply ramp
   On a 10 µs ramp bias_ok is high, and the start-up device off, while vdd is between about 0.5 V and
   0.75 V. The core still starts once vdd reaches about 1.0 V. This is not fixed yet: the sense node needs
   a pull-down that works at low vdd. The bias_start row stays pending with the bias bench.

Phase detector
--------------

Minimum pulse width
   The first cut gave a 1.0 ns minimum UP and DN pulse, from four L = 0.5 µm reset inverters and a weak
   Q drive. A two-inverter minimum-length delay with a larger NOR and reset NAND gives 250 to 266 ps.

Lock window threshold
   The window first flipped below 0.8 ns of phase error, because UP and DN stay high about 0.6 ns past
   the edge (clock to Q plus reset), so a 1.07 ns sampling delay acted as a 0.5 ns threshold. Longer
   delay inverters (L = 0.7 µm, 1.72 ns) put the threshold between 0.8 ns and 1.2 ns.

upb skew
   upb lagged up by 53 ps through the pass-gate path. After resizing the pass gate, the first inverter and
   the upb driver the skew is within 10.5 ps.

Phase buffers
-------------

Power per phase
   outbuf drew 287 µW per phase at 750 MHz against a budget of 250 µW. The 60 fF load alone costs
   146 µW, and the PMOS needs 12 µm for edges under 100 ps (10 µm gave 273 µW with a 92 ps rise). The
   compact version with dynamic retiming flip-flops draws 272 µW (benches/dev/outbuf.sp, tt_027C_1v80).
   The 8 × 22 µW over budget is taken from the power margin, since the total stays well under 12 mW.

Ring oscillator
---------------

Bands that did not oscillate
   Band 1111 did not oscillate at 0.5 V and 0.9 V, and the range was three times too wide, because the
   starving current was far too small and the fixed node capacitance (about 5 unit capacitors) far short
   of the 11 that the band ratio needs. Larger inverters and starving devices were used.

Band span of 1.12
   With starving this light the foot devices sat in triode, so vctrl moved the frequency little. Lower
   mirror ratios and a smaller fixed share give a span of 1.43 to 1.59 from 0.5 V to 1.3 V.

Bias recovery after run
   The starving bias took about 30 ns to recover after run rose, so the points at 0.5 V were measured
   early. run cut nbias and pbias, which carry about 1 pF of gate. The bias now stays on and run switches
   the virtual rails.

Power at 750 MHz
   The first cut reached 750 MHz only at 4.9 mW, in band 0110. The head and foot devices were reduced by
   15 %, which gives 4.37 mW with 750 MHz in band 0100 (vco bench, tt_027C_1v80).

Start from the equal-pair state
   A 2 ns hold with 0.42 µm hold devices did not pull the ring out of the equal-pair state. The hold
   devices are now 1.5 µm and 1.0 µm, and the bench holds for 20 ns. Without the hold (run high from the
   start) the ring stays in that state, as expected.

Gain at lock
   The ring's gain at 750 MHz is about 500 MHz/V at the typical corner (0.68 per volt of its frequency),
   where the plan assumed 300 MHz/V. The curve is S-shaped, steep below 0.9 V and flatter above. With
   the plan's Icp·R the behavioural loop then has a bandwidth of 3.4 MHz, which would miss the 2.5 MHz
   limit. This is not fixed yet. It must be settled with the loop model, by a flatter ring or a smaller
   Icp·R.

Feedback divider
----------------

Release from reset
   Releasing rstn while the clock was high made the first prescaler edge up to 0.35 ns late (first
   feedback period of 11.74 input periods), because the reset device sat in the stage-2 stack and the
   release started an evaluation mid-phase. The reset moved into stage 1 in both the prescaler and div2,
   so release is taken at the next rising edge. All eight release phases pass at tt and ss.

Closed-loop bench
-----------------

CPU time
   The first transistor loop (outbuf of 54 and pfd of 148 MOSFETs) took 2,246 s for its main pass at
   tt, over the 30-minute budget. outbuf was cut to 33 MOSFETs (dynamic retiming flip-flops with a static
   clear) and the pfd to 86 (dynamic flip-flops, compact window samplers), and the bench uses the KLU
   solver, which gives the same edges. The main pass now takes about 1,450 s.

Lock voltage estimate
   A quadratic through the 0.5, 0.9 and 1.3 V points missed the lock voltage by 38 mV, because the tuning
   curve is S-shaped. The bench refines it with up to three secant runs of the ring alone, to within
   0.2 % of 750 MHz.

Counting windows
   A false edge at the start of the wave gave 6 ring periods in cycle 1, and ring edges that fall on
   reference edges can give 11 or 13 periods. The first sample is held, the window count is checked, and
   the windows are placed half a ring period away from the ring edges in lock.

Reference edge rounding
   Reference PWL times printed with 6 digits moved edges late in the run by up to 10 ps. They are printed
   with 12 digits.

Phase detector (compact version)
--------------------------------

Minimum pulse with the compact flip-flops
   The compact set and reset path made the minimum pulse 383 to 391 ps with the two reset delay
   inverters kept. They were removed, and the arm pull-up, its discharge and the reset NAND were sized up
   (264 to 272 ps).

Window threshold with two delay stages
   With L = 1.4 µm delay inverters (1.14 ns) the window flipped below 0.9 ns. L = 1.7 µm (1.56 ns) puts
   the flip between 1.0 ns and 1.1 ns, as before.
