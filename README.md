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
 bias (beta multiplier, start-up, bias_ok) -> ring, pumpref, pump, filter
 pumpref (fraction of vdd across a res_high_po matched to R) -> pump current
```

## Results

Figures are from the whole sign-off run of `make test` on a clean clone (schematic netlists with the kit's
junction areas and estimated wire loads). No block is drawn yet and the loop model is not built yet, so
no figure is extracted or from the model. Rows that are not met or not built yet are listed in
`signoff/pending`.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| band_cover_low | at most 480 MHz | 324.9 | 301.0 | 362.3 | vco bench, schematic |
| band_cover_high | at least 780 MHz | 1115.2 | 911.5 | 1415.5 | vco bench, schematic |
| ring_start | at most 200 ns | 1.3 | 1.7 | 1.0 | vco bench, schematic |
| lock_typical, lock | at least 32 cycles | 91 | 39 | 93 | loop bench, schematic |
| static_phase_error | at most 120 ps | 87.5 | 197.9 (unmet) | 57.8 | loop bench, schematic |
| loop_runts | 0 | 0 | 0 | 0 | loop bench, schematic |
| power | at most 12 mW, tt | 7.40 | | | loop bench, schematic |

The ring draws 4.37 mW at 750 MHz in band 0100 at the typical corner (vco bench). The main closed-loop
pass at the typical corner took 1,451 s of CPU alone on the machine and 2,174 s in the whole sign-off
run, where six simulations share it. Every other row of the specification (bias, divider, phases and
outputs benches, the loop model with bandwidth, margin, jitter, cold start and relock, the controller
logic and its flow) is not built yet.

## Set-up and use

The project needs the tools of this machine image on the PATH: ngspice, xschem, and `signoff`, the
project's sign-off command. Two commands do all the set-up on a fresh machine. The first runs the main job,
the closed loop at the typical corner on transistors, which prints the lock figures and writes
`doc/plots/lock_tt.png`:

    make loop

The second runs the tests, the same command that `.ci/run` calls after it has installed the system
packages:

    make test

`make test` installs the Python packages (numpy, scipy, control, matplotlib, cocotb, pytest) into `.venv`,
netlists every schematic, runs pytest on the measurement code, and then runs `signoff run` whole on each
configuration in `signoff/`. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which the run prints.

## Repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells, xschem schematics of kit devices, netlisted by `make netlists` |
| `spice/` | hand-written levels above the leaves (`auxdiv`, `empex_core`) |
| `benches/` | sign-off benches (`vco.py`, `loop.py`), the behavioural loop (a design aid) and design-aid decks in `benches/dev/` |
| `empex/` | measurement code (frequency counter, phase spacing and duty, runt finder) |
| `tests/` | pytest tests of the measurement code; inputs written here are in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design failures and plots |
