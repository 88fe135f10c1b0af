band_cover_high_cold
====================

The project's row band_cover_high_cold holds the double band cover of the vco bench to at least
780 MHz at ss -40 °C 1.71 V, where the ring is slowest. With the phase buffers' doubled input
inverter, which the phase spacing under mismatch needs, band 0001 reached 772.6 MHz at 1.3 V there
(``signoff sim`` of the vco bench at that crossing, schematic), and 786.1 MHz with the earlier input
(single ring point, design-aid run).

A speed-up of the ring also moves the bands that the search leaves. Two of them sit near a count
edge. At ss_125C_1v71 band 0001 ran at 749.2 MHz at 0.9 V, so at the filter's 0.855 V preset it
counts 31 and the search takes band 0000 and then one band slower, which locks band 0001 near 0.9 V.
Above 764.4 MHz it counts 32 and the search keeps band 0001 with its lock below 0.82 V. At
ff_n40C_1v89 band 1111 ran at 520.0 MHz at 0.9 V, and the /8 search fails above a count of 36
(562.5 MHz with the count's ±1). A change must therefore lift band 0001 at 1.3 V cold more than at
0.9 V hot.

Single ring points at both conditions (design-aid runs on the schematic with the vco bench's loads,
band 0001 at 1.3 V at ss -40 °C 1.71 V and at 0.9 V at ss_125C_1v71) showed how each part of a stage
moves the two:

.. list-table::
   :header-rows: 1

   * - Change in every stage
     - ss -40 °C, 1.3 V (MHz)
     - ss 125 °C, 0.9 V (MHz)
   * - none
     - 772.8
     - 749.2
   * - heads and feet 5 % wider
     - 795.2
     - 773.4
   * - feet 10 % wider
     - 796.2
     - 774.4
   * - heads 10 % wider
     - 791.3
     - 769.2
   * - PMOS rail switches a fifth wider
     - 794.8
     - 767.1
   * - NMOS rail switches a fifth wider
     - 776.8
     - 758.9
   * - main PMOS 10 % wider
     - 765.9
     - 738.8
   * - main NMOS 10 % wider
     - 768.5
     - 750.3
   * - latches 20 % narrower
     - 820.6
     - 809.5

The PMOS rail switches and the main PMOS raise the cold point against the hot one, the NMOS rail
switches and the main NMOS lower it, and the heads, feet and latches move both alike. Attempt 2
therefore widens the PMOS rail switches and narrows the NMOS ones.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Band 0001 at 1.3 V at ss -40 °C 1.71 V
     - Other figures
     - Run
   * - 1
     - both rail switches a fifth wider (PMOS 60 to 72 µm, NMOS 30 to 36 µm)
     - 799.2 MHz
     - band 0001 at 0.9 V at ss_125C_1v71 777.5 MHz, so the search there locks at 0.800 V and the
       jitter estimate reads 12.53 ps against 11.08 ps; band_step_high 8.89 % at ss. The whole count
       rose from 20.34 to 23.34 G, 0.69 G of it for the new row and 1.66 G for the band-bit-order
       fault, whose search at ss now leaves a band that reaches 750 MHz, so its model bench ran whole.
       Left out, because the count of ci_cpu_budget, which is listed as unmet, rose by more than a
       tenth.
     - ``signoff sim`` of the vco, model, phases and loop benches and the clean-clone CI of ec4b45d,
       schematic
   * - 2
     - PMOS rail switches 81 µm, NMOS rail switches 21 µm
     - 798.3 MHz
     - band 0001 at 0.9 V at ss_125C_1v71 758.3 MHz (single point), the search there locks at
       0.867 V, jitter 11.26 ps; band steps 4.46 to 8.73 %; band 1111 at 0.9 V at ff_n40C_1v89
       534.8 MHz. Adopted.
     - ``signoff sim`` of the vco, model, phases and loop benches at the corners and the crossing,
       schematic
