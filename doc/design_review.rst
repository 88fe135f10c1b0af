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

Review of the controller, the loop model and the three corners
--------------------------------------------------------------

The findings below are on the landed design with its controller, loop model and sign-off benches at
three corners, each with the test or run that covers it. Rows marked open stand in ``signoff/pending`` or come with a part
that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The loop gain spreads with the ring's current law (frequency as I^α, α 0.43 to 0.66), with the
       supply through pumpref's vdd/8 and with the lock point, so the bandwidth was 2.59, 1.83 and
       2.92 MHz at tt, ss and ff.
     - high
     - A pump unit copied from the ring's own bias current, with a PTAT share in its ratio, and the
       bandwidth printed at both ends of the lock window.
     - Built without the PTAT share (no resistor pair gives it, ``doc/attempts/bandwidth.rst``):
       bandwidth_low, bandwidth_high, bandwidth_window_low and bandwidth_window_high from the model
       bench at every corner, run once more at the two temperature crossings (datasheet). Met at tt
       and ss; bandwidth_high and bandwidth_window_high at ff stand in ``signoff/pending``.
   * - V2
     - The jitter estimate kept only MOSFET noise, and its test fixture used a name that ngspice never
       writes. At ss the counted parts gave 42 to 48 % of onoise_spectrum at 10 kHz.
     - high
     - Every part is read (resistor, bipolar and diode parts by their suffix), totals are skipped, a
       noise run whose parts differ from onoise_spectrum by more than 1 % fails, the loop filter enters
       through its impedance, the impulse run steps 200 a period and the pump's on-time is the pfd's
       reset width measured at the corner.
     - The jitter row at ss (model bench); ``tests/test_noise.py`` on a real ngspice output generated
       by ``tests/cases/noise_spectra.sp``.
   * - V3
     - The shared nbias and pbias references were 1:13.3 of the area they feed and carried 13.4 of
       about 14.9 ps.
     - high
     - Each shared reference at least a tenth of the area that it feeds, with the whole reference
       branch scaled in width and current.
     - The jitter row at ss and the phase noise by source (``doc/plots/phase_noise_ss.png``).
   * - V4
     - Fed the model's own response, a pump current ×1.25 or ×0.8 gives a step error of only 12 %, so
       the 20 % row bounds the loop gain to about ±40 %.
     - high
     - One loop-gain factor fitted to the errors after the step, printed as a row within 20 %.
     - loop_gain_agreement from the loop bench at every corner, and ``tests/test_model.py``, which
       recovers a known factor from a model run. Met at tt and ss; ff stands in
       ``signoff/pending``.
   * - V5
     - The search's count windows open before the band change settles and lose the first fb_clk edges,
       so true counts of 32.0, 33.0 and 34.5 read 30, 31 and 33.
     - high
     - Windows after the two settle cycles and the count's pipeline, and an acquisition timeout.
     - Open. Logic cases on exact bands are not built yet.
   * - V6
     - The logic bench passes eighteen real mutations of the RTL.
     - medium
     - A case or check that fails under each, with the mutations kept as patches.
     - Open. logic_failures with the new cases is not built yet.
   * - V7
     - bias_start can't fail: it runs from the supply's 99 % point and is clamped at zero.
     - medium
     - A 50 ns ramp and the signed worst value.
     - Open. The bias bench's row is not changed yet.
   * - V8
     - The outputs bench toggles the enable at the preset band, not at the 750 MHz lock point.
     - medium
     - The enable sweep at the 750 MHz lock point.
     - Open. The outputs bench is not changed yet.
   * - V9
     - Ring runs stepped 36, 16 and 35 to 44 times a period, and band 0000 at 1.3 V read 0.33 % low.
     - medium
     - Every ring run steps from its measured period, at least 50 times a cycle for frequency and
       200 for the impulse run, checked after the run. The model bench's trtol=20 is gone.
     - band_cover_low, band_cover_high, band_step_low, band_step_high, band_drift and the jitter row;
       each ring bench fails a measured window under 50 points a period.
   * - V10
     - Deciding code in the benches is untested, and six mutants of the measurement code survive.
     - medium
     - Each deciding expression a tested function.
     - Open. The new band-step and drift functions have their tests; the others are not done yet.
   * - V11
     - The band bank's off plates float and creep for microseconds, which the loop bench's comparison
       fitted away as a drift current.
     - medium
     - Each off plate held (see X1 for the form it takes).
     - band_drift from the drift bench at every corner, and the drift current that the loop bench
       fits before its step.
   * - V12
     - Datasheet figures from no run of this design.
     - medium
     - Each figure from a run of the present commit, named with it.
     - Open in part. The figures that this change moved come from its clean-clone run; the ring's
       power with the outputs enabled and a scripted synthesis are not done yet.

