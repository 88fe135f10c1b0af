Loop model
==========

The loop model (``empex/model.py``) is a sampled description of the Empex loop that advances one
reference period at a time. It is built from the same equations as the transistor loop: a tri-state
detector with a minimum pulse, a pump whose UP and DN currents may differ, the filter (R in series
with C1, C2 across) solved exactly between events, a ring whose frequency follows the band and vctrl,
and the dividers. Its parameters come from block simulations at one corner, which the model bench
(``benches/model.py``) makes and writes to a parameter file. The logic's cocotb bench closes its loops
around this model for cold start and relock, and the loop bench compares its phase step with the
transistors.

Time domain
-----------

``Loop.cycle(controls)`` advances exactly one reference period. The reference edge, when there is one,
is at the start of the period and sets UP. Each rising fb_clk edge sets DN. When both are set they
clear together ``pfd_reset_s`` after the later edge, so a pair of edges always leaves both currents on
for that time. While ``pump_en`` is low the detector is held clear, as in the core.

Between events the pump current is constant, so the filter has a closed form. With total charge
Q = C1·v1 + C2·vctrl and difference d = vctrl - v1, a current I gives

* Q rising at the rate I,
* d relaxing to I·R·C1/(C1 + C2) with the time constant R·C1·C2/(C1 + C2),

and v1, vctrl follow from Q and d. The ring phase is the integral of the ring frequency along this
solution, taken by the trapezoid rule in steps of at most 250 ps. fb_clk changes level each time the
ring phase passes a multiple of N/2 (N = 12 or 8), starting N/4 ring periods after ``divider_run``
rises, so fb_clk has a 50 % duty. aux_clk changes level every ``aux_divide``/2 periods of tap 4, which
lags tap 0 by half a period, and runs whenever the ring runs. The ring starts ``ring_start_s`` after
``ring_run`` rises and stops at once when it falls. While ``preset`` is high vctrl and C1 sit at
``preset_v``.

The ring frequency is ``band_hz[band]`` times the normalised tuning curve at vctrl. The curve is
interpolated linearly between the measured points and extended along its end segments beyond them.
vctrl is clipped to the supply.

The pump's UP and DN currents at code 01 are ``pump_up_a`` and ``pump_dn_a`` times their ratios at
vctrl in the pump table (``pump_v``, ``pump_up_ratio``, ``pump_dn_ratio``), which is interpolated and
extended as the tuning curve is. Code c scales both by (c + 1)/2. The ratios are normalised at 0.9 V,
so scaling ``pump_up_a`` and ``pump_dn_a`` scales the pump at every voltage. A parameter set without
the table has a flat pump. While UP or DN is on and the table is given, the filter is advanced in
sub-steps of at most 250 ps, each with the current at vctrl at its start.

The lock window samples follow the detector. UP is sampled ``window_s`` after the reference edge and DN
``window_s`` after every rising fb_clk edge. A sample is reported in the period in which it is taken,
so the DN sample of a feedback edge late in one period can appear in the next.

Frequency domain
----------------

For small errors the charge of one period is Icp times the phase error, delivered at the reference
edge. The states v1, vctrl and the feedback edge advance (Kvco·T/N times the integral of vctrl) then
evolve freely for one period T, which gives the exact sampled open loop

    L(z) = Icp · C (zI - Φ)^-1 Φ B,   Φ = exp(A·T),

from the phase error to the feedback edge advance, both in seconds. Icp is the mean of UP and DN at the
pump code and the lock voltage, and Kvco is the slope at the lock voltage of a parabola through the
five tuning points nearest it, so that it does not depend on where the lock falls between two points
(a ±5 mV slope of the interpolated curve is the chord of that segment). The closed-loop bandwidth is
the first frequency where ``|L/(1 + L)|`` falls to -3 dB, and the phase margin is 180° plus the phase of L where ``|L| = 1``. The band is the one
the search leaves, and the lock voltage is where the ring reaches N times the reference in that
band.

