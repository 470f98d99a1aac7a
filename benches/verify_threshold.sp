* tolfuse verify threshold bench
.include ../cells/tolfuse.spice

* supplies, up together in 100 ns
Vvdd vdd_source 0 pwl(0 0 100n {vdd})
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 pwl(0 0 100n {v2v})
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 pwl(0 0 100n {vccd})
Rvccd vccd_source vccd 1

* Verify reads of row 2 every 300 ns from 800 ns, after the control logic's power-on
* reset. The first read only sets up the history that every later read follows. Column 4
* holds the bit under test: its BL link is searched with DIN 1 and its BLB link with
* DIN 0. The other seven cells of the row are either all intact (the most SL current)
* or all blown on the side that DIN selects, so their sense amplifiers resolve 0 in one
* case and 1 in the other.
Vrd rd_source 0 pulse(0 {vccd} 800n 1n 1n 20n 300n)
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

.param ri_r2c4a=8.7k ri_r2c4b=200
.param ri_r2c0a=150 ri_r2c0b=150
.param ri_r2c1a=150 ri_r2c1b=150
.param ri_r2c2a=150 ri_r2c2b=150
.param ri_r2c3a=150 ri_r2c3b=150
.param ri_r2c5a=150 ri_r2c5b=150
.param ri_r2c6a=150 ri_r2c6b=150
.param ri_r2c7a=150 ri_r2c7b=150

* The model bench searches only the first cases, the rest stay at 0.
.param verify_cases=4
.csparam verify_cases={verify_cases}

.tran 0.5n 20u 0 10n

.control
save v(dout4) v(vccd) v(xdut.sae) v(xdut.xsa4.inp) v(xdut.xsa4.inn)

* One transient holds the whole search. It stops 50 ns before each read, the links are
* set with alter on their Vset sources (1 V per kohm), DIN with alter on its PWL list,
* and it resumes, so the netlist is parsed and the supplies come up once. Vectors made
* before the first run stay in the const plot across the stops.
let period = 300e-9
let first = 800e-9
let pw_vccd = @vvccd[pwl]
let level_vccd = pw_vccd[3]
let stop_at = first + period - 50e-9
let reads = 0
let last = 0
let index = 0
let level = 0
let now = 0
let edge_start = 0
let edge_end = 0
let decision = 0
let broken = 0
let low = 0
let high = 0
let low_held = 0
let high_held = 0
let test = 8700
let test_k = 0
let held = 0
let held_mv = 0
let estimate = 0
let slope = 0.23
let offset = 0
let secant = 0
let step = 0
let previous = 0
let previous_held = 0
let count = 0
let expected = 0
let misses = 0
let reach = 1
let found = 0
let r_kohm = 0
let r_din1_intact_kohm = 0
let r_din1_blown_kohm = 0
let r_din0_blown_kohm = 0
let r_din0_intact_kohm = 0

* power up and read once with DIN 1 at 8.7 kohm
stop when time > $&stop_at
run

* Take the held inputs of column 4 at the last sample before SAE rises. Their difference
* grows with the log of the link, about 0.23 V per unit at tt (0.17 at ss, 0.30 at ff),
* so this read, though it decides nothing, places the first test of the first search.
* Indexed vectors are copied with let before a while tests them, because ngspice drops
* the spaces of the rest of a condition that holds an index and reads "index gt 0" as a
* vector name.
let last = length(time) - 1
let index = last
let level = v(xdut.sae)[index]
while (level lt 0.2) & (index gt 0)
  let index = index - 1
  let level = v(xdut.sae)[index]
end
while (level ge 0.2) & (index gt 0)
  let index = index - 1
  let level = v(xdut.sae)[index]
end
let held = v(xdut.xsa4.inp)[index] - v(xdut.xsa4.inn)[index]
let estimate = test * exp(-held / slope)
let previous = test
let previous_held = held

