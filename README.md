# Empex

Empex is an eight-phase 750 MHz receive clock for a four-lane 1.5 Gb/s serial receiver on SKY130. It is an
integer-N charge-pump PLL that multiplies a 62.5 MHz reference by 12 (750 MHz, 1.5 Gb/s) or by 8
(500 MHz, 1.0 Gb/s). A four-stage pseudo-differential current-starved ring gives the eight phases 45° apart,
and a 4-bit MIM band bank sets its coarse range, so the control voltage only trims within a band. The
feedback divider is a true single-phase clock (TSPC) 2/3 prescaler, with its NOR gating merged into its two
flip-flops, followed by two TSPC divide-by-2 stages. The IP runs from 1.8 V ±5 % over -40 to 125 °C.

```
 ref (50 ohm) -> refbuf -> ref_clk --+--> pfd --> up/dn --> pump --> vctrl --+--> filter (R, C1, C2, vdd/2 preset)
                                     |     \--> win_up, win_dn (lock window)  |
                                     |                                        v
                                     |              band[3:0] ----------->  ring --> n0..n7 --> outbuf x 8 --> ph0..ph7 (50 fF each)
                                     |                                        |
                                     |                                        +--> tap x 8 (tap 0 and tap 4 used, six dummies)
                                     +<-- fb_clk <-- div2 <-- div2 <-- prescaler (/3 or /2) <-- tap 0
                                          aux_clk <-- auxdiv (/16) <-- tap 4
 bias (beta multiplier, start-up, bandgap supply detector, bias_ok) -> pumpref, pump, filter
 pumpref (fraction of vdd across a res_high_po) -> ring's fixed share I0
 ringbias (V-to-I converter, I0 mirror, nbias and pbias references) -> ring; its copy -> pump unit
 empex_ctrl (ref_clk, fb_clk, aux_clk) -> sequencer, band search, lock, loss of lock and reference, registers
```

The loop gain is held by copying the ring's own bias current into the pump, as in a self-biased loop:
the pump unit is a fixed fraction of the current that the ring's degenerated V-to-I converter gives,
less most of the ring's fixed share I0, so Icp·Kvco/f keeps no term of the converter's transconductance
and stays within 4 % over the lock window at tt and ss (model bench, schematic blocks, clean-clone CI
of 2d6c974: 1.933 to 2.001 MHz at tt, 1.546 to 1.588 MHz at ss, window ends and lock). The ring's current exponent still makes the
loop gain about 1.7 times higher at ff -40 °C than at ss 125 °C.

## Results

Figures are schematic, with the kit's junction areas and estimated wire loads; model rows use the
sampled loop model with parameters from block runs at the same corner. No block is drawn yet, so no
figure is extracted. Every figure is from the sign-off run of `.ci/run` on a clean clone of commit
2d6c974 with an empty HOME (`doc/datasheet.rst` gives the runs). `signoff/pending` lists the rows that
are not met.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| band_cover_low (MHz) | at most 480 | 315.8 | 246.5 | 438.8 | vco bench, schematic |
| band_cover_high (MHz) | at least 780 | 1067.8 | 838.6 | 1447.1 | vco bench, schematic |
| band_cover_high_cold (MHz), project row, ss -40 °C 1.71 V | at least 780 |  | 798.3 |  | vco bench at ss_125C_1v71 with -40 °C and 1.71 V, schematic |
| ring_start (ns) | at most 200 | 3.6 | 4.4 | 3.2 | vco bench, schematic |
| band_step_low, band_step_high (%), project rows | 4 to 9 | 5.31 to 8.14 | 5.37 to 8.73 | 4.46 to 8.24 | vco bench, adjacent codes at 0.5 and 1.3 V, schematic |
| band_drift (%), project row | at most 0.1 | 0.0000 | 0.0000 | 0.0000 | drift bench, band 0000 (every off plate held) over 2 µs at 0.9 V, ring with its bias chain and the buffers' input stages, schematic |
| bias_start (ns), 1 µs and 10 µs supply ramps | at most 500 | 0.0 | 0.0 | 0.0 | bias bench, schematic |
| supply at which bias_ok rises (V), project row | at least 1.4 | 1.607 | 1.602 | 1.600 | bias bench, schematic |
| divider_top (ratio) | at least 1.1 | 2.420 or more | 2.420 or more | 2.420 or more | divider bench, schematic (sweep ceiling) |
| divider_bottom (MHz) | at most 350 | 105.0 or less | 105.0 or less | 105.0 or less | divider bench, schematic (sweep floor) |
| phase_spacing (°) | at most 4 | 0.063 | 0.096 | 0.098 | phases bench, schematic |
| phase_spacing_mismatch (°), 20 seeds | at most 4 | 2.766 (worst of 20) |  |  | phases bench, schematic, mismatch at tt |
| duty_cycle (%), stretch | at most 5 | 0.736 | 1.129 | 0.439 | phases bench, schematic |
| enable_runts, enable_toggles | 0, at least 32 | 0, 32 | 0, 32 | 0, 32 | outputs bench, schematic |
| pump net charge at 0.5 / 0.9 / 1.3 V (fC), project rows | within ±0.5 | -0.0543 / -0.2291 / 0.0699 | 0.0275 / -0.1109 / -0.2092 | -0.1957 / -0.1990 / 0.3955 | pump bench, schematic |
| pump UP/DN mismatch (%), project row | within ±3 | -1.4473 | -1.9260 | -1.5961 | pump bench, schematic |
| bandwidth_low, bandwidth_high (MHz) | 1.5 to 2.5 | 2.001 | 1.588 | 2.458 | model bench, model from schematic block runs, Kvco from a local fit |
| bandwidth at the lock window ends 0.82 and 1.14 V, lower / higher (MHz), project rows | 1.5 to 2.5 | 1.933 / 1.988 | 1.546 / 1.568 | 2.247 / 2.573 (unmet) | model bench, model |
| acquisition at the window ends (µs), project row | at most 1.8 | 1.248 | 1.664 | 1.072 | model bench, model, longer of the two ends |
| phase_margin (°) | at least 50 | 60.90 | 61.16 | 60.38 | model bench, model |
| cold_start (µs), from resetn release, bias_ok high | at most 10 | 3.965 | 4.365 | 3.821 | model bench, RTL in Icarus against the model, slower of /12 and /8 |
| relock (µs) | at most 6 | 3.229 | 3.933 | 3.229 | model bench, RTL in Icarus against the model |
| jitter (ps rms), estimate | at most 15 at ss (stretch 10) |  | 11.255 (estimate; stretch 10 missed) |  | model bench, impulse sensitivity and device noise of the schematic |
| jitter at the window ends (ps rms), estimate, project row | at most 15 |  | 12.029 |  | model bench, estimate, worse of the two ends |
| lock_typical, lock (cycles) | at least 32 | 101 | 169 | 143 | loop bench, settling run (behavioural ring and dividers), schematic |
| static_phase_error (ps) | at most 120 | 5.0 | 5.4 | 4.4 | loop bench, settling run, schematic |
| loop_runts | 0 | 0 | 0 | 0 | loop bench, transistor run, schematic |
| power (mW) | at most 12 at tt | 9.864 | 8.050 | 12.215 | loop bench, transistor run, schematic |
| model_agreement (%) | at most 20 | 5.9 | 7.4 | 10.1 | loop bench, transistor run against the model from its fitted start state |
| loop_gain_agreement (%), project row | at most 20 | 2.6 | 0.5 | 2.7 | loop bench, loop-gain factor fitted with the start offset and creep over every cycle |
| logic_failures, logic_cases, logic_reset_unknowns | 0, at least 8, 0 | 0, 17, 0 |  |  | logic bench, RTL in Icarus (no corner) |

