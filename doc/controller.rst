Controller
==========

The controller ``empex_ctrl`` is synthesisable SystemVerilog in ``rtl/``, one block a file. It brings
the loop up from reset, searches the ring's band by counting fb_clk edges, flags lock and loss of lock,
watches the reference and holds the register file. It runs on three clocks from the analog core. Most
of it is clocked by ref_clk (62.5 MHz). The fb_clk edge counter and one loss-of-reference detector are
clocked by fb_clk, and the other loss-of-reference detector and the ring start counter by aux_clk (tap 4
divided by 16). Every crossing goes through a two-flop synchroniser (``empex_sync``). Every flip-flop
is cleared asynchronously by resetn, and the aux_clk domain also while bias_ok is low.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Clock
   * - start-up sequencer
     - ``empex_sequencer.sv``
     - ref_clk
   * - band search
     - ``empex_search.sv``
     - ref_clk
   * - fb_clk edge counter (Gray coded into ref_clk)
     - ``empex_fb_count.sv``
     - fb_clk, ref_clk
   * - lock and loss-of-lock detector
     - ``empex_lock.sv``
     - ref_clk
   * - loss of reference in lock
     - ``empex_lor_fb.sv``
     - fb_clk
   * - loss of reference at any time
     - ``empex_lor_aux.sv``
     - aux_clk
   * - ring start count
     - ``empex_ring_ready.sv``
     - aux_clk
   * - registers
     - ``empex_regs.sv``
     - ref_clk
   * - two-flop synchroniser
     - ``empex_sync.sv``
     - any

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_clk, fb_clk, aux_clk
     - input
     - reference, divided feedback and divided tap 4 from the core
   * - resetn
     - input
     - asynchronous reset, low active
   * - bias_ok
     - input
     - bias and supply good, from the bias block
   * - win_up, win_dn
     - input
     - the pfd's lock window samples, high when UP or DN is still high about 1 ns after its edge
   * - mode
     - input
     - 1 selects /12 (750 MHz), 0 selects /8 (500 MHz)
   * - reg_addr[1:0], reg_wdata[7:0], reg_we
     - input
     - register port, written on the rising edge of ref_clk
   * - reg_rdata[7:0]
     - output
     - register read data, one ref_clk cycle after the address
   * - band[3:0]
     - output
     - band code to the ring's bank (1 switches capacitance in, so 0000 is fastest)
   * - pump_code[1:0], pump_en
     - output
     - pump current code (core pins pump_c1, pump_c0) and pump enable, which also clears the pfd
   * - preset
     - output
     - ties vctrl and C1 to 0.9 V
   * - div_rstn
     - output
     - prescaler and divide-by-2 reset, low active
   * - div_mode
     - output
     - prescaler mode (core pin mode), 1 divides by 3 for /12
   * - out_en
     - output
     - phase buffer enable
   * - lock, lol, lor
     - output
     - lock, loss of lock (sticky), loss of reference

lock, lor and pump_en are gated by the two loss-of-reference flags outside any clock, because ref_clk
is the clock that was lost.

Registers
---------

Bits not listed read 0 and ignore writes. Register 3 is read-only apart from lol.

.. list-table::
   :header-rows: 1

   * - Address
     - Bits
     - Field
     - Reset
     - Description
   * - 0
     - 1, 0
     - mode_ovr, mode_val
     - 0, 0
     - mode_val replaces the mode pin while mode_ovr is set
   * - 1
     - 4, 3:0
     - band_ovr, band_val
     - 0, 0000
     - while band_ovr is set the search is skipped and band_val is used
   * - 2
     - 2:1, 0
     - pump, out_auto
     - 01, 1
     - pump current (code + 1)/6 of the ring's bias copy (ringbias). The outputs follow lock while out_auto is set and stay
       disabled while it is clear.
   * - 3
     - 7, 6, 5, 4, 3:0
     - lock, lol, lor, search_fail, band
     - 0
     - status. Writing 1 to bit 6 clears lol, and a new loss of lock in the same cycle wins.

Start-up
--------

