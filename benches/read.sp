* tolfuse read bench
.include ../cells/tolfuse.spice

* supplies
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 {v2v}
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 {vccd}
Rvccd vccd_source vccd 1

* Reads every 200 ns from 800 ns, after the control logic's power-on reset, 12 of
* the checkerboard and then 12 of its inverse. Each half reads the rows in verify,
* with the DIN order swapped from row to row so that every DOUT changes at every
* read, then all four rows back to back in normal mode, as at power-up (rows 0 to 3
* in the checkerboard, 3 to 0 in the inverse). A, DIN and VFY change 50 ns before
* each RD edge.
Vrd rd_source 0 pulse(0 {vccd} 800n 1n 1n 20n 200n 24)
Rrd rd_source rd 200
Vvfy vfy_source 0 pwl(0 0 750n 0 751n {vccd} 2350n {vccd} 2351n 0 3150n 0 3151n {vccd} 4750n {vccd} 4751n 0)
Rvfy vfy_source vfy 200
Vdin din_source 0 pwl(0 0 750n 0 751n {vccd} 950n {vccd} 951n 0 1350n 0 1351n {vccd} 1750n {vccd} 1751n 0
+ 2150n 0 2151n {vccd} 2350n {vccd} 2351n 0 3350n 0 3351n {vccd} 3750n {vccd} 3751n 0 4150n 0 4151n {vccd}
+ 4550n {vccd} 4551n 0)
Rdin din_source din 200
Va3 a3_source 0 pwl(0 0 1150n 0 1151n {vccd} 1550n {vccd} 1551n 0 1950n 0 1951n {vccd} 2350n {vccd} 2351n 0
+ 2550n 0 2551n {vccd} 2750n {vccd} 2751n 0 2950n 0 2951n {vccd} 3150n {vccd} 3151n 0 3550n 0 3551n {vccd}
+ 3950n {vccd} 3951n 0 4350n 0 4351n {vccd} 4950n {vccd} 4951n 0 5150n 0 5151n {vccd} 5350n {vccd} 5351n 0)
Ra3 a3_source a3 200
Va4 a4_source 0 pwl(0 0 1550n 0 1551n {vccd} 2350n {vccd} 2351n 0 2750n 0 2751n {vccd} 3150n {vccd} 3151n 0
+ 3950n 0 3951n {vccd} 5150n {vccd} 5151n 0)
Ra4 a4_source a4 200
Va0 a0_source 0 0
Ra0 a0_source a0 200
Va1 a1_source 0 0
Ra1 a1_source a1 200
Va2 a2_source 0 0
Ra2 a2_source a2 200
Vpgm pgm_source 0 0
Rpgm pgm_source pgm 200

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

* Checkerboard: bit (r, c) is 1 where r + c is odd, so its BL-side link (a) is
* blown. Intact links are 120 ohm on the BL side and 200 ohm on the BLB side.
.param blown=20k
.param ri_r0c0a=120 ri_r0c0b={blown}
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
.param ri_r2c0a=120 ri_r2c0b={blown}
.param ri_r2c1a={blown} ri_r2c1b=200
.param ri_r2c2a=120 ri_r2c2b={blown}
.param ri_r2c3a={blown} ri_r2c3b=200
.param ri_r2c4a=120 ri_r2c4b={blown}
.param ri_r2c5a={blown} ri_r2c5b=200
.param ri_r2c6a=120 ri_r2c6b={blown}
.param ri_r2c7a={blown} ri_r2c7b=200
.param ri_r3c0a={blown} ri_r3c0b=200
.param ri_r3c1a=120 ri_r3c1b={blown}
.param ri_r3c2a={blown} ri_r3c2b=200
.param ri_r3c3a=120 ri_r3c3b={blown}
.param ri_r3c4a={blown} ri_r3c4b=200
.param ri_r3c5a=120 ri_r3c5b={blown}
.param ri_r3c6a={blown} ri_r3c6b=200
.param ri_r3c7a=120 ri_r3c7b={blown}

* The run ends 100 ns after the last RD edge, long past the slowest DOUT edge.
.tran 0.5n 5.5u 0 10n

.control
set wr_singlescale
set wr_vecnames
set vectors = ( v(rd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) )
foreach r 0 1 2 3
  foreach c 0 1 2 3 4 5 6 7
    set vectors = ( $vectors v(xdut.xarray.xlink_r{$r}c{$c}a.imon) v(xdut.xarray.xlink_r{$r}c{$c}b.imon) )
  end
end
save $vectors

* read the checkerboard
stop when time > 3.1u
run

* Swap every cell to the inverse between the two halves with alter on each link's
* Vset (1 V per kohm), so the netlist is parsed once and the first inverse read
* follows the last normal read of the checkerboard.
foreach r 0 1 2 3
  foreach c 0 1 2 3 4 5 6 7
    let was_one = @v.xdut.xarray.xlink_r{$r}c{$c}a.vset[dc] gt 1
    if was_one
      alter v.xdut.xarray.xlink_r{$r}c{$c}a.vset dc = 0.12
      alter v.xdut.xarray.xlink_r{$r}c{$c}b.vset dc = 20
    else
      alter v.xdut.xarray.xlink_r{$r}c{$c}a.vset dc = 20
      alter v.xdut.xarray.xlink_r{$r}c{$c}b.vset dc = 0.2
    end
  end
end

* read the inverse
delete all
resume
wrdata read.dat $vectors
.endc

.end
