* tolfuse normal-read threshold bench
.include ../cells/tolfuse.spice

* supplies, up together in 100 ns
Vvdd vdd_source 0 pwl(0 0 100n {vdd})
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 pwl(0 0 100n {v2v})
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 pwl(0 0 100n {vccd})
Rvccd vccd_source vccd 1

* One normal read of row 3 at 800 ns, after the control logic's power-on reset. Column 7, farthest from the row driver and
* the sense amplifiers' control, holds the bit under test: its BLB link is 200 ohm and
* its BL link is bisected. The rest of the row is a checkerboard.
Vrd rd_source 0 pwl(0 0 800n 0 801n {vccd} 821n {vccd} 822n 0)
Rrd rd_source rd 200
Va3 a3_source 0 pwl(0 0 150n 0 151n {vccd})
Ra3 a3_source a3 200
Va4 a4_source 0 pwl(0 0 150n 0 151n {vccd})
Ra4 a4_source a4 200
Va0 a0_source 0 0
Ra0 a0_source a0 200
Va1 a1_source 0 0
Ra1 a1_source a1 200
Va2 a2_source 0 0
Ra2 a2_source a2 200
Vdin din_source 0 0
Rdin din_source din 200
Vvfy vfy_source 0 0
Rvfy vfy_source vfy 200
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

.param ri_r3c7a=1k ri_r3c7b=200
.param ri_r3c0a=150 ri_r3c0b=20k
.param ri_r3c1a=20k ri_r3c1b=150
.param ri_r3c2a=150 ri_r3c2b=20k
.param ri_r3c3a=20k ri_r3c3b=150
.param ri_r3c4a=150 ri_r3c4b=20k
.param ri_r3c5a=20k ri_r3c5b=150
.param ri_r3c6a=150 ri_r3c6b=20k

.tran 0.5n 920n 0 10n

.control
save v(dout7) v(vccd)
* Bisect in log steps from 0.2 to 2.5 kohm until within 2 %. The first read is 2 % above
* the 200 ohm partner: a bit that already reads blown there ends at once, at 0.20 kohm,
* and any other starts the bisection from that read. A threshold outside the range ends
* within 2 % of the end it lies beyond, so one above the 2 kohm limit still fails it.
* The link under test is set with alter on its Vset source (1 V per kohm), so the
* netlist is parsed once.
* vectors made before the first run stay in the const plot across runs
let low = 200
let high = 2500
let middle = low * 1.02
let middle_k = 0
let last = 0
let steps = 0
let r_kohm = 0
while (high / low gt 1.02) & (steps lt 12)
  let steps = steps + 1
  let middle_k = middle / 1000
  alter v.xdut.xarray.xlink_r3c7a.vset dc = $&middle_k
  run
  let last = length(v(dout7)) - 1
  if v(dout7)[last] gt v(vccd)[last] / 2
    let high = middle
  else
    let low = middle
  end
  let middle = sqrt(low * high)
end
let r_kohm = sqrt(low * high) / 1000
print steps
print r_kohm
.endc

.end
