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

Replica amplifier range
   An NMOS pair with a diode-connected PMOS load saturates near 1.15 V, and its tail went into triode at
   0.5 V, which gave 2.5 fC of net DN a cycle at 1.3 V at ss -40 °C 1.71 V. A complementary low-Vt pair
   with a low-Vt load and 20 µA tails holds the replica within 21 mV from 0.45 to 1.35 V at both
   temperature ends (pump bench).

Narrow copy of the ring's bias
   The first copy of the nbias diode was a twentieth of it (1.31 µm at L = 1.2 µm). Its narrow-width
   threshold shift set the ratio to 0.0415, 0.0427 and 0.0446 of the diode's current at ss, tt and ff
   (design-aid deck at 0.5, 0.9 and 1.3 V), which added 7.5 % to the fast corner's loop gain over the
   slow one's. A copy of 2.62 µm still spread 6.8 %. The copy is now a fifth of the diode (5.24 µm,
   0.186 to 0.181 over ss to ff at 0.5 V).

Pump diode sized for one unit
   The pump diode was first sized so that one UP unit carried 0.59 of the copy, which gave 23.5 µA at
   0.9 V at ss. The default code turns on two units, so the pump ran at twice the planned current.
   The diode is now sized against the two units of the default code.

Whole copy of the ring's bias over the lock window
   A copy of all the ring's bias current (the converter's share plus I0) rose 1.28 times from 0.82 to
   1.14 V, while the ring's Kvco/f fell 1.56 times over the same window, because the ring's frequency
   exponent falls as its current rises. The loop gain then spread about 1.23 between the window ends.
   A low-Vt PMOS on the I0 low-pass (M16 in ringbias, 36.5 µm) now takes back 0.77 of the copy's I0
   share, so that the pump follows mostly the converter's share. The pump's diode went from thirteen
   units to six for the same current at lock.

UP source headroom with the copied unit
   With the take-back the pump current at 1.3 V is about 1.67 times its 0.9 V value (25.3 µA at
   ss_125C_1v71). With 0.65 µm steering switches the whole copy had already given -4.1 % mismatch at
   1.3 V there, and with 1 µm switches and 64 µm units the pump with the take-back gave -3.15 %: the
   UP unit kept 0.21 V across it against a saturation voltage of about 0.2 V. UP units of 96 µm and
   steering switches of 1.25 µm give -1.93 % at ss and keep the net charge at 1.3 V at ff_n40C_1v89 at
   +0.40 fC (pump bench). A 2 µm switch gave -1.6 % but +0.49 fC at ff, and wider DN switches moved
   the charge at 0.5 and 0.9 V towards -0.6 fC.

Net charge at the hot corners
   The net charge reached +0.47 to +0.58 fC at the hot corners and up to +0.68 fC at 1.3 V at
   ff -40 °C, because the nfet DN switch has little gate drive near 1.3 V. Low-Vt DN switches of W = 2 µm
   and UP switches narrowed to W = 0.65 µm correct it.

Mismatch after narrowing the UP switch
   UP/DN mismatch reached -3.6 to -4.3 % at 1.3 V, because the UP sources ran short of headroom. PMOS
   sources of W = 64 µm, L = 4 µm and NMOS sinks of W = 16 µm, L = 4 µm give -1.9 to -2.8 %.

Local switch drivers
   Inverters on every switch gate overcorrected the timing (-0.56 fC at ff -40 °C, +0.55 fC at
   ss -40 °C) and were not kept.

Bias
----

bias_ok during a slow supply ramp
   On a 10 µs ramp bias_ok was high, and the start-up device off, while vdd was between about 0.5 V and
   0.75 V, because it compared two subthreshold currents. bias_ok now needs the sensed current and a
   supply detector on a vertical-pnp bandgap, and is held low while nothing is biased. The old cell on the
   new bias bench reads ok_rise_v = 0.433 V and ok_at_1v4 = 1 at tt, the new one 1.58 to 1.61 V and 0
   at every corner and both crossings.

Mirrors starved at 1.4 to 1.6 V
   The standard pfet_01v8 at L = 2 µm needs 1.15 to 1.26 V of gate drive, which starved the beta
   multiplier's mirrors near the detector's threshold. The mirrors and the comparator load are low-Vt.

bias_ok following the supply at ss 125 °C
   An inverter chain with L = 0.15 µm pmos let bias_ok follow the supply up to 0.3 V, because the pmos
   leaked past the nmos. A resistor pull-up and one inverter with an L = 0.5 µm pmos replace it.

Ringing supply in the bias bench
   With trap integration the supply node rang after the corner of the ramp, and a current read as never
   settling at ss. The bias bench uses gear integration.

Comparator tail in triode
   With the divider taps low the comparator's tail went into triode at ss 125 °C (0.08 V), and bias_ok
   rose about 0.9 µs late. The taps were moved to the middle of the branch resistors and the pair widened.

Starved comparator read as ok
   A starved comparator load pulled its output low, which read as ok, so bias_ok was high from 1.0 to 1.2 V
   at -40 °C (ss and ff). The polarity was swapped, so a high output means ok, with an inverter after the
   second stage.

bias_ok pulse during start-up
   On a 1 µs ramp at ss 125 °C bias_ok pulsed to 1.33 V for about 5 ns at a supply of 1.38 V, because the
   second stage's sink switched on before the comparator had settled. The start-up kick now holds the
   comparator output low until the core runs.

Detector offset
   With 8 pnp units the comparator and resistor offsets moved the trip by 45 mV (standard deviation, 16
   mismatch seeds at tt). 24 units and a larger delta-VBE resistor give 33 mV.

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

Phase spacing under new mismatch draws
   With the ring's bias chain in its own cell the fixed seeds drew new offsets, and the worst spacing
   error over 20 samples at tt rose from 3.48° to 4.408° (sample 19, CI run of 5f6b8cc). The buffer's
   input inverter, minimum width on the ring's slow edge, set most of the spread through its trip point.
   At twice the width (xip 2.8 µm, xin 1.2 µm) the worst of 20 is 2.973° (phases bench, ``signoff sim``,
   schematic; doc/attempts/phase_mismatch.rst).

Ring oscillator
---------------

