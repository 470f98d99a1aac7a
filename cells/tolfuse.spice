* tolfuse macro
.subckt tolfuse A0 A1 A2 A3 A4 DIN PGM RD VFY DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD V2V VCCD VSS

* control
Xctrl A0 A1 A2 A3 A4 DIN PGM RD VFY PGMROW0 PGMROW1 PGMROW2 PGMROW3 RDROW0 RDROW1 RDROW2 RDROW3 PDIN0 PDIN1 PDIN2 PDIN3 PDIN4 PDIN5 PDIN6 PDIN7 PDBIN0 PDBIN1 PDBIN2 PDBIN3 PDBIN4 PDBIN5 PDBIN6 PDBIN7 LOADS_B LW1_B LW0_B LOADREF_B DIS SWN SW1 SW0 SAE DLAT V2V VCCD VSS tolfuse_ctrl

* row drivers
Xrowdrv0 PGMROW0 RDROW0 SLD0 RWLD0 REFRET VDD V2V VSS tolfuse_rowdrv
Xrowdrv1 PGMROW1 RDROW1 SLD1 RWLD1 REFRET VDD V2V VSS tolfuse_rowdrv
Xrowdrv2 PGMROW2 RDROW2 SLD2 RWLD2 REFRET VDD V2V VSS tolfuse_rowdrv
Xrowdrv3 PGMROW3 RDROW3 SLD3 RWLD3 REFRET VDD V2V VSS tolfuse_rowdrv

* column drivers
Xpddrv0 PDIN0 PDBIN0 PDD0 PDBD0 VDD V2V VSS tolfuse_pddrv
Xpddrv1 PDIN1 PDBIN1 PDD1 PDBD1 VDD V2V VSS tolfuse_pddrv
Xpddrv2 PDIN2 PDBIN2 PDD2 PDBD2 VDD V2V VSS tolfuse_pddrv
Xpddrv3 PDIN3 PDBIN3 PDD3 PDBD3 VDD V2V VSS tolfuse_pddrv
Xpddrv4 PDIN4 PDBIN4 PDD4 PDBD4 VDD V2V VSS tolfuse_pddrv
Xpddrv5 PDIN5 PDBIN5 PDD5 PDBD5 VDD V2V VSS tolfuse_pddrv
Xpddrv6 PDIN6 PDBIN6 PDD6 PDBD6 VDD V2V VSS tolfuse_pddrv
Xpddrv7 PDIN7 PDBIN7 PDD7 PDBD7 VDD V2V VSS tolfuse_pddrv

* array
Xarray SL0 SL1 SL2 SL3 RWL0 RWL1 RWL2 RWL3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PDB0 PDB1 PDB2 PDB3 PDB4 PDB5 PDB6 PDB7 VSS tolfuse_array

* loads and sense amplifiers
Xload0 BLS0 BLBS0 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload1 BLS1 BLBS1 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload2 BLS2 BLBS2 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload3 BLS3 BLBS3 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload4 BLS4 BLBS4 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload5 BLS5 BLBS5 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload6 BLS6 BLBS6 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xload7 BLS7 BLBS7 LOADS_B LW1_B LW0_B DIS V2V VSS tolfuse_load
Xsa0 BLS0 BLBS0 REF SWN SW1 SW0 SAE DLAT DOUT0 V2V VCCD VSS tolfuse_sa
Xsa1 BLS1 BLBS1 REF SWN SW1 SW0 SAE DLAT DOUT1 V2V VCCD VSS tolfuse_sa
Xsa2 BLS2 BLBS2 REF SWN SW1 SW0 SAE DLAT DOUT2 V2V VCCD VSS tolfuse_sa
Xsa3 BLS3 BLBS3 REF SWN SW1 SW0 SAE DLAT DOUT3 V2V VCCD VSS tolfuse_sa
Xsa4 BLS4 BLBS4 REF SWN SW1 SW0 SAE DLAT DOUT4 V2V VCCD VSS tolfuse_sa
Xsa5 BLS5 BLBS5 REF SWN SW1 SW0 SAE DLAT DOUT5 V2V VCCD VSS tolfuse_sa
Xsa6 BLS6 BLBS6 REF SWN SW1 SW0 SAE DLAT DOUT6 V2V VCCD VSS tolfuse_sa
Xsa7 BLS7 BLBS7 REF SWN SW1 SW0 SAE DLAT DOUT7 V2V VCCD VSS tolfuse_sa
Xref REF REFRET LOADREF_B V2V VSS tolfuse_ref

