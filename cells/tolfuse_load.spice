* tolfuse bitline load
.subckt tolfuse_load BL BLB LOADS_B LW1_B LW0_B DIS V2V VSS

* strong load pair
XPSTRONGL BL LOADS_B V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=5.5 l=1 ad=2.75 as=2.75 pd=12 ps=12   $ 160 uA at ff, 51 uA at slowp_cold, at BL 0.1 V
XPSTRONGR BLB LOADS_B V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=5.5 l=1 ad=2.75 as=2.75 pd=12 ps=12   $ same as BL side

* weak verify loads
XPWEAKL BL LW1_B V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=2 ad=1.75 as=1.75 pd=8 ps=8   $ 28 uA at tt, equals each reference leg
XPWEAKR BLB LW0_B V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=2 ad=1.75 as=1.75 pd=8 ps=8   $ 28 uA at tt, equals each reference leg

* discharge
XNDISL BL DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3   $ clears 150 fF in under 2 ns
XNDISR BLB DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3   $ clears 150 fF in under 2 ns
.ends tolfuse_load