Phase alternation blamed on the shared bias
   The long-short alternation of the phase spacings under mismatch was taken for a mismatch of the
   shared bias references, and attempt 1 enlarged them. A sensitivity deck showed that the references
   move no spacing by more than 0.08° for 10 mV, while each stage's own head and foot and the phase
   buffers' input pfets set it (``doc/attempts/phase_mismatch.rst``). Wider heads also sped the ring by
   12 % and wider feet by 29 % with their DC currents unchanged, through their drain capacitance, so
   later attempts lengthen at fixed width.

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
   limit. The converter was rebuilt fully degenerated with a fixed share from pumpref (see Ring
   oscillator, degenerated converter).

Band steps of a binary bank
   The binary bank gave band steps of 4.5 to 13.9 % at ss and 4.3 to 12.3 % at tt, against 4 to 9 %.
   The period is linear in the switched capacitance, and δ/T0 moves 1.86 times over the corners,
   crossings and control range, so no bank linear in the four bits can hold every step in the window.
   The lower bits' plates are now scaled by the upper bits (nine plates a node, five AND terms
   decoded in the cell), with steps of 4.0 to 8.9 % at the five conditions (vco bench, schematic).

Plate weights from the landed tables
   The first scaled bank, sized from the landed ring's tables, gave cover_high 773 MHz at ss -40 °C
   and steps down to 3.3 % at ff 125 °C 1.71 V. The hold devices' channel capacitance and each plate's
   own parasitic were not in the tables. The plates were refitted from runs with every switch and hold
   in place, and the stage current was raised by a tenth.

/8 at ff with the second bank
   The model's cold start at ff never flagged lock at /8 (30 µs), because band 1111 ran at 585 MHz at
   0.9 V and the search's count missed 32 by more than 4. The bank's range was widened, band 1111 runs
   at 542.5 MHz, and cold start is 3.69 µs.

Hold to vdd
   A weak PMOS to vdd (W 0.42 µm, L 10 µm) let the off plates swing to 2.19 V at ss, forward biasing
   its drain and putting 2.19 V across the off switch's gate and drain, and the clamped plates slowed
   the ring from 831 to 603 MHz. A minimum NMOS across each capacitor, on the inverted control, holds
   the plate at its node's DC level instead.

Decoder sizing and the start-up deck
   With wider decoder gates the ss start-up deck stopped on "timestep too small" at the band0 source.
   Minimum-width gates pass it. An input-buffered variant passed that deck but stalled in the held
   10 µs ramp at ff 125 °C 1.71 V and was dropped.

I0 diode length
   A single I0 diode of L 1.3 µm, large enough to be a tenth of M7's area, moved the I0 ratio from 1.99
   to 2.21 times over the corners, because the threshold rolls off differently with L. Two L 1 µm
   diodes in series hold it to 1.98 to 2.03 times.

Feedback divider
----------------

Release from reset
   Releasing rstn while the clock was high made the first prescaler edge up to 0.35 ns late (first
   feedback period of 11.74 input periods), because the reset device sat in the stage-2 stack and the
   release started an evaluation mid-phase. The reset moved into stage 1 in both the prescaler and div2,
   so release is taken at the next rising edge. All eight release phases pass at tt and ss.

Pump points in the model bench at ff
   The model bench took its pump table from operating points of the deck with the whole ring, where
   every point went through source stepping. In the CI run of 72fc624 the UP point at 1.1 V at
   ff_n40C_1v89 failed source stepping, and ngspice's transient operating point took the preset's
   waveform at time 0, so the preset switch held vctrl and the bench read -425 µA and stopped. With
   DC-only sources the same fallback read 27.95 µA against the 27.08 µA of the DC point. The pump
   points now come from a deck of the pump with its bias chain and the stages' gate loads, as in the
   pump bench, and the blocks deck gives the preset's waveform to its sources only for the preset run.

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

Ring oscillator (degenerated converter)
---------------------------------------

Converter in triode at 1.3 V
   The converter's regular-Vt PMOS diode load sat at |VGS| 1.29 V, which left the converter in triode at
   vctrl 1.3 V (gm·R 2.3). A low-Vt load of W = 20 µm, L = 1 µm gives gm·R of 5.8 to 9.1 over 0.82 to
   0.98 V at every corner and crossing.

Kvco/f low at the hot corners and at ss -40 °C
   The pbias mirror ran out of headroom, and the frequency follows only I^0.44 (125 °C) to I^0.56
   (-40 °C) of the stage current, where the plan took it as proportional. The heads and feet were doubled
   with their references and I0·R1 was set to about 0.7 V instead of 2 V. Kvco/f at 0.98 V is then 0.374
   to 0.449 per volt over the three corners, and 0.329 to 0.479 with the crossings (design-aid decks,
   band 0100).

Instance name clash
   The I0 low-pass capacitor was first named C1, which the band bank already used. It is C121 and C122.

Ring noise from the bias chain
   The jitter estimate read 52.6 ps at ss, 51.8 ps of it from the flicker noise of the nbias diode and
   pbias mirror references (W = 4.8 µm, L = 0.3 µm), which set all four stages' currents at once.
   Longer references did far more than more area at the same W/L, but the feet must keep their
   reference's length, and with their larger saturation voltage Kvco/f at ss fell by 12 to 16 %.
   The references now carry three times the current at L = 1.2 µm with feet and heads at 3.3 times,
   and part of the ring current moved from I0 to the converter (M10 3.6 times M9, M7 8.4 times M2),
   which restores Kvco/f. The estimate is 14.1 ps in a design-aid run at ss. The nbias pole from vctrl
   moved from 125 to 47 MHz and the bias branches draw about 0.7 mW more at tt
   (``doc/attempts/jitter.rst``).

Pump reference
--------------

Out of regulation at ss -40 °C 1.71 V
   The pump's iref diode pulled iref down to 0.41 V and put pumpref's output device in triode, so its
   resistor voltage sat 26 mV low and i0 ran 50 % high. The reference is now vdd/8 across half the
   resistor, for the same current, and regulates within 3 mV at all five corners.

Controller logic
----------------