Review of the changed plan, second round
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A plate held through about the LSB's reactance keeps 50 to 74 % of its capacitance on the ring
       and breaks the band steps.
     - high
     - No pull-up to an AC ground at all: the plate is tied to its own node (X1), so an off plate
       carries no AC current whatever the hold's resistance.
     - band_step_low and band_step_high at every corner.
   * - W2
     - A pump reference rising with temperature reaches the loop gain only at about 40 % of its
       coefficient, because I0 shares it.
     - high
     - The pump unit copied from the ring's bias current.
     - The pump copy in ``ringbias`` and the bandwidth rows of V1; the pump reference that rises with
       temperature was not built.
   * - W3
     - The copied pump current follows vctrl, which the UP source's headroom and the behavioural
       settling run must allow for.
     - high
     - UP source sized for 1.32 times the unit at 1.3 V; the ring's bias chain on transistors in the
       settling run and the pump bench.
     - The pump bench's charge and mismatch rows at 0.5, 0.9 and 1.3 V at every corner, with its
       tri-state check; the loop bench's settling run with the ring's bias chain on transistors
       and the pump table that it hands the model.
   * - W4
     - The longer count windows and the timeout were not in the cold-start and relock budgets.
     - medium
     - Budgets restated with 37-cycle steps and acquisition printed at both window ends.
     - Open with V5.
   * - W5
     - The new evaluations would push CI over its budget.
     - medium
     - Window-end jitter at ss only, the window's slopes from one sweep, the enable sweep at 750 MHz
       only.
     - The model bench prints the window ends from one tuning sweep and the window-end jitter at ss
       only; the whole CI's CPU stands in ``signoff/pending`` as ci_cpu_budget.

Review of the band bank change
------------------------------

