* test cell with a link the script cannot place
.subckt tolfuse_cell SL RWL BL BLB PD PDB VSS
XLINKA SL LA sky130_fd_pr__res_generic_po w=0.4 l=1.2
XLINKB SL LB sky130_fd_pr__res_generic_po w=0.4 l=1.2
XLINKC LA LB sky130_fd_pr__res_generic_po w=0.4 l=1.2
XMPA LA PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMPB LB PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
.ends tolfuse_cell
