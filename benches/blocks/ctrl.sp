* tolfuse ctrl block testbench

.include ../../cells/tolfuse_ctrl_gates.spice
.include ../../cells/tolfuse_ctrl.spice

.param vhalf={v2v/2} vpin={vccd/2} v10={0.1*v2v} v90={0.9*v2v}

* supplies, ramped so that the power-on reset runs
VV2V v2v_source 0 pwl(0 0 100n {v2v})
RV2V v2v_source V2V 50
VVCCD VCCD 0 pwl(0 0 100n {vccd})

* pins, VCCD levels through 200 ohm
* Sequence: normal read of row 2 with RD shorter than the read and the row
* address moved 25 ns after RD (1050 ns), verify DIN=1 of row 1 with a long
* RD (1300 ns), verify DIN=0 of row 3 (1600 ns), program of row 1 column 5
* DIN=1 with the address moved during the pulse (1800 ns), verify DIN=0 of
* row 2 with RD 2 ns after PGM falls (2002 ns), normal read of row 0 with PGM
* raised during it (2300 ns), program of row 0 column 0 DIN=0 with RD raised
* during the pulse (2550 ns), then idle.
VA0 a0_drive 0 pwl(0 0 1000n 0 1001n {vccd} 1830n {vccd} 1831n 0)
RA0 a0_drive A0 200
VA1 a1_drive 0 pwl(0 0 1830n 0 1831n {vccd} 2250n {vccd} 2251n 0)
RA1 a1_drive A1 200
VA2 a2_drive 0 pwl(0 0 1000n 0 1001n {vccd} 1830n {vccd} 1831n 0)
RA2 a2_drive A2 200
VA3 a3_drive 0 pwl(0 0 1075n 0 1076n {vccd} 1830n {vccd} 1831n 0)
RA3 a3_drive A3 200
VA4 a4_drive 0 pwl(0 0 1000n 0 1001n {vccd} 1075n {vccd} 1076n 0 1550n 0 1551n {vccd} 1750n {vccd} 1751n 0 1830n 0 1831n {vccd} 2250n {vccd} 2251n 0)
RA4 a4_drive A4 200
VDIN din_drive 0 pwl(0 0 1250n 0 1251n {vccd} 1550n {vccd} 1551n 0 1750n 0 1751n {vccd} 1830n {vccd} 1831n 0)
RDIN din_drive DIN 200
VPGM pgm_drive 0 pwl(0 0 1800n 0 1801n {vccd} 2000n {vccd} 2001n 0 2310n 0 2311n {vccd} 2370n {vccd} 2371n 0 2550n 0 2551n {vccd} 2650n {vccd} 2651n 0)
RPGM pgm_drive PGM 200
VRD rd_drive 0 pwl(0 0 1050n 0 1051n {vccd} 1080n {vccd} 1081n 0 1300n 0 1301n {vccd} 1500n {vccd} 1501n 0 1600n 0 1601n {vccd} 1630n {vccd} 1631n 0 2002n 0 2003n {vccd} 2032n {vccd} 2033n 0 2300n 0 2301n {vccd} 2330n {vccd} 2331n 0 2580n 0 2581n {vccd} 2600n {vccd} 2601n 0)
RRD rd_drive RD 200
VVFY vfy_drive 0 pwl(0 0 1250n 0 1251n {vccd} 2250n {vccd} 2251n 0)
RVFY vfy_drive VFY 200
RMSEL0 MSEL0 0 200
RMSEL1 MSEL1 0 200

XCTRL A0 A1 A2 A3 A4 DIN PGM RD VFY MSEL0 MSEL1
+ PGMROW0 PGMROW1 PGMROW2 PGMROW3 RDROW0 RDROW1 RDROW2 RDROW3 PDIN0
+ PDIN1 PDIN2 PDIN3 PDIN4 PDIN5 PDIN6 PDIN7 PDBIN0 PDBIN1
+ PDBIN2 PDBIN3 PDBIN4 PDBIN5 PDBIN6 PDBIN7 LOADS_B LW1_B LW0_B
+ LOADREF_B LOADMARGIN_B LEG5 LEG67 DIS SWN SW1 SW0 SAE DLAT READY V2V VCCD
+ 0 tolfuse_ctrl

