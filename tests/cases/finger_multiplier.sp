* four fingers against one device with m
.lib PDK_LIB tt
Vd d 0 1
Vg g 0 pwl(0 0 1n 3)
Vd2 d2 0 1
Vg2 g2 0 pwl(0 0 1n 3)
X1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
X2 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
X3 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
X4 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
X5 d2 g2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6 mult=4 m=4
X6 d2 g2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=8.6 ps=8.6
.tran 10p 2n
.control
run
meas tran gate_fingers find i(vg) at=0.5n
meas tran gate_merged find i(vg2) at=0.5n
meas tran drain_fingers find i(vd) at=1.5n
meas tran drain_merged find i(vd2) at=1.5n
.endc
.end
