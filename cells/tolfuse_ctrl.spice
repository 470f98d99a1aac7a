* tolfuse control logic
.subckt tolfuse_ctrl A0 A1 A2 A3 A4 DIN PGM RD VFY MSEL0 MSEL1
+ PGMROW0 PGMROW1 PGMROW2 PGMROW3 RDROW0 RDROW1 RDROW2 RDROW3
+ PDIN0 PDIN1 PDIN2 PDIN3 PDIN4 PDIN5 PDIN6 PDIN7
+ PDBIN0 PDBIN1 PDBIN2 PDBIN3 PDBIN4 PDBIN5 PDBIN6 PDBIN7
+ LOADS_B LW1_B LW0_B LOADREF_B LOADMARGIN_B LEG5 LEG67
+ DIS SWN SW1 SW0 SAE DLAT READY V2V VCCD VSS

* input receivers
* A 1.6 V high still leaves the PMOS 0.6 V of gate drive at V2V 2.2 V, so
* the NMOS is made twice as wide to pull the output cleanly low.
XRA0 A0 addr0_in V2V VSS tolfuse_ctrl_inv wn=2 wp=1
XRA1 A1 addr1_in V2V VSS tolfuse_ctrl_inv wn=2 wp=1
XRA2 A2 addr2_in V2V VSS tolfuse_ctrl_inv wn=2 wp=1
XRA3 A3 addr3_in V2V VSS tolfuse_ctrl_inv wn=2 wp=1
XRA4 A4 addr4_in V2V VSS tolfuse_ctrl_inv wn=2 wp=1
XRDIN DIN data_in V2V VSS tolfuse_ctrl_inv wn=2 wp=1
XRVFY VFY verify_in V2V VSS tolfuse_ctrl_inv wn=2 wp=1
XRMS0 MSEL0 margin0_in V2V VSS tolfuse_ctrl_inv wn=2 wp=1
XRMS1 MSEL1 margin1_in V2V VSS tolfuse_ctrl_inv wn=2 wp=1
XRPGM PGM pgm_b V2V VSS tolfuse_ctrl_inv wn=3 wp=1.5 $ fans out to five gates
XRRD RD rd_b V2V VSS tolfuse_ctrl_inv wn=3 wp=1.5 $ first gate of the access path

* address, data and mode latches
XLA0 addr0_in hold hold_b addr0 addr0_b V2V VSS tolfuse_ctrl_latch
XLA1 addr1_in hold hold_b addr1 addr1_b V2V VSS tolfuse_ctrl_latch
XLA2 addr2_in hold hold_b addr2 addr2_b V2V VSS tolfuse_ctrl_latch
XLA3 addr3_in hold hold_b addr3 addr3_b V2V VSS tolfuse_ctrl_latch
XLA4 addr4_in hold hold_b addr4 addr4_b V2V VSS tolfuse_ctrl_latch
XLDIN data_in hold hold_b data data_b V2V VSS tolfuse_ctrl_latch
XLVFY verify_in hold hold_b verify verify_b V2V VSS tolfuse_ctrl_latch
XLMS0 margin0_in hold hold_b margin0 margin0_b V2V VSS tolfuse_ctrl_latch
XLMS1 margin1_in hold hold_b margin1 margin1_b V2V VSS tolfuse_ctrl_latch

* V2V brown-out detector
* The NMOS gate takes a fixed fraction of V2V from a poly divider and its load runs
* from VCCD, so V2V_LOW is a VCCD level whatever V2V does, and a fast V2V fall
* neither weakens the load nor couples into the output. It trips at 1.1 to 1.5 V
* of V2V. Without VCCD the detector is idle, READY is 0 V anyway, and the native
* diode on the reset capacitor keeps the reset from starting high.
XRBOT V2V bo_tap VSS sky130_fd_pr__res_high_po_0p35 l=320 $ tap at 0.68 of V2V, 1 Mohm with XRBOB
XRBOB bo_tap VSS VSS sky130_fd_pr__res_high_po_0p35 l=680
XCBOT V2V bo_tap sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ with the poly and the gate below, the same 0.68 on fast edges
XMBO v2v_low bo_tap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 $ sets the trip near its threshold over 0.68
XPBOL v2v_low VSS VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ 0.5 to 2.2 uA from VCCD, small gate so V2V_LOW rises fast