``phase_step`` starts the loop in lock at the static phase error, found with the pump at the lock
voltage, runs 20 periods, stretches one period by the step so that every later reference edge comes
``step_s`` late, and returns the phase error of the following periods. A positive step therefore
starts with an error near ``-step_s``.

``step_from_state`` does the same from a start moved off lock: vctrl raised by ``offset_v`` and a
current ``drift_a`` into the filter, which stands for a ring whose frequency creeps at a fixed control
voltage, since a loop sees both as a frequency ramp. It returns the cycles before the step as well.
``fit_start_state`` finds the offset and drift that make the model follow a run's cycles in lock, each
series taken from its first cycle. The loop bench uses the two to compare the model with the transistor
run from the same start. A band table whose frequency does not fall with the code is refused, because
the search takes a higher code as a slower ring.

The largest difference after the step is set by the first cycles, which the step itself forces, so it
hardly sees the loop gain. In the model against itself from lock (nominal test parameters, band 6,
10 cycles before and 20 after a 500 ps step), both pump currents ×1.25 give a largest difference of
11.6 % of the step and ×0.8 give 11.3 %, while the bandwidth moves from 2.01 MHz to 2.51 MHz and
1.62 MHz. The loop-gain factor k on both pump currents is therefore fitted as well.

``step_record`` gives the error at each reference edge with the cycle that the step stretches kept in
the record, as in a transistor run whose reference moves at that edge, from a start with vctrl moved by
an offset, a creep current into the filter that decays at a given rate (zero for a constant drift) and
both pump currents times k. ``fit_step_record`` fits the offset, the creep, its rate and k together over
every cycle, both series taken from their first cycle, and gives k's standard error from the fit's
Jacobian. A start state fitted to the cycles before the step alone and then held carries its error
into k: on a record made with k = 1.25, a 1 mV offset and a 300 nA creep decaying over 150 ns, that
procedure returned 1.389, and the joint fit returns 1.25 (``tests/test_loop_gain.py``). The loop bench
prints |k - 1| as ``loop_gain_agreement_pct`` beside ``step_error_pct``.

The band search follows the controller: binary, MSB first, counting fb_clk edges over 32 reference
cycles at the preset voltage, a count of 32 or more keeps the bit set, and a final count of 33 or more
takes one band slower when there is one.

Interface
---------

.. list-table:: Parameters (SI units)
   :header-rows: 1

   * - Field
     - Meaning
     - From
   * - reference_hz
     - reference frequency
     - 62.5 MHz
   * - vdd
     - supply
     - corner
   * - preset_v
     - vctrl and C1 while preset is high
     - preset run
   * - band_hz
     - ring frequency of each band at vctrl = 0.9 V, code 0 first
     - band sweep
   * - tuning_v, tuning_ratio
     - f(v)/f(0.9 V) in the band the search leaves at 750 MHz, at least five points from 0.5 to 1.3 V
     - tuning sweep
   * - pump_up_a, pump_dn_a
     - UP and DN currents at code 01 and vctrl = 0.9 V
     - pump operating points at 0.9 V
   * - pump_v, pump_up_ratio, pump_dn_ratio
     - UP and DN currents over their value at 0.9 V, at least five points from 0.5 to 1.3 V
       (optional)
     - pump operating points at 0.5, 0.7, 0.9, 1.1 and 1.3 V and at the lock voltage
   * - filter_r, filter_c1, filter_c2
     - loop filter seen at vctrl
     - fit of the admittance at vctrl
   * - pfd_reset_s
     - minimum UP and DN pulse
     - pfd run: median over 8 cycles of the shorter of UP and DN with ref_clk and fb_clk rising
       together
   * - window_s
     - lock window sampling delay
     - 1 ns, the detector's design value
   * - leakage_a
     - current drawn from vctrl with the pump idle (positive discharges)
     - pump operating point
   * - aux_divide
     - aux divider ratio
     - 16
   * - ring_start_s
     - ring start after run rises
     - ring start run

A parameter set that lacks a field, holds an unknown one, or has a value out of range is refused with
a ``ModelError`` that names the field. The tuning curve must rise, pass within 2 % of 1 at
0.9 V and span 0.5 to 1.3 V, C2 must be below C1, and the window must lie between the detector
reset and half a reference period. The three fields of the pump table are given together or not at
all, and each ratio must pass within 2 % of 1 at 0.9 V.

