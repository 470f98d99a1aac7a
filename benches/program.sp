* tolfuse program current bench
.include ../cells/tolfuse.spice

* supplies, VDD at the program supply
Vvdd vdd_source 0 pwl(0 0 100n {vpgm})
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 pwl(0 0 100n {v2v})
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 pwl(0 0 100n {vccd})
Rvccd vccd_source vccd 1

* Two 1 us program pulses from 800 ns, after the power-on reset: row 0 column 7
* (farthest along SL) into its BL link at 200 ohm, then row 0 column 0 (nearest) into
* its BLB link at 120 ohm. A and DIN change 300 ns before each PGM edge, and the links
* are set never to blow. RD rises 2 ns after the second pulse ends, on the same row,
* so the read must wait until SL is back at 0 V.
* A normal read of row 1 column 2 with DIN 0 then starts at 3900 ns and RD is left
* high. A and DIN move to row 2 column 5 with DIN 1 at 4300 ns, and a third pulse runs
* from 4600 to 5600 ns, so it must reach r2c5a alone, not the read's r1c2b.
Vpgm pgm_source 0 pwl(0 0 800n 0 801n {vccd} 1800n {vccd} 1801n 0 2400n 0 2401n {vccd} 3400n {vccd} 3401n 0
+ 4600n 0 4601n {vccd} 5600n {vccd} 5601n 0)
Rpgm pgm_source pgm 200
Va0 a0_source 0 pwl(0 0 500n 0 501n {vccd} 2100n {vccd} 2101n 0 4300n 0 4301n {vccd})
Ra0 a0_source a0 200
Va1 a1_source 0 pwl(0 0 500n 0 501n {vccd} 2100n {vccd} 2101n 0 3700n 0 3701n {vccd} 4300n {vccd} 4301n 0)
Ra1 a1_source a1 200
Va2 a2_source 0 pwl(0 0 500n 0 501n {vccd} 2100n {vccd} 2101n 0 4300n 0 4301n {vccd})
Ra2 a2_source a2 200
Vdin din_source 0 pwl(0 0 500n 0 501n {vccd} 2100n {vccd} 2101n 0 4300n 0 4301n {vccd})
Rdin din_source din 200
Va3 a3_source 0 pwl(0 0 3700n 0 3701n {vccd} 4300n {vccd} 4301n 0)
Ra3 a3_source a3 200
Va4 a4_source 0 pwl(0 0 4300n 0 4301n {vccd})
Ra4 a4_source a4 200
Vrd rd_source 0 pwl(0 0 3403n 0 3404n {vccd} 3424n {vccd} 3425n 0 3900n 0 3901n {vccd} 6500n {vccd} 6501n 0)
Rrd rd_source rd 200
Vvfy vfy_source 0 0
Rvfy vfy_source vfy 200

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

.param ri_r0c7a=200 ib_r0c7a=1 ri_r0c0b=120 ib_r0c0b=1 ri_r2c5a=200 ib_r2c5a=1 ib_r1c2b=1

.tran 1n 5800n 0 10n