* loads
CLOADS_B LOADS_B 0 250f
CLW1_B LW1_B 0 250f
CLW0_B LW0_B 0 250f
CDIS DIS 0 250f
CSWN SWN 0 250f
CSW1 SW1 0 250f
CSW0 SW0 0 250f
CSAE SAE 0 250f
CDLAT DLAT 0 250f
CLOADREF_B LOADREF_B 0 75f
CLOADMARGIN_B LOADMARGIN_B 0 25f
CLEG5 LEG5 0 10f
CLEG67 LEG67 0 15f
CREADY READY 0 20f
CPGMROW0 PGMROW0 0 40f
CPGMROW1 PGMROW1 0 40f
CPGMROW2 PGMROW2 0 40f
CPGMROW3 PGMROW3 0 40f
CRDROW0 RDROW0 0 40f
CRDROW1 RDROW1 0 40f
CRDROW2 RDROW2 0 40f
CRDROW3 RDROW3 0 40f
CPDIN0 PDIN0 0 40f
CPDIN1 PDIN1 0 40f
CPDIN2 PDIN2 0 40f
CPDIN3 PDIN3 0 40f
CPDIN4 PDIN4 0 40f
CPDIN5 PDIN5 0 40f
CPDIN6 PDIN6 0 40f
CPDIN7 PDIN7 0 40f
CPDBIN0 PDBIN0 0 40f
CPDBIN1 PDBIN1 0 40f
CPDBIN2 PDBIN2 0 40f
CPDBIN3 PDBIN3 0 40f
CPDBIN4 PDBIN4 0 40f
CPDBIN5 PDBIN5 0 40f
CPDBIN6 PDBIN6 0 40f
CPDBIN7 PDBIN7 0 40f

* level sums for the checks
Brd_sum rd_sum 0 v=v(RDROW0)+v(RDROW1)+v(RDROW2)+v(RDROW3)
Bpg_sum pg_sum 0 v=v(PGMROW0)+v(PGMROW1)+v(PGMROW2)+v(PGMROW3)+v(PDIN0)+v(PDIN1)+v(PDIN2)+v(PDIN3)+v(PDIN4)+v(PDIN5)
+ +v(PDIN6)+v(PDIN7)+v(PDBIN0)+v(PDBIN1)+v(PDBIN2)+v(PDBIN3)+v(PDBIN4)+v(PDBIN5)+v(PDBIN6)+v(PDBIN7)
Bload_sum load_sum 0 v={3*v2v}-v(LOADS_B)-v(LW1_B)-v(LW0_B)
Bswitch_sum switch_sum 0 v=v(SWN)+v(SW1)+v(SW0)
Bidle idle_wrong 0 v=u(v(rd_sum)-{v2v/2})+u(v(pg_sum)-{v2v/2})+u({v2v/2}-v(DIS))+u(v(load_sum)-{v2v/2})
+ +u({v2v/2}-v(LOADREF_B))+u(v(switch_sum)-{v2v/2})+u(v(SAE)-{v2v/2})+u(v(DLAT)-{v2v/2})

.tran 0.05n 3000n
.save V2V VCCD RD PGM PGMROW0 PGMROW1 PGMROW2 PGMROW3 RDROW0 RDROW1 RDROW2 RDROW3 PDIN0 PDIN1 PDIN2 PDIN3 PDIN4 PDIN5 PDIN6 PDIN7 PDBIN0 PDBIN1 PDBIN2 PDBIN3 PDBIN4 PDBIN5 PDBIN6 PDBIN7 LOADS_B LW1_B LW0_B LOADREF_B DIS SWN SW1 SW0 SAE DLAT rd_sum pg_sum load_sum switch_sum idle_wrong

