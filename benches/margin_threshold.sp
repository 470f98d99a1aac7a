* tolfuse verify margin threshold bench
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
* DIN 0, each at margin settings 01, 10 and 11. The other seven cells of the row stay
* intact, so their sense amplifiers resolve 0 and SL carries the most current.
Vrd rd_source 0 pulse(0 {vccd} 800n 1n 1n 20n 300n)
Rrd rd_source rd 200
Va4 a4_source 0 pwl(0 0 150n 0 151n {vccd})
Ra4 a4_source a4 200
Vdin din_source 0 pwl(0 0 150n 0 151n {vccd})
Rdin din_source din 200
Vvfy vfy_source 0 pwl(0 0 150n 0 151n {vccd})
Rvfy vfy_source vfy 200
Vmsel0 msel0_source 0 pwl(0 0 150n 0 151n {vccd})
Rmsel0 msel0_source msel0 200
Vmsel1 msel1_source 0 pwl(0 0 150n 0 151n 0)
Rmsel1 msel1_source msel1 200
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

* macro, DOUT and READY into 20 fF
Xdut a0 a1 a2 a3 a4 din pgm rd vfy msel0 msel1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 ready vdd v2v vccd 0 tolfuse
Cdout0 dout0 0 20f
Cdout1 dout1 0 20f
Cdout2 dout2 0 20f
Cdout3 dout3 0 20f
Cdout4 dout4 0 20f
Cdout5 dout5 0 20f
Cdout6 dout6 0 20f
Cdout7 dout7 0 20f
Cready ready 0 20f

.param ri_r2c4a=5.7k ri_r2c4b=200
.param ri_r2c0a=150 ri_r2c0b=150
.param ri_r2c1a=150 ri_r2c1b=150
.param ri_r2c2a=150 ri_r2c2b=150
.param ri_r2c3a=150 ri_r2c3b=150
.param ri_r2c5a=150 ri_r2c5b=150
.param ri_r2c6a=150 ri_r2c6b=150
.param ri_r2c7a=150 ri_r2c7b=150

* First test value of each setting, ohm. The margins bench sets them from
* k (R_D + R_rd) - R_rd at the corner; these are the tt figures.
.param start_01=5.7k start_10=11.9k start_11=15.0k
.csparam start_01={start_01} start_10={start_10} start_11={start_11}

.tran 0.5n 26u 0 10n

.control
save v(dout4) v(vccd) v(xdut.sae) v(xdut.xsa4.inp) v(xdut.xsa4.inn)

* One transient holds all six searches: it stops 50 ns before each read, the links
* are set with alter on their Vset sources (1 V per kohm), DIN and MSEL with alter on
* their PWL lists, and it resumes.
let period = 300e-9
let first = 800e-9
let pw_vccd = @vvccd[pwl]
let level_vccd = pw_vccd[3]
let range_low = 2500
let range_high = 40000
let stop_at = first + period - 50e-9
let reads = 0
let last = 0
let index = 0
let level = 0
let now = 0
let edge_start = 0
let edge_end = 0
let din_level = level_vccd
let msel0_level = level_vccd
let msel1_level = 0
let din_next = 0
let msel0_next = 0
let msel1_next = 0
let decision = 0
let broken = 0
let low = 0
let high = 0
let low_held = 0
let high_held = 0
let test = start_01
let test_k = test / 1000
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
let r_01_din1_kohm = 0
let r_10_din1_kohm = 0
let r_11_din1_kohm = 0
let r_11_din0_kohm = 0
let r_10_din0_kohm = 0
let r_01_din0_kohm = 0

* power up and read once with DIN 1 and MSEL 01 at the first 01 test value
alter v.xdut.xarray.xlink_r2c4a.vset dc = $&test_k
stop when time > $&stop_at
run

* Take the held inputs of column 4 at the last sample before SAE rises. Their difference
* grows with the log of the link (about 0.23 V per unit at the default setting), so this
* read, though it decides nothing, places the first test. Indexed vectors are copied with
* let before a while tests them, because ngspice reads "index gt 0" after an index in a
* condition as a vector name.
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

