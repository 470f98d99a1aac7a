* tolfuse sense amplifier
.subckt tolfuse_sa BL BLB REF SWN SW1 SW0 SAE DIS DLAT DOUT V2V VCCD VSS

* input switches
XNSWNP BL SWN INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5   $ settles the hold capacitor at slowp_cold
XNSWNN BLB SWN INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
XNSW1P BL SW1 INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
XNSW1N REF SW1 INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
XNSW0P BLB SW0 INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
XNSW0N REF SW0 INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5

* The inputs are held on 200 fF each, several times the input gate, so
* switch charge and the tail edge at SAE move them by tens of millivolts
* rather than flipping the sign. Each INN hangs on REF in a verify read, so
* REF carries eight of them while a bitline carries one.
XCHOLDP INP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHOLDN INN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* hold capacitor clear
* Ground both held inputs whenever the bitlines are discharged. Otherwise the
* last read's 0.9 V stays on them and is dumped through the next row's intact
* link when the switches close.
XNCLRP INP DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3   $ clears 200 fF in a few ns
XNCLRN INN DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* enable inverter
XPSAEB SAEB SAE V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
XNSAEB SAEB SAE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* latch tail and PMOS input pair
XPTAIL TAIL SAEB V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.0 as=2.0 pd=9 ps=9
XPINN OUTP INN TAIL V2V sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=6.0 as=6.0 pd=25 ps=25   $ 12 um2 for a small offset
XPINP OUTN INP TAIL V2V sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=6.0 as=6.0 pd=25 ps=25   $ 12 um2 for a small offset

* cross-coupled NMOS
XNCROSSP OUTP OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.0 as=2.0 pd=9 ps=9   $ decides in 3 ns at slowp_cold
XNCROSSN OUTN OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.0 as=2.0 pd=9 ps=9   $ decides in 3 ns at slowp_cold

* reset while SAE is low
XNRSTP OUTP SAEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XNRSTN OUTN SAEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* latch output buffers
* Drive the write stacks through inverters, so the latch outputs see the same
* load whatever the output latch holds.
XPBUFP OUTPB OUTP V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XNBUFP OUTPB OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XPBUFN OUTNB OUTN V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XNBUFN OUTNB OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* output latch write
* QB falls when OUTN stays low (INP above INN), Q falls when OUTP stays low.
* The DLAT device sits next to VSS, so DLAT edges reach the held side only
* through a device that is off.
XNSETQ QB OUTNB SETQ VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.0 as=3.0 pd=13 ps=13
XNWRQB SETQ DLAT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.0 as=3.0 pd=13 ps=13   $ flips the latch within DLAT at slown_cold
XNCLRQ Q OUTPB CLRQ VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.0 as=3.0 pd=13 ps=13
XNWRQ CLRQ DLAT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.0 as=3.0 pd=13 ps=13   $ flips the latch within DLAT at slown_cold

* output latch keepers
XPKEEPQ Q QB V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2   $ weak, so the write stack wins with the 5 V PMOS fast
XNKEEPQ Q QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XPKEEPQB QB Q V2V V2V sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2   $ weak, so the write stack wins with the 5 V PMOS fast
XNKEEPQB QB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* Cross to VCCD in thick oxide. The PMOS gate sits at V2V, above its
* source, so it is held off rather than stressed.
XPLEVEL DOUTB Q VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
XNLEVEL DOUTB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* output buffer
XPOUT DOUT DOUTB VCCD VCCD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 fF in well under 1 ns
XNOUT DOUT DOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tolfuse_sa