.control
save v(xdut.rwl0)
* every link's current monitor
set links = ( xdut.xarray.xlink_r0c0a.imon xdut.xarray.xlink_r0c0b.imon xdut.xarray.xlink_r0c1a.imon xdut.xarray.xlink_r0c1b.imon xdut.xarray.xlink_r0c2a.imon xdut.xarray.xlink_r0c2b.imon xdut.xarray.xlink_r0c3a.imon xdut.xarray.xlink_r0c3b.imon xdut.xarray.xlink_r0c4a.imon xdut.xarray.xlink_r0c4b.imon xdut.xarray.xlink_r0c5a.imon xdut.xarray.xlink_r0c5b.imon xdut.xarray.xlink_r0c6a.imon xdut.xarray.xlink_r0c6b.imon xdut.xarray.xlink_r0c7a.imon xdut.xarray.xlink_r0c7b.imon xdut.xarray.xlink_r1c0a.imon xdut.xarray.xlink_r1c0b.imon xdut.xarray.xlink_r1c1a.imon xdut.xarray.xlink_r1c1b.imon xdut.xarray.xlink_r1c2a.imon xdut.xarray.xlink_r1c2b.imon xdut.xarray.xlink_r1c3a.imon xdut.xarray.xlink_r1c3b.imon xdut.xarray.xlink_r1c4a.imon xdut.xarray.xlink_r1c4b.imon xdut.xarray.xlink_r1c5a.imon xdut.xarray.xlink_r1c5b.imon xdut.xarray.xlink_r1c6a.imon xdut.xarray.xlink_r1c6b.imon xdut.xarray.xlink_r1c7a.imon xdut.xarray.xlink_r1c7b.imon xdut.xarray.xlink_r2c0a.imon xdut.xarray.xlink_r2c0b.imon xdut.xarray.xlink_r2c1a.imon xdut.xarray.xlink_r2c1b.imon xdut.xarray.xlink_r2c2a.imon xdut.xarray.xlink_r2c2b.imon xdut.xarray.xlink_r2c3a.imon xdut.xarray.xlink_r2c3b.imon xdut.xarray.xlink_r2c4a.imon xdut.xarray.xlink_r2c4b.imon xdut.xarray.xlink_r2c5a.imon xdut.xarray.xlink_r2c5b.imon xdut.xarray.xlink_r2c6a.imon xdut.xarray.xlink_r2c6b.imon xdut.xarray.xlink_r2c7a.imon xdut.xarray.xlink_r2c7b.imon xdut.xarray.xlink_r3c0a.imon xdut.xarray.xlink_r3c0b.imon xdut.xarray.xlink_r3c1a.imon xdut.xarray.xlink_r3c1b.imon xdut.xarray.xlink_r3c2a.imon xdut.xarray.xlink_r3c2b.imon xdut.xarray.xlink_r3c3a.imon xdut.xarray.xlink_r3c3b.imon xdut.xarray.xlink_r3c4a.imon xdut.xarray.xlink_r3c4b.imon xdut.xarray.xlink_r3c5a.imon xdut.xarray.xlink_r3c5b.imon xdut.xarray.xlink_r3c6a.imon xdut.xarray.xlink_r3c6b.imon xdut.xarray.xlink_r3c7a.imon xdut.xarray.xlink_r3c7b.imon )
foreach node $links
  save v($node)
end
run
meas tran i_200 avg v(xdut.xarray.xlink_r0c7a.imon) from=1300n to=1700n
meas tran i_120 avg v(xdut.xarray.xlink_r0c0b.imon) from=2900n to=3300n
let i_200_ma = i_200 * 1000
let i_120_ma = i_120 * 1000
print i_200_ma i_120_ma

* peak link current while row 0's RWL is up in the read after the second pulse
let after = (time gt 3.402e-6) & (v(xdut.rwl0) gt 0.5)
let peak = 0
foreach node $links
  let link_peak = vecmax(abs(v($node)) * after)
  if link_peak gt peak
    let peak = link_peak
  end
end
let i_link_after_program_ua = peak * 1e6
print i_link_after_program_ua

* third pulse with RD still high: the addressed link, and every other link
* The other links are judged from 100 ns after PGM rises to 50 ns before it falls.
* Each SL or PD edge charges the drains of the row's cells through their links, about
* 430 uA for 1 to 2 ns at ff in every pulse; that peak is printed as i_edge_other_ua.
meas tran i_addressed avg v(xdut.xarray.xlink_r2c5a.imon) from=5000n to=5400n
let i_rd_high_addressed_ma = i_addressed * 1000
let settled = (time gt 4700e-9) & (time lt 5550e-9)
let edges = (time gt 4550e-9) & (time lt 5700e-9)
let peak = 0
let edge_peak = 0
foreach node $links
  strcmp addressed $node "xdut.xarray.xlink_r2c5a.imon"
  if $addressed ne 0
    let link_peak = vecmax(abs(v($node)) * settled)
    if link_peak gt peak
      let peak = link_peak
    end
    let link_peak = vecmax(abs(v($node)) * edges)
    if link_peak gt edge_peak
      let edge_peak = link_peak
    end
  end
end
let i_rd_high_other_ua = peak * 1e6
let i_edge_other_ua = edge_peak * 1e6
print i_rd_high_addressed_ma i_rd_high_other_ua i_edge_other_ua

.endc

.end
