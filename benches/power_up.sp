* tolfuse power-up bench
.include ../cells/tolfuse.spice

* The control block below rewrites every source's PWL list before each run. A0, A2
* and DIN follow VCCD as a tester's outputs would, so a program pulse goes to the
* BL link of row 0, column 5. RD stays low.
Vvdd vdd_source 0 pwl(0 0 1u {vdd})
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 pwl(0 0 1u {v2v})
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 pwl(0 0 1u {vccd})
Rvccd vccd_source vccd 1

Vpgm pgm_source 0 pwl(0 0 1u 0)
Rpgm pgm_source pgm 200
Va0 a0_source 0 pwl(0 0 1u {vccd})
Ra0 a0_source a0 200
Va2 a2_source 0 pwl(0 0 1u {vccd})
Ra2 a2_source a2 200
Vdin din_source 0 pwl(0 0 1u {vccd})
Rdin din_source din 200
Va1 a1_source 0 0
Ra1 a1_source a1 200
Va3 a3_source 0 0
Ra3 a3_source a3 200
Va4 a4_source 0 0
Ra4 a4_source a4 200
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

* Every link intact. The addressed link never blows, so a pulse that a falling
* supply fails to end keeps its full current.
.param ib_r0c5a=1

.tran 1n 1u

.control
* Every link's current monitor, in three groups: the addressed link, the other
* links of its row and column, and the rest.
set near = ( )
set others = ( )
foreach r 0 1 2 3
  foreach c 0 1 2 3 4 5 6 7
    let addressed = ($r eq 0) & ($c eq 5)
    let crossing = ($r eq 0) | ($c eq 5)
    if addressed
      set near = ( $near xdut.xarray.xlink_r{$r}c{$c}b.imon )
    else
      if crossing
        set near = ( $near xdut.xarray.xlink_r{$r}c{$c}a.imon xdut.xarray.xlink_r{$r}c{$c}b.imon )
      else
        set others = ( $others xdut.xarray.xlink_r{$r}c{$c}a.imon xdut.xarray.xlink_r{$r}c{$c}b.imon )
      end
    end
  end
end
foreach node $near $others
  save v($node)
end
save v(xdut.xarray.xlink_r0c5a.imon) v(v2v) v(vdd) v(vccd) v(ready) v(xdut.xrowdrv0.clamp) v(xdut.xpddrv5.clamp)

* supply levels of this corner, from the sources' own PWL lists
let pw_vdd = @vvdd[pwl]
let pw_v2v = @vv2v[pwl]
let pw_vccd = @vvccd[pwl]
let level_vdd = pw_vdd[3]
let level_v2v = pw_v2v[3]
let level_vccd = pw_vccd[3]

* Start slots of VDD, V2V and VCCD in each of the six phases of a run, rising and
* falling. Every order comes once each way, and each supply falls first in two
* phases, alone for one spacing before the next one follows.
compose up_vdd values 0 0 1 1 2 2
compose up_v2v values 1 2 0 2 0 1
compose up_vccd values 2 1 2 0 1 0
compose down_vdd values 0 1 1 2 2 0
compose down_v2v values 2 0 2 0 1 1
compose down_vccd values 1 2 0 1 0 2