* read a, normal, row 2
.meas tran a_rd when v(RD)=vpin rise=1
.meas tran a_row when v(RDROW2)=vhalf rise=1 td=1040n
.meas tran a_load when v(LOADS_B)=vhalf fall=1 td=1040n
.meas tran a_dis when v(DIS)=vhalf fall=1 td=1040n
.meas tran a_swon when v(SWN)=vhalf rise=1 td=1040n
.meas tran a_swoff when v(SWN)=vhalf fall=1 td=1040n
.meas tran a_sae when v(SAE)=vhalf rise=1 td=1040n
.meas tran a_dlon when v(DLAT)=vhalf rise=1 td=1040n
.meas tran a_dloff when v(DLAT)=vhalf fall=1 td=1040n
.meas tran a_loadoff when v(LOADS_B)=vhalf rise=1 td=1040n
.meas tran a_disoff when v(DIS)=vhalf rise=1 td=1040n
.meas tran a_saeoff when v(SAE)=vhalf fall=1 td=1040n
.meas tran a_rowoff when v(RDROW2)=vhalf fall=1 td=1040n
.meas tran a_m_row param='(min(min(a_load, a_dis), a_swon) - a_row)*1e9'
.meas tran a_m_sae param='(a_sae - a_swoff)*1e9'
.meas tran a_m_dlat param='(a_dlon - a_sae)*1e9'
.meas tran a_m_width param='(a_dloff - a_dlon)*1e9'
.meas tran a_m_off param='(a_rowoff - max(max(a_loadoff, a_disoff), a_saeoff))*1e9'
.meas tran a_develop param='(a_swoff - a_swon)*1e9'
.meas tran a_v1 find v(rd_sum) when v(SWN)=vhalf fall=1 td=1040n
.meas tran a_v2 find v(RDROW2) when v(SWN)=vhalf fall=1 td=1040n
.meas tran a_v3 find v(load_sum) when v(SWN)=vhalf fall=1 td=1040n
.meas tran a_v4 find v(LOADS_B) when v(SWN)=vhalf fall=1 td=1040n
.meas tran a_v5 find v(DIS) when v(SWN)=vhalf fall=1 td=1040n
.meas tran a_v6 find v(LOADREF_B) when v(SWN)=vhalf fall=1 td=1040n
.meas tran a_v7 find v(switch_sum) when v(SAE)=vhalf rise=1 td=1040n
.meas tran a_v8 find v(SAE) when v(DLAT)=vhalf rise=1 td=1040n
.meas tran a_v9 find v(LOADS_B) when v(DLAT)=vhalf fall=1 td=1040n
.meas tran a_v10 find v(RDROW2) when v(DLAT)=vhalf fall=1 td=1040n
.meas tran a_v11 max v(switch_sum) from=1040n to=1190n
.meas tran a_v12 find v(idle_wrong) at=1190n
.meas tran a_errors param='(a_v1 < vhalf) + (a_v1 > 1.5*v2v) + (a_v2 < vhalf) + (a_v3 < vhalf) + (a_v3 > 1.5*v2v) + (a_v4 > vhalf) + (a_v5 > vhalf) + (a_v6 < vhalf) + (a_v7 > vhalf) + (a_v8 < vhalf) + (a_v9 > vhalf) + (a_v10 < vhalf) + (a_v11 > 1.5*v2v) + (a_v12 > 0.5)'

