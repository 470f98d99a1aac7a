# tolfuse

tolfuse is a 32-bit differential paired eFuse OTP hard macro on SKY130. It holds the production trim word of an automotive power-management chip, is read at every power-up from -40 to 125 C, and is programmed once on the tester with a pulse-and-verify procedure. Each bit is a pair of polysilicon links, and exactly one link of the pair is blown. A normal read compares the two links of a cell, and a verify read compares the selected link with a reference of about 8.7 kohm, so a link that is blown too little is caught on the tester.

The array has 4 rows of 8 cells. The source lines (SL) run along the rows, so four SL drivers supply the program current for the whole array, and the per-column PD and PDB lines select which link of which cell blows. Every circuit is hand-written SPICE on the kit's 5 V devices (`g5v0d10v5`), with thin-oxide devices only in the DOUT buffers. The cell array, the column's bitline load and sense amplifier and the verify reference are drawn by `klayout.db` scripts and simulated from their extractions; the control block and the row and PD drivers are schematics.

The tester programs the macro through `tolfuse_seq`, a program-verify sequencer in SystemVerilog on sky130_fd_sc_hd at 1.8 V, which pulses a link, verifies it with the bit's own DIN and with the inverse, and flags the bit after four pulses. At every power-up the chip reads the word through `tolfuse_boot`, a reader on the same clock that waits for the macro's READY, reads every row in normal mode and in verify at the drift margin, and gives the word with a margin mask and a BLANK flag. Two pins, MSEL[1:0], tighten the verify threshold for the tester or loosen it for the drift check. A Python model of the read path (`tolfuse/model.py`), fed by block simulations, predicts the thresholds and the probability that a bit reads wrong, and its Monte Carlo of the trim procedure gives the predicted yield in the datasheet, `doc/datasheet.rst`.

```
 A[4:0] DIN RD PGM VFY (VCCD)                              VDD  V2V  VCCD  VSS
        |
  +-----v--------------------------+ PGMROW, RDROW  +-------------------+
  | tolfuse_ctrl: receivers,       |--------------->| tolfuse_rowdrv x4 |  SL0..3, RWL0..3
  | latches, decoders, read timer, |                | level shifter,    |----------+
  | program arming                 |                | SL switch and     |          |
  +--------------------------------+                | pull-down, RWL    |          v
        | PDIN, PDBIN         | loads, SW, SAE     +-------------------+  +------------------+
  +-----v--------------+      |                                          | tolfuse_array    |
  | tolfuse_pddrv x8   |------+----------- PD0..7, PDB0..7 ------------->| 4 x 8 cells      |
  +--------------------+      |                                          +--------+---------+
                              |      +-------------+   REF   +-------------+      | BL, BLB
                              +----->| tolfuse_ref |-------->| tolfuse_sa  |<-----+ tolfuse_load x8
                                     +-------------+         | x8          |--> DOUT[7:0] (VCCD)
                                                             +-------------+
```

## Results

The macro's figures below come from one clean-clone run of `.ci/run` on 2026-12-24 at commit 9b3734d (`make signoff`), pinned to two cores with `taskset -c 0,1`, and the two-core clean-clone run of the present circuits at a7d57ee on 2026-12-25 gave the same figures to the digits printed here. The cell array is drawn and extracted (capacitance only, with the drawn SL and VSS resistance kept as lumped resistors in the top level), and every transistor-level bench of the macro simulates it from that extraction with bench links. The load, the sense amplifier and the reference are drawn too and are signed off on their own extractions in `signoff/tolfuse_periphery.toml`, but the macro's benches simulate them on their schematics, as they do the control block and the drivers. Only the view configuration below simulates their extractions in the whole macro. Each table says which.

