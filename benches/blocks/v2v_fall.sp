* tolfuse V2V fall testbench
.include ../../cells/tolfuse_ctrl_gates.spice
.include ../../cells/tolfuse_ctrl.spice
.include ../../cells/tolfuse_rowdrv.spice
.include ../../cells/tolfuse_pddrv.spice

.param fall=2u fall_start=1500n

* control logic and the drivers it feeds, as in the macro
.subckt v2v_fall_block A0 A1 A2 A3 A4 DIN PGM RD VFY VDD V2V VCCD VSS
XCTRL A0 A1 A2 A3 A4 DIN PGM RD VFY MSEL0 MSEL1
+ PGMROW0 PGMROW1 PGMROW2 PGMROW3 RDROW0 RDROW1 RDROW2 RDROW3 PDIN0
+ PDIN1 PDIN2 PDIN3 PDIN4 PDIN5 PDIN6 PDIN7 PDBIN0 PDBIN1
+ PDBIN2 PDBIN3 PDBIN4 PDBIN5 PDBIN6 PDBIN7 LOADS_B LW1_B LW0_B
+ LOADREF_B LOADMARGIN_B LEG5 LEG67 DIS SWN SW1 SW0 SAE DLAT READY V2V VCCD
+ VSS tolfuse_ctrl
XROW0 PGMROW0 RDROW0 SL0 RWL0 REFRET VDD V2V VSS tolfuse_rowdrv
XROW1 PGMROW1 RDROW1 SL1 RWL1 REFRET VDD V2V VSS tolfuse_rowdrv
XROW2 PGMROW2 RDROW2 SL2 RWL2 REFRET VDD V2V VSS tolfuse_rowdrv
XROW3 PGMROW3 RDROW3 SL3 RWL3 REFRET VDD V2V VSS tolfuse_rowdrv
XPD0 PDIN0 PDBIN0 PD0 PDB0 VDD V2V VSS tolfuse_pddrv
XPD1 PDIN1 PDBIN1 PD1 PDB1 VDD V2V VSS tolfuse_pddrv
XPD2 PDIN2 PDBIN2 PD2 PDB2 VDD V2V VSS tolfuse_pddrv
XPD3 PDIN3 PDBIN3 PD3 PDB3 VDD V2V VSS tolfuse_pddrv
XPD4 PDIN4 PDBIN4 PD4 PDB4 VDD V2V VSS tolfuse_pddrv
XPD5 PDIN5 PDBIN5 PD5 PDB5 VDD V2V VSS tolfuse_pddrv
XPD6 PDIN6 PDBIN6 PD6 PDB6 VDD V2V VSS tolfuse_pddrv
XPD7 PDIN7 PDBIN7 PD7 PDB7 VDD V2V VSS tolfuse_pddrv

* read-path loads
CLOADS_B LOADS_B VSS 250f
CLW1_B LW1_B VSS 250f
CLW0_B LW0_B VSS 250f
CDIS DIS VSS 250f
CSWN SWN VSS 250f
CSW1 SW1 VSS 250f
CSW0 SW0 VSS 250f
CSAE SAE VSS 250f
CDLAT DLAT VSS 250f
CLOADREF_B LOADREF_B VSS 75f
CLOADMARGIN_B LOADMARGIN_B VSS 25f
CLEG5 LEG5 VSS 10f
CLEG67 LEG67 VSS 15f
CREADY READY VSS 20f
RMSEL0 MSEL0 VSS 200
RMSEL1 MSEL1 VSS 200
RREFRET REFRET VSS 1meg

* array lines
* A 10 kohm load on each SL shows the switch once the pull-down has lost its gate.
CSL0 SL0 VSS 60f
CSL1 SL1 VSS 60f
CSL2 SL2 VSS 60f
CSL3 SL3 VSS 60f
RSL0 SL0 VSS 10k
RSL1 SL1 VSS 10k
RSL2 SL2 VSS 10k
RSL3 SL3 VSS 10k
CRWL0 RWL0 VSS 60f
CRWL1 RWL1 VSS 60f
CRWL2 RWL2 VSS 60f
CRWL3 RWL3 VSS 60f
CPD0 PD0 VSS 60f
CPD1 PD1 VSS 60f
CPD2 PD2 VSS 60f
CPD3 PD3 VSS 60f
CPD4 PD4 VSS 60f
CPD5 PD5 VSS 60f
CPD6 PD6 VSS 60f
CPD7 PD7 VSS 60f
CPDB0 PDB0 VSS 60f
CPDB1 PDB1 VSS 60f
CPDB2 PDB2 VSS 60f
CPDB3 PDB3 VSS 60f
CPDB4 PDB4 VSS 60f
CPDB5 PDB5 VSS 60f
CPDB6 PDB6 VSS 60f
CPDB7 PDB7 VSS 60f
.ends v2v_fall_block

