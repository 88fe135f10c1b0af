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

Bias
----

bias_ok during a slow supply ramp
   On a 10 µs ramp bias_ok is high, and the start-up device off, while vdd is between about 0.5 V and
   0.75 V. The core still starts once vdd reaches about 1.0 V. This is not fixed yet: the sense node needs
   a pull-down that works at low vdd. The bias_start row stays pending with the bias bench.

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
   outbuf draws 287 µW per phase at 750 MHz against a budget of 250 µW. The 60 fF load alone costs
   146 µW, and the PMOS needs 12 µm for edges under 100 ps (10 µm gave 273 µW with a 92 ps rise). The
   8 × 37 µW is taken from the power margin, since the total stays well under 12 mW.
