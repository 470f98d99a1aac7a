* tolfuse macro
.subckt tolfuse A0 A1 A2 A3 A4 DIN PGM RD VFY MSEL0 MSEL1 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 READY VDD V2V VCCD VSS

* control
Xctrl A0 A1 A2 A3 A4 DIN PGM RD VFY MSEL0 MSEL1 PGMROW0 PGMROW1 PGMROW2 PGMROW3 RDROW0 RDROW1 RDROW2 RDROW3 PDIN0 PDIN1 PDIN2 PDIN3 PDIN4 PDIN5 PDIN6 PDIN7 PDBIN0 PDBIN1 PDBIN2 PDBIN3 PDBIN4 PDBIN5 PDBIN6 PDBIN7 LOADS_B LW1_B LW0_B LOADREF_B LOADMARGIN_B LEG5 LEG67 DIS SWN SW1 SW0 SAE DLAT READY V2V VCCD VSS tolfuse_ctrl

* row drivers
Xrowdrv0 PGMROW0 RDROW0 SLD0 RWL0 REFRET VDD V2V VSS tolfuse_rowdrv
Xrowdrv1 PGMROW1 RDROW1 SLD1 RWL1 REFRET VDD V2V VSS tolfuse_rowdrv
Xrowdrv2 PGMROW2 RDROW2 SLD2 RWL2 REFRET VDD V2V VSS tolfuse_rowdrv
Xrowdrv3 PGMROW3 RDROW3 SLD3 RWL3 REFRET VDD V2V VSS tolfuse_rowdrv

* column drivers
Xpddrv0 PDIN0 PDBIN0 PD0 PDB0 VDD V2V VSS tolfuse_pddrv
Xpddrv1 PDIN1 PDBIN1 PD1 PDB1 VDD V2V VSS tolfuse_pddrv
Xpddrv2 PDIN2 PDBIN2 PD2 PDB2 VDD V2V VSS tolfuse_pddrv
Xpddrv3 PDIN3 PDBIN3 PD3 PDB3 VDD V2V VSS tolfuse_pddrv
Xpddrv4 PDIN4 PDBIN4 PD4 PDB4 VDD V2V VSS tolfuse_pddrv
Xpddrv5 PDIN5 PDBIN5 PD5 PDB5 VDD V2V VSS tolfuse_pddrv
Xpddrv6 PDIN6 PDBIN6 PD6 PDB6 VDD V2V VSS tolfuse_pddrv
Xpddrv7 PDIN7 PDBIN7 PD7 PDB7 VDD V2V VSS tolfuse_pddrv

* array
Xarray SL0 SL1 SL2 SL3 RWL0 RWL1 RWL2 RWL3 BLS0 BLS1 BLS2 BLS3 BLS4 BLS5 BLS6 BLS7 BLBS0 BLBS1 BLBS2 BLBS3 BLBS4 BLBS5 BLBS6 BLBS7 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PDB0 PDB1 PDB2 PDB3 PDB4 PDB5 PDB6 PDB7 VSSA tolfuse_array

* loads and sense amplifiers
Xload0 BLS0 BLBS0 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload1 BLS1 BLBS1 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload2 BLS2 BLBS2 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload3 BLS3 BLBS3 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload4 BLS4 BLBS4 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload5 BLS5 BLBS5 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload6 BLS6 BLBS6 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload7 BLS7 BLBS7 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xsa0 BLS0 BLBS0 REF SWN SW1 SW0 SAE DIS DLAT DOUT0 V2V VCCD VSS tolfuse_sa
Xsa1 BLS1 BLBS1 REF SWN SW1 SW0 SAE DIS DLAT DOUT1 V2V VCCD VSS tolfuse_sa
Xsa2 BLS2 BLBS2 REF SWN SW1 SW0 SAE DIS DLAT DOUT2 V2V VCCD VSS tolfuse_sa
Xsa3 BLS3 BLBS3 REF SWN SW1 SW0 SAE DIS DLAT DOUT3 V2V VCCD VSS tolfuse_sa
Xsa4 BLS4 BLBS4 REF SWN SW1 SW0 SAE DIS DLAT DOUT4 V2V VCCD VSS tolfuse_sa
Xsa5 BLS5 BLBS5 REF SWN SW1 SW0 SAE DIS DLAT DOUT5 V2V VCCD VSS tolfuse_sa
Xsa6 BLS6 BLBS6 REF SWN SW1 SW0 SAE DIS DLAT DOUT6 V2V VCCD VSS tolfuse_sa
Xsa7 BLS7 BLBS7 REF SWN SW1 SW0 SAE DIS DLAT DOUT7 V2V VCCD VSS tolfuse_sa
Xref REF REFRET LOADREF_B LOADMARGIN_B LEG5 LEG67 V2V VSS tolfuse_ref

* array wire resistance
* The array is simulated from its extraction, which holds capacitance only, so the
* SL rows and the VSS grid keep their resistance here. Values come from the drawn
* widths at the kit's highest sheet and 125 C (wire_resistance() in
* layout/tolfuse_array.py): an SL row end to end, and the worst cell to the VSS spines.
* The periphery's short straps to the array edge are not estimated; they add a few fF
* to nets that carry 20 to 100 fF in the extraction.
Rsl0 SLD0 SL0 3.99
Rsl1 SLD1 SL1 3.99
Rsl2 SLD2 SL2 3.99
Rsl3 SLD3 SL3 3.99
Rvss VSSA VSS 1.22

* reference wire
Cref REF VSS 20f
.ends tolfuse