fb_clk detector false trip
   Armed by the pump enable, the fb_clk-domain detector saw two fb_clk cycles without a ref_clk/2 toggle
   when band override 0000 ran the ring far too fast. It is armed by the lock flag.

Ring-start count after a bias dip
   The 16-cycle ring-start count was reset only by resetn, so after a bias_ok dip the divider could be
   released without a new count. The aux_clk domain is reset by resetn and bias_ok together, and bias_ok
   low restarts the sequence.

Slow cocotb start
   cocotb rewrote the assertions of every imported module, so loading scipy and control took about 21 s
   inside the simulator. The rewrite is limited to the two test modules.

Unknown outputs before the first clock
   resetn held low from time 0 gives Icarus no negedge event, so output bits read x in the reset test. The
   testbench starts resetn and bias_ok unknown and pulls them low at 100 ps, as at power-up.

Two-edge reference gap
   With a gap of two reference edges the trip comes 1.8 ns after the reference returns, and the bench
   checked before it. The case runs two more cycles before its check.

Noise estimate
--------------

Kick fit during settling
   The impulse sensitivity read scattered phase shifts because the ring was still settling. Each kick
   is fitted locally with a cubic time base on the settled crossings on either side.

refbuf noise from a saturated output
   refbuf's noise read +30 dBc/Hz because its output is saturated below the trip point. Its noise is
   taken at the trigger node 5 mV below the trip, and the estimate fails when the gain there is under 1.

Resistors left out
   The estimate kept only MOSFET parts (onoise.*), while ngspice writes resistor, bipolar and diode
   parts as onoise_*, so at ss the counted parts were 42 to 48 % of the total at 10 kHz. Every part is
   now read and the sum must match onoise_spectrum within 1 %. At ss on the landed ring the estimate
   went from 14.26 to 14.83 ps. The kit's res_xhigh_po has a behavioural body that .noise leaves
   silent, so the ring uses no such resistor.

Loop filter operating point
   With no DC path vctrl rests near 0.1 V in the filter's noise deck, and a secant search for the bench
   resistor's source diverged on the node's strongly nonlinear leakage. A bisection settles vctrl
   within 0.1 mV of the lock voltage.

Oscillator benches
------------------

Operating point at ff_n40C_1v89
   With the new ring started from a running snapshot, or left running, the DC operating point did not
   converge at the fast corner (gmin stepping failed, then "timestep too small"), so no deck that held
   the oscillator ran there. The ring is now held through resetn while the operating point is found and
   released at 0.1 ns, and every measurement starts 12 ring periods after the release. The held start
   moved the typical phase spacing from 0.19° to 0.39°, almost all of it after ph4, and 40 settle periods
   still give 0.32°, so the start itself leaves a small lasting skew.

Phases bench operating point with the wider buffer input
   After the buffers' input inverter was doubled, the phases bench's ramp deck at ff_n40C_1v89 stopped
   in its seeded transient operating point ("Transient op failed, timestep too small", CI run of
   72fc624), under the hsa compatibility mode of signoff's .spiceinit; outside it the same deck ran. The
   ramp deck now runs again, on that failure alone, with the sources ramped over 1 µs inside the
   transient operating point, which found the start of a plain operating point (tap 0's first edges
   within 0.2 ps).

Sweep points after a vctrl step
   The ring took over 17 periods to follow a step from 0.5 V to 0.9 V, so the two half-windows of a
   point differed by 0.6 %. Each vco sweep run now holds one vctrl and steps only the band.

Half-windows and the divide-by-3 load
   A steady ring read up to 0.3 % between two-period half-windows, because the prescaler's divide-by-3
   load gives tap 0 a three-cycle pattern. The half-windows are three periods each.

Ring start on a slow ramp
   On the 10 µs ramp full swing was judged against the final vdd while vdd was still 1.6 V, which read
   201 ns. The thresholds are fractions of the instantaneous supply, and the hold is checked only above
   half the final supply.

Sizing run at ss
   Band 1111 runs at 333 MHz at ss, and the 8 ns sizing window gave two edges. The sizing windows are 24
   and 32 ns.

Tuning points sized from 0.9 V
   The 0.5 V point counted 12 periods where 14 were needed, because its run was sized from the 0.9 V
   frequency. The model bench sweeps from slow to fast and sizes its first run from a short probe.

Ring stopped at ff with device bypass
   With bypass = 1 in the vco bench's sizing run at ff -40 °C, bias_ok fell at 32 ns and the ring
   current read 6.5 to 7 mA where full evaluation gives 3.65 mA. The same deck without bypass ran all its
   sizing points. No deck uses bypass (see Device bypass below).

Start-up runs of 28,000 steps
   The 20 ps breakpoints over the whole start-up window cost about 4.7 time points each, because ngspice
   cuts its step to a tenth after every breakpoint. Breakpoints every 200 ps from 5 ns before to 40 ns
   after the held run's release estimate read 4.3 and 4.8 ns at ss in 82 s, against 288 s.

Release estimate early
   The held run's bias_ok rise came 17.5 to 25 ns before that of the finely stepped run (ss, 1 µs ramp:
   1.2409 against 1.2584 µs). The window reaches 40 ns past the estimate, and the bench checks that the
   release lies inside it, or repeats the run around the release it found.

Held run slow at ff
   At ff -40 °C the held run took 29 Newton iterations a step at a 20 ns step limit (437 s). A 5 ns limit
   takes 174 s.

Sweep sized from one band
   Every band was given band 1111's span, so band 0000 at 0.5 V was sized 8.5 % long and got 33 steps a
   period. The sizing run also measures band 0000 at 0.5 V, and the period is taken as linear in the
   band code at each control voltage (0 to 3 % long).

Repeated time rows
   Breakpoints gave time steps under 1 fs (the smallest 0.65 as), and at the default digits those rows
   read as repeated times, which the data reader rejects. Decks write time with 15 digits.

Coarse step limits in the short benches
   Step limits coarser than the ring's own edge step made the solver reject 27 to 35 % of time points
   (phases search at 50 ps, divider ring at 40 ps, outputs toggle run at a 25th of a period). Limits of
   25 ps, 20 ps and a 50th of a period give 12 to 24 % fewer iterations.