Each link is a res_generic_po dogbone: a neck 1.1 um wide and 1.90 um long under the resistor marker, between two heads 6.0 um wide with 17 by 5 contacts, with no li or metal within 1 um of the neck. The cell pitch is 24.9 by 13.4 um, and the drawn array, with its dummy ring, spines and tap ring, is 219.7 by 77.9 um (17,121 um2 in sign-off's figure). Its own sign-off (`signoff/tolfuse_array.toml`) ended `SIGNOFF PASS`: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match, and every intact link with its contact heads between 121.98 ohm (ff, -40 C) and 197.44 ohm (ss, 125 C). The link bench adds to each head the 0.40 squares by which current spreading out of the neck exceeds the ladder of contact rows, solved in `tolfuse/head_spreading.py`. The picture is `doc/array_layout.png`.

The column's bitline load (24.9 by 14.1 um) and sense amplifier (24.9 by 30.05 um) are drawn at the array's column pitch and abut below each column, the load above its sense amplifier, so BL and BLB run straight down from the array on met2. The load's strong and weak pairs mirror about the column's centre as the cell does. The sense amplifier's input pair is ten fingers of 3 um on one diffusion in the order dummy, INP, INP, four INN, INP, INP, dummy, so both devices have their centroid on the centre line, and its two hold capacitors sit side by side on one MIM bottom plate. The reference (58.6 by 61.6 um) sits at the end of the row of strips. Its eight leg PMOS are drawn as the column's BL-side weak load, in the same orientation, and its ten res_high_po_1p41 (eight legs with a dummy at each end) lie side by side with the 13 by 13 um MIM beside them. The drawn array with its column strips is 219.7 by 122.1 um (26,821 um2), against the reference paper's macro of 228.5 by 105.4 um (24,084 um2), which also holds its drivers and control; with the reference beside the strips the drawn blocks span 280.3 by 139.6 um. The control block and the row and PD drivers are not drawn yet, so the macro's own area is not known. `layout/plot_periphery.py` places the four GDS files and gives these sizes, and its picture is `doc/periphery_layout.png`.

The periphery's own sign-off (`signoff/tolfuse_periphery.toml`, the five locked corners copied unchanged) ended `SIGNOFF PASS` in the same run: zero DRC errors in the kit's KLayout deck and in Magic and an LVS match for each of the three blocks, and one project row on each block alone from its block bench on its extraction.

| Row (project's own, extracted block) | Limit | Figure |
|---|---|---|
| Strong load current into BL and into BLB at a bitline of 0.1 V, ff (`benches/periphery/load.sp`) | at most 200 uA | 164.3 uA |
| Latch input offset in a verify read, sigma of ten fixed-seed mismatch samples at tt (`benches/periphery/sa.sp`) | at most 8 mV | 6.17 mV |
| Equivalent leg of the reference at MSEL 00, REF at 0.25 V, every corner (`benches/periphery/ref.sp`) | 6.3 to 19.6 kohm | 8.09 (ff) to 13.55 (ss) kohm |

The leg's limits follow from the specification's verify window of 5 to 15 kohm, since the threshold is the leg less a read NMOS of 1.3 to 4.6 kohm. The planted layout fault `tests/faults/sa_inn_plate_off.patch` (the INN hold capacitor's top plate left off INN) fails LVS.

The models configuration simulates these three blocks on their schematics, because with their extractions the two-core CI ran past its budget (`periphery_in_models` in `signoff/pending`, run time below). That run, a clean clone of 3acd3ee pinned to two cores, gave the following figures on the extracted array and the extracted periphery before it was stopped. They differ from those on the schematic periphery mainly in access time, by the drawn wire on BL, BLB and the latch.

| Row (run of 3acd3ee) | Limit | tt | ss | ff | slown_cold | slowp_cold | Simulated on |
|---|---|---|---|---|---|---|---|
| Pattern programmed and read back (write_read, wrong bits), 36 pulses at each corner | 0 | 0 | 0 | 0 | 0 | 0 | extracted array and extracted periphery |
| Read errors | 0 | 0 | 0 | 0 | 0 | 0 | extracted array and extracted periphery |
| Access time, RD to DOUT | at most 100 ns | 32.3 ns | 45.3 ns | 22.9 ns | 36.6 ns | 44.1 ns | extracted array and extracted periphery |
| Peak intact-link current in a read | at most 250 uA | 92.7 uA | 61.4 uA | 145.2 uA | 76.7 uA | 47.7 uA | extracted array and extracted periphery |
| Normal-read threshold against 200 ohm, both sides | at most 2 kohm | 0.21 | 0.21 | 0.21 | 0.21 | 0.21 | extracted array and extracted periphery |
| Normal threshold, 10 mismatch samples | at most 2 kohm | 0.20 to 0.33 | | | | | extracted array and extracted periphery |

Scratch runs of that configuration by `signoff sim` gave, on the same extractions, a verify threshold of 9.80 to 10.00 kohm at ss (MSEL 00), model agreement of 0.64 % at tt (8.21 kohm from the model against 8.15 on the transistors) and margin-setting errors of 1.89, 0.98 and 0.99 % at tt, all within their limits.

The behavioural view `views/tolfuse.sv` is held to the circuit in `signoff/tolfuse_view.toml`, a models configuration of the whole macro with the drawn load, sense amplifier and reference simulated from their extractions, the array from its netlist, and the control block and drivers as schematics. Its bench `view_timing` makes five plain reads at the read supply and a read raised 2 ns after a 600 ns pulse at the program supply, runs the view in Icarus with the same inputs, and prints each one's DOUT-valid time (the last DOUT edge after RD). `make view-timing` ran it at the five corners and the six crossing corners at commit fa7cf33 (extracted load, sense amplifier and reference):

| Corner | Access, RD to DOUT | Read raised 2 ns after PGM falls, RD to DOUT | Program recovery, PGM falling to RDROW rising |
|---|---|---|---|
| tt | 32.2 ns | 78.5 ns | 49.4 ns |
| ss | 45.3 ns | 101.4 ns | 61.2 ns |
| ff | 22.8 ns | 58.3 ns | 37.6 ns |
| slown_cold | 36.6 ns | 82.7 ns | 50.5 ns |
| slowp_cold | 44.0 ns | 103.6 ns | 63.8 ns |
| ss_cold | 51.3 ns | 123.4 ns | 76.8 ns |
| ff_hot_low | 28.7 ns | 63.3 ns | 38.6 ns |
| sf_hot | 39.4 ns | 95.8 ns | 59.7 ns |
| fs_hot | 33.7 ns | 71.4 ns | 42.3 ns |
| ss_res_low | 33.9 ns | 70.3 ns | 43.5 ns |
| ff_res_high | 33.3 ns | 93.0 ns | 61.3 ns |

Scratch runs of the same bench at ss_cold gave up to 52.2 ns of access over three fixed-seed mismatch samples, and 76.9 ns of recovery with VDD at 5.5 V. The view gives DOUT 55 ns after RD and starts a read raised within 77 ns after PGM falls only once those 77 ns have run out, so its held read is valid 130 ns after an RD raised 2 ns after PGM falls. The configuration's rows run at ss_cold and ss, the two slowest: `view_access` (the view's DOUT-valid time less the circuit's slowest plain read, at least 0 ns), `view_held_read` (the same for the held read) and `view_timing_reads` (no wrong DOUT bit in the circuit or the view). In the two-core clean-clone run of a7d57ee it ended `SIGNOFF PASS`, with margins of 3.7 ns and 6.6 ns at ss_cold and 9.7 ns and 28.6 ns at ss.

The macro's sign-off (`signoff/tolfuse.toml`) ended `SIGNOFF PASS`: every row was met at every corner and mismatch sample, MSEL held at 00 in every bench but the margin searches, and the four planted faults were caught. Sign-off prints the macro's rows as met "on the schematic" because it simulates a configured netlist; that netlist is the extracted array (see `extracted_array_in_models` in `signoff/pending`). The datasheet, `doc/datasheet.rst`, gives every row with its minimum, typical and maximum, the curves, the programming conditions, the production trim procedure and the predicted yield.

| Row | Limit | tt | ss | ff | slown_cold | slowp_cold | Simulated on |
|---|---|---|---|---|---|---|---|
| Pattern programmed and read back (write_read, wrong bits, flags and pulse counts) | 0 | 0 | 0 | 0 | 0 | 0 | extracted array, schematic periphery |
| Read errors, checkerboard and inverse, verify both sides and normal back to back | 0 | 0 | 0 | 0 | 0 | 0 | extracted array, schematic periphery |
| Access time, RD to DOUT | at most 100 ns | 31.1 ns | 43.6 ns | 22.1 ns | 35.1 ns | 42.4 ns | extracted array, schematic periphery |
| Peak intact-link current in a read | at most 250 uA | 92.8 uA | 61.6 uA | 146.6 uA | 77.4 uA | 48.9 uA | extracted array, schematic periphery |
| Normal-read threshold against 200 ohm, both sides | at most 2 kohm | 0.20 | 0.20 | 0.20 | 0.20 | 0.21 | extracted array, schematic periphery |
| Normal threshold, 10 mismatch samples | at most 2 kohm | 0.20 to 0.35 | | | | 0.20 to 0.46 | extracted array, schematic periphery |
| Verify threshold, DIN 1 and DIN 0, rest of row intact and blown, MSEL 00 | 5 to 15 kohm | 8.23 to 8.32 | 9.83 to 10.03 | 6.84 to 6.91 | 7.94 to 8.18 | 7.69 to 8.00 | extracted array, schematic periphery |
| Verify threshold, 10 mismatch samples, four cases | 5 to 15 kohm | | 9.57 to 10.55 | 6.72 to 7.16 | | | extracted array, schematic periphery |
| Program current into 200 ohm at 4.75 V | at least 10 mA | | 13.39 mA | | | | extracted array, schematic periphery |
| Program current into 120 ohm at 5.25 V | at most 25 mA | | | 22.35 mA | | | extracted array, schematic periphery |
| Total supply current, 20 ns read every 200 ns | at most 0.7 mA | 0.19 mA | | | | | extracted array, schematic periphery |
| Model against the transistors, verify threshold (model / transistors, kohm) | at most 15 % | 0.69 % (8.26 / 8.32) | 1.23 % (9.95 / 9.83) | 0.39 % (6.87 / 6.84) | 0.37 % (8.05 / 8.02) | 1.33 % (8.02 / 7.92) | extracted array, schematic periphery |
| Peak link current, every supply order rising and falling (project row) | at most 250 uA | 50.5 uA | 24.2 uA | 130.4 uA | 119.9 uA | 45.9 uA | extracted array, schematic periphery |
| Peak link current, read 2 ns after PGM falls (project row) | at most 250 uA | 90 uA | 60 uA | 138 uA | 74 uA | 48 uA | extracted array, schematic periphery |
| Addressed link, pulse with RD left high after a read of another address (project row) | at least 10 mA | 16.54 mA | 13.39 mA | 18.95 mA | 18.54 mA | 16.88 mA | extracted array, schematic periphery |
| Every other link in that pulse, once SL has settled (project row) | at most 250 uA | 87 uA | 61 uA | 108 uA | 102 uA | 94 uA | extracted array, schematic periphery |
| READY high after V2V and VCCD reach their levels, every supply order (project row) | at most 1000 ns | 298 ns | 543 ns | 149 ns | 395 ns | 421 ns | extracted array, schematic periphery |
| Lowest V2V at which READY is high, supplies rising and falling (project row) | at least 0.7 V | 1.25 V | 0.95 V | 1.30 V | 1.35 V | 1.12 V | extracted array, schematic periphery |
| Margin setting against k (R_D + R_rd) - R_rd, MSEL 01 / 10 / 11 (project rows) | at most 10 % | 1.76 / 0.98 / 0.99 % | | | | | extracted array, schematic periphery |
| Hottest neck segment in a 1 us pulse at 5.25 V and -40 C (project row) | at least 1414 C | | | 1458 C | | | extracted array, schematic periphery |
| The same at the corner's own program supply and temperature (stretch) | at least 1414 C | 1088 C | 808 C | 1458 C | 1347 C | 1081 C | extracted array, schematic periphery |

A threshold printed as 0.20 kohm lies at the bottom of the searched range: the bit reads as blown as soon as its link is 2 % above its 200 ohm partner. The stretch goal, a verify threshold within 25 % of its typical value at every corner, is met at 21.8 % (ss). The model row compares `tolfuse/model.py`, fed by block simulations at the same corner with the bitline capacitance taken from the extracted array (237 to 295 fF with the hold capacitor), with the macro's own verify search.

The neck's temperature is an estimate by the electro-thermal model in the `neck` bench. It reaches the melting point of silicon only in a fast part at 5.25 V and -40 C, and at those conditions a typical part reaches 1370 C and an ss part 1280 C (scratch runs of `neck` and, before it was split off, of `program`; datasheet section "Programming conditions"), so the stretch row stays unmet at four corners. Whether the neck blows is decided by test structures on silicon.

The sequencer's rows, which run once: `seq_bench` 0 failures, `seq_reset` 0 unknown outputs on the RTL and on its Yosys netlist, and after the stock OpenROAD flow (362 cells, 42 flip-flops, core 5205 um2) 0 route violations, setup slack 66.2 ns and hold slack 0.43 ns at the slow Liberty corner, and 68.9 ns and 0.17 ns at the fast one, with a 5 % derate. The power-up reader's rows: `boot_bench` 0 failures, `boot_reset` 0 unknown outputs on the RTL and on its Yosys netlist, and after the same flow as a design of its own 0 route violations, setup slack 65.0 ns and hold slack 0.69 ns at the slow Liberty corner, and 68.4 ns and 0.21 ns at the fast one. `write_read` at tt read its word back through the reader on transistors: word C5A36E19, margin mask 00002000 (bit 13, left at 3 kohm, reads correctly in normal mode and fails the drift check) and BLANK low.

The margin settings were searched on transistors at tt in CI and at ss, tt and ff by `make margins` (`doc/margins.rst`, at commit 760350e, whose circuits equal those of 9b3734d): every setting lies within 2.1 % of k (R_D + R_rd) - R_rd at all three corners. MSEL 01 gives 4.67 to 4.72 kohm at ff, 5.53 to 5.57 at tt and 6.38 to 6.44 at ss, so a link drifted to 4 kohm fails the drift check at each of them. READY's fall in a 10 us and a 100 ns V2V fall and its behaviour through a V2V dip come from the block bench `benches/blocks/ready.sp` (schematic control block, run by hand at the five corners, datasheet section "Ports and supplies").

The planted faults were caught: `tests/faults/load_on_vdd.patch` (bitline loads fed from VDD) fails `read_after_program_link_current` at three corners (164 to 394 uA), `tests/faults/ref_load_on_strong_enable.patch` (the reference loads' gate tied to the strong-load enable in the top level) fails `model_agreement` at all five corners (172 to 294 %), `tests/faults/seq_din_with_strobe.patch` (DIN flipped on the clock edge that raises RD) fails `sequencer_bench` with 43 failures, `tests/faults/boot_blank_from_normal.patch` (the reader's BLANK taken from the normal read) fails `reader_bench` with 1 failure, and `tests/faults/link_b_without_sl_via.patch` (the BLB-side links drawn without their SL via) fails LVS. The crossing corners (ss at -40 C, ff at 125 C and 2.7 V, sf and fs at 125 C, and the resistors against the transistors) are recorded in `doc/crossings.rst`: 81 figures of the blocks' shortest benches, all met, from `make crossings` at commit cf70d75. The mismatch rows ran without samples there and are left out of that table.

## Use

You need the tools of the `chip` machine image: ngspice 45 with its `d_cosim` code model, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Magic, Netgen, KLayout with its Python module, Python 3 with pip, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` that ends with `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

These two commands do all the set-up (Python packages from `requirements.txt`, the GDS of the array and of the three periphery blocks, the array's extraction and netlist, and the tester) on a fresh machine:

| Command | What it does |
|---|---|
| `make signoff` | Builds everything from source, then runs `signoff run` whole on `signoff/tolfuse_array.toml` (the drawn array), `signoff/tolfuse_periphery.toml` (the drawn load, sense amplifier and reference), `signoff/tolfuse_view.toml` (the behavioural view against the circuit) and `signoff/tolfuse.toml` (the macro) |
| `make test` | Builds everything, then runs the project's own tests with pytest |

Other targets:

| Command | What it does |
|---|---|
| `make read CORNER=tt` | Reads a checkerboard and its inverse, set as link resistances, from all 32 bits at typical |
| `make read CORNER=ss VDD=2.7 TEMP=125` | The same read at another corner, VDD or temperature |
| `make threshold MODE=normal CORNER=ff` | Searches the blown-link resistance at which a normal read flips, on both sides |
| `make threshold MODE=verify CORNER=ff` | Searches the blown-link resistance at which a verify read flips, on both sides |
| `make array-gds` | Draws `build/gds/tolfuse_array.gds`, redraws `doc/array_layout.png`, and runs the analog sign-off (DRC, LVS, extraction, link resistance) |
| `make periphery-gds` | Draws the load, the sense amplifier and the reference into `build/gds/`, redraws `doc/periphery_layout.png` with the three blocks beside the array, and runs their analog sign-off (DRC, LVS, extraction, one row each) |
| `make netlist` | Writes `build/netlist/tolfuse_array.spice` from the extracted array |
| `make view-timing` | Runs the `view_timing` bench at the five corners and the six crossing corners in `build/view_timing`, with the drawn load, sense amplifier and reference extracted |
| `make crossings` | Runs each block's shortest bench at the crossing corners, outside CI, and writes `doc/crossings.rst` |
| `make seq-flow` | Runs the sequencer through the stock OpenROAD flow in `build/seq_flow` and prints its route violations and slack |
| `make boot-flow` | The same for the power-up reader, in `build/boot_flow` |
| `make margins` | Runs the `margins` bench at ss, tt and ff in `build/margins/corners` and writes `doc/margins.rst`, also when a row is missed (then it exits 1) |
| `make characterise` | Runs the model's block simulations at every corner, the sense amplifier's mismatch run and its noise estimate, and writes the model's parameter file |
| `make trim-yield` | Runs the model's Monte Carlo of the program-verify procedure and writes `doc/trim_yield.rst` |
| `make datasheet` | Draws the datasheet's curves and writes its table of characteristics from a sign-off run |
| `python3 -m tolfuse.head_spreading` | Solves the drawn link head as a sheet with its contacts and prints the spreading term that `benches/array_links.sp` carries, at ss, tt and ff |

Corners are `tt`, `ss`, `ff`, `slown_cold` and `slowp_cold`, as locked in `signoff/tolfuse.limits.toml`. An unknown corner or mode stops with an error.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 5.5 V read, 4.75 to 5.25 V program | Program current and the VDD-side drivers |
| V2V | supply | 1.8 to 2.2 V, fed through 50 ohm | RWL, loads, reference, sense amplifiers, control |
| VCCD | supply | 1.6 to 1.95 V | Digital interface and DOUT buffers |
| VSS | ground | | |
| A[4:0] | input | VCCD | A[4:3] row, A[2:0] column (column used in program) |
| DIN | input | VCCD | Program: 1 blows the BL-side link, 0 the BLB-side link. Verify: selects the side compared |
| PGM | input | VCCD | Program pulse. The addressed link conducts while PGM is high |
| RD | input | VCCD | A rising edge starts a self-timed read of row A[4:3] |
| VFY | input | VCCD | 1 makes the read a verify read |
| MSEL[1:0] | input | VCCD | Verify margin: 00 the specification's verify read (8 reference loads, 8 legs), 01 drift check (6 loads, 8 legs), 10 and 11 tighter verify (8 loads with 6 or 5 legs) |
| DOUT[7:0] | output | VCCD | Read data of the 8 columns, held until the next read |
| READY | output | VCCD | High once V2V is above the brown-out trip and the control logic's power-on reset is over; the macro takes RD and PGM only then. The trip lies below V2V's range, so READY does not show that V2V is within 1.8 to 2.2 V |

A, DIN, VFY and MSEL are captured at the rising edge of RD or PGM and need 20 ns of setup and hold. PGM acts on its rising edge only: programming is disarmed at power-up and while VCCD is below its valid level, and arms once PGM has been seen low with VCCD valid. PGM is ignored during a read, and RD while PGM is high. A read that starts within the recovery time (77 ns) after PGM falls is held until the recovery time has run out, so its DOUT is valid up to 77 ns plus the access time after PGM falls. The latches close for the read itself, not for the RD pin, so an RD left high after its read does not hold an old address for the next PGM edge. In a normal read DOUT[c] is 1 when the BL-side link of cell c is blown. In a verify read DOUT[c] is 1 when the link that DIN selects is above the verify threshold.

## Benches

Every bench is a plain ngspice deck in `benches/` on the whole macro: the array from its extraction, the other blocks as schematics, except `view_timing`, which takes the load, the sense amplifier and the reference from their extractions. Supplies ramp up at the start of each run, and the first read or program pulse comes at 800 ns, after the control logic's power-on reset. Inputs are driven at VCCD levels through 200 ohm with 1 ns edges, V2V through 50 ohm, and every DOUT drives 20 fF.

In simulation every link of the array is the bench model in `benches/models/link.spice`. `tolfuse/netlist.py` reads the flat extraction that `signoff extract` writes, places each extracted strip by what it connects (its SL row, the PD or PDB gate of its program NMOS, and the read NMOS to BL or BLB), leaves out the dummy strips with both ends on VSS, refuses a netlist with other than 64 placed links, and writes `build/netlist/tolfuse_array.spice` with every link replaced by the model. A link keeps its intact value `ri` until a current above `ib` has flowed through it for `tb` in all, then it takes its blown value `rb`. A pulse below `ib` leaves the link as it is, so a link blown only to a few kohm never blows further. The defaults are 150 ohm, 50 kohm, 5 mA and 1 us, and a bench sets any link's values with `.param` lines named by position (`ri_r2c6b` is the BLB-side link of row 2, column 6). The intact value is also the voltage of the link's source `Vset`, 1 V per kohm, so benches change it with `alter` (`alter v.xdut.xarray.xlink_r2c4a.vset dc = 8.2`) and parse the netlist once. The blow current and time are assumptions, because the kit has no model of a link blowing. The drawn link is a dogbone whose 1.1 by 1.90 um neck is unsilicided poly that opens only once it melts, so the `neck` bench pulses an electro-thermal model of the neck (`benches/models/link_thermal.spice`, 15 segments with the kit's sheet and temperature coefficient at the corner, cooled through the field oxide and into the heads) through the whole program path and prints its hottest segment's peak temperature. The model takes the place of one cell's two bench links, which are left open, through the array's hierarchical nets.

| Bench | Figures | What it does |
|---|---|---|
| `read` | errors, t_access_ns, i_link_peak_ua | In one transient, the checkerboard and then its inverse as link values. Each row is read in verify with DIN 1 and with DIN 0, and the four rows are read back to back in normal mode as at power-up. `tolfuse/measure.py` decodes DOUT and times every DOUT edge |
| `normal_threshold` | r_kohm (BL and BLB side) | One transient with a read every 300 ns. The BL link of row 3, column 7 and the BLB link of column 6 are searched together against 200 ohm partners, 0.2 to 2.5 kohm in log steps to 2 %, each decision on a read that follows an earlier one |
| `verify_threshold` | r_kohm (four cases) | One transient with a read every 300 ns. The bit of row 2, column 4 is searched with DIN 1 and DIN 0, each with the other seven cells of the row all intact and all blown, 2.5 to 30 kohm to 2 %. Each test value is placed from the held inputs of the read before, and each bracket closes on two decided reads |
| `program` | i_200_ma, i_120_ma, i_link_after_program_ua, i_rd_high_addressed_ma, i_rd_high_other_ua | Two 1 us pulses, into the farthest cell's link at 200 ohm and the nearest cell's at 120 ohm, then a read raised 2 ns after PGM falls. A read of row 1 that leaves RD high, then a pulse to row 2, column 5 with another DIN, whose addressed link must carry the program current and every other link at most 250 uA once SL has settled |
| `neck` | t_neck_c | Two 1 us pulses into the neck model of r3c7, once with the kit's temperature coefficient extrapolated and once held at its 125 C slope above 125 C; the lower of the two peaks is `t_neck_c` |
| `supply` | i_total_ma | A 20 ns read every 200 ns, average of all three supplies over four cycles |
| `power_up` | i_link_peak_ua, ready_rise_ns, ready_v2v_min_v | Four transients (100 ns and 2 us ramps, PGM low and PGM pulsing) of six phases each, in which the supplies rise and fall in every order, each supply falling first and alone, with a program pulse under way when they fall: 48 cases. In each phase READY must rise, and the bench prints its latest rise after V2V and VCCD reach their levels and the lowest V2V at which READY is high |
| `write_read` | errors | The sequencer in Icarus programs pattern C5A36E19 with 2 us pulses into links that blow after 1 us, verifies each bit with its own DIN and the inverse, retries up to three times, then reads the word back at the read supply: at tt through the power-up reader (word, margin mask and BLANK; bit 13 must read correctly and set its margin bit), at the other corners by the tester, every row in normal mode and in verify with both DIN. Bit 13 blows only to 3 kohm and must end flagged after four pulses; bit 22 needs a retry |
| `model` | error_pct | Runs the model's block decks in `benches/model/` at the corner (load and read NMOS I-V, the reference leg through its return switch, development time, bitline capacitance with the extracted wire), predicts the verify threshold with `tolfuse/model.py`, searches the macro's own verify threshold (the first case of `verify_threshold`) and compares the two |
| `seq_bench` | failures | The sequencer in Icarus around the macro's behavioural view (`views/tolfuse.sv`): pulse width at the default and at a set length, a bit that blows at once, one that needs a retry, one left partly blown and one that never blows (flagged after four pulses), a partner open from the start, back-to-back bits, A, DIN and VFY one clock before and after every strobe, and a reset in mid-pulse that drops PGM at once |
| `seq_reset` | unknown_outputs | Outputs of the sequencer that are unknown or floating after reset, on the RTL and on its Yosys netlist of sky130_fd_sc_hd cells |
| `margins` | error_01_pct, error_10_pct, error_11_pct | Runs the model's block decks at the corner and computes k (R_D + R_rd) - R_rd for MSEL 01, 10 and 11. One transient of `benches/margin_threshold.sp` then searches each setting with DIN 1 and DIN 0 from its formula to two decided reads 2 % apart. The error is the worse side's distance from its own formula |
| `boot_bench` | failures | The power-up reader in Icarus around the behavioural view: a healthy part, a link drifted to 4 kohm, a blank part whose normal read is random, READY falling in mid-read and returning, and a reset in mid-read |
| `boot_reset` | unknown_outputs | Outputs of the reader that are unknown after reset, on the RTL and on its Yosys netlist |
| `boot_flow` | route_violations, setup and hold slack | The reader through the same stock flow as the sequencer, as a design of its own |
| `seq_flow` | route_violations, setup and hold slack | The kit's stock OpenROAD flow on sky130_fd_sc_hd, then OpenSTA on the routed design at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, one at a time, with a 5 % derate |
| `view_timing` | errors, t_access_ns, t_held_ns, t_recovery_ns, access_margin_ns, held_margin_ns | View configuration: plain reads of rows 0 and 1 of a checkerboard at the read supply, each changing every DOUT, then VDD up to the program supply, a 600 ns pulse into r0c0's BL link and a normal read raised 2 ns after PGM falls. `tolfuse/view_timing.py` times each read's last DOUT edge and the recovery from PGM falling to RDROW0 rising, runs `benches/view_timing.sv` around the view in Icarus, and prints the view's DOUT-valid time less the circuit's |
| `array_links` | r_ohm | Analog configuration: every intact link of the extracted array with its two contact heads (each the spreading out of the neck, then a ladder of its contact rows), at the corner's temperature and at -40 and 125 C |

### Run time

The whole `.ci/run` of a clean clone of a7d57ee, pinned to two cores (`taskset -c 0,1`, so sign-off ran two simulations at a time), with an empty HOME and CI=true, ended after 6385 s, 106.4 minutes of wall time, against the 100 minutes allowed on a 2-core machine, so the budget is missed (`ci_two_core_wall` in `signoff/pending`). The set-up, the tests and the sign-off of the array and of the periphery took 1.5 minutes, the view configuration 1.9 minutes (its two `view_timing` runs, 3.6 minutes of run time, longest 1.9), and the macro's sign-off 102.9 minutes, of which the planted faults took 5.9. No other simulation ran on the machine during the run. The commits after a7d57ee change only documents, `signoff/pending` and a waveform helper of the tests. The table gives each bench's run time in the macro's sign-off, summed by `python3 -m tolfuse.bench_times` from the file times of each ngspice run and each command bench (ngspice prints no elapsed time for a deck with a control section), and its share of the 209.8 minutes of run time. Every ngspice run is one thread; `seq_flow` and `boot_flow` run the OpenROAD flow on two. The fault reruns are counted under their bench (`model` holds its five fault reruns, `program` five, `seq_bench` and `boot_bench` one each).

| Bench | Runs | Minutes of run time | Share | Longest run | In the run of 9b3734d |
|---|---|---|---|---|---|
| `write_read` | 5 | 75.8 | 36.1 % | 15.7 | 64.3 |
| `verify_threshold` | 25 | 37.6 | 17.9 % | 2.6 | 42.5 |
| `normal_threshold` | 25 | 21.7 | 10.3 % | 2.0 | 20.3 |
| `power_up` | 5 | 20.7 | 9.9 % | 4.9 | 21.1 |
| `model` | 10 | 15.9 | 7.6 % | 2.6 | 14.0 |
| `read` | 5 | 15.0 | 7.1 % | 3.4 | 15.3 |
| `program` | 12 | 12.1 | 5.8 % | 1.6 | 10.5 |
| `boot_flow` | 1 | 3.0 | 1.4 % | 3.0 | 3.0 |
| `neck` | 6 | 2.9 | 1.4 % | 0.5 | 2.6 |
| `seq_flow` | 1 | 2.4 | 1.1 % | 2.4 | 2.0 |
| `margins` | 1 | 1.9 | 0.9 % | 1.9 | 2.3 |
| `supply` | 1 | 0.7 | 0.3 % | 0.7 | 0.9 |
| `seq_reset`, `boot_reset`, `seq_bench`, `boot_bench` | 6 | 0.0 | 0.0 % | 0.0 | 0.0 |
| all | 103 | 209.8 | | | 198.7 |

The macro's circuits and benches are those of the run of 9b3734d, which ended after 98.6 minutes, apart from two dummy resistors of the reference with both ends on VSS. Its run time grew by 11.1 minutes, and `write_read` alone by 11.5, while `verify_threshold` fell by 4.9, so the run time of the same benches moves by several minutes from run to run and from machine to machine. Without the view configuration this run would still have taken about 104.5 minutes. The earlier aim of 100 CPU-minutes for the models configuration and 110 for the whole CI stays out of reach and stands open in `signoff/pending`, with the attempts recorded in the design notes. `write_read` takes about 15 minutes a corner, about 25 s for each of its 36 program-verify cycles, of which the two verify reads take most. At tt it reads back through the power-up reader, whose 12 reads replace the tester's 12. Every bench runs with ngspice's KLU solver at a pivot threshold of 0.1; `write_read` runs at a 100 fC charge tolerance and every other bench at 1 fC (its verify thresholds at its own tolerances are in its header).

## Files

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file: cell, array, row driver, PD driver, load, reference, sense amplifier, control, top level |
| `layout/` | The drawing scripts on `klayout.db` of the array, the load, the sense amplifier and the reference, their shared module `drawing.py` (the kit's layers, cut arrays, a contacted MOS, taps), and the scripts that draw `doc/array_layout.png` and `doc/periphery_layout.png` |
| `benches/` | Plain ngspice benches, one per figure group, the bench link model and the electro-thermal neck model, the write-read tester, the model's block decks (`benches/model/`), the sequencer's bench and reset test, block benches, and the drawn periphery's block benches (`benches/periphery/`) |
| `rtl/` | The program-verify sequencer and the power-up reader in SystemVerilog |
| `views/` | The macro's behavioural Verilog view, for simulation only |
| `flow/` | The sequencer's and the reader's configurations and constraints for the stock OpenROAD flow, and the timing script |
| `tolfuse/` | The array netlist script, the bench measurements, the read model and its characterisation with the parameter file it writes (`model_corners.json`), the trim-yield Monte Carlo, the sequencer's simulation and flow scripts, the datasheet generator, the crossing runs, the view-against-circuit timing measurement, the link head's spreading resistance and the bench time table |
| `signoff/` | The four sign-off configurations (array, periphery, view against the circuit, macro), the locked limits and the list of open items |
| `doc/` | Datasheet with its generated table, curves and trim yield, design review, design notes, the crossing figures and the array picture |
| `tests/` | Tests of the scripts, their cases and the planted faults |
