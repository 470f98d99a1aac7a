* tolfuse verify reference
.subckt tolfuse_ref REF REFRET LOADREF_B LOADMARGIN_B LEG5 LEG67 V2V VSS

* REF is built as eight bitline legs in parallel. The eight sense amplifiers
* then disturb it (switch charge at SW off) as each one disturbs its own
* bitline, and it settles with the bitline time constant. The row's return
* switch carries all eight leg currents, so each resistor is 8.1 kohm and the
* switch (8 x 75 ohm) brings the leg to 8.7 kohm.

* The verify margin takes loads and legs out of REF without a device in the
* path. LOADMARGIN_B gates loads 6 and 7, which the drift check leaves off,
* and LEG5 and LEG67 are the replica gates of legs 5 to 7, driven to V2V or
* to 0 V as RWL drives a cell's read NMOS. An off leg keeps its drain on REF,
* so REF keeps its capacitance.

* reference legs
XPWEAK0 REF LOADREF_B V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=2 ad=1.75 as=1.75 pd=8 ps=8   $ equals the verify load
XNREPLICA0 REF V2V MID0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5   $ equals the cell read NMOS
XRREF0 MID0 REFRET VSS sky130_fd_pr__res_high_po_1p41 l=33.9   $ 8.1 kohm, wide for matching

XPWEAK1 REF LOADREF_B V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=2 ad=1.75 as=1.75 pd=8 ps=8
XNREPLICA1 REF V2V MID1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
XRREF1 MID1 REFRET VSS sky130_fd_pr__res_high_po_1p41 l=33.9

XPWEAK2 REF LOADREF_B V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=2 ad=1.75 as=1.75 pd=8 ps=8
XNREPLICA2 REF V2V MID2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
XRREF2 MID2 REFRET VSS sky130_fd_pr__res_high_po_1p41 l=33.9

XPWEAK3 REF LOADREF_B V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=2 ad=1.75 as=1.75 pd=8 ps=8
XNREPLICA3 REF V2V MID3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
XRREF3 MID3 REFRET VSS sky130_fd_pr__res_high_po_1p41 l=33.9

XPWEAK4 REF LOADREF_B V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=2 ad=1.75 as=1.75 pd=8 ps=8
XNREPLICA4 REF V2V MID4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
XRREF4 MID4 REFRET VSS sky130_fd_pr__res_high_po_1p41 l=33.9

XPWEAK5 REF LOADREF_B V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=2 ad=1.75 as=1.75 pd=8 ps=8
XNREPLICA5 REF LEG5 MID5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5   $ off in MSEL 11
XRREF5 MID5 REFRET VSS sky130_fd_pr__res_high_po_1p41 l=33.9

XPWEAK6 REF LOADMARGIN_B V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=2 ad=1.75 as=1.75 pd=8 ps=8   $ off in MSEL 01
XNREPLICA6 REF LEG67 MID6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5   $ off in MSEL 10 and 11
XRREF6 MID6 REFRET VSS sky130_fd_pr__res_high_po_1p41 l=33.9

XPWEAK7 REF LOADMARGIN_B V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=2 ad=1.75 as=1.75 pd=8 ps=8
XNREPLICA7 REF LEG67 MID7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
XRREF7 MID7 REFRET VSS sky130_fd_pr__res_high_po_1p41 l=33.9

* dummy resistors at the ends of the row, both ends on VSS, so every leg's
* resistor has the same neighbours
XRDUMMY0 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=33.9
XRDUMMY1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=33.9

* bitline wire and drains of eight columns
XCREF REF VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13   $ brings REF to 8 x 78 fF, eight bitlines
.ends tolfuse_ref