Period from the start-up run
   After a supply-ramp start the ring's frequency still moved by 0.37 % within 64 ns of bias_ok, so the
   outputs bench can't time its enable toggles from that run. The period keeps its own run from a held
   release.

Start-up window missed at ss
   In the vco bench at ss_125C_1v71 bias_ok rose 36 ns after the held run's estimate on the 1 µs ramp,
   outside the finely stepped window of 5 ns before to 40 ns after it. The second attempt widened the
   window to 500 breakpoints, and ngspice left the source of the 10 µs ramp's window as it was after its
   alter (2 time points in the 40 ns before the release), so the ring was stepped over and read as stuck.
   A window of 20 ns before to 40 ns after with 300 breakpoints then missed in a clean-clone run, where
   bias_ok rose 24 ns before the estimate of the second attempt. The release moves by tens of
   nanoseconds with the time steps, because bias_ok's comparator meets a slowly rising supply. Each
   free run now has a deck of its own, with its window of 60 ns either side of the estimate in the
   netlist and never altered.

Band-bit-order fault stops the model bench
   With the band bank's bit order reversed, the model bench stopped in its band sweep ("band 1011 at
   0.9 V: 11 periods in the run"), so cold_start had no value at any corner, and signoff's fault check
   counts a stopped bench as an error, not as a caught fault (clean-clone run of 6d7d734). Three things
   stood between the fault and a failing figure. The sweep sized each run from the one before it,
   which only works while the bands go from slow to fast; a setting that runs short is now run again
   on its own, sized from its own periods. The model refused a band table that does not fall with the
   code; it now keeps the table as measured, because the controller's search is what must show the
   effect. And a cold start without a lock flag gave no figure at all. cold_start_us is now the slower
   of the two modes, and a mode with no lock flag within three times the limit gives that horizon as a
   lower bound, said so in the output; relock_us does the same with its own horizon.
   In the clean-clone run of 0d650d2 the fault made cold_start fail at tt, but the bench still stopped
   at ss, where the sizing measure of the band sweep (rising edges 6 and 10) finds too few edges in a
   run after a band twice as fast, and at ff, where the model's search leaves band 1111 at /12 and the
   /12 lock voltage has no answer. The sizing measure now starts from zero, and where it finds too
   few edges the next run is sized from the last rising and falling edges, half a period apart; the
   bench's ngspice runner accepts the failure of those measures alone. A /12 band without lock is
   reported as /8 is, the blocks are then measured at the preset voltage, and bandwidth_mhz,
   phase_margin_deg and rj_ps get no value, which signoff fails. On a patched copy the model bench
   gives cold_start_us 30 and relock_us 18 at ss_125C_1v71 (search ends in band 0001) and at
   ff_n40C_1v89 (band 1111), with 989 and 1,499 s of ngspice CPU (``signoff sim``, schematic).

Loop model
----------

Whole loop's model comparison out of range
   ``make loop`` on commit 27e7090 (a clean clone, about 3,350 s of ngspice CPU) locked in 75 cycles with
   a static error of 6.8 ps, no runts and 8.10 mW, and then exited 1: the drift current fitted to its
   cycles before the step was -1.06 µA, and the model refused it as leakage_a outside ±1 µA. Started from
   the preset, the whole run reaches its step about 2 µs after release, while the band capacitors'
   floating plates still charge. The model's range for leakage_a is now ±5 µA, since it also carries
   that fitted drift.

Tuning check at the preset voltage
   The model refused the fast-corner parameters, because it checked the tuning ratio at the preset
   voltage (vdd/2, 0.945 V at ff), where the table is normalised at 0.9 V. The check is made at 0.9 V.

Closed-loop bench
-----------------

Ring frequency against the time step
   The ring's frequency moved with the time step (753.6 MHz at 40 steps a period, 755.4 MHz at 50, band
   0100, tt), which moves lock by about 3 mV. Every ring and core run uses 50 steps a ring period.

Behavioural feedback edges
   A B-source fb_clk snapped to the reference's time grid at a 500 ps step limit. The settling run uses
   an XSPICE oscillator with a kit buffer as its output stage.

Held transistor ring as the bias load
   Keeping the held transistor ring as the bias load made the settling run 4.4 times slower. Its bias
   inputs are loaded by copies of its own input devices.

Frequency creep in the transistor run
   At ss the core's ring creeps about 930 ppm above the ring level's lock voltage over the first 100 ns,
   longer than the ring level's 56 ns secant runs, so the error drifts from -24 to -120 ps before the
   step and the comparison with the model reads 32.9 %. A 320 ns ring-level run at ss (band 0001,
   0.906 V, design-aid deck, schematic) shows the cause: the frequency rises from 749.97 MHz at 34 ns to
   751.19 MHz at 290 ns and is still rising, while the floating bottom plates of the off band
   capacitors (sw0_1, sw0_3) climb from 0.36 V to 0.46 V on average and every bias node stays within
   2 mV. Each negative swing of the ring node pumps the floating plate up through the switch's drain
   junction, and only leakage pulls it back, so it settles over microseconds. Weak pull-ups from each
   plate (pfet W = 0.42 µm, L = 10 µm, gated by the band bit) were tried in a copy of the ring: their
   channel capacitance loaded every node by about 36 fF each and the ring fell from 750 MHz to
   547 MHz, so they were dropped. The loop bench now fits a vctrl offset and an equivalent drift current
   to the cycles before the step and starts the model from that state.

Creep seen by the drift bench
   On the landed ring the drift bench read 0.200 % at ss and 0.131 % at tt in band 0000, still rising
   at 2 µs (-0.300 % in the first 100 ns against the last fifth), and 0.0001 % in band 1111, where no
   plate is off. The off-plate holds remove it.

Continuous tuning runs read fast
   With the landed bank the model bench's continuous tuning run read 0.1 % fast after a vctrl step,
   because the off plates drifted about 20 mV over 80 ns, and Kvco/f moved from 0.482 to 0.470 per volt.
   The off-plate holds remove the drift.

Loop points near lock in a running ring
   Points near lock that followed other points in one running ring read 0.07 % fast against a run from
   the hold, and the secant search took four runs instead of two. Those points each start from the
   hold again.

