Design review
=============

The plan was read by reviewers who had no part in it and were given only the requirements and the plan.
Each fault below was shown with a failing case, worked by reading and arithmetic. The plan was fixed for
every one of them and no limit was eased. Where the test or run that covers a fault comes with a part
that is not built yet, the last column says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - UP and DN were both sampled after the reference edge, so a leading feedback edge read as locked.
       After the search the ring is fast, and lock was flagged with the feedback 0.8 to 6.7 ns early.
     - high
     - The pfd samples UP about 1 ns after the ref_clk edge and DN about 1 ns after the fb_clk edge
       (win_up, win_dn). Lock also needs a count of 32 ± 1.
     - pfd cell. The logic bench's case with a fast ring after the search, and cold_start and relock
       from the model bench.
   * - R2
     - A beta-multiplier pump current goes as 1/(µR²) while the filter R moves by +19 % and -15 %, so the
       bandwidth reached 2.4 to 2.8 MHz at the slow corner.
     - high
     - pumpref holds a fraction of vdd across a res_high_po matched to the filter R, so Icp·R is constant.
     - pumpref cell (built). bandwidth_low, bandwidth_high and phase_margin come with the model (not
       built yet).
   * - R3
     - The loss-of-reference detector counted fb_clk, which stops while the divider is held, so a
       reference absent at start-up or lost during a mode change was never flagged.
     - high
     - An aux divider (ring tap /16, reset only by bias_ok) clocks a second detector.
     - auxdiv. The logic bench's cases with a reference absent at start-up and lost in lock.
   * - R4
     - With the reference gone DN stays on, and the ref_clk-domain pump enable could not clear, so vctrl
       fell to ground within 1 µs.
     - high
     - An fb_clk-domain detector clears pump_en and resets the pfd after 2 cycles with no ref_clk/2
       toggle. The pump's en input tri-states it and also clears the pfd.
     - pump and pfd (en and rstn inputs). The logic bench's case of a reference lost in lock.
   * - R5
     - The output enable latches had no reset, so the ring's build-up could reach a phase.
     - high
     - resetn and bias_ok clear the enable retimers asynchronously.
     - outbuf. enable_runts from the outputs bench. The loop bench counts
       runts on all phases over the closed-loop run.
   * - R6
     - The enable latch closed on the edge that opened the gate, so every offset violated some phase.
     - high
     - Two flip-flops on the falling edge of their own phase retime the enable.
     - outbuf. enable_runts over 32 offsets from the outputs bench.
   * - R7
     - The vctrl preset through R and C1 settles in 458 ns, which took relock to 6.6 µs.
     - medium
     - The preset ties both C1's top plate and vctrl to a buffered 0.9 V.
     - filter. relock and cold_start from the model bench.
   * - R8
     - The divider was released before the ring could have started, which could clear the band MSB
       wrongly.
     - medium
     - The divider is released after 16 aux_clk cycles.
     - ring_start in the vco bench, and the logic bench's case on the divider's release.
   * - R9
     - lol was cleared by a read, and a host parking the address at 3 cleared it at once.
     - medium
     - lol is write-one-to-clear.
     - The logic bench's case with the address parked at 3.
   * - R10
     - The transistor loop bench overran its CPU budget and its settling window.
     - medium
     - The loop bench characterises the band in use only, presets vctrl within 20 mV of lock, and allows
       48 cycles to settle and 32 to hold. A corner over 30 minutes uses the two-run split.
     - The loop bench, now with the two-run split at every corner; its CPU time is in the datasheet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A reference gap of 4 edges in /8 trips the fb_clk detector (pump off, pfd reset) but is too short
       for the 8-cycle aux_clk detector, so lor never rises, no search restarts, and the pfd in reset
       reads as perfect lock while the ring drifts.
     - high
     - The fb_clk detector also sets lor, so every trip clears lock and leads to the normal search when
       the reference returns.
     - The logic bench's cases with gaps of 2 to 8 reference cycles in both modes.
   * - S2
     - The four-stage ring has a stable state with both outputs of each stage equal, alternating around
       the ring, which only the latches oppose.
     - high
     - While bias_ok is low, small identical devices on all eight nodes hold each stage's outputs at
       opposite levels.
     - ring (built). ``benches/dev/ring_stuck.sp`` (tt, schematic) shows that without the hold the ring
       stays in that state. The ring_start figure of the vco bench starts from it, with the hold.
   * - S3
     - A self-biased reference input, left open, sits at its trip point and turns noise into ref_clk edges,
       which both loss detectors take for a live reference.
     - high
     - refbuf is DC-coupled with hysteresis and a weak pull-down, so an open input gives a static ref_clk.
     - refbuf (built), checked with an open input and injected ripple.
   * - S4
     - With aux_clk above 62.5 MHz (a ring above 1 GHz) 8 aux_clk cycles are shorter than one ref_clk/16
       toggle, so lor is flagged with a good reference and never clears.
     - medium
     - The timeout is 16 aux_clk cycles, and return needs two toggles within it.
     - The logic bench's case at the fastest aux_clk, band override 0000 included.
   * - S5
     - The plan both stopped and kept the phases on loss of reference, and on return the band could
       switch under live outputs.
     - medium
     - lor holds the output enable as it is. On return the outputs are disabled, the retimers are let
       stop every phase, and only then is vctrl preset and the search started.
     - The logic bench's case on the order of stops on reference return.