* read b, verify DIN=1, row 1
.meas tran b_rd when v(RD)=vpin rise=2
.meas tran b_row when v(RDROW1)=vhalf rise=1 td=1290n
.meas tran b_load when v(LW1_B)=vhalf fall=1 td=1290n
.meas tran b_dis when v(DIS)=vhalf fall=1 td=1290n
.meas tran b_swon when v(SW1)=vhalf rise=1 td=1290n
.meas tran b_swoff when v(SW1)=vhalf fall=1 td=1290n
.meas tran b_sae when v(SAE)=vhalf rise=1 td=1290n
.meas tran b_dlon when v(DLAT)=vhalf rise=1 td=1290n
.meas tran b_dloff when v(DLAT)=vhalf fall=1 td=1290n
.meas tran b_loadoff when v(LW1_B)=vhalf rise=1 td=1290n
.meas tran b_disoff when v(DIS)=vhalf rise=1 td=1290n
.meas tran b_saeoff when v(SAE)=vhalf fall=1 td=1290n
.meas tran b_rowoff when v(RDROW1)=vhalf fall=1 td=1290n
.meas tran b_ref when v(LOADREF_B)=vhalf fall=1 td=1290n
.meas tran b_refoff when v(LOADREF_B)=vhalf rise=1 td=1290n
.meas tran b_m_row param='(min(min(b_load, b_dis), min(b_swon, b_ref)) - b_row)*1e9'
.meas tran b_m_sae param='(b_sae - b_swoff)*1e9'
.meas tran b_m_dlat param='(b_dlon - b_sae)*1e9'
.meas tran b_m_width param='(b_dloff - b_dlon)*1e9'
.meas tran b_m_off param='(b_rowoff - max(max(b_loadoff, b_disoff), max(b_saeoff, b_refoff)))*1e9'
.meas tran b_develop param='(b_swoff - b_swon)*1e9'
.meas tran b_v1 find v(rd_sum) when v(SW1)=vhalf fall=1 td=1290n
.meas tran b_v2 find v(RDROW1) when v(SW1)=vhalf fall=1 td=1290n
.meas tran b_v3 find v(load_sum) when v(SW1)=vhalf fall=1 td=1290n
.meas tran b_v4 find v(LW1_B) when v(SW1)=vhalf fall=1 td=1290n
.meas tran b_v5 find v(DIS) when v(SW1)=vhalf fall=1 td=1290n
.meas tran b_v6 find v(LOADREF_B) when v(SW1)=vhalf fall=1 td=1290n
.meas tran b_v7 find v(switch_sum) when v(SAE)=vhalf rise=1 td=1290n
.meas tran b_v8 find v(SAE) when v(DLAT)=vhalf rise=1 td=1290n
.meas tran b_v9 find v(LW1_B) when v(DLAT)=vhalf fall=1 td=1290n
.meas tran b_v10 find v(RDROW1) when v(DLAT)=vhalf fall=1 td=1290n
.meas tran b_v11 max v(switch_sum) from=1290n to=1440n
.meas tran b_v12 find v(idle_wrong) at=1440n
.meas tran b_errors param='(b_v1 < vhalf) + (b_v1 > 1.5*v2v) + (b_v2 < vhalf) + (b_v3 < vhalf) + (b_v3 > 1.5*v2v) + (b_v4 > vhalf) + (b_v5 > vhalf) + (b_v6 > vhalf) + (b_v7 > vhalf) + (b_v8 < vhalf) + (b_v9 > vhalf) + (b_v10 < vhalf) + (b_v11 > 1.5*v2v) + (b_v12 > 0.5)'

* read c, verify DIN=0, row 3
.meas tran c_rd when v(RD)=vpin rise=3
.meas tran c_row when v(RDROW3)=vhalf rise=1 td=1590n
.meas tran c_load when v(LW0_B)=vhalf fall=1 td=1590n
.meas tran c_dis when v(DIS)=vhalf fall=1 td=1590n
.meas tran c_swon when v(SW0)=vhalf rise=1 td=1590n
.meas tran c_swoff when v(SW0)=vhalf fall=1 td=1590n
.meas tran c_sae when v(SAE)=vhalf rise=1 td=1590n
.meas tran c_dlon when v(DLAT)=vhalf rise=1 td=1590n
.meas tran c_dloff when v(DLAT)=vhalf fall=1 td=1590n
.meas tran c_loadoff when v(LW0_B)=vhalf rise=1 td=1590n
.meas tran c_disoff when v(DIS)=vhalf rise=1 td=1590n
.meas tran c_saeoff when v(SAE)=vhalf fall=1 td=1590n
.meas tran c_rowoff when v(RDROW3)=vhalf fall=1 td=1590n
.meas tran c_ref when v(LOADREF_B)=vhalf fall=1 td=1590n
.meas tran c_refoff when v(LOADREF_B)=vhalf rise=1 td=1590n
.meas tran c_m_row param='(min(min(c_load, c_dis), min(c_swon, c_ref)) - c_row)*1e9'
.meas tran c_m_sae param='(c_sae - c_swoff)*1e9'
.meas tran c_m_dlat param='(c_dlon - c_sae)*1e9'
.meas tran c_m_width param='(c_dloff - c_dlon)*1e9'
.meas tran c_m_off param='(c_rowoff - max(max(c_loadoff, c_disoff), max(c_saeoff, c_refoff)))*1e9'
.meas tran c_develop param='(c_swoff - c_swon)*1e9'
.meas tran c_v1 find v(rd_sum) when v(SW0)=vhalf fall=1 td=1590n
.meas tran c_v2 find v(RDROW3) when v(SW0)=vhalf fall=1 td=1590n
.meas tran c_v3 find v(load_sum) when v(SW0)=vhalf fall=1 td=1590n
.meas tran c_v4 find v(LW0_B) when v(SW0)=vhalf fall=1 td=1590n
.meas tran c_v5 find v(DIS) when v(SW0)=vhalf fall=1 td=1590n
.meas tran c_v6 find v(LOADREF_B) when v(SW0)=vhalf fall=1 td=1590n
.meas tran c_v7 find v(switch_sum) when v(SAE)=vhalf rise=1 td=1590n
.meas tran c_v8 find v(SAE) when v(DLAT)=vhalf rise=1 td=1590n
.meas tran c_v9 find v(LW0_B) when v(DLAT)=vhalf fall=1 td=1590n
.meas tran c_v10 find v(RDROW3) when v(DLAT)=vhalf fall=1 td=1590n
.meas tran c_v11 max v(switch_sum) from=1590n to=1740n
.meas tran c_v12 find v(idle_wrong) at=1740n
.meas tran c_errors param='(c_v1 < vhalf) + (c_v1 > 1.5*v2v) + (c_v2 < vhalf) + (c_v3 < vhalf) + (c_v3 > 1.5*v2v) + (c_v4 > vhalf) + (c_v5 > vhalf) + (c_v6 > vhalf) + (c_v7 > vhalf) + (c_v8 < vhalf) + (c_v9 > vhalf) + (c_v10 < vhalf) + (c_v11 > 1.5*v2v) + (c_v12 > 0.5)'