* supplies
* VDD and VCCD come up with V2V and stay at the corner's values. V2V falls
* slowly from fall_start, through 50 ohm to each copy.
VVDD VDD 0 pwl(0 0 100n {vdd})
VVCCD VCCD 0 pwl(0 0 100n {vccd})
VV2V v2v_source 0 pwl(0 0 100n {v2v} {fall_start} {v2v} {fall_start+fall} 0)
RV2V_LOW v2v_source V2V_LOW 50
RV2V_HIGH v2v_source V2V_HIGH 50

* pins, VCCD levels through 200 ohm
* Both copies address row 1, column 5 with DIN 1 (A4:A0 = 01101). PGM of the
* second copy rises at 1 us, after the power-on reset, and stays high through
* the fall, as a tester would leave it. RD and VFY stay low.
VHIGH pin_high 0 pwl(0 0 100n {vccd})
VPGM pgm_source 0 pwl(0 0 1000n 0 1001n {vccd})
RA0_LOW pin_high A0_LOW 200
RA1_LOW A1_LOW 0 200
RA2_LOW pin_high A2_LOW 200
RA3_LOW pin_high A3_LOW 200
RA4_LOW A4_LOW 0 200
RDIN_LOW pin_high DIN_LOW 200
RPGM_LOW PGM_LOW 0 200
RRD_LOW RD_LOW 0 200
RVFY_LOW VFY_LOW 0 200
RA0_HIGH pin_high A0_HIGH 200
RA1_HIGH A1_HIGH 0 200
RA2_HIGH pin_high A2_HIGH 200
RA3_HIGH pin_high A3_HIGH 200
RA4_HIGH A4_HIGH 0 200
RDIN_HIGH pin_high DIN_HIGH 200
RPGM_HIGH pgm_source PGM_HIGH 200
RRD_HIGH RD_HIGH 0 200
RVFY_HIGH VFY_HIGH 0 200

XLOW A0_LOW A1_LOW A2_LOW A3_LOW A4_LOW DIN_LOW PGM_LOW RD_LOW VFY_LOW VDD V2V_LOW VCCD 0 v2v_fall_block
XHIGH A0_HIGH A1_HIGH A2_HIGH A3_HIGH A4_HIGH DIN_HIGH PGM_HIGH RD_HIGH VFY_HIGH VDD V2V_HIGH VCCD 0 v2v_fall_block

.tran 1n {fall_start+fall+200n} 0 2n

.control
set clamps = ( xrow0.clamp xrow1.clamp xrow2.clamp xrow3.clamp xpd0.clamp xpd1.clamp xpd2.clamp xpd3.clamp xpd4.clamp xpd5.clamp xpd6.clamp xpd7.clamp )
set outputs_low = ( pgmrow0 pgmrow1 pgmrow2 pgmrow3 pdin0 pdin1 pdin2 pdin3 pdin4 pdin5 pdin6 pdin7 pdbin0 pdbin1 pdbin2 pdbin3 pdbin4 pdbin5 pdbin6 pdbin7 )
set outputs_high = ( pgmrow0 pgmrow2 pgmrow3 pdin0 pdin1 pdin2 pdin3 pdin4 pdin6 pdin7 pdbin0 pdbin1 pdbin2 pdbin3 pdbin4 pdbin5 pdbin6 pdbin7 )
set lines_low = ( sl0 sl1 sl2 sl3 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pdb0 pdb1 pdb2 pdb3 pdb4 pdb5 pdb6 pdb7 )
set lines_high = ( sl0 sl2 sl3 pd0 pd1 pd2 pd3 pd4 pd6 pd7 pdb0 pdb1 pdb2 pdb3 pdb4 pdb5 pdb6 pdb7 )
save v(vdd) v(v2v_low) v(v2v_high) v(xhigh.sl1) v(xhigh.pd5) v(xhigh.pgmrow1) v(xhigh.pdin5)
foreach copy xlow xhigh
  foreach node $outputs_low $clamps $lines_low
    save v({$copy}.{$node})
  end
