* tolfuse read bench
.include ../cells/tolfuse.spice

* supplies
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 {v2v}
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 {vccd}
Rvccd vccd_source vccd 1

* Reads every 200 ns from 800 ns, after the control logic's power-on reset: in each
* row verify with DIN 1, verify with DIN 0, then normal.
* A, DIN and VFY change 50 ns before each RD edge and 130 ns after it.
Vrd rd_source 0 pulse(0 {vccd} 800n 1n 1n 20n 200n)
Rrd rd_source rd 200
Vvfy vfy_source 0 pulse(0 {vccd} 750n 1n 1n 399n 600n)
Rvfy vfy_source vfy 200
Vdin din_source 0 pulse(0 {vccd} 750n 1n 1n 199n 600n)
Rdin din_source din 200
Va3 a3_source 0 pulse(0 {vccd} 1350n 1n 1n 599n 1200n)
Ra3 a3_source a3 200
Va4 a4_source 0 pulse(0 {vccd} 1950n 1n 1n 1199n 2400n)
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
Xdut a0 a1 a2 a3 a4 din pgm rd vfy dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd v2v vccd 0 tolfuse
Cdout0 dout0 0 20f
Cdout1 dout1 0 20f
Cdout2 dout2 0 20f
Cdout3 dout3 0 20f
Cdout4 dout4 0 20f
Cdout5 dout5 0 20f
Cdout6 dout6 0 20f
Cdout7 dout7 0 20f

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

.tran 0.5n 3.2u 0 10n

.control
set wr_singlescale
set wr_vecnames
set vectors = ( v(rd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) )
foreach node xdut.xarray.xlink_r0c0a.imon xdut.xarray.xlink_r0c0b.imon xdut.xarray.xlink_r0c1a.imon xdut.xarray.xlink_r0c1b.imon xdut.xarray.xlink_r0c2a.imon xdut.xarray.xlink_r0c2b.imon xdut.xarray.xlink_r0c3a.imon xdut.xarray.xlink_r0c3b.imon xdut.xarray.xlink_r0c4a.imon xdut.xarray.xlink_r0c4b.imon xdut.xarray.xlink_r0c5a.imon xdut.xarray.xlink_r0c5b.imon xdut.xarray.xlink_r0c6a.imon xdut.xarray.xlink_r0c6b.imon xdut.xarray.xlink_r0c7a.imon xdut.xarray.xlink_r0c7b.imon xdut.xarray.xlink_r1c0a.imon xdut.xarray.xlink_r1c0b.imon xdut.xarray.xlink_r1c1a.imon xdut.xarray.xlink_r1c1b.imon xdut.xarray.xlink_r1c2a.imon xdut.xarray.xlink_r1c2b.imon xdut.xarray.xlink_r1c3a.imon xdut.xarray.xlink_r1c3b.imon xdut.xarray.xlink_r1c4a.imon xdut.xarray.xlink_r1c4b.imon xdut.xarray.xlink_r1c5a.imon xdut.xarray.xlink_r1c5b.imon xdut.xarray.xlink_r1c6a.imon xdut.xarray.xlink_r1c6b.imon xdut.xarray.xlink_r1c7a.imon xdut.xarray.xlink_r1c7b.imon xdut.xarray.xlink_r2c0a.imon xdut.xarray.xlink_r2c0b.imon xdut.xarray.xlink_r2c1a.imon xdut.xarray.xlink_r2c1b.imon xdut.xarray.xlink_r2c2a.imon xdut.xarray.xlink_r2c2b.imon xdut.xarray.xlink_r2c3a.imon xdut.xarray.xlink_r2c3b.imon xdut.xarray.xlink_r2c4a.imon xdut.xarray.xlink_r2c4b.imon xdut.xarray.xlink_r2c5a.imon xdut.xarray.xlink_r2c5b.imon xdut.xarray.xlink_r2c6a.imon xdut.xarray.xlink_r2c6b.imon xdut.xarray.xlink_r2c7a.imon xdut.xarray.xlink_r2c7b.imon xdut.xarray.xlink_r3c0a.imon xdut.xarray.xlink_r3c0b.imon xdut.xarray.xlink_r3c1a.imon xdut.xarray.xlink_r3c1b.imon xdut.xarray.xlink_r3c2a.imon xdut.xarray.xlink_r3c2b.imon xdut.xarray.xlink_r3c3a.imon xdut.xarray.xlink_r3c3b.imon xdut.xarray.xlink_r3c4a.imon xdut.xarray.xlink_r3c4b.imon xdut.xarray.xlink_r3c5a.imon xdut.xarray.xlink_r3c5b.imon xdut.xarray.xlink_r3c6a.imon xdut.xarray.xlink_r3c6b.imon xdut.xarray.xlink_r3c7a.imon xdut.xarray.xlink_r3c7b.imon
  set vectors = ( $vectors v($node) )
end
save $vectors

* run the checkerboard, then its inverse
run
wrdata read_checker.dat $vectors
* the inverse, set with alter on every link's Vset source (1 V per kohm) so that the
* netlist is parsed once: a cell whose BL-side link was blown gets intact links of 120
* and 200 ohm and a blown BLB-side link, and the other way round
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
run
wrdata read_inverse.dat $vectors
.endc

.end