Phase bench's band choice
   The phases bench took the period as linear in the code between bands 0000 and 1000, which the
   scaled bank breaks: it picked band 0100 at tt and its ramp never crossed 750 MHz. It now measures
   the first band of each quarter of the code and takes the frequency as log-linear within a quarter.

Crossings
---------

Filter preset at ss -40 °C 1.71 V
   The preset took 115 to 157 ns to come within 10 mV at ss -40 °C 1.71 V (design-aid deck), against
   100 ns. The enable switch M5 in series with the buffer's tail reference sits with its source a Vgs
   above ground, so with 0.96 V of gate drive and body effect it passed only about 7.5 µA of the
   mirror's current. M5 is now a low-Vt device of W = 4 µm. The deck (benches/dev/filter.sp with the
   sign-off headers, C1 the later of the two nodes) gives 66 to 77 ns at ss -40 °C 1.71 V, 33 to 38 ns
   at ff 125 °C 1.71 V, 35 to 43 ns at tt and 19 to 27 ns at ff_n40C_1v89, from starts at 0.4 to 1.4 V,
   against 121 to 162, 43 to 49, 45 to 55 and 21 to 30 ns before. With preset low the filter draws
   10 nA more at ff 125 °C 1.71 V, and the leakage into vctrl is unchanged.

Phases bench at ss -40 °C 1.71 V
   The bench stopped with no band at 750 MHz at 0.9 V (band 0000 ran at 734.5 MHz on the ring before
   its bias-chain change), where the controller accepts band 0000 from a count of 28 and locks above
   0.9 V. The bench now takes band 0000 as the search does. On the ring with the scaled band bank band
   0000 runs at 739.7 MHz there at 0.9 V, and the bench gives 0.085° and 2.67 % at 0.963 V
   (``signoff sim`` on a clean clone of 5d4b299 with the crossing added as a corner, schematic).

Band cover at ss -40 °C 1.71 V
   The vco bench at ss -40 °C 1.71 V covers 187.0 to 770.0 MHz with two adjacent bands, against the
   780 MHz of band_cover_high, because band 0001 tops out at 770.0 MHz at 1.3 V (band 0000 reaches
   866.5 MHz and 750 MHz at 0.906 V). The ring is at its slowest there, cold and at the low supply.
   A faster top pair of bands needed a smaller fixed capacitance or a larger ring current (``signoff
   sim`` of commit 9019cf4, schematic). The scaled band bank, sized with the ss -40 °C crossing among
   its conditions, and the stage current raised a tenth mend it: the vco bench covers 208.9 to
   789.3 MHz there (clean clone of 5d4b299 with the crossing added as a corner, schematic).

Band cover at ss -40 °C 1.71 V after the wider buffer input
   After the phase buffers' input inverter was doubled for the phase spacing under mismatch, band 0001
   reached only 772.6 MHz at 1.3 V at ss -40 °C 1.71 V, so the double cover ended there against the
   780 MHz of band_cover_high (vco bench, ``signoff sim`` with that crossing, schematic). 750 MHz still
   lay in bands 0000 and 0001. The wider input loads every ring node, and the top pair of bands and the
   stage current had been sized with the narrower one, which gives 786.1 MHz in a single ring point.
   The sign-off corners, where the cover holds, do not include this crossing, and it had not been run
   again after the buffer change. The PMOS rail switches are now 81 µm and the NMOS ones 21 µm, against
   60 and 30 µm, and band 0001 reaches 798.3 MHz there. The project's row band_cover_high_cold runs
   the vco bench at that crossing in every sign-off run (``doc/attempts/band_cover.rst``).

Search band at the count's edge after a uniform speed-up
   Both rail switches a fifth wider gave 799.2 MHz at ss -40 °C 1.71 V, but they also lifted band 0001
   at 0.9 V at ss_125C_1v71 from 749.2 to 777.5 MHz. At the filter's 0.855 V preset it then counted 32,
   so the model's search kept band 0001 and locked at 0.800 V, below the window's 0.82 V, and the
   jitter estimate rose from 11.08 to 12.53 ps. Under the band-bit-order fault the search at ss then
   left a band that reaches 750 MHz, so the model bench no longer stopped early there, and the whole
   count of the clean-clone CI rose from 20.34 to 23.34 G. Heads and feet 5 % wider did the same
   (773.4 MHz at 0.9 V at ss) and sped band 1111 at 0.9 V at ff_n40C_1v89 from 520.0 to 552.7 MHz,
   near the /8 search's count limit. Single ring points showed that the PMOS side lifts the cold top
   more than the hot middle and the NMOS side less, so the PMOS switches were widened and the NMOS
   ones narrowed. Band 0001 runs at 758.3 MHz at 0.9 V at ss with them.

Bandwidth with the passives against the transistors
   The model bench at the crossings gives 2.694 MHz at ff with high resistor and capacitor sections,
   -40 °C, 1.89 V (Kvco/f 0.606 per volt at lock), against 2.5 MHz (``signoff sim`` with the crossings
   added as corners to a copy of the limits, schematic blocks). pumpref holds Icp·R, but the ring's
   Kvco/f follows the transistors, so the spread of the ring's current exponent that
   bandwidth_window_high misses by at ff is wider where the passives run against the transistors. At
   ss with low sections, 125 °C, 1.71 V the bench stopped (below). With both rail switches a fifth
   wider it gave 1.353 MHz there (Kvco/f 0.285 per volt), under 1.5 MHz. Not mended: it has the cause
   of the window miss (``doc/attempts/bandwidth.rst``).

Benches at a count edge with low resistors at ss 125 °C
   At ss with low resistor and capacitor sections, 125 °C, 1.71 V, band 0011 sits at the search's
   count edge at the preset. The model bench scales the band table by the tuning of the band that it
   sweeps, and the search then moved between bands 0011 and 0100 on each pass, so it stopped after
   three passes without a model. The phases bench took band 0011 from its log-linear table of four
   bands, and its ramps around the guessed control never crossed 750 MHz. The ring covers 356.0 to
   918.5 MHz there with two adjacent bands, so 750 MHz lies in both; no loop run was made there.
   Not mended: both benches need a
   rule for a band at the count edge, which the sign-off corners have not needed.

