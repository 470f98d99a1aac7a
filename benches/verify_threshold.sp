* tolfuse verify threshold bench
.include ../cells/tolfuse.spice

* supplies, up together in 100 ns
Vvdd vdd_source 0 pwl(0 0 100n {vdd})
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 pwl(0 0 100n {v2v})
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 pwl(0 0 100n {vccd})
Rvccd vccd_source vccd 1

* One verify read of row 2 with DIN 1 at 800 ns, after the control logic's power-on reset. Column 4 holds the bit under
* test: its BL link is bisected against the reference and its BLB link is 200 ohm.
* The other seven cells of the row are either all intact (the most SL current) or
* all blown on the BL side, so their sense amplifiers resolve 0 in one case and 1 in
* the other.
Vrd rd_source 0 pwl(0 0 800n 0 801n {vccd} 821n {vccd} 822n 0)
Rrd rd_source rd 200
Va4 a4_source 0 pwl(0 0 150n 0 151n {vccd})
Ra4 a4_source a4 200
Vdin din_source 0 pwl(0 0 150n 0 151n {vccd})
Rdin din_source din 200
Vvfy vfy_source 0 pwl(0 0 150n 0 151n {vccd})
Rvfy vfy_source vfy 200
Va0 a0_source 0 0
Ra0 a0_source a0 200
Va1 a1_source 0 0
Ra1 a1_source a1 200
Va2 a2_source 0 0
Ra2 a2_source a2 200
Va3 a3_source 0 0
Ra3 a3_source a3 200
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

.param ri_r2c4a=8k ri_r2c4b=200
.param ri_r2c0a=150 ri_r2c0b=150
.param ri_r2c1a=150 ri_r2c1b=150
.param ri_r2c2a=150 ri_r2c2b=150
.param ri_r2c3a=150 ri_r2c3b=150
.param ri_r2c5a=150 ri_r2c5b=150
.param ri_r2c6a=150 ri_r2c6b=150
.param ri_r2c7a=150 ri_r2c7b=150

.tran 0.5n 920n 0 10n

.control
save v(dout4) v(vccd)
* Bisect in log steps from 2.5 to 30 kohm until within 2 %, first with the rest of the row
* intact. With the rest blown the search starts within 10 % of the first result, as the
* two differ by little, and goes back to the whole range if the threshold is not there.
* A threshold outside the whole range ends within 2 % of the end it lies beyond.
* vectors made before the first run stay in the const plot across runs
let low = 0
let high = 0
let middle = 0
let middle_k = 0
let last = 0
let steps = 0
let r_kohm = 0
let r_intact_kohm = 0
let r_blown_kohm = 0
let start_low = 0
let start_high = 0
* The other cells of the row are set with alter on their links' Vset sources (1 V per
* kohm), and so is the link under test, so the netlist is parsed once.
foreach case 0 1
  if $case = 1
    foreach c 0 1 2 3 5 6 7
      alter v.xdut.xarray.xlink_r2c{$c}a.vset dc = 50
      alter v.xdut.xarray.xlink_r2c{$c}b.vset dc = 0.2
    end
  end
  let low = 2500
  let high = 30000
  if $case = 1
    let low = r_intact_kohm * 1000 / 1.1
    let high = r_intact_kohm * 1000 * 1.1
  end
  let start_low = low
  let start_high = high
  let steps = 0
  while (high / low gt 1.02) & (steps lt 20)
    let middle = sqrt(low * high)
    let steps = steps + 1
    let middle_k = middle / 1000
    alter v.xdut.xarray.xlink_r2c4a.vset dc = $&middle_k
    run
    let last = length(v(dout4)) - 1
    if v(dout4)[last] gt v(vccd)[last] / 2
      let high = middle
    else
      let low = middle
    end
    * a bracket that never moved one of its ends held no threshold: search the whole range
    if (high / low le 1.02) & ((low eq start_low) | (high eq start_high)) & (start_low gt 2500)
      let low = 2500
      let high = 30000
      let start_low = low
      let start_high = high
    end
  end
  let r_kohm = sqrt(low * high) / 1000
  if $case = 0
    let r_intact_kohm = r_kohm
    print r_intact_kohm
  else
    let r_blown_kohm = r_kohm
    print r_blown_kohm
  end
  print r_kohm
end
.endc

.end