* Phase timing: the supplies rise one spacing apart, stay up 800 ns past the
* power-on reset, then with pgm 1 PGM drops for 100 ns to arm programming and
* rises again, and 300 ns into that pulse the supplies fall one spacing apart.
* All three stay off 500 ns before the next phase. Times are whole nanoseconds
* because ngspice passes them to alter with six digits.
let settle = 800e-9
let notch = 100e-9
let pulse = 300e-9
let rest = 500e-9
let window_start = vector(6)
let window_end = vector(6)
let fall_v2v = vector(6)
let supplies_up = vector(6)
let fall_first = vector(6)
let peak = 0
let ready_rise = -1
let ready_v2v_low = 10
let ready_missing = 0
let cases = 0
let missing = 0
foreach ramp 100e-9 2e-6
  foreach pgm 0 1
    let spacing = 1.5 * $ramp + 150e-9
    set pw_vdd = ( 0 0 )
    set pw_v2v = ( 0 0 )
    set pw_vccd = ( 0 0 )
    set pw_pgm = ( 0 0 )

    * build the six phases
    let start = 50e-9
    let phase = 0
    while phase lt 6
      let up_end = start + 2 * spacing + $ramp
      let arm = up_end + settle
      let fire = arm + notch
      let down = fire + pulse
      let t_vdd = start + up_vdd[phase] * spacing
      let u_vdd = t_vdd + $ramp
      let d_vdd = down + down_vdd[phase] * spacing
      let e_vdd = d_vdd + $ramp
      let t_v2v = start + up_v2v[phase] * spacing
      let u_v2v = t_v2v + $ramp
      let d_v2v = down + down_v2v[phase] * spacing
      let e_v2v = d_v2v + $ramp
      let t_vccd = start + up_vccd[phase] * spacing
      let u_vccd = t_vccd + $ramp
      let d_vccd = down + down_vccd[phase] * spacing
      let e_vccd = d_vccd + $ramp
      set pw_vdd = ( $pw_vdd $&t_vdd 0 $&u_vdd $&level_vdd $&d_vdd $&level_vdd $&e_vdd 0 )
      set pw_v2v = ( $pw_v2v $&t_v2v 0 $&u_v2v $&level_v2v $&d_v2v $&level_v2v $&e_v2v 0 )
      set pw_vccd = ( $pw_vccd $&t_vccd 0 $&u_vccd $&level_vccd $&d_vccd $&level_vccd $&e_vccd 0 )
      let level_pgm = $pgm * level_vccd
      let arm_low = arm + 1e-9
      let fire_high = fire + 1e-9
      set pw_pgm = ( $pw_pgm $&t_vccd 0 $&u_vccd $&level_pgm $&arm $&level_pgm $&arm_low 0 $&fire 0 $&fire_high $&level_pgm $&d_vccd $&level_pgm $&e_vccd 0 )

      * The pulse is allowed from PGM's rise until the first supply to fall has
      * reached 0 V, plus 20 ns. Its start and end move SL and PD by several volts
      * in a few ns, and the other links of the row and the column carry that charge
      * around each edge, as in every program pulse.
      let window_start[$&phase] = fire
      let window_end[$&phase] = down + $ramp + 20e-9
      let fall_v2v[$&phase] = d_v2v
      let supplies_up[$&phase] = (u_v2v + u_vccd + abs(u_v2v - u_vccd)) / 2
      let fall_first[$&phase] = down
      let start = down + 2 * spacing + $ramp + rest
      let phase = phase + 1
    end

    * run the six phases
    alter @vvdd[pwl] = [ $pw_vdd ]
    alter @vv2v[pwl] = [ $pw_v2v ]
    alter @vvccd[pwl] = [ $pw_vccd ]
    alter @vpgm[pwl] = [ $pw_pgm ]
    alter @va0[pwl] = [ $pw_vccd ]
    alter @va2[pwl] = [ $pw_vccd ]
    alter @vdin[pwl] = [ $pw_vccd ]
    let step = $ramp / 10
    tran 1n $&start 0 $&step

    * mask the allowed pulses
    let allowed = 0 * time
    let edges = 0 * time
    let pulse_peak = vector(6)
    let phase = 0
    while phase lt 6
      let inside = (time ge window_start[phase]) & (time le window_end[phase])
      let allowed = allowed + inside
      let pulse_on = inside * (abs(v(xdut.xarray.xlink_r0c5a.imon)) gt 1e-3)
      let pulse_end = vecmax(time * pulse_on)
      let edges = edges + ((time ge window_start[phase]) & (time le window_start[phase] + 50e-9))
      let edges = edges + ((time ge pulse_end - 20e-9) & (time le pulse_end + 50e-9))
      let pulse_peak[$&phase] = vecmax(abs(v(xdut.xarray.xlink_r0c5a.imon)) * inside)

      * READY: first rise once V2V and VCCD are up, before any supply falls
      let ready_high = v(ready) gt 0.5 * level_vccd
      let rose = ready_high * (time ge supplies_up[phase]) * (time le fall_first[phase])
      if vecmax(rose) gt 0
        let t_rose = vecmin(time * rose + 1 * (1 - rose))
        let delay = t_rose - supplies_up[phase]
        let delay_ns = delay * 1e9
        echo ramp $ramp pgm $pgm phase $&phase: READY high $&delay_ns ns after V2V and VCCD are up
        if delay gt ready_rise
          let ready_rise = delay
        end
      else
        let ready_missing = ready_missing + 1
        echo ramp $ramp pgm $pgm phase $&phase: READY did not rise
      end

      * READY against a falling V2V, where V2V falls before VCCD
      if down_v2v[phase] lt down_vccd[phase]
        let after = (time ge fall_v2v[phase]) & (time le window_end[phase] + 2 * spacing)
        let v2v_high = vecmin(v(v2v) * ready_high * after + 10 * (1 - ready_high * after))
        echo ramp $ramp pgm $pgm phase $&phase: READY high down to V2V $&v2v_high V
      end

      * V2V at which the clamps trip where V2V falls first
      if down_v2v[phase] eq 0
        let falling = (time ge fall_v2v[phase]) & (time le fall_v2v[phase] + $ramp + 100e-9)
        let trip_row = vecmax(v(v2v) * falling * (v(xdut.xrowdrv0.clamp) gt 0.5 * v(vdd)))
        let trip_pd = vecmax(v(v2v) * falling * (v(xdut.xpddrv5.clamp) gt 0.5 * v(vdd)))
        echo ramp $ramp pgm $pgm phase $&phase: clamps trip at V2V $&trip_row V (row) and $&trip_pd V (PD)
      end
      if $pgm gt 0
        if pulse_peak[phase] lt 1e-3
          let missing = missing + 1
        end
      end
      let phase = phase + 1
    end
    let run_peak = vecmax(abs(v(xdut.xarray.xlink_r0c5a.imon)) * (1 - allowed))
    set peak_link = xdut.xarray.xlink_r0c5a.imon
    foreach node $near
      let link_peak = vecmax(abs(v($node)) * (1 - edges))
      if link_peak gt run_peak
        let run_peak = link_peak
        set peak_link = $node
      end
    end
    foreach node $others
      let link_peak = vecmax(abs(v($node)))
      if link_peak gt run_peak
        let run_peak = link_peak
        set peak_link = $node
      end
    end
    if run_peak gt peak
      let peak = run_peak
    end

    * lowest V2V with READY high anywhere in the run
    let ready_high = v(ready) gt 0.5 * level_vccd
    let run_low = vecmin(v(v2v) * ready_high + 10 * (1 - ready_high))
    if run_low lt ready_v2v_low
      let ready_v2v_low = run_low
    end
    let run_peak_ua = run_peak * 1e6
    let pulse_ma = vecmin(pulse_peak) * 1e3
    echo ramp $ramp pgm $pgm: peak $&run_peak_ua uA in $peak_link, least pulse $&pulse_ma mA
    let cases = cases + 12
    destroy all
  end
end

* A run whose pulses did not start leaves the falling cases untested, so it
* prints no figure.
if missing gt 0
  echo error: $&missing program pulses did not start
else
  let i_link_peak_ua = peak * 1e6
  print cases
  print i_link_peak_ua
end

* READY figures only where it rose in every phase
if ready_missing gt 0
  echo error: READY did not rise in $&ready_missing phases
else
  let ready_rise_ns = ready_rise * 1e9
  let ready_v2v_min_v = ready_v2v_low
  print ready_rise_ns ready_v2v_min_v
end
.endc

.end
