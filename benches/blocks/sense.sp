* tolfuse sense path bench
.include ../../cells/tolfuse_load.spice
.include ../../cells/tolfuse_ref.spice
.include ../../cells/tolfuse_sa.spice

.param rblown=50k rintact=200

* supplies
vv2v v2v_pin 0 {v2v}
rv2v v2v_pin v2v 50
vvccd vccd 0 {vccd}

* read sequence: verify DIN=0, normal, verify DIN=1, verify DIN=0
vrwl rwl_src 0 pwl(0 0 5n 0 5.5n {v2v} 27n {v2v} 27.5n 0 35n 0 35.5n {v2v} 57n {v2v} 57.5n 0 65n 0 65.5n {v2v} 87n {v2v} 87.5n 0 95n 0 95.5n {v2v} 117n {v2v} 117.5n 0)
rrwl rwl_src rwl 100
vdis dis_src 0 pwl(0 {v2v} 8n {v2v} 8.5n 0 25n 0 25.5n {v2v} 38n {v2v} 38.5n 0 55n 0 55.5n {v2v} 68n {v2v} 68.5n 0 85n 0 85.5n {v2v} 98n {v2v} 98.5n 0 115n 0 115.5n {v2v})
rdis dis_src dis 100
vloads_b loads_b_src 0 pwl(0 {v2v} 38n {v2v} 38.5n 0 55n 0 55.5n {v2v})
rloads_b loads_b_src loads_b 100
vlw1_b lw1_b_src 0 pwl(0 {v2v} 68n {v2v} 68.5n 0 85n 0 85.5n {v2v})
rlw1_b lw1_b_src lw1_b 100
vlw0_b lw0_b_src 0 pwl(0 {v2v} 8n {v2v} 8.5n 0 25n 0 25.5n {v2v} 98n {v2v} 98.5n 0 115n 0 115.5n {v2v})
rlw0_b lw0_b_src lw0_b 100
vloadref_b loadref_b_src 0 pwl(0 {v2v} 8n {v2v} 8.5n 0 25n 0 25.5n {v2v} 68n {v2v} 68.5n 0 85n 0 85.5n {v2v} 98n {v2v} 98.5n 0 115n 0 115.5n {v2v})
rloadref_b loadref_b_src loadref_b 100
vswn swn_src 0 pwl(0 0 38n 0 38.5n {v2v} 48n {v2v} 48.5n 0)
rswn swn_src swn 100
vsw1 sw1_src 0 pwl(0 0 68n 0 68.5n {v2v} 78n {v2v} 78.5n 0)
rsw1 sw1_src sw1 100
vsw0 sw0_src 0 pwl(0 0 8n 0 8.5n {v2v} 18n {v2v} 18.5n 0 98n 0 98.5n {v2v} 108n {v2v} 108.5n 0)
rsw0 sw0_src sw0 100
vsae sae_src 0 pwl(0 0 19.5n 0 20.0n {v2v} 25n {v2v} 25.5n 0 49.5n 0 50.0n {v2v} 55n {v2v} 55.5n 0 79.5n 0 80.0n {v2v} 85n {v2v} 85.5n 0 109.5n 0 110.0n {v2v} 115n {v2v} 115.5n 0)
rsae sae_src sae 100
vdlat dlat_src 0 pwl(0 0 21.5n 0 22.0n {v2v} 24n {v2v} 24.5n 0 51.5n 0 52.0n {v2v} 54n {v2v} 54.5n 0 81.5n 0 82.0n {v2v} 84n {v2v} 84.5n 0 111.5n 0 112.0n {v2v} 114n {v2v} 114.5n 0)
rdlat dlat_src dlat 100

* selected cell of column 0, BL side on the blown link
xreadl bl rwl la 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xreadr blb rwl lb 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
rlinkl la sl {rblown}
rlinkr lb sl {rintact}

* unselected cells of column 0
xoffl1 bl 0 sl 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xoffl2 bl 0 sl 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xoffl3 bl 0 sl 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xoffr1 blb 0 sl 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xoffr2 blb 0 sl 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xoffr3 blb 0 sl 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
cwirel bl 0 40f
cwirer blb 0 40f

* row pull-down and reference return switch
rsl sl 0 40
rrefret refret sl 75

* column 0 under test
xload bl blb loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xref ref refret loadref_b loadref_b v2v v2v v2v 0 tolfuse_ref
xsa bl blb ref swn sw1 sw0 sae dis dlat dout v2v vccd 0 tolfuse_sa
cdout dout 0 20f

* Columns 1 to 7 hold 20 kohm on alternate sides, so their sense amplifiers
* resolve both ways on the shared REF. Their unselected cells are lumped
* into the wire capacitance.
xload1 bl1 blb1 loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xsa1 bl1 blb1 ref swn sw1 sw0 sae dis dlat dout1 v2v vccd 0 tolfuse_sa
xreadl1 bl1 rwl la1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xreadr1 blb1 rwl lb1 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
rlinkl1 la1 sl 20k
rlinkr1 lb1 sl {rintact}
cwirel1 bl1 0 50f
cwirer1 blb1 0 50f
cdout1 dout1 0 20f

xload2 bl2 blb2 loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xsa2 bl2 blb2 ref swn sw1 sw0 sae dis dlat dout2 v2v vccd 0 tolfuse_sa
xreadl2 bl2 rwl la2 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xreadr2 blb2 rwl lb2 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
rlinkl2 la2 sl {rintact}
rlinkr2 lb2 sl 20k
cwirel2 bl2 0 50f
cwirer2 blb2 0 50f
cdout2 dout2 0 20f

