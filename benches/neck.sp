* tolfuse neck temperature bench
.include ../cells/tolfuse.spice

* supplies, VDD at the program supply
Vvdd vdd_source 0 pwl(0 0 100n {vpgm})
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 pwl(0 0 100n {v2v})
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 pwl(0 0 100n {vccd})
Rvccd vccd_source vccd 1

* Two 1 us program pulses into row 3 column 7, after the power-on reset: from 800 ns
* with DIN 1, then from 2400 ns with DIN 0. A and DIN change 300 ns before each PGM edge.
Vpgm pgm_source 0 pwl(0 0 800n 0 801n {vccd} 1800n {vccd} 1801n 0 2400n 0 2401n {vccd} 3400n {vccd} 3401n 0)
Rpgm pgm_source pgm 200
Va0 a0_source 0 pwl(0 0 500n 0 501n {vccd})
Ra0 a0_source a0 200
Va1 a1_source 0 pwl(0 0 500n 0 501n {vccd})
Ra1 a1_source a1 200
Va2 a2_source 0 pwl(0 0 500n 0 501n {vccd})
Ra2 a2_source a2 200
Va3 a3_source 0 pwl(0 0 500n 0 501n {vccd})
Ra3 a3_source a3 200
Va4 a4_source 0 pwl(0 0 500n 0 501n {vccd})
Ra4 a4_source a4 200
Vdin din_source 0 pwl(0 0 500n 0 501n {vccd} 2100n {vccd} 2101n 0)
Rdin din_source din 200
Vrd rd_source 0 0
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

* electro-thermal necks
* Both links of r3c7 are the electro-thermal model, fed from SL3 through a current
* sense source, and their bench links are left open and never blow. The BL-side neck
* extrapolates the kit's temperature coefficient and the BLB-side neck holds it at
* its 125 C slope. The model includes its own heads, drawn at the corner's value.
.include models/link_thermal.spice
.param ri_r3c7a=1e9 ib_r3c7a=1 ri_r3c7b=1e9 ib_r3c7b=1
Vneck_extrapolated xdut.sl3 neck_extrapolated 0
Xneck_extrapolated neck_extrapolated xdut.xarray.xr3c7_la link_thermal held=0
Vneck_held xdut.sl3 neck_held 0
Xneck_held neck_held xdut.xarray.xr3c7_lb link_thermal held=1

.tran 1n 3500n 0 10n

.control
* neck temperatures and currents
set segments = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
foreach k $segments
  save v(xneck_extrapolated.t$k) v(xneck_held.t$k)
end
save i(vneck_extrapolated) i(vneck_held)
run

* hottest segment of each neck, and the lower of the two
meas tran i_neck_extrapolated avg i(vneck_extrapolated) from=1200n to=1700n
meas tran i_neck_held avg i(vneck_held) from=2800n to=3300n
let i_neck_extrapolated_ma = i_neck_extrapolated * 1000
let i_neck_held_ma = i_neck_held * 1000
let t_neck_extrapolated_c = -1000
let t_neck_held_c = -1000
foreach k $segments
  let hottest = vecmax(v(xneck_extrapolated.t$k))
  if hottest gt t_neck_extrapolated_c
    let t_neck_extrapolated_c = hottest
  end
  let hottest = vecmax(v(xneck_held.t$k))
  if hottest gt t_neck_held_c
    let t_neck_held_c = hottest
  end
end
let t_neck_c = (t_neck_extrapolated_c + t_neck_held_c - abs(t_neck_extrapolated_c - t_neck_held_c)) / 2
print i_neck_extrapolated_ma i_neck_held_ma t_neck_extrapolated_c t_neck_held_c t_neck_c

* rise of the held neck's middle over the second half of its pulse
meas tran t_middle_half find v(xneck_held.t8) at=2900n
meas tran t_middle_end find v(xneck_held.t8) at=3400n
let t_neck_drift_k = t_middle_end - t_middle_half
print t_neck_drift_k
.endc

.end
