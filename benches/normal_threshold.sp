* tolfuse normal-read threshold bench
.include ../cells/tolfuse.spice

* supplies, up together in 100 ns
Vvdd vdd_source 0 pwl(0 0 100n {vdd})
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 pwl(0 0 100n {v2v})
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 pwl(0 0 100n {vccd})
Rvccd vccd_source vccd 1

* Normal reads of row 3 every 300 ns from 800 ns, after the control logic's power-on
* reset. The first read only sets up the history that every later read follows. Column 7,
* farthest from the row driver and the sense amplifiers' control, has its BL link
* searched against a 200 ohm BLB link, and column 6 its BLB link against a 200 ohm BL
* link, so each read decides both sides. The rest of the row is a checkerboard.
Vrd rd_source 0 pulse(0 {vccd} 800n 1n 1n 20n 300n)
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

.param ri_r3c7a=204 ri_r3c7b=200
.param ri_r3c6a=200 ri_r3c6b=204
.param ri_r3c0a=150 ri_r3c0b=20k
.param ri_r3c1a=20k ri_r3c1b=150
.param ri_r3c2a=150 ri_r3c2b=20k
.param ri_r3c3a=20k ri_r3c3b=150
.param ri_r3c4a=150 ri_r3c4b=20k
.param ri_r3c5a=20k ri_r3c5b=150

.tran 0.5n 3.8u 0 10n

.control
save v(dout6) v(dout7) v(vccd)

* One transient holds the whole search. It stops 50 ns before each read, the links
* under test are set with alter on their Vset sources (1 V per kohm), and it resumes, so
* the netlist is parsed and the supplies come up once. Vectors made before the first
* run stay in the const plot across the stops.
let period = 300e-9
let first = 800e-9
let low_bl = 200
let high_bl = 2500
let low_blb = 200
let high_blb = 2500
let test_bl = 204
let test_blb = 204
let test_k = 0
let reads = 0
let last = 0
let level = 0
let stop_at = first + period - 50e-9
let r_bl_kohm = 0
let r_blb_kohm = 0
let r_kohm = 0
let broken = 0

* power up and read once
stop when time > $&stop_at
run

* Bisect each side in log steps from 0.2 to 2.5 kohm until within 2 %. The first
* decision is 2 % above the 200 ohm partner, so a bit that already reads blown there
* ends at once at 0.20 kohm. The second is at 234 ohm (eight 2 % steps), not at the
* middle, because most thresholds lie just above the partner: below it three more reads
* finish, above it seven. One that never reads blown ends within 2 % of 2.5 kohm and
* still fails the 2 kohm limit. Nine reads always finish both sides.
while (reads lt 9) & ((high_bl / low_bl gt 1.02) | (high_blb / low_blb gt 1.02))
  let test_k = test_bl / 1000
  alter v.xdut.xarray.xlink_r3c7a.vset dc = $&test_k
  let test_k = test_blb / 1000
  alter v.xdut.xarray.xlink_r3c6b.vset dc = $&test_k
  let reads = reads + 1
  let stop_at = first + (reads + 1) * period - 50e-9
  delete all
  stop when time > $&stop_at
  resume

  * take the decisions, DOUT 1 when the BL link reads blown
  let last = length(v(dout7)) - 1
  let level = v(vccd)[last]
  if (v(dout7)[last] gt 0.2 * level) & (v(dout7)[last] lt 0.8 * level)
    let broken = 1
  end
  if (v(dout6)[last] gt 0.2 * level) & (v(dout6)[last] lt 0.8 * level)
    let broken = 1
  end
  if high_bl / low_bl gt 1.02
    if v(dout7)[last] gt level / 2
      let high_bl = test_bl
    else
      let low_bl = test_bl
    end
    let test_bl = sqrt(low_bl * high_bl)
    if (reads eq 1) & (high_bl eq 2500)
      let test_bl = 234.3
    end
  end
  if high_blb / low_blb gt 1.02
    if v(dout6)[last] lt level / 2
      let high_blb = test_blb
    else
      let low_blb = test_blb
    end
    let test_blb = sqrt(low_blb * high_blb)
    if (reads eq 1) & (high_blb eq 2500)
      let test_blb = 234.3
    end
  end
end

* report both sides, or fail the run
print reads
if (broken eq 1) | (high_bl / low_bl gt 1.02) | (high_blb / low_blb gt 1.02)
  echo r_kohm = failed
else
  let r_bl_kohm = sqrt(low_bl * high_bl) / 1000
  let r_blb_kohm = sqrt(low_blb * high_blb) / 1000
  print r_bl_kohm
  print r_blb_kohm
  let r_kohm = r_bl_kohm
  print r_kohm
  let r_kohm = r_blb_kohm
  print r_kohm
end
.endc

.end