The band-step row (every step 4 to 9 %) could not be met by the binary bank: from the landed ring's
tables the period is linear in the switched capacitance, T = T0 + δ·U within 1 %, and δ/T0 moves from
0.083 (ff 125 °C 1.71 V, 1.3 V) to 0.155 (ss -40 °C, 0.5 V), while a bank linear in the four bits
ties the LSB steps at 0000→0001 and 1110→1111 to T(14)/T(0) ≤ 9/4, which leaves a margin of -9 % at
best. The plan was changed to a bank whose lower bits' plates are scaled by the upper bits, and to an
off-plate hold tied to the plate's own node. A reviewer with no part in the change was given the
requirements and the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The plan's hold, a weak PMOS to vdd, lets the plate swing about vdd ± 0.85 V. A hand deck at
       ss (band 0000, PMOS W 0.42 µm, L 10 µm) showed plates up to 2.19 V, the PMOS's drain junction
       forward biased, 2.19 V across the off switch's gate and drain, and the ring at 603 MHz against
       831 MHz. The 10× rule would also ask for megohm resistors on the small plates, whose end
       capacitance in the kit's model breaks the steps.
     - high
     - Each off plate is held at its own node's DC level by a minimum NMOS across its capacitor, gated
       by the inverted control. Off plates stay within +0.07 to +1.61 V at ss and +0.04 to +1.75 V at
       ff, and the 2 µs drift in bands 0000 and 1111 is 0.001 % or less (``benches/dev/ring_hold.sp``).
     - band_drift at every corner; band_step_low and band_step_high.
   * - X2
     - The weights fitted to the landed tables leave out the holds and switches, and w0 has about ±5 %
       of room, so the steps at ff 125 °C and 1.3 V and the carry at ss -40 °C fall outside 4 to 9 %.
     - high
     - The plates were sized from runs of the ring with every switch and hold in place, over the five
       conditions, with the stage current raised a tenth. The buffers' doubled input cut band 0001 at
       1.3 V to 772.6 MHz at ss -40 °C 1.71 V, so the PMOS rail switches are wider and the NMOS ones
       narrower.
     - band_step_low and band_step_high at every corner, and band_cover_high_cold at ss -40 °C 1.71 V;
       the crossings are recorded in the datasheet.
   * - X3
     - Plates of nine sizes have different perimeter shares, so their ratios move with the kit's MIM
       corners, and the carry 0111→1000 is a difference of two large sums.
     - medium
     - Not changed. The plates stay square; the main corners carry the kit's high and low MIM corners,
       which the band rows pass. At the crossings with the passives against the transistors the steps
       read 3.93 % and 9.24 %, outside 4 to 9 % (vco bench, clean clone of 5d4b299 with the crossings
       added as corners, schematic), so the case stands: open, in ``doc/failures.rst``.
     - band_step_low and band_step_high at ss (high capacitance) and ff (low capacitance); the
       crossings table of the datasheet.
   * - X4
     - The plan's sentence on holding all eight nodes while run is low reads as forcing the plate holds
       on, which would short the plates that are on.
     - low
     - The run-low hold acts on the ring's stage outputs, not on the plates; the plate holds follow the
       band controls alone.
     - ``benches/dev/ring_stuck.sp`` and ring_start.

Review of the copied pump, the preset and the cost of CI
--------------------------------------------------------

A clean-clone CI of the landed design (4040150, whose figures are those of bc76067) was run again on a
quiet machine. The ringbias, pump, filter and ring netlists, the model and loop benches and the log of
every run were read, the printed errors were refitted, and short ring and pump runs were made at tt, ss
and ff. The preset and the band-scaled pump change the circuit and follow later, so their rows name
what will cover them and stand open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The filter's preset is a res_high_po divider of vdd, so vctrl starts at 0.855 V at ss and
       0.945 V at ff. At ff the model bench, which searches at its measured preset, locks in band
       1010 at 1.006 V, while the loop bench, which searches at 0.9 V, locks in 1001 at 0.874 V.
     - high
     - The preset is taken from a regulated bandgap core through the preset buffer (Z1), and every
       bench searches at the preset that the filter gives.
     - Open: the preset row, the ref_ok row and the loop bench's band printed beside the model
       bench's come with the bandgap preset, which is not built yet (``signoff/pending``,
       preset_bandgap).
   * - Y2
     - At ss the search locks at 0.903 V and the tuning sweep had no point between 0.90 and 1.00 V, so
       the ±5 mV slope was the chord of that gap: Kvco/f 0.319 per volt against 0.334 to 0.337 from
       local fits, and bandwidth_low read 1.552 MHz for about 1.64.
     - high
     - Tuning points at most 30 mV apart around the searched lock, and the model's Kvco from a local
       fit of the points around vctrl.
     - The model bench prints its Kvco/f at lock beside a five-point line and fails above 2 %
       difference; ``tests/test_model.py`` has a curved tuning table whose lock falls mid-segment;
       bandwidth_low, bandwidth_high and the window rows.
   * - Y3
     - The copied pump leaves Kvco/f 1.62 to 1.73 times higher at ff than at ss at equal vctrl, carried
       by the ring's current exponent, so the bandwidth over corners, crossings and window ends spans
       1.75 to one against the 1.67 that the limits allow.
     - medium
     - After the rest of the IP is built: a pump reference diode switched by the band bits so that the
       pump falls about 2.4 % a band code (with Z4).
     - Open: bandwidth_window_high stays in ``signoff/pending``. bandwidth_high is met at every corner.
   * - Y4
     - loop_gain_agreement fitted the run's start state, not its gain: the ten cycles before the step
       are a pull-in from 250 to 410 ppm off the ring level's curve, their fitted drift was carried over
       the step, the model left its stretched cycle out of the record, and C2 was the MIM device alone
       (1.62 pF at tt where the node has 1.84 pF).
     - high
     - Offset, drift and k fitted together over every cycle, the stretched cycle in both records, C2
       from the admittance at vctrl, and k printed with its standard error.
     - loop_gain_agreement at every corner; ``tests/test_loop_gain.py`` (k = 1.25 with a 1 mV start
       offset and a creep decaying over 150 ns, returned within 2 %).
   * - Y5
     - CI's cost in seconds moved 2.6 times between two days with the same decks (9,908 and 25,717 CPU
       s), so its budget row depended on the day.
     - high
     - The budget is counted as ngspice's iterations times equations, summed over every run of the spec
       check and the faults: 18 G until the divider's layout and the controller's flow land, 21 G
       after, each bench at one corner within 2.5 G. The drift bench runs band 0000 alone (Y7), the
       vco sweep settles 4 periods after a band step and 12 after the release, the vco slope runs go,
       the model's tuning sweep runs once in the band that the search leaves, and the loop bench's
       first ring runs are bounded more tightly.
     - ``make test`` prints the count by bench and fault after signoff (``empex/work.py``, tested in
       ``tests/test_work.py``) and fails over budget once ci_cpu_budget is out of ``signoff/pending``.
   * - Y6
     - The band-bank fault reran the whole model bench at every corner, 902 s of the faults' 2,214 s of
       wall time, while the cores of the two short faults sat idle.
     - medium
     - Replaced by Z3: the fault stays on cold_start and the model bench stops early under it.
     - The band_bit_order fault.
   * - Y7
     - Band 1111 has every plate on, so nothing in it can creep that band 0000 would not show, yet it
       was 28 to 30 % of the drift bench's points.
     - low
     - The drift bench runs band 0000 alone, which holds all 72 off plates.
     - band_drift at every corner.