* read e, verify DIN=0, row 2, delayed by the program recovery
.meas tran e_rd when v(RD)=vpin rise=4
.meas tran e_row when v(RDROW2)=vhalf rise=1 td=1995n
.meas tran e_load when v(LW0_B)=vhalf fall=1 td=1995n
.meas tran e_dis when v(DIS)=vhalf fall=1 td=1995n
.meas tran e_swon when v(SW0)=vhalf rise=1 td=1995n
.meas tran e_swoff when v(SW0)=vhalf fall=1 td=1995n
.meas tran e_sae when v(SAE)=vhalf rise=1 td=1995n
.meas tran e_dlon when v(DLAT)=vhalf rise=1 td=1995n
.meas tran e_dloff when v(DLAT)=vhalf fall=1 td=1995n
.meas tran e_loadoff when v(LW0_B)=vhalf rise=1 td=1995n
.meas tran e_disoff when v(DIS)=vhalf rise=1 td=1995n
.meas tran e_saeoff when v(SAE)=vhalf fall=1 td=1995n
.meas tran e_rowoff when v(RDROW2)=vhalf fall=1 td=1995n
.meas tran e_ref when v(LOADREF_B)=vhalf fall=1 td=1995n
.meas tran e_refoff when v(LOADREF_B)=vhalf rise=1 td=1995n
.meas tran e_m_row param='(min(min(e_load, e_dis), min(e_swon, e_ref)) - e_row)*1e9'
.meas tran e_m_sae param='(e_sae - e_swoff)*1e9'
.meas tran e_m_dlat param='(e_dlon - e_sae)*1e9'
.meas tran e_m_width param='(e_dloff - e_dlon)*1e9'
.meas tran e_m_off param='(e_rowoff - max(max(e_loadoff, e_disoff), max(e_saeoff, e_refoff)))*1e9'
.meas tran e_develop param='(e_swoff - e_swon)*1e9'
.meas tran e_v1 find v(rd_sum) when v(SW0)=vhalf fall=1 td=1995n
.meas tran e_v2 find v(RDROW2) when v(SW0)=vhalf fall=1 td=1995n
.meas tran e_v3 find v(load_sum) when v(SW0)=vhalf fall=1 td=1995n
.meas tran e_v4 find v(LW0_B) when v(SW0)=vhalf fall=1 td=1995n
.meas tran e_v5 find v(DIS) when v(SW0)=vhalf fall=1 td=1995n
.meas tran e_v6 find v(LOADREF_B) when v(SW0)=vhalf fall=1 td=1995n
.meas tran e_v7 find v(switch_sum) when v(SAE)=vhalf rise=1 td=1995n
.meas tran e_v8 find v(SAE) when v(DLAT)=vhalf rise=1 td=1995n
.meas tran e_v9 find v(LW0_B) when v(DLAT)=vhalf fall=1 td=1995n
.meas tran e_v10 find v(RDROW2) when v(DLAT)=vhalf fall=1 td=1995n
.meas tran e_v11 max v(switch_sum) from=1995n to=2145n
.meas tran e_v12 find v(idle_wrong) at=2145n
.meas tran e_errors param='(e_v1 < vhalf) + (e_v1 > 1.5*v2v) + (e_v2 < vhalf) + (e_v3 < vhalf) + (e_v3 > 1.5*v2v) + (e_v4 > vhalf) + (e_v5 > vhalf) + (e_v6 > vhalf) + (e_v7 > vhalf) + (e_v8 < vhalf) + (e_v9 > vhalf) + (e_v10 < vhalf) + (e_v11 > 1.5*v2v) + (e_v12 > 0.5)'