During reset the outputs hold band 1000, pump code 01, the pump off, the preset on, the divider in
reset and the phases disabled. The ring and the aux divider start when resetn and bias_ok are both
high. The sequencer counts the preset only while bias_ok is high and releases the divider when three
things hold: the preset has lasted 8 ref_clk cycles (128 ns), aux_clk has made 16 cycles after the
aux_clk domain left reset, and lor is low. The search then starts from band 1000.

Each search step sets one band bit, MSB first, waits 2 ref_clk cycles and counts fb_clk edges over the
next 32. A count of 32 or more keeps the bit. Four steps take 136 ref_clk cycles (2.18 µs). The count
of the final code is always one of the four, except for code 0000, which gets one more window. When the
final count is 33 or more and the code is below 1111, the search moves one band slower. The band above
an even code was the last step's trial, so its count is known, and only a move from an odd code needs
another window. If the count of the code that the search ends at is below 28 or above 36, search_fail is
set and the sequencer parks with the preset on, the pump off and the phases disabled. Otherwise the
preset is released and the pump enabled on the same edge.

Lock detection runs only while the pump is enabled. It counts fb_clk edges in back-to-back windows of 32
ref_clk cycles. After a window with a count of 31 to 33 it counts consecutive cycles in which both
window samples are low, and sets lock after 16 of them. The window samples pass a two-flop synchroniser
first, so lock follows the pfd by two cycles. The phases are enabled on the next ref_clk edge when
out_auto is set. In lock, 4 consecutive cycles with either sample high clear lock, set lol and restart
the lock detection. The band stays as it is, and the outputs follow lock.

Mode change, band override and bias dip
---------------------------------------

A change of the effective mode (the pin, or mode_val under mode_ovr), a write that changes band_ovr or,
under band_ovr, band_val, and bias_ok falling all restart the sequence. The phases are disabled at once
and left to stop for 2 ref_clk cycles. The divider is then held in reset and vctrl preset for 8 cycles,
during which the prescaler mode follows the new mode. The search runs again, or band_val is applied
directly under band_ovr. A dip of bias_ok also resets the aux_clk domain, so the 16 aux_clk cycles are
counted again. A restart clears search_fail.

Loss of reference
-----------------

Two detectors set lor, and lor clears lock at once and turns the pump off without waiting for a clock.

In lock, the fb_clk detector samples a ref_clk divided-by-2 flag on the falling fb_clk edge, half a
period from its toggle, and compares it with the previous sample on the rising edge. Two rising edges
with no toggle set its flag, which happens within 2 fb_clk cycles of the edge that the first missing
reference edge would have met. The detector is armed by the lock flag, and its flag holds until the
sequencer has seen it and cleared lock. It is armed in lock only, because a feedback far from the
reference frequency (for example under a wrong band override) can pass two fb_clk cycles between
toggles.

At any time, including start-up and a divider reset, the aux_clk detector watches a ref_clk
divided-by-16 flag, which toggles every 8 ref_clk cycles. 16 aux_clk cycles without a toggle set lor,
and two toggles less than 16 aux_clk cycles apart clear it. The timeout stays longer than the 128 ns
between toggles for aux_clk below about 110 MHz, against about 89 MHz from the fastest band at 1.3 V at
the fast corner. The divider by 16 leaves reset one count before its wrap, so a fast aux_clk can't time
out before the first toggle.

While lor is high the band, the divider, the preset and the output enable hold as they are, so the ring
runs on at the held control voltage. When lor clears, the phases are disabled and left to stop for 2
cycles, and only then is vctrl preset and the search started, as for a mode change. A short gap that
trips only the fb_clk detector takes the same path.

Verification
------------