.. list-table:: Controls
   :header-rows: 1

   * - Field
     - Meaning
   * - band
     - band code, 0 to 15
   * - pump_code
     - pump code, 0 to 3
   * - pump_en
     - pump and detector enabled
   * - preset
     - vctrl and C1 held at preset_v
   * - divider_run
     - prescaler and divide-by-2 stages out of reset
   * - divide
     - 12 or 8
   * - ring_run
     - bias_ok and resetn
   * - reference
     - the reference has its edge in this period

.. list-table:: Cycle
   :header-rows: 1

   * - Field
     - Meaning
   * - feedback, aux
     - (time, level) changes of fb_clk and aux_clk in the period, from the reference edge
   * - ref_edge
     - the reference had its edge at the start of the period
   * - win_up, win_dn
     - lock window samples taken in the period
   * - phase_error_s
     - fb_clk edge minus reference edge for the pair that completed in the period, nan if none
   * - vctrl, frequency_hz
     - control voltage and ring frequency at the end of the period

The model does not include the pump's compliance, the detector's dead zone below the reset width, the
divider's latency or the preset's own settling. The preset is held exactly in the model, so the model
bench fails when the transistor preset is more than 10 mV off after 100 ns.

Model bench
-----------

The model bench runs at each corner on the schematic, through the shared oscillator level with the
enabled phase buffers on 50 fF lane loads, the prescaler on tap 0 and the aux divider's first stage on
tap 4. Its ngspice runs, in order:

#. The pfd with ref and fb rising together through 50 Ω and the pump's switches as its load; the
   median over 8 cycles of the shorter of the UP and DN pulses is ``pfd_reset_s``, which also sets
   the pump's on-time in the noise estimate.
#. With the ring held, the preset is checked after DN has pulled vctrl down for 300 ns: vctrl must be
   within 10 mV of the preset voltage 100 ns after the preset rises and again 150 ns after it falls,
   when vctrl has shared its charge with C1. The held level is ``preset_v``.
#. A short probe of the slowest and the fastest band, which only sizes the band sweep.
#. Every band at 0.9 V, slowest first, and last band 1000 at the preset voltage, as one continuous
   transient: the ring is held while the
   operating point is found, released at once, and its band sources step to each next band. The
   first band skips 2 periods after the release and 10 more, each later band 4 periods after its
   step, and 6 periods are measured, whose two halves must agree within 0.3 %. The time step holds
   50 points in the shortest estimated period, and a measured window with fewer fails the run. The
   bands whose spans held too few edges run again together, sized from the edges that they made.
   Band 1000's ratio at the preset scales every band for the search.
#. The band that the search leaves at 0.5 and 1.3 V, in a run of its own. Where 750 MHz lies outside
   that range the loop at /12 can't lock in the band, and the bench ends there (see below).
#. The same band from 0.76 to 1.20 V, 30 mV apart, one continuous run in the same way with 12 periods
   of settling after each vctrl step, which with the 0.9 V point from the band sweep gives the tuning
   curve. Where the band's tuning moves the search, the new band is swept too, and where the lock falls
   outside points at most 30 mV apart, five points around it are swept.
#. The pump's UP, DN and idle currents at code 01 as operating points at 0.5, 0.7, 0.9, 1.1 and
   1.3 V and at the lock voltage, which give the pump table, in a deck of the pump with its bias
   chain and the stages' gate loads, as in the pump bench (in the deck with the whole ring a point
   whose source stepping failed fell back to ngspice's transient operating point, which read 3 %
   off). In the deck with the whole ring, at the lock voltage, the
   admittance at vctrl from 10 kHz to 30 MHz, fitted with R, C1 and C2. Last, the ring is released in
   band 1000 at 0.9 V and its start time measured.

The lock voltage is added to the pump table unless it lies within 1 mV of one of the other points,
so the pump at the lock is the one measured there. Leakage is taken at the lock voltage only.

