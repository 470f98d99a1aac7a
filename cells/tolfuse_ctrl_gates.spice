* tolfuse control gates

* inverter
.subckt tolfuse_ctrl_inv in out v2v vss wn=1 wp=2 nl=0.5 pl=0.5
XN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={nl} ad={0.5*wn} as={0.5*wn} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
XP out in v2v v2v sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={pl} ad={0.5*wp} as={0.5*wp} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
.ends tolfuse_ctrl_inv

* two-input nand
.subckt tolfuse_ctrl_nand2 a b out v2v vss wn=2 wp=2
XNA out a mid vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.5*wn} as={0.5*wn} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
XNB mid b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.5*wn} as={0.5*wn} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
XPA out a v2v v2v sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.5*wp} as={0.5*wp} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
XPB out b v2v v2v sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.5*wp} as={0.5*wp} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
.ends tolfuse_ctrl_nand2

* three-input nand
.subckt tolfuse_ctrl_nand3 a b c out v2v vss wn=3 wp=2
XNA out a mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.5*wn} as={0.5*wn} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
XNB mid1 b mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.5*wn} as={0.5*wn} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
XNC mid2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.5*wn} as={0.5*wn} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
XPA out a v2v v2v sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.5*wp} as={0.5*wp} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
XPB out b v2v v2v sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.5*wp} as={0.5*wp} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
XPC out c v2v v2v sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.5*wp} as={0.5*wp} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
.ends tolfuse_ctrl_nand3

* two-input nor
.subckt tolfuse_ctrl_nor2 a b out v2v vss wn=1 wp=4
XNA out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.5*wn} as={0.5*wn} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
XNB out b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.5*wn} as={0.5*wn} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
XPA mid a v2v v2v sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.5*wp} as={0.5*wp} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
XPB out b mid v2v sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.5*wp} as={0.5*wp} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
.ends tolfuse_ctrl_nor2

* three-input nor
.subckt tolfuse_ctrl_nor3 a b c out v2v vss wn=1 wp=6
XNA out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.5*wn} as={0.5*wn} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
XNB out b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.5*wn} as={0.5*wn} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
XNC out c vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.5*wn} as={0.5*wn} pd={2*(wn+0.5)} ps={2*(wn+0.5)}
XPA mid1 a v2v v2v sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.5*wp} as={0.5*wp} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
XPB mid2 b mid1 v2v sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.5*wp} as={0.5*wp} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
XPC out c mid2 v2v sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.5*wp} as={0.5*wp} pd={2*(wp+0.5)} ps={2*(wp+0.5)}
.ends tolfuse_ctrl_nor3

* input latch, transparent while hold is low
.subckt tolfuse_ctrl_latch d hold hold_b q q_b v2v vss
XTN d hold_b q_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pass gate
XTP d hold q_b v2v sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pass gate
XNO q q_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XPO q q_b v2v v2v sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* keeper, overridden through the pass gate
XNK q_b q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, loses to the receiver
XPK q_b q v2v v2v sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, loses to the receiver
.ends tolfuse_ctrl_latch

* delay stage, slow rise and fast fall
* The output rises once the MIM node has discharged through the poly
* resistor, and falls as soon as the input falls, so a chain clears in a few
* gate delays.
.subckt tolfuse_ctrl_delay in out v2v vss rlen=10 cw=10 cl=10
XPR node in v2v v2v sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ fast reset
XNR tail in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ small beside the resistor
XR tail node vss sky130_fd_pr__res_high_po_0p35 l={rlen}
XC node vss sky130_fd_pr__cap_mim_m3_1 w={cw} l={cl}
XND out node vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ trips near V2V/2
XPD out node v2v v2v sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
.ends tolfuse_ctrl_delay
