# tolfuse

tolfuse is a 32-bit differential paired eFuse OTP hard macro on SKY130. It holds the production trim word of an automotive power-management chip, is read at every power-up from -40 to 125 C, and is programmed once on the tester with a pulse-and-verify procedure. Each bit is a pair of polysilicon links, and exactly one link of the pair is blown. A normal read compares the two links of a cell, and a verify read compares the selected link with a reference of about 8.7 kohm, so a link that is blown too little is caught on the tester.

The array has 4 rows of 8 cells. The source lines (SL) run along the rows, so four SL drivers supply the program current for the whole array, and the per-column PD and PDB lines select which link of which cell blows. Every circuit is hand-written SPICE on the kit's 5 V devices (`g5v0d10v5`), with thin-oxide devices only in the DOUT buffers.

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

Every figure below comes from the schematic netlists of the whole macro, with the top level's estimated wire loads and the generated array netlist with bench links, in one run of `make signoff` (`signoff run signoff/tolfuse.toml`) on a clean clone on 2026-12-23. Nothing is drawn or extracted yet. A threshold printed as 0.20 kohm lies at or below the bottom of the bisected range (the bit reads as blown as soon as its link is above its 200 ohm partner).

| Row | Limit | tt | ss | ff | slown_cold | slowp_cold |
|---|---|---|---|---|---|---|
| Pattern programmed and read back (write_read, wrong bits and flags) | 0 | 0 | 0 | 0 | 0 | 0 |
| Read errors, checkerboard and inverse, normal and verify | 0 | 0 | 0 | 0 | 0 | 0 |
| Access time, RD to DOUT | at most 100 ns | 31.2 ns | 43.6 ns | 22.2 ns | 35.1 ns | 42.4 ns |
| Peak intact-link current in a read | at most 250 uA | 121 uA | 67 uA | 217 uA | 95 uA | 121 uA |
| Normal-read threshold against 200 ohm | at most 2 kohm | 0.20 | 0.20 | 0.20 | 0.20 | 0.22 |
| Normal threshold, 10 mismatch samples | at most 2 kohm | 0.20 to 0.35 | | | | 0.20 to 0.54 |
| Verify threshold, rest of row intact / blown | 5 to 15 kohm | 8.25 / 8.30 | 9.83 / 9.88 | 6.79 / 6.75 | 7.94 / 7.89 | 7.94 / 8.18 |
| Verify threshold, 10 mismatch samples, both cases | 5 to 15 kohm | | 9.58 to 10.48 | 6.66 to 7.11 | | |
| Program current into 200 ohm at 4.75 V | at least 10 mA | | 11.9 mA | | | |
| Program current into 120 ohm at 5.25 V | at most 25 mA | | | 21.4 mA | | |
| Total supply current, 20 ns read every 200 ns | at most 0.7 mA | 0.18 mA | | | | |
| Peak link current, every supply order (project row) | at most 250 uA | 7.0 uA | 4.2 uA | 11.8 uA | 13.8 uA | 6.2 uA |
| Peak link current, read 2 ns after PGM falls (project row) | at most 250 uA | 90 uA | 60 uA | 138 uA | 74 uA | 47 uA |

The stretch goal, a verify threshold within 25 % of its typical value at every corner, is met at 19.8 % (ss). The planted fault `tests/faults/load_on_vdd.patch` (the bitline loads fed from VDD) fails `read_link_current` as it must. The run ended `SIGNOFF OPEN`: every failing item stands in `signoff/pending`. The model's agreement with the transistors and the sequencer's rows are not built yet and stand in `signoff/pending`, with the drawn array and the other open parts.

## Use

You need the tools of the `chip` machine image: ngspice 45 with its `d_cosim` code model, Icarus Verilog, Python 3 with pip, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` that ends with `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

These two commands do all the set-up (Python packages from `requirements.txt`, the array netlist and the tester) on a fresh machine:

| Command | What it does |
|---|---|
| `make signoff` | Builds everything from source, then runs `signoff run signoff/tolfuse.toml` whole |
| `make test` | Builds everything, then runs the project's own tests with pytest |

Other targets run one bench at one corner through `signoff sim`:

| Command | What it does |
|---|---|
| `make read CORNER=tt` | Reads a checkerboard and its inverse, set as link resistances, from all 32 bits at typical |
| `make read CORNER=ss VDD=2.7 TEMP=125` | The same read at another corner, VDD or temperature |
| `make threshold MODE=normal CORNER=ff` | Bisects the blown-link resistance at which a normal read flips |
| `make threshold MODE=verify CORNER=ff` | Bisects the blown-link resistance at which a verify read flips |
| `make netlist` | Writes `build/netlist/tolfuse_array.spice` |

Corners are `tt`, `ss`, `ff`, `slown_cold` and `slowp_cold`, as locked in `signoff/tolfuse.limits.toml`. An unknown corner or mode stops with an error. `make array-gds` and `make trim-yield` are not built yet and say so.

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
| DOUT[7:0] | output | VCCD | Read data of the 8 columns, held until the next read |

