* tolfuse power-up bench
.include ../cells/tolfuse.spice

* Each supply ramps in ramp seconds from its own start time. A, DIN and, where
* pgm_high is 1, PGM follow VCCD as a tester's outputs would. RD stays low. The
* control block below sets the start times, the ramp and PGM of each case.
.param ramp=100n t_vdd=50n t_v2v=200n t_vccd=350n pgm_high=0
Vvdd vdd_source 0 pwl(0 0 {t_vdd} 0 {t_vdd + ramp} {vdd})
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 pwl(0 0 {t_v2v} 0 {t_v2v + ramp} {v2v})
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 pwl(0 0 {t_vccd} 0 {t_vccd + ramp} {vccd})
Rvccd vccd_source vccd 1

Vpgm pgm_source 0 pwl(0 0 {t_vccd} 0 {t_vccd + ramp} {pgm_high * vccd})
Rpgm pgm_source pgm 200
Va0 a0_source 0 pwl(0 0 {t_vccd} 0 {t_vccd + ramp} {vccd})
Ra0 a0_source a0 200
Va2 a2_source 0 pwl(0 0 {t_vccd} 0 {t_vccd + ramp} {vccd})
Ra2 a2_source a2 200
Vdin din_source 0 pwl(0 0 {t_vccd} 0 {t_vccd + ramp} {vccd})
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
Xdut a0 a1 a2 a3 a4 din pgm rd vfy dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd v2v vccd 0 tolfuse
Cdout0 dout0 0 20f
Cdout1 dout1 0 20f
Cdout2 dout2 0 20f
Cdout3 dout3 0 20f
Cdout4 dout4 0 20f
Cdout5 dout5 0 20f
Cdout6 dout6 0 20f
Cdout7 dout7 0 20f

* all links intact (the defaults)

.tran 1n 1500n 0 2n

.control
* every link's current monitor
set links = ( xdut.xarray.xlink_r0c0a.imon xdut.xarray.xlink_r0c0b.imon xdut.xarray.xlink_r0c1a.imon xdut.xarray.xlink_r0c1b.imon xdut.xarray.xlink_r0c2a.imon xdut.xarray.xlink_r0c2b.imon xdut.xarray.xlink_r0c3a.imon xdut.xarray.xlink_r0c3b.imon xdut.xarray.xlink_r0c4a.imon xdut.xarray.xlink_r0c4b.imon xdut.xarray.xlink_r0c5a.imon xdut.xarray.xlink_r0c5b.imon xdut.xarray.xlink_r0c6a.imon xdut.xarray.xlink_r0c6b.imon xdut.xarray.xlink_r0c7a.imon xdut.xarray.xlink_r0c7b.imon xdut.xarray.xlink_r1c0a.imon xdut.xarray.xlink_r1c0b.imon xdut.xarray.xlink_r1c1a.imon xdut.xarray.xlink_r1c1b.imon xdut.xarray.xlink_r1c2a.imon xdut.xarray.xlink_r1c2b.imon xdut.xarray.xlink_r1c3a.imon xdut.xarray.xlink_r1c3b.imon xdut.xarray.xlink_r1c4a.imon xdut.xarray.xlink_r1c4b.imon xdut.xarray.xlink_r1c5a.imon xdut.xarray.xlink_r1c5b.imon xdut.xarray.xlink_r1c6a.imon xdut.xarray.xlink_r1c6b.imon xdut.xarray.xlink_r1c7a.imon xdut.xarray.xlink_r1c7b.imon xdut.xarray.xlink_r2c0a.imon xdut.xarray.xlink_r2c0b.imon xdut.xarray.xlink_r2c1a.imon xdut.xarray.xlink_r2c1b.imon xdut.xarray.xlink_r2c2a.imon xdut.xarray.xlink_r2c2b.imon xdut.xarray.xlink_r2c3a.imon xdut.xarray.xlink_r2c3b.imon xdut.xarray.xlink_r2c4a.imon xdut.xarray.xlink_r2c4b.imon xdut.xarray.xlink_r2c5a.imon xdut.xarray.xlink_r2c5b.imon xdut.xarray.xlink_r2c6a.imon xdut.xarray.xlink_r2c6b.imon xdut.xarray.xlink_r2c7a.imon xdut.xarray.xlink_r2c7b.imon xdut.xarray.xlink_r3c0a.imon xdut.xarray.xlink_r3c0b.imon xdut.xarray.xlink_r3c1a.imon xdut.xarray.xlink_r3c1b.imon xdut.xarray.xlink_r3c2a.imon xdut.xarray.xlink_r3c2b.imon xdut.xarray.xlink_r3c3a.imon xdut.xarray.xlink_r3c3b.imon xdut.xarray.xlink_r3c4a.imon xdut.xarray.xlink_r3c4b.imon xdut.xarray.xlink_r3c5a.imon xdut.xarray.xlink_r3c5b.imon xdut.xarray.xlink_r3c6a.imon xdut.xarray.xlink_r3c6b.imon xdut.xarray.xlink_r3c7a.imon xdut.xarray.xlink_r3c7b.imon )
foreach node $links
  save v($node)
end

* the supply levels of this corner, from the sources' own PWL lists
let pw_vdd = @vvdd[pwl]
let pw_v2v = @vv2v[pwl]
let pw_vccd = @vvccd[pwl]
let level_vdd = pw_vdd[5]
let level_v2v = pw_v2v[5]
let level_vccd = pw_vccd[5]
let level_pgm = 0

* start slots of VDD, V2V and VCCD for the six orders. The sources are changed with
* alter between runs, so the netlist is parsed once.
compose slot_vdd values 0 0 1 1 2 2
compose slot_v2v values 1 2 0 2 0 1
compose slot_vccd values 2 1 2 0 1 0
let peak = 0
let cases = 0
foreach ramp 100e-9 2e-6
  foreach pgm 0 1
    let order = 0
    while order lt 6
      let start_vdd = 50e-9 + slot_vdd[order] * 1.5 * $ramp
      let start_v2v = 50e-9 + slot_v2v[order] * 1.5 * $ramp
      let start_vccd = 50e-9 + slot_vccd[order] * 1.5 * $ramp
      let end_vdd = start_vdd + $ramp
      let end_v2v = start_v2v + $ramp
      let end_vccd = start_vccd + $ramp
      let level_pgm = $pgm * level_vccd
      let stop = 50e-9 + 4.5 * $ramp + 1e-6
      let step = $ramp / 50
      alter @vvdd[pwl] = [ 0 0 $&start_vdd 0 $&end_vdd $&level_vdd ]
      alter @vv2v[pwl] = [ 0 0 $&start_v2v 0 $&end_v2v $&level_v2v ]
      alter @vvccd[pwl] = [ 0 0 $&start_vccd 0 $&end_vccd $&level_vccd ]
      alter @vpgm[pwl] = [ 0 0 $&start_vccd 0 $&end_vccd $&level_pgm ]
      alter @va0[pwl] = [ 0 0 $&start_vccd 0 $&end_vccd $&level_vccd ]
      alter @va2[pwl] = [ 0 0 $&start_vccd 0 $&end_vccd $&level_vccd ]
      alter @vdin[pwl] = [ 0 0 $&start_vccd 0 $&end_vccd $&level_vccd ]
      tran 1n $&stop 0 $&step
      foreach node $links
        let link_peak = vecmax(abs(v($node)))
        if link_peak gt peak
          let peak = link_peak
        end
      end
      let cases = cases + 1
      destroy all
      let order = order + 1
    end
  end
end
let i_link_peak_ua = peak * 1e6
print cases
print i_link_peak_ua
.endc

.end