* power-on reset
* The reset capacitor is cleared while V2V is below the brown-out trip, so every
* dip below it, and every ramp from a supply left with charge on the capacitor,
* gives a full reset.
XMPOR por_node VSS V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ about 1 uA, 0.3 us hold
XCPOR por_node VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF
XMPORC por_node v2v_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ clears 0.3 pF in a few ns with VCCD on its gate
XMPORD por_node por_node V2V VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3 $ native diode, lets the node follow V2V down to about 0.2 V
XIPOR por_node por V2V VSS tolfuse_ctrl_inv wn=1 wp=1
XIPORB por por_b V2V VSS tolfuse_ctrl_inv

* VCCD valid detector
XMVDN vccd_low VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ trips at 1.1 to 1.4 V of VCCD
XMVDP vccd_low VSS V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ under 1 uA while VCCD is up
XIVOK vccd_low vok V2V VSS tolfuse_ctrl_inv wn=1 wp=1

* program arming latch
* It sets once VCCD is valid, reset is over and PGM is low. It clears on
* reset, on VCCD loss, and when PGM rises during a read.
XIPGM pgm_b pgm_on V2V VSS tolfuse_ctrl_inv
XMAN1 arm arm_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ latch feedback
XMAN2 arm por VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ reset
XMAN3 arm vccd_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ VCCD loss
XMAN4 arm pgm_on arm_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ PGM during a read
XMAN5 arm_stack busy VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMAP1 arm_p1 arm_b V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ four in series, widened
XMAP2 arm_p2 por arm_p1 V2V sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMAP3 arm_p3 vccd_low arm_p2 V2V sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMAP4 arm pgm_on arm_p3 V2V sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMAP5 arm busy arm_p3 V2V sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMBN1 arm_b arm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMBN2 arm_b pgm_b arm_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ set, three in series
XMBN3 arm_n1 vok arm_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMBN4 arm_n2 por_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMBP1 arm_q arm V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ shared by three
XMBP2 arm_b pgm_b arm_q V2V sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMBP3 arm_b vok arm_q V2V sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMBP4 arm_b por_b arm_q V2V sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* busy and latch hold
XBUSY req_b rowen_b busy V2V VSS tolfuse_ctrl_nand2
XBUSYB busy busy_b V2V VSS tolfuse_ctrl_inv
XHOLDB pgm_on read_hold hold_b V2V VSS tolfuse_ctrl_nor2 wn=2.5 wp=5 $ nine pass gates
XHOLD hold_b hold V2V VSS tolfuse_ctrl_inv wn=2.5 wp=5 $ nine pass gates

* late close for reads
* A read closes the latches a few ns after RD, well inside the 20 ns hold,
* so that an RD raised just after PGM falls still sees them open long
* enough to take the new address. The hold follows busy, not the RD pin:
* an RD left high after its read must not keep an old address and DIN for
* the next program pulse.
XHOLDD busy read_hold V2V VSS tolfuse_ctrl_delay rlen=20 $ 3 to 7 ns

* program enable
XPGMB arm pgm_on busy_b pgmact_b V2V VSS tolfuse_ctrl_nand3
XPGMA pgmact_b pgmact V2V VSS tolfuse_ctrl_inv wn=1 wp=3 $ four decode gates

* read request on the rising edge of RD
XIRD1 rd_b rd_on V2V VSS tolfuse_ctrl_inv
XIRD2 rd_on rd_mid V2V VSS tolfuse_ctrl_inv
XCRD rd_mid VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ sets the request pulse, 1 to 2 ns
XSET rd_on rd_mid pgm_b read_set_b V2V VSS tolfuse_ctrl_nand3
XREQ read_set_b req_b req V2V VSS tolfuse_ctrl_nand2 wn=2 wp=3
XREQB req read_end_b por_b req_b V2V VSS tolfuse_ctrl_nand3

* start once the program recovery has run out
* The recovery only holds back the start. Once go is up it keeps itself up
* through start_ok, so a PGM edge during a read cannot cut the read short.
XREC pgm_b rec_b V2V VSS tolfuse_ctrl_delay rlen=45 cw=25 cl=25 $ at least 40 ns after PGM falls
XRECI rec_b recovery V2V VSS tolfuse_ctrl_inv
XSTART recovery go_b start_ok V2V VSS tolfuse_ctrl_nand2
XGOB req start_ok go_b V2V VSS tolfuse_ctrl_nand2
XGO go_b go V2V VSS tolfuse_ctrl_inv wn=2 wp=4