* Six searches over 2.5 to 40 kohm, each ending on two decided reads at most 2 % apart:
* DIN 1 at 01, 10 and 11, then DIN 0 at 11, 10 and 01, so each step changes one pin
* group. Each read moves one end of the bracket and gives a new estimate, by the secant
* of the held difference over the last two reads of the search and an offset kept
* consistent with the decisions and carried to the next search. The next read goes to
* the estimate, or 2 % inside an end that the estimate lies within 2 % of, so that read
* can close the bracket. A bracket already within 4 % is split. Each later search starts
* from its setting's formula value, the first from the estimate of the first read.
foreach search 1 2 3 4 5 6

  * set the case: DIN, MSEL1 and MSEL0 of each search
  if $search eq 1
    let din_next = level_vccd
    let msel1_next = 0
    let msel0_next = level_vccd
  end
  if $search eq 2
    let din_next = level_vccd
    let msel1_next = level_vccd
    let msel0_next = 0
    let estimate = start_10
  end
  if $search eq 3
    let din_next = level_vccd
    let msel1_next = level_vccd
    let msel0_next = level_vccd
    let estimate = start_11
  end
  if $search eq 4
    let din_next = 0
    let msel1_next = level_vccd
    let msel0_next = level_vccd
    let estimate = start_11
  end
  if $search eq 5
    let din_next = 0
    let msel1_next = level_vccd
    let msel0_next = 0
    let estimate = start_10
  end
  if $search eq 6
    let din_next = 0
    let msel1_next = 0
    let msel0_next = level_vccd
    let estimate = start_01
  end

  * Move a pin that changes 45 ns before the next read. Each PWL list is written
  * whole, with the level it has held so far up to the new edge.
  let now = time[length(time) - 1]
  let edge_start = now + 5e-9
  let edge_end = now + 6e-9
  if din_next ne din_level
    alter @vdin[pwl] = [ 0 0 150e-9 0 151e-9 $&din_level $&edge_start $&din_level $&edge_end $&din_next ]
    let din_level = din_next
  end
  if msel1_next ne msel1_level
    alter @vmsel1[pwl] = [ 0 0 150e-9 0 151e-9 $&msel1_level $&edge_start $&msel1_level $&edge_end $&msel1_next ]
    let msel1_level = msel1_next
  end
  if msel0_next ne msel0_level
    alter @vmsel0[pwl] = [ 0 0 150e-9 0 151e-9 $&msel0_level $&edge_start $&msel0_level $&edge_end $&msel0_next ]
    let msel0_level = msel0_next
  end
  if $search eq 4
    alter v.xdut.xarray.xlink_r2c4a.vset dc = 0.2
  end

  let low = range_low
  let high = range_high
  let count = 0
  let misses = 0

  while (high / low gt 1.02) & (reads lt 80)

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
    if $search lt 4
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
    echo "read $&reads search $search link $&test_k kohm held $&held_mv mV DOUT4 $&decision"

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

    * Estimate again. The first read of a later search follows another setting, so
    * its secant is taken only from the second read on.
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

  * Keep the result. A search must close between two reads it decided, never on an
  * end of the range.
  let found = sqrt(low * high)
  if (low le range_low) | (high ge range_high) | (high / low gt 1.02)
    let broken = 1
    echo "search $search did not close between two decided reads"
  else
    let offset = (low_held + high_held) / 2
  end
  if $search eq 1
    let r_01_din1_kohm = found / 1000
  end
  if $search eq 2
    let r_10_din1_kohm = found / 1000
  end
  if $search eq 3
    let r_11_din1_kohm = found / 1000
  end
  if $search eq 4
    let r_11_din0_kohm = found / 1000
  end
  if $search eq 5
    let r_10_din0_kohm = found / 1000
  end
  if $search eq 6
    let r_01_din0_kohm = found / 1000
  end
end

* report every setting and side, or fail the run
print reads
if broken eq 1
  echo r_margin_kohm = failed
else
  print r_01_din1_kohm
  print r_01_din0_kohm
  print r_10_din1_kohm
  print r_10_din0_kohm
  print r_11_din1_kohm
  print r_11_din0_kohm
end
.endc

.end