A, DIN and VFY are captured at the rising edge of RD or PGM and need 20 ns of setup and hold. PGM acts on its rising edge only: programming is disarmed at power-up and while VCCD is below its valid level, and arms once PGM has been seen low with VCCD valid. PGM is ignored during a read, and RD while PGM is high. A read that starts within the recovery time after PGM falls is held until the programmed row's SL is back at 0 V. In a normal read DOUT[c] is 1 when the BL-side link of cell c is blown. In a verify read DOUT[c] is 1 when the link that DIN selects is above the verify threshold.

## Benches

Every bench is a plain ngspice deck in `benches/` on the whole macro, schematic netlists with the top level's estimated wire loads, and is run by `signoff` at the corners of its rows. Supplies ramp up at the start of each run, and the first read or program pulse comes at 800 ns, after the control logic's power-on reset. Inputs are driven at VCCD levels through 200 ohm with 1 ns edges, V2V through 50 ohm, and every DOUT drives 20 fF.

In simulation every link of the array is the bench model in `benches/models/link.spice`, placed by `tolfuse/netlist.py` when it writes `build/netlist/tolfuse_array.spice`. A link keeps its intact value `ri` until a current above `ib` has flowed through it for `tb` in all, then it takes its blown value `rb`. A pulse below `ib` leaves the link as it is, so a link blown only to a few kohm never blows further. The defaults are 150 ohm, 50 kohm, 5 mA and 1 us, and a bench sets any link's values with `.param` lines named by position (`ri_r2c6b` is the BLB-side link of row 2, column 6). The intact value is also the voltage of the link's source `Vset`, 1 V per kohm, so the threshold benches change it with `alter` between runs (`alter v.xdut.xarray.xlink_r2c4a.vset dc = 8.2`) and parse the netlist only once.

| Bench | Figures | What it does | CPU at tt |
|---|---|---|---|
| `read` | errors, t_access_ns, i_link_peak_ua | Checkerboard and inverse as link values, every row read in verify with DIN 1, verify with DIN 0 and normal; `tolfuse/measure.py` decodes DOUT and times every DOUT edge | 2.7 min |
| `normal_threshold` | r_kohm | Reads the BL link of row 3, column 7 at 2 % above its 200 ohm partner, then bisects 0.2 to 2.5 kohm in log steps to 2 % | 0.2 min (one read) |
| `verify_threshold` | r_kohm (both cases), r_intact_kohm, r_blown_kohm | Bisects the BL link of row 2, column 4 in a verify read with DIN 1, 2.5 to 30 kohm to 2 % with the other seven cells of the row all intact, then within 10 % of that result (the whole range if the threshold is not there) with them all blown | 2.1 min |
| `program` | i_200_ma, i_120_ma, i_link_after_program_ua | Two 1 us pulses, into the farthest cell's link at 200 ohm and the nearest cell's at 120 ohm, then a read raised 2 ns after PGM falls | 0.5 min |
| `supply` | i_total_ma | A 20 ns read every 200 ns, average of all three supplies over four cycles | 0.8 min |
| `power_up` | i_link_peak_ua | Every order of VDD, V2V and VCCD, ramps of 100 ns and 2 us, PGM low and following VCCD: 24 runs | 4.4 min |
| `write_read` | errors | The sequencer in Icarus programs pattern C5A36E19 with 2 us pulses into links that blow after 1 us, verifies each bit with its own DIN and the inverse, retries up to three times, then reads every row back at the read supply. Bit 13 blows only to 3 kohm and must end flagged; bit 22 needs a retry | 13.7 min |
| `program_path` | i_ma, r_path_ohm | Row driver, PD driver and array without the control logic, settled program current (run by hand) | 0.3 min |

CPU times are the wall times of single-threaded ngspice runs at tt in the CI run above, which ran eight at a time on 8 cores; `program_path` is from a scratch run. The whole CI run took 1725 s (29 minutes) on 8 cores, with 186 CPU-minutes of bench runs and the planted fault's reruns of `read` after them; a second clean-clone run of the same benches, after the bench loops were tidied with the same figures, took 1930 s (32 minutes) and 217 CPU-minutes on the same machine, so CI sits at the 30 minutes aimed at and does not keep under it reliably. That is about twice the 100 CPU-minutes that the plan budgets, and `write_read` alone takes 11 to 17 minutes a corner against its budget of 6; on 2 cores CI would take about 100 to 115 minutes (an estimate, not run). Every bench runs with ngspice's KLU solver, and the threshold, read and power-up benches change links and sources with `alter` so that each run parses the netlist once. The `write_read` bench runs at a 100 fC charge tolerance and every other bench at 1 fC (see `doc/design_notes.rst`).

## Files

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file: cell, array, row driver, PD driver, load, reference, sense amplifier, control, top level |
| `benches/` | Plain ngspice benches, one per figure group, the bench link model, the write-read tester and block benches |
| `rtl/` | The program-verify sequencer in SystemVerilog |
| `tolfuse/` | The array netlist script and the bench measurements |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review and design notes |
| `tests/` | Tests of the scripts, their cases and the planted faults |