The cocotb testbench (``tests/logic/``) runs the RTL in Icarus and closes its loops around the loop
model: every reference period the model takes band, pump code, pump_en, preset, div_rstn, div_mode and
the pins, and returns the edges of ref_clk, fb_clk and aux_clk and the window samples, which the
testbench drives into the RTL with their times. The parameter sets are in ``tests/cases/logic_*.toml``.
Every run also checks that the band changes only 2 or more cycles after the phases were disabled, that
the preset never rises under enabled phases, that div_mode changes only with the divider in reset, that
the first divider release follows 16 aux_clk cycles and 100 ns of preset, that lock and pump_en are low
whenever lor is high, that no lock is flagged with a phase error over the window in the 12 cycles
before it, and that the phases are enabled one cycle after lock. ``benches/logic.py`` runs every case
and the reset test and prints the counts of failed checks, cases and unknown outputs. Given a parameter
file, a list of cases and a report file (``--parameters``, ``--cases cold_start,relock``, ``--report``),
it runs only those cases with that set and writes cold_start_us (the slower mode) and relock_us (/8 to
/12) as JSON for the model bench, with the runs that reached no lock within three times their limit.
The relock case makes its mode change even when the first mode reached no lock.

.. list-table::
   :header-rows: 1

   * - Case
     - What it does and checks
   * - cold_start
     - power-up in both modes with the typical, slow and fast sets: lock within 10 µs, band within one
       code of the model's search, lock voltage 0.5 to 1.3 V, lock held, no lol or lor
   * - relock
     - /8 to /12 and /12 to /8 in lock with each set: phases off before the divider reset and the
       preset, prescaler mode switched, lock within 6 µs
   * - fast_ring
     - in lock the model's ring is moved two bands faster: lol within 12 cycles, lock cleared, lol
       still set after relock
   * - lol_write_one_to_clear
     - address parked at 3 while lol rises: lol stays set, a write of 0 to bit 6 leaves it, a write of
       1 clears it, and reserved bits read 0
   * - reference_absent
     - no reference at power-up: lor after 16 to 22 aux_clk cycles, outputs idle, lock after the
       reference starts
   * - reference_lost, return_order, reference_lost_in_search
     - reference stopped in lock or during the search after a mode change: pump_en low within 2 fb_clk
       cycles, lor, outputs and band held, on return the phases stop 2 cycles before the preset and the
       divider reset, relock within 6 µs
   * - reference_gaps
     - gaps of 2 to 8 reference edges in lock in both modes: pump_en, lor, return order and relock
   * - fast_aux
     - band override 0000 on a ring of 1.75 GHz at 0.9 V, aux_clk above 70 MHz: no lor with a good
       reference, no lock, lor set and cleared around a 30-cycle loss
   * - band_override
     - override to the next slower band in lock: the band takes only that value, lock, then the search
       again when the override is cleared
   * - search_fail
     - every band too slow: search_fail in the status, phases, lock and pump off, cleared by a mode
       change and set again
   * - slower_band
     - band 0111 counts 33 at /12: the search ends at 1000
   * - lowest_lock
     - band 1111 counts 35 at /8 with no slower band: lock at the model's lock voltage
   * - mode_during_search
     - /12 to /8 in the second search step: the search restarts and locks at /8
   * - divider_release
     - slow set with a 150 ns ring start and bias_ok after resetn: the release checks above
   * - bias_dip
     - bias_ok low for 20 cycles in lock: phases off within 4 cycles, 16 aux_clk cycles before the
       next release, relock

The reset test (``tests/logic/reset_tb.sv``) holds resetn low with the clocks running and releases it
with the clocks stopped. It checks every output bit for x or z at four points and prints the count of
unknown bits.

Results
-------

These figures are from one run of ``benches/logic.py`` on the loop model (RTL in Icarus 13, cocotb
2.1.0). Times run from resetn release or from the mode pin change to the lock flag.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - cold start at /12 (µs)
     - 4.32
     - 4.67
     - 3.89
   * - relock /8 to /12 (µs)
     - 3.97
     - 4.09
     - 3.65

All 17 cases passed with no failed check, and the reset test found no unknown output bit. The run took
40 to 53 s of CPU in separate runs. Lock with band 1111 counting 35 at /8 came at 0.64 V, and the move to the slower band
left lock at 0.99 V. Yosys (read_slang, ``synth -top empex_ctrl``) gives 777 generic cells, and 737
sky130_fd_sc_hd cells (8,349 µm²) when mapped to the typical Liberty. The OpenROAD flow has not been run
on this logic yet.