* Estimated wire loads until the array is drawn, for a cell pitch of 12 um across and
* 14 um down. SL is 100 um of 3 um wide metal3 from the driver past 8 cells, RWL and REF
* 100 um of metal1, BL and BLB 60 um of metal2 down 4 cells into the load and sense
* amplifier, PD and PDB 60 um of metal2 from the driver.
Rsl0 SLD0 SL0 2.5
Csl0 SL0 VSS 25f
Rrwl0 RWLD0 RWL0 15
Crwl0 RWL0 VSS 20f
Rsl1 SLD1 SL1 2.5
Csl1 SL1 VSS 25f
Rrwl1 RWLD1 RWL1 15
Crwl1 RWL1 VSS 20f
Rsl2 SLD2 SL2 2.5
Csl2 SL2 VSS 25f
Rrwl2 RWLD2 RWL2 15
Crwl2 RWL2 VSS 20f
Rsl3 SLD3 SL3 2.5
Csl3 SL3 VSS 25f
Rrwl3 RWLD3 RWL3 15
Crwl3 RWL3 VSS 20f
Rbl0 BL0 BLS0 5
Cbl0 BL0 VSS 12f
Rblb0 BLB0 BLBS0 5
Cblb0 BLB0 VSS 12f
Rpd0 PDD0 PD0 5
Cpd0 PD0 VSS 12f
Rpdb0 PDBD0 PDB0 5
Cpdb0 PDB0 VSS 12f
Rbl1 BL1 BLS1 5
Cbl1 BL1 VSS 12f
Rblb1 BLB1 BLBS1 5
Cblb1 BLB1 VSS 12f
Rpd1 PDD1 PD1 5
Cpd1 PD1 VSS 12f
Rpdb1 PDBD1 PDB1 5
Cpdb1 PDB1 VSS 12f
Rbl2 BL2 BLS2 5
Cbl2 BL2 VSS 12f
Rblb2 BLB2 BLBS2 5
Cblb2 BLB2 VSS 12f
Rpd2 PDD2 PD2 5
Cpd2 PD2 VSS 12f
Rpdb2 PDBD2 PDB2 5
Cpdb2 PDB2 VSS 12f
Rbl3 BL3 BLS3 5
Cbl3 BL3 VSS 12f
Rblb3 BLB3 BLBS3 5
Cblb3 BLB3 VSS 12f
Rpd3 PDD3 PD3 5
Cpd3 PD3 VSS 12f
Rpdb3 PDBD3 PDB3 5
Cpdb3 PDB3 VSS 12f
Rbl4 BL4 BLS4 5
Cbl4 BL4 VSS 12f
Rblb4 BLB4 BLBS4 5
Cblb4 BLB4 VSS 12f
Rpd4 PDD4 PD4 5
Cpd4 PD4 VSS 12f
Rpdb4 PDBD4 PDB4 5
Cpdb4 PDB4 VSS 12f
Rbl5 BL5 BLS5 5
Cbl5 BL5 VSS 12f
Rblb5 BLB5 BLBS5 5
Cblb5 BLB5 VSS 12f
Rpd5 PDD5 PD5 5
Cpd5 PD5 VSS 12f
Rpdb5 PDBD5 PDB5 5
Cpdb5 PDB5 VSS 12f
Rbl6 BL6 BLS6 5
Cbl6 BL6 VSS 12f
Rblb6 BLB6 BLBS6 5
Cblb6 BLB6 VSS 12f
Rpd6 PDD6 PD6 5
Cpd6 PD6 VSS 12f
Rpdb6 PDBD6 PDB6 5
Cpdb6 PDB6 VSS 12f
Rbl7 BL7 BLS7 5
Cbl7 BL7 VSS 12f
Rblb7 BLB7 BLBS7 5
Cblb7 BLB7 VSS 12f
Rpd7 PDD7 PD7 5
Cpd7 PD7 VSS 12f
Rpdb7 PDBD7 PDB7 5
Cpdb7 PDB7 VSS 12f
Cref REF VSS 20f
.ends tolfuse
