CI cost
=======

The whole CI (``.ci/run``, which calls ``make test``, on a clean clone) is held to a count of ngspice's
work, 18 G of Total iterations times Circuit Equations over every run until the divider's layout and
the controller's flow land and 21 G after, each bench at one corner within 2.5 G. Before attempt 6 it
was held to 10,000 CPU seconds. The totals of attempts 1 to 5 are user
plus system time of ``.ci/run`` as ``time`` printed it, with eight simulations sharing the eight cores
of this machine. Sharing raises the CPU time of a run by up to a fifth against a quiet machine, and
the same run repeated on a loaded machine differs by about a tenth, so a saving smaller than that can
only be seen in the time points.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Whole CI
   * - 1
     - Seeded operating points in the loop, phases and outputs benches, pump breakpoints over the
       edges only, shorter start-up windows, settling-run breakpoints near the reference edges
       (commit 0d650d2)
     - 19,600 (the spec check down from about 21,000 to 16,500, with two faults)
   * - 2
     - The ring decks of the vco, loop, phases and outputs benches carry only the first stage of each
       divider, which is all that loads a tap, and drop a fifth of their transistors (commit 9a42d2f,
       with the third fault back)
     - 19,650 (vco bench 4,035 against 4,559, phases samples 1,384 against 1,534; the band-bit-order
       fault adds the model bench at three corners, 2,254 s of wall time for all three faults)
   * - 3
     - trtol=20 in the ring runs, evaluated on two bands of the model bench's sweep at ss (patched
       copy, bands 1111 and 0111): 3,214 time points and 56 s against 5,526 and 89 s, but the rings
       read 0.19 and 0.41 % slow against the default. Kept in the model bench alone, where it moves
       the lock voltage by up to about 10 mV; device bypass, which cut a fifth, gave false operating
       points and is not used anywhere
     - not adopted in the other benches
   * - 4
     - The loop bench's ring characterisation as running-ring runs, its band and vctrl sources stepped
       within one transient instead of one released ring a point, and KLU against ngspice's default
       sparse solver on the ring decks, each tried on one bench at one corner while the ring was
       changed
     - no saving that could be seen: the running rings cost about what the separate runs did, and
       the two solvers ran the ring decks equally fast. The outputs bench went back to the default solver, because KLU's
       operating point failed there at ss
   * - 5
     - The ring runs that read no phase output take the phase buffers' input stages in place of the
       buffers: the devices on each buffer's input as drawn, and the gates that they drive as one
       device of each kind at their summed width (``buffer_inputs`` in ``empex/bench.py``). It is used
       where the outputs are disabled: the vco and drift benches and the phases bench's search. The
       model bench, whose buffers are enabled as in lock, read the tuning slope 2 % low at ff with it
       and keeps the whole buffers, as do the phases and outputs runs and the loop bench. The drift
       runs also leave out the pump, filter and first divider stages
     - the vco bench's probe deck at tt in 53.7 s against 89.0 s at the same 4,975 time points (hand
       deck, quiet machine), band 1111 0.015 % fast at 1.3 V and 0.12 % at 0.5 V; the vco bench at tt
       825 s against 1,246 s (``signoff sim``), the phases bench at ff 136 s with its figures within
       0.003. The clean-clone CI of bc76067: 25,717 CPU s and 91.3 minutes, the vco bench 908, 967 and
       930 s and the drift bench 1,443, 1,243 and 1,614 s at tt, ss and ff, against 1,884, 1,877 and
       1,971 s and 3,055 s, 2,469 s and a 60-minute time-out in the run of 01ba398 on the same
       machine
   * - 6
     - The budget counted as ngspice's work (Total iterations times Circuit Equations of every run of the
       spec check and the faults, 18 G), and the cuts that change no figure: the drift bench in band
       0000 alone; the vco sweep settling 4 periods after a band step and 12 after the release, one
       control a run, without the slope runs; the model bench's preset run first, one tuning sweep in
       the searched band, the range ends on their own so that the band-bit-order fault stops after
       them, and the settings that ran short rerun together; the longest benches first in the locked
       rows and the drift row first of the project's own. Tighter bounds on the loop bench's first ring
       runs cut them by a fifth but moved the rows at ff (the step moves the first counts, see attempt
       7) and were put back. The model bench's tuning sweep went from 13 to 17 points for the local
       Kvco fit
     - 20.43 G against 24.0 G for bc76067 (clean-clone CI of 0cd3341: spec check 17.67 G, faults
       2.76 G; vco 2.6 to 1.60 G, drift 4.3 to 3.01 G, band-bit-order fault 3.3 to 2.03 G, loop 5.41 G
       and model 4.17 G about as before), 38.1 minutes and 11,911 CPU s
   * - 7
     - Each tried on one bench at one corner under ``signoff sim``, every printed line compared with the
       clean-clone CI of 0cd3341. Model bench, band sweep grouped by speed (three runs at tt, each
       stepped at its own fastest band, one deck): 0.385 to 0.380 G at tt, because ngspice's own step
       control at the ring's edges overrules the coarser step (4.18 to 4.44 iterations a time point)
       and each group pays a start-up; slow bands read 0.3 to 0.6 MHz lower (trap reads a ring about
       6/N² slow at N points a period) and cold_start moved 3.853 to 3.757 us. Not adopted. Kick run
       at ss at 133 and 100 time points a period instead of 200 (the CI's deck, run by hand with
       signoff's start-up file): 0.274 and 0.217 G against 0.381 G, the sensitivity 7.4 and 9.6 %
       rms off pointwise and its square's mean 0.6 % low and 4.0 % high, which would move rj_ps. Not
       adopted. Phases search with each corner's step from its band 0000 at 8 % margin: 8 to 21 %
       off the search at tt and ss, but spacing_error_deg moved (ss 0.058 to 0.075, sample 12 0.610 to
       0.635), because the ramp figures follow a guess moved by 0.1 mV. Not adopted; ff is stepped for
       its band 0000 from the start, which leaves out its rerun and changes no figure (0.134 to
       0.089 G at ff). Loop bench: band 1000's first run ends once it has had its periods at 0.55 of
       the rate that band 0000 counted, with lower bounds of 0.4 and 0.7 GHz (the upper bounds set the
       step and stay): ring_bands 0.150 to 0.099 G at ff and 0.113 to 0.079 G at tt, every printed
       line unchanged. Measuring ring_search1's points each from the hold cut it from 0.389 to
       0.289 G at ff but moved the lock by 0.085 mV and was not adopted. The model's tuning sweep also
       runs its own 0.9 V point now (a correction of the lock fit, 0.024 G more at tt)
     - 20.34 G (clean-clone CI of b93caa7: spec check 17.59 G, faults 2.76 G; loop 5.30 G, model
       4.24 G, phases 1.44 G), 39.7 minutes and 11,260 CPU s; the budget is not met

The sign-off run of 11da60a, which adds the loop bench's operating-point hold, took 17,760 CPU
seconds and 78.6 minutes on a less busy machine, with the spec check at about 13,900 s and the
three faults at 2,290 s of wall time. The budget is not met. The rest of the time is set by ring periods that the rules fix. A ring
period costs 160 to 260 Newton iterations at tt whatever the step count, because fewer steps a period
are rejected at the ring's edges, and every ring deck holds the ring level with its eight loaded
buffers (about 500 transistors, half of them in the buffers). Each point settles at least 10 periods
and is counted over at least four. The vco bench simulates about 800 periods a corner (32 cover points,
five slope points and the start-up runs), the model bench about 400 (16 bands, six tuning points), the
loop bench's ring level about 400 and its transistor run 360 with every block on transistors, and the
phases bench 20 mismatch samples at tt. The planted faults rerun the model bench and the divider
bench at every corner. A CI within 10,000 CPU seconds needs fewer transistors in the ring runs or
fewer runs, which the rules of the benches do not allow, or a faster simulator, which is not on this
machine.

The sign-off run of ``.ci/run`` on a clean clone of 5d4b299 took 14,785 CPU seconds and 58.7
minutes. It adds the drift bench, which runs bands 1111 and 0000 for 2 µs each at 50 time points a
period at every corner (4,854 s in all), and every ring run at 50 time points a period or more, on a
ring cell of 264 MOSFETs instead of 113. Without the drift bench it would have taken about 9,930 s,
against 10,088 s in a clean-clone run of 82f1a76 before these changes. The drift bench's 2 µs at
every corner and the 50 time points a period are what the bench's rules ask for. The drift deck is
the vco bench's, with the eight loaded phase buffers and the first divider stages on the taps; a
deck with fewer of them would cost less, and has not been tried.

The clean-clone run of ``.ci/run`` on 01ba398 (the pump copied from the ring's bias, the phase buffers'
wider input inverter and the model bench's own pump deck) ran with eight simulations at once on this
machine. Its benches other than the drift bench printed 23,376 CPU seconds in all (the vco bench
1,884 s at tt against 573 s in the run of 5d4b299, the loop bench 2,117, 1,914 and 2,812 s, the model
bench 1,117, 2,694 and 1,828 s); its drift bench printed 3,055 and 2,469 s at tt and ss and hit its
60-minute time-out at ff, and the whole run's figure is not recorded. The per-run CPU seconds of the same decks
rose 2 to 3 times against the 5d4b299 run, which points at the machine's load more than at the
decks; a quiet run of the same commit would tell them apart, and has not been made.

The project's CI of f00d16e did not finish within its 120 minutes: the band-bit-order fault reruns the
model bench at every corner after the spec check, two corners at a time, and the spec check's longest
runs (the drift bench at ff, then the loop bench at ff) had grown with the wider ring and the window
runs. Attempt 5 takes the buffers out of the ring runs that read no phase output with the outputs
disabled.

The clean-clone run of bc76067 took 25,717 CPU seconds and 91.3 minutes on this machine, with eight
simulations at once: 3,370 s of wall time in the spec check and 2,065 s in the planted faults. The
budget is still not met.

The budget is now a count, since the same decks took 9,908 and 25,717 CPU seconds on two days. The
clean-clone run of 0cd3341 counted 20.43 G against 18 G, so the budget is still not met. The loop
bench (5.41 G, 2.30 G at ff), the model bench (4.17 G, 2.14 G at ss with its three impulse runs of
0.38 G each) and the drift bench (3.01 G) make up two thirds of it. What is left to cut without moving
a figure is smaller than the 2.4 G over the budget: the model bench's band sweep steps every band at
the fastest band's rate (0.39 G a corner, and again under the band-bit-order fault), and grouping it by
speed as the vco sweep is grouped would save about a sixth of it; the loop bench's first ring runs need
the ff operating point made independent of the first run's time step before they can be bounded more
tightly. Both were tried in attempt 7: the grouping saved 1.4 % of the band sweep and moved the
slow bands, and the ff operating point was never the cause; the ring level's eight-period counts
move by up to 0.07 % with a 10 % change of step, and the rows follow them.