* read f, normal, row 0, PGM raised during it
.meas tran f_rd when v(RD)=vpin rise=5
.meas tran f_row when v(RDROW0)=vhalf rise=1 td=2290n
.meas tran f_load when v(LOADS_B)=vhalf fall=1 td=2290n
.meas tran f_dis when v(DIS)=vhalf fall=1 td=2290n
.meas tran f_swon when v(SWN)=vhalf rise=1 td=2290n
.meas tran f_swoff when v(SWN)=vhalf fall=1 td=2290n
.meas tran f_sae when v(SAE)=vhalf rise=1 td=2290n
.meas tran f_dlon when v(DLAT)=vhalf rise=1 td=2290n
.meas tran f_dloff when v(DLAT)=vhalf fall=1 td=2290n
.meas tran f_loadoff when v(LOADS_B)=vhalf rise=1 td=2290n
.meas tran f_disoff when v(DIS)=vhalf rise=1 td=2290n
.meas tran f_saeoff when v(SAE)=vhalf fall=1 td=2290n
.meas tran f_rowoff when v(RDROW0)=vhalf fall=1 td=2290n
.meas tran f_m_row param='(min(min(f_load, f_dis), f_swon) - f_row)*1e9'
.meas tran f_m_sae param='(f_sae - f_swoff)*1e9'
.meas tran f_m_dlat param='(f_dlon - f_sae)*1e9'
.meas tran f_m_width param='(f_dloff - f_dlon)*1e9'
.meas tran f_m_off param='(f_rowoff - max(max(f_loadoff, f_disoff), f_saeoff))*1e9'
.meas tran f_develop param='(f_swoff - f_swon)*1e9'
.meas tran f_v1 find v(rd_sum) when v(SWN)=vhalf fall=1 td=2290n
.meas tran f_v2 find v(RDROW0) when v(SWN)=vhalf fall=1 td=2290n
.meas tran f_v3 find v(load_sum) when v(SWN)=vhalf fall=1 td=2290n
.meas tran f_v4 find v(LOADS_B) when v(SWN)=vhalf fall=1 td=2290n
.meas tran f_v5 find v(DIS) when v(SWN)=vhalf fall=1 td=2290n
.meas tran f_v6 find v(LOADREF_B) when v(SWN)=vhalf fall=1 td=2290n
.meas tran f_v7 find v(switch_sum) when v(SAE)=vhalf rise=1 td=2290n
.meas tran f_v8 find v(SAE) when v(DLAT)=vhalf rise=1 td=2290n
.meas tran f_v9 find v(LOADS_B) when v(DLAT)=vhalf fall=1 td=2290n
.meas tran f_v10 find v(RDROW0) when v(DLAT)=vhalf fall=1 td=2290n
.meas tran f_v11 max v(switch_sum) from=2290n to=2440n
.meas tran f_v12 find v(idle_wrong) at=2440n
.meas tran f_errors param='(f_v1 < vhalf) + (f_v1 > 1.5*v2v) + (f_v2 < vhalf) + (f_v3 < vhalf) + (f_v3 > 1.5*v2v) + (f_v4 > vhalf) + (f_v5 > vhalf) + (f_v6 < vhalf) + (f_v7 > vhalf) + (f_v8 < vhalf) + (f_v9 > vhalf) + (f_v10 < vhalf) + (f_v11 > 1.5*v2v) + (f_v12 > 0.5)'


