* tolfuse PD column driver
.subckt tolfuse_pddrv PDIN PDBIN PD PDB VDD V2V VSS

* input inverters
XINA_P PDINN PDIN V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XINA_N PDINN PDIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XINB_P PDBINN PDBIN V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XINB_N PDBINN PDBIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* level shifter for PD
XLSA_P1 OUTAB OUTA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84   $ weak, a 1.15 V input flips it at fs -40 C 5.5 V
XLSA_P2 OUTA OUTAB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLSA_N1 OUTAB PDIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XLSA_N2 OUTA PDINN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XLSA_N3 OUTA CLAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9   $ sets the off state before V2V is up

* level shifter for PDB
XLSB_P1 OUTBB OUTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLSB_P2 OUTB OUTBB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLSB_N1 OUTBB PDBIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XLSB_N2 OUTB PDBINN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XLSB_N3 OUTB CLAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* PD gating and driver
XNDA_P1 GATEA OUTA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XNDA_P2 GATEA CLAMPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XNDA_N1 GATEA OUTA NDAMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XNDA_N2 NDAMID CLAMPB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XPD_P PD GATEA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33   $ 4 program gates and 60 fF wire
XPD_N PD GATEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3   $ slow fall keeps SL tied low while the row switch turns off

* PDB gating and driver
XNDB_P1 GATEB OUTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XNDB_P2 GATEB CLAMPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XNDB_N1 GATEB OUTB NDBMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XNDB_N2 NDBMID CLAMPB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XPDB_P PDB GATEB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
XPDB_N PDB GATEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* V2V presence detector
* The load PMOS takes its gate from V2V, so it draws under 0.5 uA at 3.3 V once V2V is up.
XDET_P DETR V2V VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.21 as=0.21 pd=1.84 ps=1.84   $ raises DETR within 20 ns of V2V falling at ss
XDET_N DETR V2V VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84   $ trips at 0.7 to 1.6 V of V2V
XDET_C VDD DETR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9   $ outweighs the long load's gate, so DETR follows a VDD ramp
XCLB_P CLAMPB DETR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84   $ weak, so CLAMPB falls once DETR passes Vtn
XCLB_N CLAMPB DETR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XCL_P CLAMP CLAMPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XCL_N CLAMP CLAMPB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends tolfuse_pddrv
