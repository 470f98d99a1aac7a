* array with extracted wire capacitance
.subckt tolfuse_array SL0 RWL0 BL4 BLB4 VSS
Cw0 BL4 BLB4 3.5e-15
Cw1 BL4 VSS 10f
Cw2 VSS BL4 0.5e-15
Cw3 BLB4 VSS 12f
Cw4 SL0 RWL0 1f
XREAD BL4 RWL0 LA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends tolfuse_array