Band steps with the passives against the transistors
   The band steps stay within 4 to 9 % at the three corners and at ss -40 °C 1.71 V, but read 3.88 %
   (0010 to 0011 at 1.3 V) at ss with low resistor and capacitor sections, 125 °C, 1.71 V, 9.13 % (1001
   to 1010 at 0.5 V) at ff with high sections, -40 °C, 1.89 V, and 3.99 % (0010 to 0011 at 1.3 V) at ff
   125 °C 1.71 V (vco bench, ``signoff sim`` with the crossings added as corners, schematic). Before
   the rail switches changed they read 3.93 % and 9.24 % at the first two and held at the third (clean
   clone of 5d4b299). The likely cause, not probed further: the plates of nine sizes have different
   perimeter shares, so their ratios to each other and to the ring's own capacitance move with the
   MIM corner, which at the first two crossings runs against the transistors' corner. 750 MHz still
   lies in two adjacent bands at all three. Not mended: plates of one unit size in parallel would hold
   their ratios over the MIM corners, at the cost of a bank redrawn and sized again.

Pump mismatch with low resistors at ss 125 °C
   The pump bench at ss with low resistor and capacitor sections, 125 °C and 1.71 V gives -5.0 % of
   UP/DN mismatch at 1.3 V, against 3 %. UP falls from 21.25 to 20.44 µA between 0.9 and 1.3 V while
   DN stays at 21.47 to 21.49 µA. Low resistors raise the pump current to about 21 µA, and the slow UP
   sources then run short of headroom at the top of the range. The cause is read from the printed
   currents and was not probed further. Not mended: the lock points there sit near 0.93 V, where the
   mismatch is -1.0 % (bench script with an edited header, commit 9019cf4, schematic).

Loop bench at ff_n40C_1v89
   The loop bench's ring runs and core runs started from a running-ring snapshot, and at ff the first
   ring run spent 17 minutes in ngspice's transient operating point without an answer. The ring is held
   by resetn during the operating point and released at 0.1 ns in every ring and core run, and the ring
   runs settle two more periods.

Transistor run at ff_n40C_1v89 without a DC operating point
   In the clean-clone run of commit 9a42d2f the loop bench stopped at ff_n40C_1v89 with "8 reference
   edges have no fb_clk edge within half a period". Dynamic gmin, true gmin and source stepping all
   failed for the core deck there, and ngspice's transient fallback does not apply .ic, so the probe
   and the transistor run started with vctrl at 0.703 V against the ring level's lock at 0.850 V and the
   ring at about 550 MHz. The earlier sign-off runs had converged there by gmin stepping, and this
   run's lock point (band 0111 at 0.850 V, after the ring level lost its later divider stages) did not.
   The core deck now holds vctrl, C1 and the I0 low-pass node from bench
   sources through switches (100 ohm on, 10 Tohm off) that open 1 ps into the run. With them the probe
   of that run converges by true gmin stepping, starts at 0.850118 V and runs at 746 to 751 MHz.

Settling-run scatter at tt
   In the sign-off run the settling run at tt reached 138 locked cycles and a signed mean of about 5 ps,
   but its last 16 cycles spread over 12.6 ps, against the 10 ps settle check, with errors scattered by
   ±8 ps from cycle to cycle. The XSPICE oscillator integrates its phase over the analog time steps,
   and at the 500 ps step limit it scattered the locked error. Rerunning the same deck at tt gave a
   spread of 7.4 ps with a 100 ps limit (282 s), 0.3 ps with reltol = 1e-4 (448 s), and 2.1 ps with
   breakpoints every 50 ps over the last 24 cycles alone (304 s, against 116 s before). The settling run
   now places 50 ps breakpoints over its last 32 cycles.

Ring start on a 1 µs ramp at ss
   The vco bench's held run ended at 1.2 times the ramp, before bias_ok rose at ss 125 °C (about 250 ns
   after the ramp), and the bench stopped. The held run goes on 1 µs past the ramp.

Ring stuck after a supply ramp at ss 125 °C
   In the vco bench's start-up runs at ss_125C_1v71 n0 and n4 settled together near 0.28 V after
   bias_ok rose, which looked like the equal-pair state. The run had no step limit, so ngspice took
   steps of up to 30 ns through the release. With breakpoints every 20 ps from 10 ns before the release
   to the end of the window the ring starts in 4.3 ns (1 µs ramp) and 5.0 ns (10 µs ramp) at
   ss_125C_1v71 (start-up runs alone, schematic). The bench now places those breakpoints.

Loop bench secant at ff
   At ff_n40C_1v89 the loop bench stopped after its first secant run, because its ring runs do not rise
   monotonically: 717.4, 725.3, 748.5, 755.9 and 748.4 MHz at 0.844, 0.864, 0.884, 0.904 and 0.924 V.
   The operating point there is reached only by ngspice's transient operating point, which leaves the
   I0 low-pass (4.1 MΩ, 3.24 pF, about 13 µs) unsettled while preset is low. The ring runs hold preset
   high, which bypasses the low-pass without changing its DC level, and the core runs, which keep
   preset low, hold the low-pass node at the mirror's DC level through the operating point with .ic.
   That level comes from the pump and filter deck, where a true DC operating point puts both within
   1 mV (1.1768 V at ff). The operating point of the core run then converges by gmin stepping, and the
   transistor run at ff holds 12 ring periods in every cycle (``signoff sim``, ff_n40C_1v89, schematic).

Device bypass
   bypass = 1 cut a ring-level run at tt from 35.3 s to 27.8 s with the same time points. With the
   previous solution as its first guess, the operating point of the next run in the same deck then
   converged falsely: the ring at ss read 1.1 GHz at 0.7 V, where it runs near 680 MHz, and drifted
   by 2 % within its window, and a held ring in the outputs bench settled with vdd near 0.9 V. No deck
   uses bypass.

refbuf noise in the wrong state
   The noise estimate stopped at its refbuf step at ss, with a trigger-node gain of 7e-5 at 5 mV below
   the rising trip. Below that trip the Schmitt trigger has two states, and the .noise operating point
   took the one after the trip. A .nodeset of the trigger node at vdd selects the state before the trip,
   where the gain is 2.7 at ss.

