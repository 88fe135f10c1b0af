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

Performance
-----------

The table gives the figures of the whole sign-off run of ``make test`` on a clean clone, from the
schematic netlists. Limits are the specification's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Source
   * - lowest doubly covered frequency (MHz)
     - at most 480
     - 324.9
     - 301.0
     - 362.3
     - vco bench, schematic
   * - highest doubly covered frequency (MHz)
     - at least 780
     - 1115.2
     - 911.5
     - 1415.5
     - vco bench, schematic
   * - ring start from release in band 1000 at 0.9 V (ns)
     - at most 200
     - 1.3
     - 1.7
     - 1.0
     - vco bench, schematic
   * - band chosen by the search, lock voltage
     -
     - 0100, 0.890 V
     - 0010, 0.864 V
     - 0110, 0.864 V
     - loop bench, schematic
   * - ring gain at lock (MHz/V)
     -
     - 509
     - 304
     - 891
     - loop bench, schematic
   * - pump current UP / DN at lock (µA)
     -
     - 19.98 / 20.11
     - 15.94 / 16.00
     - 24.96 / 25.17
     - loop bench, schematic
   * - filter R, C1, C2 from the netlist
     -
     - 17.63 kΩ, 25.99 pF, 1.62 pF
     - 20.98 kΩ, 29.17 pF, 1.82 pF
     - 14.82 kΩ, 22.98 pF, 1.44 pF
     - loop bench, schematic
   * - consecutive locked cycles before cycle 96
     - at least 32
     - 91
     - 39
     - 93
     - loop bench, schematic
   * - mean absolute pfd-input error over the locked cycles (ps)
     - at most 120
     - 87.5
     - 197.9 (unmet)
     - 57.8
     - loop bench, schematic
   * - runt pulses on the eight phases
     - 0
     - 0
     - 0
     - 0
     - loop bench, schematic
   * - supply power in lock, outputs enabled (mW)
     - at most 12 at tt
     - 7.40
     - 6.51
     - 8.21
     - loop bench, schematic

A cycle counts as locked when the pfd-input error is within 300 ps and the ring made 12 periods in it.
The loop bench starts in the band that the search would pick, with vctrl within 20 mV of lock and the
feedback 1 ns late, and enables the outputs after 40 reference cycles. The error includes the settling
swing of the first locked cycles. At ss_125C_1v71 the loop settles to a static error of -132 ps
(feedback early), so the static phase error row is unmet there and stays open.

The ring draws 4.37 mW at 750 MHz at the typical corner, 3.71 mW at the slow corner and 5.17 mW at the
fast corner (vco bench). The schematic device area (MIM capacitors, resistor bodies and gates) is 0.016
mm², 0.0146 mm² of it MIM. No block is drawn yet, so the layout area is not known.

Random jitter is not estimated yet: it needs the ring's impulse sensitivity and the pump's noise in the
loop model. Every figure above is from noiseless transients.

Simulation time
---------------

The main closed-loop pass (96 reference cycles, trap, 50 steps a ring period, KLU) took 1,451 s of CPU
at tt_027C_1v80 alone on the machine. In the whole sign-off run, where six simulations share the
machine, it took 2,174 s at tt, 1,842 s at ss_125C_1v71 and 2,858 s at ff_n40C_1v89. Every corner is
near or over 30 minutes, so the closed loop at the slow and fast corners, and the phase step with its
40 further cycles, will use the two-run split: a settling run with the ring and dividers behavioural,
fitted to their benches at that corner, and ten reference cycles on transistors started in lock.

Plots
-----

``doc/plots/tuning_CORNER.png`` (written by ``benches/vco.py``) and ``doc/plots/lock_tt.png`` (written by
``benches/loop.py``) are generated files, copied from the sign-off run by ``make plots``.