* read timer
XTAIL go_b rowen_b V2V VSS tolfuse_ctrl_delay rlen=66 cw=5 cl=5 $ row stays 2.5 ns past loads off, small cap for a fast start
XD1 go load_on V2V VSS tolfuse_ctrl_delay rlen=14 $ loads 2.8 ns after the row at ff
XD2 load_on develop_end V2V VSS tolfuse_ctrl_delay rlen=16.5 cw=20 cl=20 $ develop 10.8 ns at ff
XD3 develop_end sense_on V2V VSS tolfuse_ctrl_delay rlen=6 $ switches open 1.4 ns before SAE at ff
XD4 sense_on latch_on V2V VSS tolfuse_ctrl_delay rlen=10 $ 2.4 ns SAE to DLAT at ff
XD5 latch_on read_end V2V VSS tolfuse_ctrl_delay rlen=10 $ DLAT 2.4 ns wide at ff

* load window and discharge
XLWB go load_on window_b V2V VSS tolfuse_ctrl_nand2 wn=3 wp=3
XLW window_b window V2V VSS tolfuse_ctrl_inv
XDIS window DIS V2V VSS tolfuse_ctrl_inv wn=5 wp=14 $ 250 fF, 2 ns edges at ss
XLSN window_b verify loads_on V2V VSS tolfuse_ctrl_nor2
XLS loads_on LOADS_B V2V VSS tolfuse_ctrl_inv wn=5 wp=14 $ 250 fF, 2 ns edges at ss
XLRN window_b verify_b loadref_on V2V VSS tolfuse_ctrl_nor2 wn=2 wp=8 $ drives four output stages
XLR loadref_on LOADREF_B V2V VSS tolfuse_ctrl_inv wn=2.25 wp=5.25 $ six of the eight reference loads, 3/4 of the old stage
XLM loadref_on margin_loads LOADMARGIN_B V2V VSS tolfuse_ctrl_nand2 wn=1.5 wp=1.75 $ two loads, same edge as LOADREF_B
XL1 loadref_on data LW1_B V2V VSS tolfuse_ctrl_nand2 wn=10 wp=14 $ 250 fF, 2 ns edges at ss
XL0 loadref_on data_b LW0_B V2V VSS tolfuse_ctrl_nand2 wn=10 wp=14 $ 250 fF, 2 ns edges at ss

* verify margin select
* The legs' gates and the margin loads' enable are decoded from the latched
* MSEL, so they change only between reads. MSEL 00 keeps all eight loads and
* legs, 01 drops loads 6 and 7, 10 drops legs 6 and 7, 11 drops legs 5 to 7.
XMLD margin0 margin1_b margin_loads V2V VSS tolfuse_ctrl_nand2 $ low only in 01
XMLG5 margin0 margin1 LEG5 V2V VSS tolfuse_ctrl_nand2 $ one replica gate and wire
XMLG67 margin1 LEG67 V2V VSS tolfuse_ctrl_inv $ two replica gates and wire

* sense input switches
XSWW window_b develop_end switch_on V2V VSS tolfuse_ctrl_nor2
XSNN switch_on verify_b swn_b V2V VSS tolfuse_ctrl_nand2
XSN swn_b SWN V2V VSS tolfuse_ctrl_inv wn=5 wp=14 $ 250 fF, 2 ns edges at ss
XS1N switch_on verify data sw1_b V2V VSS tolfuse_ctrl_nand3
XS1 sw1_b SW1 V2V VSS tolfuse_ctrl_inv wn=5 wp=14 $ 250 fF, 2 ns edges at ss
XS0N switch_on verify data_b sw0_b V2V VSS tolfuse_ctrl_nand3
XS0 sw0_b SW0 V2V VSS tolfuse_ctrl_inv wn=5 wp=14 $ 250 fF, 2 ns edges at ss

* sense enable and output latch pulse
XSAEN go sense_on sae_b V2V VSS tolfuse_ctrl_nand2
XSAE sae_b SAE V2V VSS tolfuse_ctrl_inv wn=5 wp=14 $ 250 fF, 2 ns edges at ss
XENDB read_end read_end_b V2V VSS tolfuse_ctrl_inv
XDLN latch_on read_end_b dlat_b V2V VSS tolfuse_ctrl_nand2
XDL dlat_b DLAT V2V VSS tolfuse_ctrl_inv wn=5 wp=14 $ 250 fF, 2 ns edges at ss

* row predecode, A4:A3
XRQ0 addr4_b addr3_b row0_b V2V VSS tolfuse_ctrl_nand2
XRQ1 addr4_b addr3 row1_b V2V VSS tolfuse_ctrl_nand2
XRQ2 addr4 addr3_b row2_b V2V VSS tolfuse_ctrl_nand2
XRQ3 addr4 addr3 row3_b V2V VSS tolfuse_ctrl_nand2