What sets the design apart is a loop gain held by a copy of the ring's own bias and a ring built against
the noise and the creep that a shared bias and a switched band bank bring. Its shared bias references
are each at least a tenth of the area they feed, which with every device and resistor counted brought
the jitter estimate at the slow corner from 14.8 ps to 10.6 ps (11.3 ps in the run of the table, with
the copied pump), and every off band plate is held at its node's level, so the ring holds its
frequency within 0.0001 % over 2 µs at a held control. The bandwidth at lock meets 1.5 to 2.5 MHz at
every corner, but at the lock window's higher end it misses 2.5 MHz at ff, because the ring's current
exponent spreads Kvco/f over the corners (`doc/attempts/bandwidth.rst`).

CI's cost is counted, not timed: ngspice's Total iterations times Circuit Equations, summed over every
run of the spec check and the planted faults. The clean-clone run of the table (2d6c974) counted 21.53 G against
the budget of 18 G, which is not met (`signoff/pending`), and took 35 minutes and 11,598 CPU seconds
with eight simulations at once on this machine (the same decks of bc76067 counted 24.0 G and took
25,717 CPU s on one day and 9,908 on another). The preset is still half the supply rather than 0.9 V
from a bandgap, and the controller's OpenROAD flow, the reference spur and the divider's layout are not
built yet.

## Set-up and use

The project needs the tools of this machine image on the PATH: ngspice, xschem, Icarus Verilog (iverilog,
vvp), and `signoff`, the project's sign-off command. Two commands do all the set-up on a fresh machine.
The first runs the main job, the whole closed loop on transistors from the preset at the typical corner.
It prints a line at each stage and a progress line every minute, ends with the lock figures, writes
`doc/plots/lock_tt.png`, and exits 0 whenever the loop locks (31 minutes and 1,885 s of CPU in its
last run, on the clean clone of 2d6c974 after its CI, schematic: 79 locked cycles, 16.0 ps of static
error, no runt, 9.865 mW, 6.3 % against the model and a fitted loop-gain factor 3.9 % from one):

    make loop

The second runs the tests, the same command that `.ci/run` calls after it has installed the system
packages:

    make test

`make test` installs the Python packages (numpy, scipy, control, matplotlib, cocotb, pytest) into `.venv`,
netlists every schematic, runs pytest on the measurement code and the loop model, runs the reference
deck `benches/reference.sp`, and then runs `signoff run` whole on each configuration in `signoff/`.
Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which the run prints. Last, `make work` prints
the run's counted work by bench and planted fault, with CPU seconds and the other tools' CPU in units of
the reference deck; it fails over 18 G, or a bench run over 2.5 G, unless `ci_cpu_budget` stands in
`signoff/pending`.

While designing, one bench runs at one corner with
`signoff sim signoff/empex.toml BENCH --corner tt_027C_1v80`. `make corners` then copies that run's model
header to `build/corners/`, where the design-aid decks of `benches/dev/` find it.

## Repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics of kit devices, netlisted by `make netlists` |
| `spice/` | hand-written levels above the leaves (`ring_taps`, `auxdiv`, `empex_core`) |
| `rtl/` | the controller `empex_ctrl` in SystemVerilog, one block a file |
| `benches/` | sign-off benches (`vco`, whose `--drift` run is the `drift` bench, `bias`, `pump`, `divider`, `phases`, `outputs`, `model`, `loop`, `logic`) and design-aid decks in `benches/dev/` |
| `empex/` | measurement code, the shared bench runner, the sampled loop model, the noise estimate and CI's work count |
| `tests/` | pytest tests, the cocotb bench and reset test of the logic (`tests/logic/`), test inputs written here (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, controller and model manuals, design review, design failures and plots |