The ring is released from its hold instead of being started from a running snapshot because, with
the present ring at ff_n40C_1v89, the operating point with the snapshot as initial condition (or with
the ring running) does not converge. gmin and source stepping both fail, and ngspice falls back to a
transient operating point that ran for over 7 minutes.

The /12 Kvco/f at lock is printed beside the slope of a least-squares line through the five sweep
points around the lock, and the bench fails when they differ by more than 2 %.

Where the band that the search leaves can't reach 750 MHz between 0.5 and 1.3 V (a band table out of
order, as under the planted band-bit-order fault), neither a cold start nor a relock to /12 can flag
lock. The bench then prints ``cold_start_us`` and ``relock_us`` at the logic bench's horizons (30 and
18 µs) as lower bounds, says so, and ends without the block, logic and noise runs, so that the rerun
under that fault costs the pfd run, the band table and two tuning points. The other figures get no
value. The bench writes ``model_CORNER.toml`` into the corner's run folder and prints the
figures below. It then runs the logic's cocotb bench with that file for cold start and relock, and at
the slow corner the noise estimate. A figure whose bench or estimate is missing is not printed, and the
reason goes to stderr.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - bandwidth_mhz
     - closed-loop -3 dB bandwidth at /12 and pump code 01
   * - phase_margin_deg
     - phase margin of the sampled loop at /12 and pump code 01
   * - cold_start_us
     - from the logic's cocotb bench against the model, the slower of /12 and /8
   * - relock_us
     - from the logic's cocotb bench against the model, /8 to /12, timed from the mode change
   * - rj_ps
     - random jitter estimate, slow corner only
   * - bandwidth_window_min_mhz, bandwidth_window_max_mhz
     - lower and higher bandwidth at /12 of the two lock window ends
   * - acquisition_window_us
     - longer acquisition time of the two lock window ends
   * - rj_window_ps
     - larger random jitter estimate of the two lock window ends, slow corner only

The /8 bandwidth and margin, Kvco, Kvco/f and Icp·R are printed as comment lines beside them. A mode
with no lock flag within three times its limit (30 µs for a cold start, 18 µs for a relock) gives that
horizon as its figure, which fails the row, and a comment line says that it is a lower bound. A band
table that does not fall with the code is kept as measured, so that the controller's search shows what
it does with it. Where the band that the search leaves at /12 can't reach 750 MHz, the bench says so
on stderr and prints no bandwidth_mhz, phase_margin_deg or rj_ps, so signoff fails those rows, while
cold_start_us and relock_us still show the effect. It exits 0 in that case alone, because the missing
lock is the design's failure, and signoff takes a command bench that exits non-zero as a failed
simulation, which catches no planted fault. The /8 figures use the tuning curve of the /12 band,
scaled by the /8 band's frequency.

Lock window ends
----------------

The search leaves lock between about 0.82 and 1.14 V, and the loop gain must hold over that window.
For each end the model is the corner's own with the frequency of the band that the search leaves
scaled so that /12 locks exactly at the end. The tuning ratio and the pump table are not changed,
so the loop there has the ring's measured slope and the pump's current at that voltage. Each end
gives its bandwidth and its acquisition time, and its Kvco/f, pump currents, Icp·R and phase margin
are printed as a comment line. The Kvco/f of a least-squares line through the five sweep points
around the end is printed beside the model's own, as a check on the curve's local slope.

The acquisition time runs from the preset's release to the lock flag. The ring runs in the fixed
band with vctrl and C1 at ``preset_v``, and the pump and the divider are released together at a
reference edge. Lock is flagged at the end of the 16th consecutive period in which both lock window
samples are low. The controller's count of 32 ± 1 is not modelled, because at a fixed band it holds
in every count window whose phase error stays within a period. A loop with no flag after 400
periods (6.4 µs) gives that horizon as its figure, with a comment line saying that it is a lower
bound. The acquisition time at the search's own lock is printed as a comment.