* program pulse, address moved during it
.meas tran p_v1 find v(PGMROW1) at=1900n
.meas tran p_v2 find v(PDIN5) at=1900n
.meas tran p_v3 find v(pg_sum) at=1900n
.meas tran p_v4 find v(rd_sum) at=1900n
.meas tran p_v5 find v(DIS) at=1900n
.meas tran p_v6 find v(load_sum) at=1900n
.meas tran p_errors param='(p_v1 < vhalf) + (p_v2 < vhalf) + (p_v3 < 1.5*v2v) + (p_v3 > 2.5*v2v) + (p_v4 > vhalf) + (p_v5 < vhalf) + (p_v6 > vhalf)'

* PGM raised during read f, RD raised during a program pulse
.meas tran f_pg max v(pg_sum) from=2290n to=2540n
.meas tran g_v1 find v(PGMROW0) at=2620n
.meas tran g_v2 find v(PDBIN0) at=2620n
.meas tran g_v3 find v(pg_sum) at=2620n
.meas tran g_rd max v(rd_sum) from=2540n to=3000n
.meas tran g_errors param='(f_pg > vhalf) + (g_v1 < vhalf) + (g_v2 < vhalf) + (g_v3 > 2.5*v2v) + (g_rd > vhalf)'

* nothing stray before the first read and program
.meas tran s_pg max v(pg_sum) from=200n to=1790n
.meas tran s_rd max v(rd_sum) from=200n to=1040n
.meas tran s_idle max v(idle_wrong) from=500n to=1040n
.meas tran s_errors param='(s_pg > vhalf) + (s_rd > vhalf) + (s_idle > 0.5)'

* edges, 10 to 90 percent
.meas tran e_loads_b_rise trig v(LOADS_B) val=v10 rise=1 td=1040n targ v(LOADS_B) val=v90 rise=1 td=1040n
.meas tran e_loads_b_fall trig v(LOADS_B) val=v90 fall=1 td=1040n targ v(LOADS_B) val=v10 fall=1 td=1040n
.meas tran e_dis_rise trig v(DIS) val=v10 rise=1 td=1040n targ v(DIS) val=v90 rise=1 td=1040n
.meas tran e_dis_fall trig v(DIS) val=v90 fall=1 td=1040n targ v(DIS) val=v10 fall=1 td=1040n
.meas tran e_swn_rise trig v(SWN) val=v10 rise=1 td=1040n targ v(SWN) val=v90 rise=1 td=1040n
.meas tran e_swn_fall trig v(SWN) val=v90 fall=1 td=1040n targ v(SWN) val=v10 fall=1 td=1040n
.meas tran e_sae_rise trig v(SAE) val=v10 rise=1 td=1040n targ v(SAE) val=v90 rise=1 td=1040n
.meas tran e_sae_fall trig v(SAE) val=v90 fall=1 td=1040n targ v(SAE) val=v10 fall=1 td=1040n
.meas tran e_dlat_rise trig v(DLAT) val=v10 rise=1 td=1040n targ v(DLAT) val=v90 rise=1 td=1040n
.meas tran e_dlat_fall trig v(DLAT) val=v90 fall=1 td=1040n targ v(DLAT) val=v10 fall=1 td=1040n
.meas tran e_rdrow2_rise trig v(RDROW2) val=v10 rise=1 td=1040n targ v(RDROW2) val=v90 rise=1 td=1040n
.meas tran e_rdrow2_fall trig v(RDROW2) val=v90 fall=1 td=1040n targ v(RDROW2) val=v10 fall=1 td=1040n
.meas tran e_lw1_b_rise trig v(LW1_B) val=v10 rise=1 td=1290n targ v(LW1_B) val=v90 rise=1 td=1290n
.meas tran e_lw1_b_fall trig v(LW1_B) val=v90 fall=1 td=1290n targ v(LW1_B) val=v10 fall=1 td=1290n
.meas tran e_loadref_b_rise trig v(LOADREF_B) val=v10 rise=1 td=1290n targ v(LOADREF_B) val=v90 rise=1 td=1290n
.meas tran e_loadref_b_fall trig v(LOADREF_B) val=v90 fall=1 td=1290n targ v(LOADREF_B) val=v10 fall=1 td=1290n
.meas tran e_sw1_rise trig v(SW1) val=v10 rise=1 td=1290n targ v(SW1) val=v90 rise=1 td=1290n
.meas tran e_sw1_fall trig v(SW1) val=v90 fall=1 td=1290n targ v(SW1) val=v10 fall=1 td=1290n
.meas tran e_lw0_b_rise trig v(LW0_B) val=v10 rise=1 td=1590n targ v(LW0_B) val=v90 rise=1 td=1590n
.meas tran e_lw0_b_fall trig v(LW0_B) val=v90 fall=1 td=1590n targ v(LW0_B) val=v10 fall=1 td=1590n
.meas tran e_sw0_rise trig v(SW0) val=v10 rise=1 td=1590n targ v(SW0) val=v90 rise=1 td=1590n
.meas tran e_sw0_fall trig v(SW0) val=v90 fall=1 td=1590n targ v(SW0) val=v10 fall=1 td=1590n
.meas tran e_pgmrow1_rise trig v(PGMROW1) val=v10 rise=1 td=1790n targ v(PGMROW1) val=v90 rise=1 td=1790n
.meas tran e_pdin5_rise trig v(PDIN5) val=v10 rise=1 td=1790n targ v(PDIN5) val=v90 rise=1 td=1790n
.meas tran t_edge_max_ns param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(e_loads_b_rise, e_loads_b_fall), e_dis_rise), e_dis_fall), e_swn_rise), e_swn_fall), e_sae_rise), e_sae_fall), e_dlat_rise), e_dlat_fall), e_rdrow2_rise), e_rdrow2_fall), e_lw1_b_rise), e_lw1_b_fall), e_loadref_b_rise), e_loadref_b_fall), e_sw1_rise), e_sw1_fall), e_lw0_b_rise), e_lw0_b_fall), e_sw0_rise), e_sw0_fall), e_pgmrow1_rise), e_pdin5_rise)*1e9'

