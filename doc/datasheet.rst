Empex datasheet
===============

Empex is an integer-N charge-pump PLL on SKY130 that gives a four-lane 1.5 Gb/s receiver eight clock
phases 45° apart at 750 MHz. It multiplies a 62.5 MHz reference by 12 (mode 1) or by 8 (mode 0, 500 MHz,
1.0 Gb/s). The oscillator is a four-stage pseudo-differential current-starved ring with cross-coupled
latches, and a 4-bit MIM band bank on its eight nodes sets the coarse range. The feedback divider is a
TSPC 2/3 prescaler with the NOR gating merged into both flip-flops, as in "The Design of High Frequency
True Single Phase Clocking Divider-by-3 Circuit" (section II), followed by two TSPC divide-by-2 stages.
The supply is 1.8 V ±5 % and the junction temperature -40 to 125 °C.

Every figure below names its run and says whether it comes from the schematic, an extracted layout or
the loop model. No block is drawn yet and the loop model is not built yet, so all figures are
schematic, simulated with the kit's junction areas and estimated wire loads (2 fF on each short net
between blocks, 10 fF on each ring and phase net and on vctrl).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Circuit
   * - refbuf
     - DC-coupled Schmitt trigger with a 100 kΩ res_high_po pull-down and three inverters, so an open or
       stopped reference gives a static ref_clk
   * - pfd
     - tri-state detector of two dynamic resettable flip-flops, reset by a NAND of both (minimum pulse
       about 265 ps); two lock-window samplers take UP about 1 ns after the ref_clk edge and DN about
       1 ns after the fb_clk edge (win_up, win_dn); rstn low holds it cleared
   * - pump
     - current-steering pump whose idle current flows into a replica node held at vctrl by a
       unity-gain amplifier; 10 µA × (code + 1); en low turns both sources off
   * - pumpref
     - an amplifier holds vdd/4 across ten res_high_po units of the filter resistor's width and
       orientation, so Icp·R follows only vdd
   * - filter
     - R (four res_high_po, 17.6 kΩ) in series with C1 (25.9 pF), C2 (1.62 pF) across, cap_mim_m3_1;
       preset ties vctrl and C1's top plate to a buffered vdd/2
   * - bias
     - beta multiplier with a res_high_po, a start-up device and a current-comparison bias_ok; four
       10 µA sinks
   * - ring
     - four stages of main inverters (14/35 µm) with 0.3-strength latches between starved virtual rails,
       a V-to-I converter plus a fixed share of bias current, 4-bit MIM band bank (13 fF unit, 1/2/4/8
       units per node), hold devices on all eight nodes while run is low
   * - tap, outbuf
     - one tap inverter on every ring node; a phase buffer on every node with an enable retimed by two
       flip-flops on the falling edge of its own phase, cleared by resetn and bias_ok
   * - prescaler, div2, auxdiv
     - TSPC 2/3 prescaler, TSPC divide-by-2 with inverted feedback (two in the loop), aux divider of
       four div2 (tap 4 / 16)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V ±5 %
   * - ref_in
     - input
     - 62.5 MHz reference, driven through 50 Ω
   * - resetn
     - input
     - asynchronous reset, low active
   * - band3..band0
     - input
     - band code, 1 switches capacitance in (0000 fastest, 1000 preset band)
   * - mode
     - input
     - 1 selects /12, 0 selects /8
   * - pump_c1, pump_c0, pump_en
     - input
     - pump current code (default 01, 20 µA) and enable; pump_en low also clears the pfd
   * - preset, div_rstn, out_en
     - input
     - vctrl preset to vdd/2, divider reset (low), output enable
   * - ph0..ph7
     - output
     - phases, ph\ *k* lags ph0 by 45° × *k*, each loaded by a 50 fF sampler
   * - ref_clk, fb_clk, aux_clk, win_up, win_dn, bias_ok
     - output
     - to the controller logic
   * - vctrl
     - analog
     - control voltage, 0.5 V to 1.3 V in use

The controller logic (sequencer, band search, lock and loss detectors, registers) is not built yet. In
the benches its outputs are static codes or steps through sky130_fd_sc_hd__buf_2 kit buffers on a
separate logic supply.
