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
and stays within 3 % over the lock window at tt and ss (model bench, schematic blocks, `signoff sim` of
29b3f38: 1.966 to 2.022 MHz at tt, 1.549 to 1.585 MHz at ss). The ring's current exponent still makes the
loop gain about 1.7 times higher at ff -40 °C than at ss 125 °C.

## Results

Commits 29b3f38 and d9b345a changed the pump and its bias after that run, and no clean-clone run of them has been made, so the figures below are those of the older design. The pump and bandwidth figures of the present design are single-corner `signoff sim` runs on the schematic (model bench for the bandwidth), given in `doc/attempts/bandwidth.rst`.

Figures are schematic, with the kit's junction areas and estimated wire loads; model rows use the
sampled loop model with parameters from block runs at the same corner. No block is drawn yet, so no
figure is extracted. Every figure is from the sign-off run of `.ci/run` on a clean clone of commit
5d4b299 (`doc/datasheet.rst` gives the runs). `signoff/pending` lists the rows that are not met.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| band_cover_low | at most 480 MHz | 315.5 | 247.3 | 435.5 | vco bench, schematic |
| band_cover_high | at least 780 MHz | 1070.7 | 848.0 | 1441.2 | vco bench, schematic |
| band_step_low, band_step_high (project) | 4 to 9 % | 5.30 to 8.36 | 5.42 to 8.78 | 4.54 to 8.44 | vco bench, schematic |
| band_drift (project) | at most 0.1 % | 0.0001 | 0.0001 | 0.0040 | drift bench, schematic |
| ring_start | at most 200 ns | 3.9 | 4.6 | 3.3 | vco bench, schematic |
| bias_start | at most 500 ns | 0.0 | 0.0 | 0.0 | bias bench, schematic |
| divider_top | at least 1.1 | 2.42 or more | 2.42 or more | 2.42 or more | divider bench, schematic |
| divider_bottom | at most 350 MHz | 105 or less | 105 or less | 105 or less | divider bench, schematic |
| phase_spacing | at most 4° | 0.07 | 0.08 | 0.11 | phases bench, schematic |
| phase_spacing_mismatch | at most 4° | 3.48 (worst of 20) | | | phases bench, 20 seeds, schematic |
| enable_runts, enable_toggles | 0, at least 32 | 0, 32 | 0, 32 | 0, 32 | outputs bench, schematic |
| bandwidth | 1.5 to 2.5 MHz | 2.08 | 1.88 | 2.72 (unmet) | model bench, model |
| phase_margin | at least 50° | 60.9 | 60.8 | 60.5 | model bench, model |
| cold_start | at most 10 µs | 3.52 | 4.46 | 3.65 | model bench, RTL against the model |
| relock | at most 6 µs | 3.23 | 4.03 | 3.21 | model bench, RTL against the model |
| jitter (estimate) | at most 15 ps at ss (stretch 10) | | 10.59 | | model bench, estimate, every device and resistor |
| lock_typical, lock | at least 32 cycles | 101 | 131 | 130 | loop bench, settling run, schematic |
| static_phase_error | at most 120 ps | 1.7 | 2.2 | 0.7 | loop bench, settling run, schematic |
| loop_runts | 0 | 0 | 0 | 0 | loop bench, transistor run, schematic |
| power | at most 12 mW at tt | 9.65 | | | loop bench, transistor run, schematic |
| model_agreement | at most 20 % | 6.9 | 7.1 | 7.7 | loop bench, transistor run and model |
| logic_failures, logic_cases, logic_reset_unknowns | 0, at least 8, 0 | 0, 17, 0 | | | logic bench, RTL in Icarus |

What sets the design apart is a loop gain held by a copy of the ring's own bias and a ring built against
the noise and the creep that a shared bias and a switched band bank bring. Its shared bias references
are each at least a tenth of the area they feed, which with every device and resistor counted brought
the jitter estimate at the slow corner from 14.8 ps to 10.6 ps, and every off band plate is held at
its node's level, so the ring holds its frequency within 0.004 % over 2 µs at a held control. The
bandwidth still misses 2.5 MHz at ff, because the ring's current exponent spreads Kvco/f over the
corners (``doc/attempts/bandwidth.rst``). The
whole CI took 14,785 CPU seconds in its last clean-clone run against its 10,000 budget, 4,854 of them
in the drift bench. The controller's OpenROAD flow, the
reference spur and the divider's layout are not built yet.

## Set-up and use

The project needs the tools of this machine image on the PATH: ngspice, xschem, Icarus Verilog (iverilog,
vvp), and `signoff`, the project's sign-off command. Two commands do all the set-up on a fresh machine.
The first runs the main job, the whole closed loop on transistors from the preset at the typical corner.
It prints a line at each stage and a progress line every minute, ends with the lock figures, writes
`doc/plots/lock_tt.png`, and exits 0 whenever the loop locks (about 36 minutes and 2,100 s of ngspice
CPU; 79 locked cycles, 20.6 ps of static error, 9.65 mW and 4.9 % against the model in its last
run, on a clean clone of 5d4b299, schematic):

    make loop

The second runs the tests, the same command that `.ci/run` calls after it has installed the system
packages:

    make test

`make test` installs the Python packages (numpy, scipy, control, matplotlib, cocotb, pytest) into `.venv`,
netlists every schematic, runs pytest on the measurement code and the loop model, and then runs
`signoff run` whole on each configuration in `signoff/`. Only `SIGNOFF PASS`, the last line of
`signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which the run prints.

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
| `empex/` | measurement code, the shared bench runner, the sampled loop model and the noise estimate |
| `tests/` | pytest tests, the cocotb bench and reset test of the logic (`tests/logic/`), test inputs written here (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, controller and model manuals, design review, design failures and plots |
