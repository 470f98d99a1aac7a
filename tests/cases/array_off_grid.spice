* test array with a cell outside the 4 x 8 grid
.subckt tolfuse_array SL0 SL1 SL2 SL3 RWL0 RWL1 RWL2 RWL3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PDB0 PDB1 PDB2 PDB3 PDB4 PDB5 PDB6 PDB7 VSS

* row 0
Xr0c0 SL0 RWL0 BL0 BLB0 PD0 PDB0 VSS tolfuse_cell
Xr0c1 SL0 RWL0 BL1 BLB1 PD1 PDB1 VSS tolfuse_cell
Xr0c2 SL0 RWL0 BL2 BLB2 PD2 PDB2 VSS tolfuse_cell
Xr0c3 SL0 RWL0 BL3 BLB3 PD3 PDB3 VSS tolfuse_cell
Xr0c4 SL0 RWL0 BL4 BLB4 PD4 PDB4 VSS tolfuse_cell
Xr0c5 SL0 RWL0 BL5 BLB5 PD5 PDB5 VSS tolfuse_cell
Xr0c6 SL0 RWL0 BL6 BLB6 PD6 PDB6 VSS tolfuse_cell
Xr0c7 SL0 RWL0 BL7 BLB7 PD7 PDB7 VSS tolfuse_cell

* row 1
Xr1c0 SL1 RWL1 BL0 BLB0 PD0 PDB0 VSS tolfuse_cell
Xr1c1 SL1 RWL1 BL1 BLB1 PD1 PDB1 VSS tolfuse_cell
Xr1c2 SL1 RWL1 BL2 BLB2 PD2 PDB2 VSS tolfuse_cell
Xr1c3 SL1 RWL1 BL3 BLB3 PD3 PDB3 VSS tolfuse_cell
Xr1c4 SL1 RWL1 BL4 BLB4 PD4 PDB4 VSS tolfuse_cell
Xr1c5 SL1 RWL1 BL5 BLB5 PD5 PDB5 VSS tolfuse_cell
Xr1c6 SL1 RWL1 BL6 BLB6 PD6 PDB6 VSS tolfuse_cell
Xr1c7 SL1 RWL1 BL7 BLB7 PD7 PDB7 VSS tolfuse_cell

* row 2
Xr2c0 SL2 RWL2 BL0 BLB0 PD0 PDB0 VSS tolfuse_cell
Xr2c1 SL2 RWL2 BL1 BLB1 PD1 PDB1 VSS tolfuse_cell
Xr2c2 SL2 RWL2 BL2 BLB2 PD2 PDB2 VSS tolfuse_cell
Xr2c3 SL2 RWL2 BL3 BLB3 PD3 PDB3 VSS tolfuse_cell
Xr2c4 SL2 RWL2 BL4 BLB4 PD4 PDB4 VSS tolfuse_cell
Xr2c5 SL2 RWL2 BL5 BLB5 PD5 PDB5 VSS tolfuse_cell
Xr2c6 SL2 RWL2 BL6 BLB6 PD6 PDB6 VSS tolfuse_cell
Xr2c7 SL2 RWL2 BL7 BLB7 PD7 PDB7 VSS tolfuse_cell

* row 3
Xr3c0 SL3 RWL3 BL0 BLB0 PD0 PDB0 VSS tolfuse_cell
Xr3c1 SL3 RWL3 BL1 BLB1 PD1 PDB1 VSS tolfuse_cell
Xr3c2 SL3 RWL3 BL2 BLB2 PD2 PDB2 VSS tolfuse_cell
Xr3c3 SL3 RWL3 BL3 BLB3 PD3 PDB3 VSS tolfuse_cell
Xr3c4 SL3 RWL3 BL4 BLB4 PD4 PDB4 VSS tolfuse_cell
Xr3c5 SL3 RWL3 BL5 BLB5 PD5 PDB5 VSS tolfuse_cell
Xr3c6 SL3 RWL3 BL6 BLB6 PD6 PDB6 VSS tolfuse_cell
Xr4c7 SL3 RWL3 BL7 BLB7 PD7 PDB7 VSS tolfuse_cell
.ends tolfuse_array