The plan changed for Y1 to Y7 was read again by a reviewer with no part in the changes, by reading and
arithmetic only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The bias block's bandgap is an open-loop comparator whose taps move 0.23 to 0.43 V per volt of
       vdd, so nothing in it gives 0.9 V within 20 mV, and the sequencer releases the divider with
       nothing checking the preset.
     - high
     - A regulated bandgap core with its own start-up, divided to 0.9 V into the preset buffer, and a
       ref_ok window comparator (0.88 to 0.92 V) that the sequencer waits for beside bias_ok and
       ring_ready.
     - Open with Y1: a bias-bench row for ref_ok on the three supply ramps, the preset row and the
       window rows (``signoff/pending``, preset_bandgap).
   * - Z2
     - A count bounds the sum, not the wall time: a long bench submitted last adds its whole length,
       and the flow, Magic, netgen, Icarus and the model have no ngspice count at all.
     - high
     - The locked rows open with the closed loop and the model, the longest benches, the drift row
       opens the project's own rows, each bench at one corner stays within 2.5 G, and CI runs a fixed
       reference deck first and prints the other tools' CPU in units of it.
     - The count, shares and reference units that ``make test`` prints (``benches/reference.sp``).
   * - Z3
     - Moving the band-bank fault to a transistor bench's own row would leave no circuit fault on a row
       of the model.
     - high
     - The fault stays on cold_start, and the model bench stops as soon as it shows that the loop at /12
       can't lock in the band its search leaves, printing cold_start and relock at their horizon as
       lower bounds.
     - The band_bit_order fault, caught by cold_start at every corner.
   * - Z4
     - With the band-scaled pump of Y3, band 0000 needs 1.47 times the 0.9 V unit from the UP source at
       1.3 V and 1.71 V, or the net charge reaches about -0.73 fC at ss -40 °C.
     - medium
     - With Y3: the UP source sized for 1.47 times and the pump bench run in bands 0000 and 1111.
     - Open with Y3: the pump rows in both bands.