* Four searches over 2.5 to 30 kohm, each ending on two decided reads at most 2 % apart:
* DIN 1 with the rest of the row intact, then blown, then DIN 0 with the rest blown, then
* intact. Each read moves one end of the bracket and gives a new estimate, by the secant
* of the held difference over the last two reads of the case and an offset kept
* consistent with the decisions and carried to the next case. The next read goes to the
* estimate, or 2 % inside an end that the estimate lies within 2 % of, so that read can
* close the bracket. A bracket already within 4 % is split. The ends 2.5 and 30 kohm
* hold by definition.
foreach search 1 2 3 4
  if $search gt verify_cases
    break
  end

  * set the case
  if $search eq 2
    foreach c 0 1 2 3 5 6 7
      alter v.xdut.xarray.xlink_r2c{$c}a.vset dc = 50
      alter v.xdut.xarray.xlink_r2c{$c}b.vset dc = 0.2
    end
  end
  if $search eq 3
    foreach c 0 1 2 3 5 6 7
      alter v.xdut.xarray.xlink_r2c{$c}a.vset dc = 0.2
      alter v.xdut.xarray.xlink_r2c{$c}b.vset dc = 50
    end
    alter v.xdut.xarray.xlink_r2c4a.vset dc = 0.2
    let now = time[length(time) - 1]
    let edge_start = now + 5e-9
    let edge_end = now + 6e-9
    alter @vdin[pwl] = [ 0 0 150e-9 0 151e-9 $&level_vccd $&edge_start $&level_vccd $&edge_end 0 ]
  end
  if $search eq 4
    foreach c 0 1 2 3 5 6 7
      alter v.xdut.xarray.xlink_r2c{$c}a.vset dc = 0.15
      alter v.xdut.xarray.xlink_r2c{$c}b.vset dc = 0.15
    end
  end

  * start from the previous case's result
  if $search gt 1
    let estimate = found
  end
  let low = 2500
  let high = 30000
  let count = 0
  let misses = 0

  while (high / low gt 1.02) & (reads lt 40)

    * pick the next link value
    let test = estimate
    if high / low le 1.0403
      let test = sqrt(low * high)
    else
      if estimate ge high / 1.0199
        let reach = 1
        if misses gt 0
          let reach = 1 + misses
        end
        let test = high / (1.0199 ^ reach)
      end
      if estimate le low * 1.0199
        let reach = 1
        if misses lt 0
          let reach = 1 - misses
        end
        let test = low * (1.0199 ^ reach)
      end
      if (test le low) | (test ge high)
        let test = sqrt(low * high)
      end
    end
    let expected = 0
    if test gt estimate * 1.001
      let expected = 1
    end
    if test lt estimate / 1.001
      let expected = -1
    end
    let test_k = test / 1000
    if $search lt 3
      alter v.xdut.xarray.xlink_r2c4a.vset dc = $&test_k
    else
      alter v.xdut.xarray.xlink_r2c4b.vset dc = $&test_k
    end

    * read
    let reads = reads + 1
    let count = count + 1
    let stop_at = first + (reads + 1) * period - 50e-9
    delete all
    stop when time > $&stop_at
    resume

    * held difference before SAE
    let last = length(time) - 1
    let index = last
    let level = v(xdut.sae)[index]
    while (level lt 0.2) & (index gt 0)
      let index = index - 1
      let level = v(xdut.sae)[index]
    end
    while (level ge 0.2) & (index gt 0)
      let index = index - 1
      let level = v(xdut.sae)[index]
    end
    let held = v(xdut.xsa4.inp)[index] - v(xdut.xsa4.inn)[index]

    * decide, DOUT 1 when the link reads above the reference
    let decision = v(dout4)[last] gt v(vccd)[last] / 2
    if (v(dout4)[last] gt 0.2 * v(vccd)[last]) & (v(dout4)[last] lt 0.8 * v(vccd)[last])
      let broken = 1
    end
    let held_mv = held * 1000
    echo "read $&reads case $search link $&test_k kohm held $&held_mv mV DOUT4 $&decision"

    * Move the end that the read decided. Each decision against the estimate in a row
    * lengthens the next step from that end by 2 %, so an estimate far off costs few reads.
    if decision
      let high = test
      let high_held = held
      if expected eq -1
        if misses gt 0
          let misses = misses + 1
        else
          let misses = 1
        end
      else
        let misses = 0
      end
      if held le offset
        let offset = held - 0.5e-3
      end
    else
      let low = test
      let low_held = held
      if expected eq 1
        if misses lt 0
          let misses = misses - 1
        else
          let misses = -1
        end
      else
        let misses = 0
      end
      if held ge offset
        let offset = held + 0.5e-3
      end
    end

    * estimate again
    if ($search eq 1) | (count gt 1)
      let step = ln(test / previous)
      if abs(step) gt 0.004
        let secant = (held - previous_held) / step
        if (secant gt 0.07) & (secant lt 0.7)
          let slope = secant
        end
      end
    end
    let previous = test
    let previous_held = held
    let estimate = test * exp((offset - held) / slope)
  end

  * keep the result
  let found = sqrt(low * high)
  if (low gt 2500) & (high lt 30000)
    let offset = (low_held + high_held) / 2
  end
  if $search eq 1
    let r_din1_intact_kohm = found / 1000
  end
  if $search eq 2
    let r_din1_blown_kohm = found / 1000
  end
  if $search eq 3
    let r_din0_blown_kohm = found / 1000
  end
  if $search eq 4
    let r_din0_intact_kohm = found / 1000
  end
  if high / low gt 1.02
    let broken = 1
  end
end

* report every side and case, or fail the run
print reads
if broken eq 1
  echo r_kohm = failed
else
  print r_din1_intact_kohm
  print r_din1_blown_kohm
  print r_din0_blown_kohm
  print r_din0_intact_kohm
  let r_kohm = r_din1_intact_kohm
  print r_kohm
  let r_kohm = r_din1_blown_kohm
  print r_kohm
  let r_kohm = r_din0_blown_kohm
  print r_kohm
  let r_kohm = r_din0_intact_kohm
  print r_kohm
end
.endc

.end