At the slow corner the jitter estimate is repeated at each end, with vctrl at the end in the lock
band and the loop of the moved model. The ring there runs away from 750 MHz (821 MHz at 1.14 V in
the ss run below), so the estimate accepts a ring within 20 % of 750 MHz for these runs, sizes its
kick run from the ring's expected frequency and scales the ring's phase noise to the carrier. The
ring's frequency and that scaling are printed with each end's sources. Each end's noise runs have
their own folder under the corner's run folder (``window_0v82``, ``window_1v14``).

Results
-------

The figures below are from the model bench in the sign-off run of ``.ci/run`` on a clean clone of
commit b93caa7 (schematic block runs, model figures; the jitter is an estimate).

.. list-table:: Model bench, schematic
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - band at /12, lock voltage
     - 0100, 0.848 V
     - 0001, 0.903 V
     - 1010, 1.005 V
   * - Kvco, Kvco/f at lock (local fit)
     - 358 MHz/V, 0.477 /V
     - 251 MHz/V, 0.335 /V
     - 371 MHz/V, 0.495 /V
   * - Icp·R
     - 0.283 V
     - 0.337 V
     - 0.354 V
   * - filter R, C1, C2
     - 17.65 kΩ, 26.02 pF, 1.84 pF
     - 21.01 kΩ, 29.21 pF, 2.04 pF
     - 14.83 kΩ, 23.01 pF, 1.64 pF
   * - preset voltage, settled within 10 mV after
     - 0.900 V, 21 ns
     - 0.855 V, 33 ns
     - 0.945 V, 14 ns
   * - pfd reset width (pfd_reset_s)
     - 269 ps
     - 340 ps
     - 215 ps
   * - bandwidth_mhz, phase_margin_deg (/12)
     - 1.949, 60.84
     - 1.630, 61.16
     - 2.566, 60.48
   * - bandwidth, margin at /8
     - 2.01 MHz, 60.9°
     - 1.63 MHz, 61.2°
     - 2.24 MHz, 60.1°
   * - cold_start_us, relock_us
     - 3.725, 3.421
     - 4.221, 3.773
     - 3.949, 3.773
   * - rj_ps, estimate
     -
     - 11.076
     -

At ss the bias chain gives 9.58 ps of the jitter estimate, ring flicker 3.82 ps, pumpref and the I0
mirror 3.01 ps, ring thermal noise 1.80 ps, the pump 1.35 ps, the loop filter 1.35 ps and refbuf
0.04 ps, with every device and resistor counted. The bandwidth misses 2.5 MHz at ff
(``doc/attempts/bandwidth.rst``).

The lock window figures below are from ``signoff sim`` of the model bench on commit 976118f at two
corners (schematic block runs, model figures). The pump of that commit is a flat current source,
so the loop gain still falls with the ring's Kvco/f towards 1.14 V. In the same runs the denser
tuning sweep resolves the bend of the ss curve below 0.9 V, which moves the search's lock at ss to
0.834 V with Kvco/f 0.359 /V, bandwidth_mhz to 1.753 and rj_ps to 11.105. The ff corner was not
run. The window figures with the copied pump and Kvco from a local fit are in the datasheet.

.. list-table:: Lock window ends, model from schematic block runs
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
   * - band, search's lock
     - 0101, 0.943 V
     - 0001, 0.834 V
   * - acquisition at the search's lock
     - 0.608 µs
     - 1.136 µs
   * - ring at 0.82 V and 1.14 V, before scaling
     - 709.8 MHz, 805.6 MHz
     - 746.2 MHz, 819.9 MHz
   * - Kvco/f at 0.82 V and 1.14 V
     - 0.490 /V, 0.315 /V
     - 0.367 /V, 0.234 /V
   * - bandwidth at 0.82 V and 1.14 V
     - 2.531 MHz, 1.640 MHz
     - 1.791 MHz, 1.156 MHz
   * - acquisition at 0.82 V and 1.14 V
     - 1.120 µs, 1.280 µs
     - 1.232 µs, 1.712 µs
   * - rj at 0.82 V and 1.14 V, estimate
     -
     - 11.383 ps, 10.785 ps
   * - ngspice CPU of the bench
     - 365 s
     - 898 s
