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
     - pfd cell (built). The logic bench case with a fast ring after the search and the model's
       cold_start and relock come with the logic and the model (not built yet).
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
     - auxdiv (built). The logic bench cases come with the logic (not built yet).
   * - R4
     - With the reference gone DN stays on, and the ref_clk-domain pump enable could not clear, so vctrl
       fell to ground within 1 µs.
     - high
     - An fb_clk-domain detector clears pump_en and resets the pfd after 2 cycles with no ref_clk/2
       toggle. The pump's en input tri-states it and also clears the pfd.
     - pump and pfd (built, en and rstn inputs). The logic case comes with the logic (not built yet).
   * - R5
     - The output enable latches had no reset, so the ring's build-up could reach a phase.
     - high
     - resetn and bias_ok clear the enable retimers asynchronously.
     - outbuf (built). enable_runts comes with the outputs bench (not built yet). The loop bench counts
       runts on all phases over the closed-loop run.
   * - R6
     - The enable latch closed on the edge that opened the gate, so every offset violated some phase.
     - high
     - Two flip-flops on the falling edge of their own phase retime the enable.
     - outbuf (built). enable_runts over 32 offsets comes with the outputs bench (not built yet).
   * - R7
     - The vctrl preset through R and C1 settles in 458 ns, which took relock to 6.6 µs.
     - medium
     - The preset ties both C1's top plate and vctrl to a buffered 0.9 V.
     - filter (built). relock and cold_start come with the model (not built yet).
   * - R8
     - The divider was released before the ring could have started, which could clear the band MSB
       wrongly.
     - medium
     - The divider is released after 16 aux_clk cycles.
     - ring_start in the vco bench (built). The release order is checked by the logic bench (not built
       yet).
   * - R9
     - lol was cleared by a read, and a host parking the address at 3 cleared it at once.
     - medium
     - lol is write-one-to-clear.
     - The logic bench (not built yet).
   * - R10
     - The transistor loop bench overran its CPU budget and its settling window.
     - medium
     - The loop bench characterises the band in use only, presets vctrl within 20 mV of lock, and allows
       48 cycles to settle and 32 to hold. A corner over 30 minutes uses the two-run split.
     - The loop bench (built); its CPU time is recorded in the datasheet.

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
     - Not built yet: the logic bench gets cases with gaps of 2 to 8 reference cycles in both modes.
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
     - Not built yet: the logic bench gets a case at the fastest aux_clk.
   * - S5
     - The plan both stopped and kept the phases on loss of reference, and on return the band could
       switch under live outputs.
     - medium
     - lor holds the output enable as it is. On return the outputs are disabled, the retimers are let
       stop every phase, and only then is vctrl preset and the search started.
     - Not built yet: the logic bench checks the order on return.