* row outputs
XRD0 row0_b rowen_b RDROW0 V2V VSS tolfuse_ctrl_nor2
XRD1 row1_b rowen_b RDROW1 V2V VSS tolfuse_ctrl_nor2
XRD2 row2_b rowen_b RDROW2 V2V VSS tolfuse_ctrl_nor2
XRD3 row3_b rowen_b RDROW3 V2V VSS tolfuse_ctrl_nor2
XPR0 row0_b pgmact_b PGMROW0 V2V VSS tolfuse_ctrl_nor2
XPR1 row1_b pgmact_b PGMROW1 V2V VSS tolfuse_ctrl_nor2
XPR2 row2_b pgmact_b PGMROW2 V2V VSS tolfuse_ctrl_nor2
XPR3 row3_b pgmact_b PGMROW3 V2V VSS tolfuse_ctrl_nor2

* column predecode, A2:A1 and A0 with data
XCQ0 addr2_b addr1_b col0_b V2V VSS tolfuse_ctrl_nand2
XCQ1 addr2_b addr1 col1_b V2V VSS tolfuse_ctrl_nand2
XCQ2 addr2 addr1_b col2_b V2V VSS tolfuse_ctrl_nand2
XCQ3 addr2 addr1 col3_b V2V VSS tolfuse_ctrl_nand2
XP1E pgmact data addr0_b pd1_even_b V2V VSS tolfuse_ctrl_nand3
XP1O pgmact data addr0 pd1_odd_b V2V VSS tolfuse_ctrl_nand3
XP0E pgmact data_b addr0_b pd0_even_b V2V VSS tolfuse_ctrl_nand3
XP0O pgmact data_b addr0 pd0_odd_b V2V VSS tolfuse_ctrl_nand3

* column outputs
XPD0 col0_b pd1_even_b PDIN0 V2V VSS tolfuse_ctrl_nor2
XPD1 col0_b pd1_odd_b PDIN1 V2V VSS tolfuse_ctrl_nor2
XPD2 col1_b pd1_even_b PDIN2 V2V VSS tolfuse_ctrl_nor2
XPD3 col1_b pd1_odd_b PDIN3 V2V VSS tolfuse_ctrl_nor2
XPD4 col2_b pd1_even_b PDIN4 V2V VSS tolfuse_ctrl_nor2
XPD5 col2_b pd1_odd_b PDIN5 V2V VSS tolfuse_ctrl_nor2
XPD6 col3_b pd1_even_b PDIN6 V2V VSS tolfuse_ctrl_nor2
XPD7 col3_b pd1_odd_b PDIN7 V2V VSS tolfuse_ctrl_nor2
XPB0 col0_b pd0_even_b PDBIN0 V2V VSS tolfuse_ctrl_nor2
XPB1 col0_b pd0_odd_b PDBIN1 V2V VSS tolfuse_ctrl_nor2
XPB2 col1_b pd0_even_b PDBIN2 V2V VSS tolfuse_ctrl_nor2
XPB3 col1_b pd0_odd_b PDBIN3 V2V VSS tolfuse_ctrl_nor2
XPB4 col2_b pd0_even_b PDBIN4 V2V VSS tolfuse_ctrl_nor2
XPB5 col2_b pd0_odd_b PDBIN5 V2V VSS tolfuse_ctrl_nor2
XPB6 col3_b pd0_even_b PDBIN6 V2V VSS tolfuse_ctrl_nor2
XPB7 col3_b pd0_odd_b PDBIN7 V2V VSS tolfuse_ctrl_nor2

* ready output
* READY is high once the power-on reset is over and V2V is above the brown-out
* trip. The reset leaves V2V through a thick-oxide stage on VCCD, as DOUT does, and
* meets V2V_LOW in a thin NOR on VCCD, so no thin gate sees more than VCCD.
XRDY por ready_v2v V2V VSS tolfuse_ctrl_inv
XPRDYL ready_vccd_b ready_v2v VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
XNRDYL ready_vccd_b ready_v2v VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* The thin NOR works from about 0.5 V of VCCD, the thick PMOS only from its
* threshold, 1.2 V at slowp_cold. The capacitor lifts READY_VCCD_B with a VCCD
* ramp, so READY stays low during a reset until the PMOS holds it.
XCRDY VCCD ready_vccd_b sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about four times the node

XPRDYO1 ready_mid v2v_low VCCD VCCD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF in about 1 ns through the pair
XPRDYO2 READY ready_vccd_b ready_mid VCCD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRDYO1 READY ready_vccd_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRDYO2 READY v2v_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tolfuse_ctrl