end
run

* The fall window starts with V2V still at its level and ends at 0 V.
let pw_v2v = @vv2v[pwl]
let fall_begin = pw_v2v[4]
let fall_finish = pw_v2v[6]
let falling = (time ge fall_begin) & (time le fall_finish)

* A PGMROW, PDIN or PDBIN counts as held while it stays below 0.6 V. The level
* shifters flip at 0.87 V of input at ss, 0.94 V at tt and 0.95 to 1.13 V at
* slown_cold (scratch runs, one row and one PD driver with the input ramped at
* the corner's V2V). A copy held through the whole fall prints a hold of 0 V.
* The addressed row and column of the second copy are left out, because PGM
* drives them high.
let v_shift = 0.6
let margin_mv = 1e6
foreach case 0 1
  if $case eq 0
    set copy = xlow
    set outputs = ( $outputs_low )
    set lines = ( $lines_low )
    let v2v_node = v(v2v_low)
  else
    set copy = xhigh
    set outputs = ( $outputs_high )
    set lines = ( $lines_high )
    let v2v_node = v(v2v_high)
  end

  * highest unaddressed output at each point of the fall
  let worst = 0 * time
  foreach node $outputs
    let level = v({$copy}.{$node})
    let worst = worst + (level - worst) * (level gt worst)
  end
  let worst_v = vecmax(worst * falling)

  * lowest V2V at which every unaddressed output is still held
  let lost = falling * (worst ge v_shift)
  let lost_at = vecmin(time + (1 - lost))
  let hold_v = 0
  if lost_at lt 1
    let hold_v = vecmax(v2v_node * (time ge lost_at) * (time le lost_at))
  end

  * V2V at which the last clamp of the copy trips, CLAMP above VDD/2
  let trip_v = 1e3
  foreach node $clamps
    let tripped = falling * (v({$copy}.{$node}) gt 0.5 * v(vdd))
    let tripped_at = vecmin(time + (1 - tripped))
    let node_trip_v = 0
    if tripped_at lt 1
      let node_trip_v = vecmax(v2v_node * (time ge tripped_at) * (time le tripped_at))
    end
    if node_trip_v lt trip_v
      let trip_v = node_trip_v
    end
  end

  * highest unaddressed SL, PD and PDB in the fall
  let line_peak = 0
  foreach node $lines
    let peak = vecmax(v({$copy}.{$node}) * falling)
    if peak gt line_peak
      let line_peak = peak
    end
  end

  let margin = (trip_v - hold_v) * 1000
  if margin lt margin_mv
    let margin_mv = margin
  end
  if $case eq 0
    let hold_pgm_low_v = hold_v
    let trip_pgm_low_v = trip_v
    let margin_pgm_low_mv = margin
    let output_peak_pgm_low_v = worst_v
    let line_peak_pgm_low_v = line_peak
  else
    let hold_pgm_high_v = hold_v
    let trip_pgm_high_v = trip_v
    let margin_pgm_high_mv = margin
    let output_peak_pgm_high_v = worst_v
    let line_peak_pgm_high_v = line_peak

    * the pulse under way ends where SL1 falls through VDD/2
    let ended = falling * (v(xhigh.sl1) lt 0.5 * v(vdd))
    let ended_at = vecmin(time + (1 - ended))
    let pulse_end_v2v_v = 0
    if ended_at lt 1
      let pulse_end_v2v_v = vecmax(v2v_node * (time ge ended_at) * (time le ended_at))
    end
  end
end

* A second copy whose pulse never started leaves the PGM high case untested, so
* the run prints no figure.
let sl1_start = vecmax(v(xhigh.sl1) * (time ge fall_begin - 20e-9) * (time le fall_begin))
let vdd_level = v(vdd)[length(time) - 1]
if sl1_start lt 0.5 * vdd_level
  echo error: the program pulse of the second copy did not start
else
  print hold_pgm_low_v trip_pgm_low_v margin_pgm_low_mv output_peak_pgm_low_v line_peak_pgm_low_v
  print hold_pgm_high_v trip_pgm_high_v margin_pgm_high_mv output_peak_pgm_high_v line_peak_pgm_high_v pulse_end_v2v_v
  print margin_mv
end
.endc

.end
