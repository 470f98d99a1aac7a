.. Written by tolfuse/datasheet.py (make datasheet); do not edit.

Figures of clean-clone .ci/run of 9b3734d on 2026-12-24, pinned to two cores. Minimum and maximum are taken over every corner and mismatch sample at which sign-off runs the row, and typical is the value at tt where the row runs there.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Corners
     - Source
   * - Pattern programmed and read back, whole circuit, typical
     - at most 0
     - 0
     - 0
     - 0
     - 
     - tt
     - extracted array, other blocks schematic
   * - Pattern programmed and read back, whole circuit
     - at most 0
     - 0
     - 0
     - 0
     - 
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
   * - Bit errors reading checkerboard and inverse, normal and verify modes
     - at most 0
     - 0
     - 0
     - 0
     - 
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
   * - Access time, RD to DOUT
     - at most 100
     - 22.1
     - 31.1
     - 43.6
     - ns
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
   * - Peak current through an intact link during read
     - at most 250
     - 48.9
     - 92.8
     - 147
     - uA
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
   * - Normal-read threshold against a 200 ohm partner
     - at most 2
     - 0.202
     - 0.202
     - 0.217
     - kohm
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
   * - Normal-read threshold, mismatch samples
     - at most 2
     - 0.202
     - 0.202 to 0.349
     - 0.46
     - kohm
     - tt, slowp_cold
     - extracted array, other blocks schematic
   * - Verify threshold
     - 5 to 15
     - 6.84
     - 8.23 to 8.32
     - 10
     - kohm
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
   * - Verify threshold, mismatch samples
     - 5 to 15
     - 6.72
     - 
     - 10.6
     - kohm
     - ss, ff
     - extracted array, other blocks schematic
   * - Program current into a 200 ohm link at 4.75 V
     - at least 10
     - 13.4
     - 
     - 13.4
     - mA
     - ss
     - extracted array, other blocks schematic
   * - Program current into a 120 ohm link at 5.25 V
     - at most 25
     - 22.3
     - 
     - 22.3
     - mA
     - ff
     - extracted array, other blocks schematic
   * - Total supply current, one 20 ns read every 200 ns
     - at most 0.7
     - 0.191
     - 0.191
     - 0.191
     - mA
     - tt
     - extracted array, other blocks schematic
   * - Model verify threshold against the transistors, same corner
     - at most 15
     - 0.373
     - 0.685
     - 1.33
     - %
     - tt, ss, ff, slown_cold, slowp_cold
     - model against the extracted array
   * - Sequencer bench failures
     - at most 0
     - 0
     - 
     - 0
     - 
     - one run
     - RTL, Icarus
   * - Unknown outputs after reset, Icarus
     - at most 0
     - 0
     - 
     - 0
     - 
     - one run
     - RTL and synthesised netlist, Icarus
   * - Routing violations after the stock flow
     - at most 0
     - 0
     - 
     - 0
     - 
     - one run
     - routed sequencer, OpenROAD
   * - Setup slack, slow Liberty corner, 5% derate
     - at least 0
     - 66.2
     - 
     - 66.2
     - ns
     - ss, 100 C, 1.60 V Liberty
     - routed sequencer, OpenROAD
   * - Hold slack, slow Liberty corner, 5% derate
     - at least 0
     - 0.432
     - 
     - 0.432
     - ns
     - ss, 100 C, 1.60 V Liberty
     - routed sequencer, OpenROAD
   * - Setup slack, fast Liberty corner, 5% derate
     - at least 0
     - 68.8
     - 
     - 68.8
     - ns
     - ff, -40 C, 1.95 V Liberty
     - routed sequencer, OpenROAD
   * - Hold slack, fast Liberty corner, 5% derate
     - at least 0
     - 0.173
     - 
     - 0.173
     - ns
     - ff, -40 C, 1.95 V Liberty
     - routed sequencer, OpenROAD
   * - Peak current through any link while the supplies come up in every order
     - at most 250
     - 24.2
     - 50.5
     - 130
     - uA
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
   * - READY high after V2V and VCCD have reached their levels, every supply order and both ramps
     - at most 1000
     - 149
     - 298
     - 543
     - ns
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
   * - Lowest V2V at which READY is high, supplies rising and falling in every order
     - at least 0.7
     - 0.954
     - 1.25
     - 1.35
     - V
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
   * - Peak current through any link in a read raised 2 ns after a program pulse ends
     - at most 250
     - 47.1
     - 90
     - 139
     - uA
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
   * - Current into the addressed link of a pulse raised while RD is still high after a read of another address and DIN
     - at least 10
     - 13.4
     - 16.5
     - 19
     - mA
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
   * - Peak current through every other link during that pulse, once SL has settled
     - at most 250
     - 61.4
     - 87.1
     - 108
     - uA
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
   * - Hottest neck segment in a 1 us program pulse at 5.25 V and -40 C, lower of the two temperature-coefficient modes
     - at least 1414
     - 1458
     - 
     - 1458
     - C
     - ff
     - extracted array, other blocks schematic
   * - Verify threshold at MSEL 01 (six loads, eight legs), DIN 1 and DIN 0, distance from k (R_D + R_rd) - R_rd
     - at most 10
     - 1.76
     - 1.76
     - 1.76
     - %
     - tt
     - extracted array against the formula from block simulations
   * - Verify threshold at MSEL 10 (eight loads, six legs), DIN 1 and DIN 0, distance from k (R_D + R_rd) - R_rd
     - at most 10
     - 0.98
     - 0.98
     - 0.98
     - %
     - tt
     - extracted array against the formula from block simulations
   * - Verify threshold at MSEL 11 (eight loads, five legs), DIN 1 and DIN 0, distance from k (R_D + R_rd) - R_rd
     - at most 10
     - 0.99
     - 0.99
     - 0.99
     - %
     - tt
     - extracted array against the formula from block simulations
   * - Power-up reader bench failures
     - at most 0
     - 0
     - 
     - 0
     - 
     - one run
     - RTL, Icarus
   * - Unknown outputs of the power-up reader after reset, Icarus
     - at most 0
     - 0
     - 
     - 0
     - 
     - one run
     - RTL and synthesised netlist, Icarus
   * - Routing violations of the power-up reader after the stock flow
     - at most 0
     - 0
     - 
     - 0
     - 
     - one run
     - routed reader, OpenROAD
   * - Power-up reader setup slack, slow Liberty corner, 5% derate
     - at least 0
     - 65
     - 
     - 65
     - ns
     - ss, 100 C, 1.60 V Liberty
     - routed reader, OpenROAD
   * - Power-up reader hold slack, slow Liberty corner, 5% derate
     - at least 0
     - 0.689
     - 
     - 0.689
     - ns
     - ss, 100 C, 1.60 V Liberty
     - routed reader, OpenROAD
   * - Power-up reader setup slack, fast Liberty corner, 5% derate
     - at least 0
     - 68.4
     - 
     - 68.4
     - ns
     - ff, -40 C, 1.95 V Liberty
     - routed reader, OpenROAD
   * - Power-up reader hold slack, fast Liberty corner, 5% derate
     - at least 0
     - 0.212
     - 
     - 0.212
     - ns
     - ff, -40 C, 1.95 V Liberty
     - routed reader, OpenROAD
   * - Verify threshold's largest deviation from its typical value (stretch goal)
     - at most 25
     - 
     - 
     - 21.8
     - %
     - tt, ss, ff, slown_cold, slowp_cold
     - extracted array, other blocks schematic