xload3 bl3 blb3 loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xsa3 bl3 blb3 ref swn sw1 sw0 sae dis dlat dout3 v2v vccd 0 tolfuse_sa
xreadl3 bl3 rwl la3 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xreadr3 blb3 rwl lb3 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
rlinkl3 la3 sl 20k
rlinkr3 lb3 sl {rintact}
cwirel3 bl3 0 50f
cwirer3 blb3 0 50f
cdout3 dout3 0 20f

xload4 bl4 blb4 loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xsa4 bl4 blb4 ref swn sw1 sw0 sae dis dlat dout4 v2v vccd 0 tolfuse_sa
xreadl4 bl4 rwl la4 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xreadr4 blb4 rwl lb4 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
rlinkl4 la4 sl {rintact}
rlinkr4 lb4 sl 20k
cwirel4 bl4 0 50f
cwirer4 blb4 0 50f
cdout4 dout4 0 20f

xload5 bl5 blb5 loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xsa5 bl5 blb5 ref swn sw1 sw0 sae dis dlat dout5 v2v vccd 0 tolfuse_sa
xreadl5 bl5 rwl la5 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xreadr5 blb5 rwl lb5 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
rlinkl5 la5 sl 20k
rlinkr5 lb5 sl {rintact}
cwirel5 bl5 0 50f
cwirer5 blb5 0 50f
cdout5 dout5 0 20f

xload6 bl6 blb6 loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xsa6 bl6 blb6 ref swn sw1 sw0 sae dis dlat dout6 v2v vccd 0 tolfuse_sa
xreadl6 bl6 rwl la6 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xreadr6 blb6 rwl lb6 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
rlinkl6 la6 sl {rintact}
rlinkr6 lb6 sl 20k
cwirel6 bl6 0 50f
cwirer6 blb6 0 50f
cdout6 dout6 0 20f

xload7 bl7 blb7 loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xsa7 bl7 blb7 ref swn sw1 sw0 sae dis dlat dout7 v2v vccd 0 tolfuse_sa
xreadl7 bl7 rwl la7 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
xreadr7 blb7 rwl lb7 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.0 as=1.0 pd=5 ps=5
rlinkl7 la7 sl 20k
rlinkr7 lb7 sl {rintact}
cwirel7 bl7 0 50f
cwirer7 blb7 0 50f
cdout7 dout7 0 20f

* load current probes, bitlines held at 0.1 V
vv2vprobe v2vprobe_pin 0 {v2v}
rv2vprobe v2vprobe_pin v2vprobe 50
vstrong strong 0 0.1
vstrongr strongr 0 0.1
vweak weak 0 0.1
vweakr weakr 0 0.1
xprobestrong strong strongr 0 v2vprobe v2vprobe 0 v2vprobe 0 tolfuse_load
xprobeweak weak weakr v2vprobe 0 0 0 v2vprobe 0 tolfuse_load

.control
set noaskquit

* run once with a high blown value for currents and timing
echo "sense: timing run, rblown = 50k"
alterparam rblown=50k
reset
tran 50p 122n
meas tran v2v_level find v(v2v) at=2n
meas tran vccd_level find v(vccd) at=2n
let v2v_half=v2v_level/2
let vccd_half=vccd_level/2
set vccd_half="$&vccd_half"
meas tran t_sae_rise when v(sae)=$&v2v_half rise=2
meas tran t_dout_rise when v(dout)=$&vccd_half rise=1 from=49n
meas tran t_sae_fall when v(sae)=$&v2v_half rise=4
meas tran t_dout_fall when v(dout)=$&vccd_half fall=1 from=109n
meas tran i_strong avg i(vstrong) from=20n to=120n
meas tran i_weak avg i(vweak) from=20n to=120n
let ilink=(v(lb)-v(sl))/200
meas tran i_link_peak max ilink
let value=(t_dout_rise-t_sae_rise)*1e9
let fall_ns=(t_dout_fall-t_sae_fall)*1e9
if fall_ns > value
  let value=fall_ns
end
set t_sae_dout_ns="$&value"
let value=i_strong*1e6
set i_strong_ua="$&value"
let value=i_weak*1e6
set i_weak_ua="$&value"
let value=i_link_peak*1e6
set i_link_peak_ua="$&value"

* bisect the normal-read threshold against the 200 ohm partner
set lo=0
set hi=4000
repeat 9
  let mid=($lo+$hi)/2
  alterparam rblown=$&mid
  reset
  tran 50p 57n
  meas tran dout_normal find v(dout) at=56n
  let mid=($lo+$hi)/2
  if dout_normal > $vccd_half
    set hi="$&mid"
  else
    set lo="$&mid"
  end
end
let value=($lo+$hi)/2000
set r_normal_kohm="$&value"
echo "sense: normal threshold bisected"

* bisect the verify threshold on a log scale
set lo=2500
set hi=30000
repeat 8
  let mid=sqrt($lo*$hi)
  alterparam rblown=$&mid
  reset
  tran 50p 87n
  meas tran dout_verify find v(dout) at=86n
  meas tran v_bl find v(bl) at=78n
  let mid=sqrt($lo*$hi)
  if dout_verify > $vccd_half
    set hi="$&mid"
  else
    set lo="$&mid"
  end
end
let value=sqrt($lo*$hi)/1000
set r_verify_kohm="$&value"
let value=v_bl*1000
set v_bl_verify_mv="$&value"
echo "sense: verify threshold bisected"

echo "r_normal_kohm = $r_normal_kohm"
echo "r_verify_kohm = $r_verify_kohm"
echo "i_strong_ua = $i_strong_ua"
echo "i_weak_ua = $i_weak_ua"
echo "i_link_peak_ua = $i_link_peak_ua"
echo "v_bl_verify_mv = $v_bl_verify_mv"
echo "t_sae_dout_ns = $t_sae_dout_ns"
.endc

.end