Bench run time
--------------

Pump charge with a coarse step
   The net charge is the small difference of two 1.5 fC pulses, and a 50 ps step moved it by 0.3 fC
   (1 fC at 100 ps). The pump bench now places 10 ps breakpoints over each edge and a 500 ps limit
   elsewhere. 20 ps breakpoints still read 0.030 fC off at 0.5 V, because each breakpoint restarts the
   integration at first order.

Operating points of the oscillator decks
   The first operating point of a deck with the whole oscillator took 1,400 to 1,700 iterations of
   gmin stepping at tt, set by the dynamic nodes of the prescaler and the divide-by-2 stages. The
   phases and outputs benches seed their later decks from the first deck's operating point (8 to 35
   iterations).

Ring I0 low-pass at ff in the phases bench
   At ff_n40C_1v89 every DC method failed, and ngspice's transient fallback left the I0 low-pass gate
   at 1.1825 V against 1.1770 V on its source side, so the ring ran 2 % slow. The phases bench holds
   preset high through its operating point, which bypasses the low-pass.

Outputs bench at ff with 40 toggles
   The ring still settled through the toggles (0.7 % fast at the first ones), so one offset bin was
   skipped and 31 were met. The bench makes 48 toggles, which wrap the cycle about 1.3 times. A step
   of 1/40 of a cycle stopped ngspice at ss with a time step too small, so 1/36 stays.

Settling-run breakpoints near the reference edges only
   With 50 ps breakpoints only within 1 ns of each reference edge of the last 32 cycles, the pump's
   settling after each edge ran at coarse steps, and the static error at ss read 2.2 ps against 3.2 ps
   with breakpoints across whole cycles. The window now runs to 4 ns after each edge (3.28 ps at ss).
   A 40-cycle test also showed that the scatter at 500 ps steps comes from the transistor refbuf, whose
   ref_clk periods scattered by up to 8 ps, and not from the XSPICE oscillator.

Operating points at ff in the loop bench
   At ff_n40C_1v89 the ring-level operating points fail Newton, gmin and source stepping even from a
   close .nodeset, and ngspice's transient operating point finds them in about 4,500 iterations.
   Skipping gmin and source stepping cut that to 942 iterations but left the aux divider in another
   state and moved the ring by 1.3e-4, so it is not used.

Ring points of the loop bench settled by time
   The loop bench's ring runs were sized and settled from an expected rate, which for band 1000 and
   the 0.5 V point at tt is faster than the ring, so they settled 9 periods and counted 7. The rough
   points also allowed 0.4 % between half-windows. The runs are now 15 % longer, settle and count by
   the ring's own edges, and hold every point to 0.3 %.

Ring locked to the step grid
   At 32 steps a period the vco bench's ring ran at exactly 32.000 steps a period: band 0011 at
   0.9715 V read 0.3 % under the trend, so Kvco at tt read 354 against 366 MHz/V, and band 0000 at
   0.5 V failed its settle check at ss. The vco bench stays at 36 steps a period, where 35.999 and 36.48
   steps read within 0.02 % of each other. Every ring bench whose step is a period divided by a whole
   number carries the same risk.

Both control voltages in one sweep run
   After a step of vctrl from 1.3 to 0.5 V the ring's periods 9 to 12 still read 553.1 MHz against
   550.6 MHz settled (tt), so one continuous run for both ends of a band fails the settle rule. Each
   sweep run keeps one control voltage.

Held and free start-up runs apart
   With 20 ns steps before its fine window, the free start-up run's bias_ok rose 75 ns before the held
   run's at ss, outside the window. Both runs now step at most 2.5 ns up to the window, and their
   releases agree within 7 ns at ss and 0.2 ns at ff. After bias_ok rose at ff_n40C_1v89, nodes of the
   aux divider alternated from step to step, which cost 13 Newton iterations a step at 5 ns and 30 at
   20 ns; at 2.5 ns the 1 µs ramp takes half the iterations.

Ring I0 low-pass at ff in the vco bench
   In the vco bench at ff_n40C_1v89 the probe, the slope runs and three sweep runs start from ngspice's
   transient operating point with preset low, which leaves the I0 low-pass gate at 1.1825 V against
   1.1770 V, so those points run about 2 % slow. The cover figures at ff (409.1 and 1397.0 MHz against
   480 and 780 MHz) keep their margin. Not mended yet: holding preset high through the operating point,
   as the phases and loop benches do, also turns on the filter's preset buffer against the bench's
   vctrl source, which the vco bench's power reading would then include.

Drift bench time-out at ff
   In the clean-clone run of 01ba398 on this machine, with eight simulations at once, the drift bench at
   ff_n40C_1v89 had not finished after its 60 minutes (about 2,600 periods of band 0000 over 2 µs at
   50 time points a period; 2,049 CPU seconds in the run of 5d4b299), so band_drift had no value there
   and the spec check stopped as an error. Its time-out is 120 minutes; the bench itself is unchanged,
   and the CI's budget of CPU time is still unmet (pending).