* figures
.meas tran pgm_fall when v(PGM)=vpin fall=1
.meas tran t_rwl_ns param='(a_row - a_rd)*1e9'
.meas tran t_loads_ns param='(a_load - a_rd)*1e9'
.meas tran t_sw_off_ns param='(a_swoff - a_rd)*1e9'
.meas tran t_sae_ns param='(a_sae - a_rd)*1e9'
.meas tran t_dlat_ns param='(a_dloff - a_rd)*1e9'
.meas tran t_read_end_ns param='(a_rowoff - a_rd)*1e9'
.meas tran develop_ns param='min(min(min(a_develop, b_develop), min(c_develop, e_develop)), f_develop)'
.meas tran m_row_to_load_ns param='min(min(min(a_m_row, b_m_row), min(c_m_row, e_m_row)), f_m_row)'
.meas tran m_sw_to_sae_ns param='min(min(min(a_m_sae, b_m_sae), min(c_m_sae, e_m_sae)), f_m_sae)'
.meas tran m_sae_to_dlat_ns param='min(min(min(a_m_dlat, b_m_dlat), min(c_m_dlat, e_m_dlat)), f_m_dlat)'
.meas tran dlat_width_ns param='min(min(min(a_m_width, b_m_width), min(c_m_width, e_m_width)), f_m_width)'
.meas tran m_off_to_row_ns param='min(min(min(a_m_off, b_m_off), min(c_m_off, e_m_off)), f_m_off)'
.meas tran t_rec_ns param='(e_row - pgm_fall)*1e9'
.meas tran t_delayed_end_ns param='(e_rowoff - e_rd)*1e9'
.meas tran recovery_ok param='(t_rec_ns >= 30)*(e_dloff > e_row)*(e_rowoff > e_dloff)'
.meas tran errors param='a_errors + b_errors + c_errors + e_errors + f_errors + p_errors + g_errors + s_errors'
.meas tran i_v2v avg i(VV2V) from=2850n to=3000n
.meas tran i_idle_ua param='-i_v2v*1e6'
.end