Review of the first closed loop
-------------------------------

The first closed loop (every analog block as first-cut transistors, locked at the typical corner) was
read in full and tried with short single-block runs, including the crossings ss -40 °C 1.71 V and
ff 125 °C 1.71 V.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The ring's gain at lock was 304, 509 and 891 MHz/V at ss, tt and ff (Kvco/f 0.41, 0.68 and 1.19 per
       volt), so with Icp·R held by pumpref the -3 dB bandwidth spread from 1.9 to 6.1 MHz.
     - high
     - A fully degenerated V-to-I converter (gm·R ≥ 5, R of the filter resistor's type) and a fixed
       share I0 copied from pumpref's V/R current, so Kvco/f at lock is about 0.4 per volt and moves only
       with the converter's VGS.
     - bandwidth_low, bandwidth_high and phase_margin of the model bench at every corner, with Kvco as the
       local slope from five control points around lock.
   * - T2
     - The static phase error was the mean of the error's magnitude over the locked cycles, settling
       included, so an unsettled tail read as 198 ps at ss and a settling loop could pass.
     - high
     - The figure is the magnitude of the signed mean over the last 16 cycles, and the bench fails when
       those cycles spread by more than 10 ps.
     - static_phase_error at every corner, from ``empex.measure.static_error`` and its tests.
   * - T3
     - The closed loop started at the lock voltage, never from the preset, so no run showed the pull-in
       from 0.9 V.
     - high
     - The loop starts with vctrl and C1 preset to 0.9 V through the filter's own preset, the band from
       the search and a 1 ns phase error, and runs until settled, with the two-run split where the whole
       run exceeds 30 minutes.
     - lock_typical, lock and static_phase_error from the loop bench's settling run.
   * - T4
     - The pump's replica amplifier topped out near 1.15 V, so at 1.3 V and ss -40 °C the UP source node
       jumped 108 mV at every event and the pump gave 2.5 fC of net DN a cycle.
     - high
     - A replica amplifier whose input range covers 0.45 to 1.35 V at 1.71 V at both temperature ends.
     - The pump bench (net charge per cycle at zero offset at 0.5, 0.9 and 1.3 V) at ss and at the
       crossings, and static_phase_error.
   * - T5
     - A whole ``make test`` took about 7,500 CPU seconds and would reach 19,000 with the planned
       benches, about 160 minutes on a 2-core machine.
     - high
     - The whole CI is held to 10,000 CPU seconds by the two-run split, shared decks, sweeps sized from
       the measured frequency, the impulse sensitivity at the slow corner only and faults aimed at short
       benches.
     - The bench CPU table of the datasheet, from the sign-off run. The budget is not met: the whole CI
       takes about 17,800 CPU seconds (``doc/attempts/cpu.rst``).
   * - T6
     - bias_ok read high from vdd 0.5 to 0.75 V on a 10 µs ramp and released the ring, and ring_start was
       measured from an ideal 100 ps release.
     - high
     - bias_ok needs the sensed current and a bandgap-referenced supply detector, the ring runs on
       resetn and bias_ok, and both start-up rows are measured from a supply ramp through a source
       resistance.
     - bias_start and the project's bias_ok threshold row from the bias bench, and ring_start from the
       vco bench, at every corner.
   * - T7
     - The ring's stage currents were mirrored from 0.18 µm² references into devices 40 to 45 times wider,
       so every stage carried the flicker noise of a minimum device.
     - medium
     - Mirror references of at least a tenth of the mirrored area, ratios of 10 or less, and twice the
       minimum length in the bias chain.
     - The jitter row at ss, with the phase noise printed by source.
   * - T8
     - The code that decides figures sat in the benches without tests, and four mutations of the
       measurement code passed all 44 tests.
     - medium
     - Every figure-deciding function is in ``empex/measure.py`` with tests of a known answer, both
       orders of a worst pick, and missing or garbled input.
     - pytest in CI.
   * - T9
     - The oscillator sweep read band 1000 at tt 1.7 % fast because the ring was still settling.
     - medium
     - Each point settles at least 10 periods after the ring's release or its last band change and
       fails when its two half-windows differ by more than 0.3 %.
     - band_cover_low and band_cover_high, and the ring points of the model and loop benches, which
       settle and count by the ring's own edges.
   * - T10
     - Smaller bench faults: a fixed 222 ps runt width, a power window that accepted a stopped phase,
       unloaded divider outputs, diode stand-ins for bias consumers, two runners that disagreed, an
       unfitted behavioural loop with an ideal switch, and a second corner table.
     - low
     - Runts below 0.8 of a half period, 12 rising edges per reference cycle on every phase, real loads,
       one runner (``empex/bench.py``) and one ring level (``spice/ring_taps.spice``).
     - The measurement tests and every bench that uses the shared runner.
   * - T11
     - ``make loop`` ran the whole typical loop and then ended in make's Error 1, silent for 30 minutes.
     - high
     - The main job exits 0 whenever the loop works and prints a line at each stage.
     - The README's first command on a clean clone.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The split's transistor run had ten cycles before the step, fewer than lock and the static error
       need, and the error after a 500 ps step still swings over cycles 5 to 20.
     - high
     - The settling run gives the locked cycles and the static error. The transistor run shows the count,
       the sign of the correction and the step for the model comparison.
     - lock, static_phase_error and model_agreement from the loop bench.
   * - A2
     - Starting the transistor run in the behavioural run's state puts the ring's fit error on C1, 3 to
       11 mV, so the ten cycles are not locked.
     - high
     - vctrl and C1 start at the transistor ring's own lock voltage, found within 0.2 mV by secant runs.
     - The loop bench's transistor run.
   * - A3
     - The search could leave lock at 0.51 V at ss, near the converter's knee, where the bandwidth falls
       to 0.8 MHz.
     - high
     - When the final count is 33 or more and a slower band exists, the search takes one band slower.
     - The logic bench's case with a final count of 33, and its case at the lowest lock voltage.
   * - A4
     - pumpref's noise reaches the ring through I0 about six times harder than vctrl's, 17 ps over the
       loop with 25 nV/√Hz of amplifier noise.
     - medium
     - I0 passes a low-pass below 20 kHz on its mirror gate, bypassed while preset is high, and the
       noise estimate includes pumpref and the I0 mirror.
     - The jitter row at ss, by source.
   * - A5
     - A bias_ok threshold taken from the beta multiplier moves from 1.26 to 1.99 V over corners.
     - medium
     - A supply detector referenced to a small bandgap on the kit's vertical pnp.
     - The bias bench at every corner and at the crossings.