CI past its 120 minutes
   The project's CI of f00d16e (drift time-out 120 minutes) was stopped at 7,200 s of wall time while
   its planted faults ran: its spec check had finished, and the band-bit-order fault reruns the model
   bench at all three corners, two at a time. The clean-clone run of 01ba398 on this machine had spent
   5,753 s of wall time in the spec check alone, with the drift bench at ff as its longest single
   run (past 60 minutes) and the loop bench at ff next (2,812 CPU s). Cause: every ring deck carried
   the eight phase buffers (264 of its 711 transistors) and ring runs cost in proportion to their
   transistors, while most ring runs read no buffer's output and keep the outputs disabled. Fix:
   the ring runs that read no phase output with the outputs disabled (the vco and drift benches and
   the phases bench's search) take the buffers' input stages in place of the buffers, generated from
   the netlist's buffer, and the drift runs also leave out the pump, filter and first divider stages,
   which a held vctrl makes idle. The vco bench at tt ran in 825 s against 1,246 s (``signoff sim``,
   schematic, up to three other simulations on the machine), with the band table within 0.06 % and
   the rows unchanged but ring_start (3.5 against 3.9 ns). The clean-clone run of bc76067 took 91.3
   minutes on this machine (spec check 3,370 s, planted faults 2,065 s), with the drift bench at ff
   done in 1,614 CPU s.

Buffer stand-in in the model bench
   The same stand-in in the model bench's ring sweeps and impulse run, where the buffers are enabled
   as in lock, gave the same rows at tt (bandwidth 1.962 against 1.963 MHz, ``signoff sim``), but in
   the clean-clone run of f8d8985 at ff_n40C_1v89 it read Kvco/f 0.478 against 0.489 per volt at the
   lock point and the bandwidth 2.498 against 2.547 MHz, across the row's 2.5 MHz limit. Enabled
   buffers switch the gates that the stand-in holds at a rail, so they load the ring otherwise, and
   the difference moves with vctrl; it was not probed further. The model bench and its noise runs
   keep the whole buffers; that run was stopped after the model bench and gives no figure of the
   design.

Band-bit-order fault rerun grown by the tuning points
   With the tuning sweep 30 mV apart over the lock window, the model bench under the planted band
   bit order cost 1.22 G at tt against 1.08 G before (``signoff sim`` on a patched copy): the search
   leaves band 1101, which runs at 489 MHz, and its 18-point tuning sweep (0.57 G) cost more than the
   band table. The range ends of the searched band now run on their own before the sweep, and a band
   that can't reach 750 MHz between them ends the bench; the four bands that run short under that
   fault rerun in one run. The faulted bench then cost 0.66 G at tt and 0.69 G at ss.

Model tuning points after a large vctrl step
   In the tuning sweep the point at 0.76 V followed the 0.26 V step from 0.5 V with 12 periods of
   settling, and read 0.2 % slower at tt than the same point run first from the release. That put
   Kvco/f at the lower window end 2.8 % high (0.505 against 0.491 per volt) and bandwidth_window_min
   at 1.975 against 1.923 MHz (``signoff sim`` of the model bench at tt, schematic). With the range
   ends in a run of their own every step within the sweep is 20 to 50 mV.

Kvco at lock from a chord
   At ss_125C_1v71 the search locks at 0.903 V, and the tuning sweep had no point between 0.90 and
   1.00 V, so the model's ±5 mV slope was the chord of that gap: Kvco/f 0.319 per volt against 0.334
   from a five-point line, and bandwidth_mhz 1.552 against 1.628 MHz. The sweep is now 30 mV apart from
   0.76 to 1.20 V, the model's slope at any vctrl comes from a parabola through the five nearest
   points, and the model bench fails when it differs from a five-point line by more than 2 %.

Loop-gain factor fitted to the start state
   loop_gain_agreement read 23.7 % at tt against 20 % in the clean-clone run of bc76067. The drift
   fitted to the ten cycles before the step, which are a pull-in from 250 to 410 ppm off the ring
   level's curve, was held over the step, so its error went into k (0.763); the model also left its
   stretched cycle out of the record, and C2 was the MIM device alone (1.62 pF at tt where the node has
   1.84 pF). Offset, a decaying creep and k are now fitted together over every cycle with the step's
   cycle in both records and C2 from the admittance at vctrl: k = 0.984 ± 0.021 at tt on the same
   transistor run (``signoff sim`` of the loop bench, schematic).

Tighter first ring runs in the loop bench
   Bounds of 0.38 to 0.86 GHz on band 1000 and 0.65 to 1.36 GHz on band 0000 held every corner and
   both crossings and cut the first ring run by a fifth, but the rows at ff moved (static error 6.8 to
   8.0 ps, step_error 6.1 to 7.9 %). The 1.3 mV move of the ring level's lock first put down to the ff
   operating point came from a comparison with a run made without signoff's start-up file; under
   ``signoff sim`` the two lock voltages differ by 0.01 mV, and every operating point agrees to its
   printed digits. What moves is the time step: a step 10 % coarser moved band 1000 by 0.07 % and
   the search's tuning points by up to 0.03 %, and the rows follow. Ring runs are compared only under
   ``signoff sim``; the first runs now end early from band 0000's counted rate, with the upper bounds,
   which set the step, kept.

vco sweep reruns at 0.5 V
   With a length margin of 1.05 the vco sweep reran five points at 0.5 V at ss, because the sizing run
   reads the 0.5 V ends 4 to 6 % fast after its vctrl step, and the reruns, stepped coarser, read up to
   0.1 % away from the sweep. A margin of 1.1 and one more period after the release remove them.

Loop-gain factor of the whole run from the preset
   In ``make loop`` on a clean clone of 0cd3341 the joint fit over all 150 cycles read k = 1.069 ±
   0.002 (6.9 %, against 2.8 % with the start-state fit on bc76067), with 11.9 ps rms left over. The
   run starts 52 mV above its lock with about 1 ns of phase error, a pull-in that the model's start in
   lock with vctrl moved can't follow, so the fitted creep (1,044 nA) and k take it up. Not mended: a
   model start that holds the first cycle's phase is not built; the sign-off's split runs start at the
   ring level's own lock, where k is within 1.6 % of one.

Band table's point in the lock fit
   The tuning sweep's curve took its 0.9 V point from the band table, a run stepped for band 0000,
   where the sweep is stepped for its own 1.2 V point. Trap reads a ring about 6/N² slow at N time
   points a period, so the band table's point read 0.04 % fast against the sweep at tt and bent the
   five-point fit at the lock of 0.848 V: Kvco/f 0.4768 /V, against 0.4736 /V with the sweep's own
   0.9 V point (``signoff sim`` of the model bench at tt, schematic; bandwidth_mhz 1.962 to 1.949,
   cold_start_us 3.853 to 3.725). The sweep now runs its own 0.9 V point.

Band sweep grouped by speed
   Stepping the model bench's 16 bands in three runs, each at its own fastest band's rate, cut the
   sweep's count at tt by 1.4 % only: ngspice's step control at the ring's edges overruled the coarser
   step, and each run paid a start-up. The slow bands read 0.3 to 0.6 MHz lower at their coarser step
   and cold_start moved 3.853 to 3.757 us, so the sweep keeps one step.
