* tolfuse view timing bench
.include ../cells/tolfuse.spice

* supplies
* VDD is the read supply for the plain reads and rises to the program supply
* before the pulse, as a tester raises it.
Vvdd vdd_source 0 pwl(0 0 100n {vdd} 2000n {vdd} 2400n {vpgm})
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 pwl(0 0 100n {v2v})
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 pwl(0 0 100n {vccd})
Rvccd vccd_source vccd 1

* Reads every 200 ns from 800 ns: normal row 0, normal row 1, verify row 1 with
* DIN 0 and with DIN 1, normal row 0 and normal row 1, so that every DOUT changes
* at every read after the first. A, DIN and VFY change 50 ns before each RD edge.
* Then a 600 ns pulse on the BL link of row 0, column 0, from 2600 ns, and a normal
* read of row 0 raised 2 ns after PGM falls, which the program recovery holds back.
Vrd rd_source 0 pwl(0 0 800n 0 801n {vccd} 821n {vccd} 822n 0
+ 1000n 0 1001n {vccd} 1021n {vccd} 1022n 0 1200n 0 1201n {vccd} 1221n {vccd} 1222n 0
+ 1400n 0 1401n {vccd} 1421n {vccd} 1422n 0 1600n 0 1601n {vccd} 1621n {vccd} 1622n 0
+ 1800n 0 1801n {vccd} 1821n {vccd} 1822n 0 3202n 0 3203n {vccd} 3223n {vccd} 3224n 0)
Rrd rd_source rd 200
Va3 a3_source 0 pwl(0 0 950n 0 951n {vccd} 1550n {vccd} 1551n 0 1750n 0 1751n {vccd} 1850n {vccd} 1851n 0)
Ra3 a3_source a3 200
Vvfy vfy_source 0 pwl(0 0 1150n 0 1151n {vccd} 1550n {vccd} 1551n 0)
Rvfy vfy_source vfy 200
Vdin din_source 0 pwl(0 0 1350n 0 1351n {vccd} 1550n {vccd} 1551n 0 1850n 0 1851n {vccd})
Rdin din_source din 200
Vpgm pgm_source 0 pwl(0 0 2600n 0 2601n {vccd} 3200n {vccd} 3201n 0)
Rpgm pgm_source pgm 200
Va0 a0_source 0 0
Ra0 a0_source a0 200
Va1 a1_source 0 0
Ra1 a1_source a1 200
Va2 a2_source 0 0
Ra2 a2_source a2 200
Va4 a4_source 0 0
Ra4 a4_source a4 200

* macro, DOUT into 20 fF
Xdut a0 a1 a2 a3 a4 din pgm rd vfy msel0 msel1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 ready vdd v2v vccd 0 tolfuse
Vmsel0 msel0 0 0
Vmsel1 msel1 0 0
Cdout0 dout0 0 20f
Cdout1 dout1 0 20f
Cdout2 dout2 0 20f
Cdout3 dout3 0 20f
Cdout4 dout4 0 20f
Cdout5 dout5 0 20f
Cdout6 dout6 0 20f
Cdout7 dout7 0 20f
Cready ready 0 20f

* Checkerboard of rows 0 and 1: bit (r, c) is 1 where r + c is odd, so its BL-side
* link (a) is blown. Intact links are 120 ohm on the BL side and 200 ohm on the BLB
* side. The pulsed link never blows, so row 0 reads the same after the pulse.
.param blown=20k
.param ri_r0c0a=120 ri_r0c0b={blown} ib_r0c0a=1
.param ri_r0c1a={blown} ri_r0c1b=200
.param ri_r0c2a=120 ri_r0c2b={blown}
.param ri_r0c3a={blown} ri_r0c3b=200
.param ri_r0c4a=120 ri_r0c4b={blown}
.param ri_r0c5a={blown} ri_r0c5b=200
.param ri_r0c6a=120 ri_r0c6b={blown}
.param ri_r0c7a={blown} ri_r0c7b=200
.param ri_r1c0a={blown} ri_r1c0b=200
.param ri_r1c1a=120 ri_r1c1b={blown}
.param ri_r1c2a={blown} ri_r1c2b=200
.param ri_r1c3a=120 ri_r1c3b={blown}
.param ri_r1c4a={blown} ri_r1c4b=200
.param ri_r1c5a=120 ri_r1c5b={blown}
.param ri_r1c6a={blown} ri_r1c6b=200
.param ri_r1c7a=120 ri_r1c7b={blown}

* The run ends 176 ns after the held read's RD edge.
.tran 0.5n 3.4u 0 10n

.control
set wr_singlescale
set wr_vecnames
save v(rd) v(pgm) v(xdut.rdrow0) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
run
wrdata view_timing.dat v(rd) v(pgm) v(xdut.rdrow0) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc

.end
