* tolfuse_array, extracted by Magic
* A 1 by 2 slice of the array written in the form of signoff's flat extraction, with
* inner nets named by position as Magic does, program NMOS in two fingers and the
* dummy strips of the ring tied to VSS at both ends.
.subckt tolfuse_array SL0 RWL0 BL0 BL1 BLB0 BLB1 PD0 PD1 PDB0 PDB1 VSS
X0 SL0 a_1200_840# sky130_fd_pr__res_generic_po w=0.8 l=2.2
X1 a_1200_840# PD0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=8 pd=17 as=8 ps=17 w=16 l=0.5
X2 VSS PD0 a_1200_840# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=8 pd=17 as=8 ps=17 w=16 l=0.5
X3 BL0 RWL0 a_1200_840# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2 l=0.5
X4 a_3400_840# SL0 sky130_fd_pr__res_generic_po w=0.8 l=2.2
X5 a_3400_840# PDB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=8 pd=17 as=8 ps=17 w=16 l=0.5
X6 VSS PDB0 a_3400_840# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=8 pd=17 as=8 ps=17 w=16 l=0.5
X7 a_3400_840# RWL0 BLB0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2 l=0.5
X8 SL0 a_600_840# sky130_fd_pr__res_generic_po w=0.8 l=2.2
X9 a_600_840# PD1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=8 pd=17 as=8 ps=17 w=16 l=0.5
X10 VSS PD1 a_600_840# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=8 pd=17 as=8 ps=17 w=16 l=0.5
X11 BL1 RWL0 a_600_840# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2 l=0.5
X12 SL0 a_2800_840# sky130_fd_pr__res_generic_po w=0.8 l=2.2
X13 a_2800_840# PDB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=8 pd=17 as=8 ps=17 w=16 l=0.5
X14 VSS PDB1 a_2800_840# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=8 pd=17 as=8 ps=17 w=16 l=0.5
X15 BLB1 RWL0 a_2800_840# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=1 ps=5 w=2 l=0.5
X16 VSS VSS sky130_fd_pr__res_generic_po w=0.8 l=2.2
X17 VSS VSS sky130_fd_pr__res_generic_po w=0.8 l=2.2
Cw0 BL0 VSS 3.1e-14
Cw1 BLB0 VSS 3.1e-14
Cw2 BL1 VSS 3.0e-14
Cw3 BLB1 VSS 3.0e-14
Cw4 SL0 VSS 1.9e-14
Cw5 BL0 BLB0 2.2e-15
Cw6 a_1200_840# VSS 4.0e-15
Rfloat0 a_5000_100# 0 1e15
Cw7 a_5000_100# VSS 1.0e-16
.ends tolfuse_array
