* garbled test array: the subcircuit is cut off
.subckt tolfuse_array SL0 RWL0 BL0 BLB0 PD0 PDB0 VSS
Xr0c0 SL0 RWL0 BL0 BLB0 PD0 PDB0 VSS tolfuse_cell
Xr0c1 SL0 RWL0 BL0 BLB0
