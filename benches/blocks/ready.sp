* tolfuse READY testbench
.include ../../cells/tolfuse_ctrl_gates.spice
.include ../../cells/tolfuse_ctrl.spice

* supplies
* VCCD comes up first and stays. V2V stays at 0 V until 1 us, then rises in
* 100 ns, falls to 0 V in 10 us, comes back, falls in 100 ns, comes back, dips
* to 0.8 V for 200 ns and then to 1.6 V for 200 ns. Every return and every fall
* takes 100 ns except the slow one.
VVCCD VCCD 0 pwl(0 0 100n {vccd})
VV2V v2v_source 0 pwl(0 0 1000n 0 1100n {v2v} 3000n {v2v} 13000n 0 14000n 0 14100n {v2v}
+ 16000n {v2v} 16100n 0 17000n 0 17100n {v2v} 19000n {v2v} 19100n 0.8 19300n 0.8 19400n {v2v}
+ 21000n {v2v} 21100n 1.6 21300n 1.6 21400n {v2v})
RV2V v2v_source V2V 50

* pins low through 200 ohm, as a reader holds them before READY
RA0 A0 0 200
RA1 A1 0 200
RA2 A2 0 200
RA3 A3 0 200
RA4 A4 0 200
RDIN DIN 0 200
RPGM PGM 0 200
RRD RD 0 200
RVFY VFY 0 200
RMSEL0 MSEL0 0 200
RMSEL1 MSEL1 0 200

XCTRL A0 A1 A2 A3 A4 DIN PGM RD VFY MSEL0 MSEL1
+ PGMROW0 PGMROW1 PGMROW2 PGMROW3 RDROW0 RDROW1 RDROW2 RDROW3 PDIN0
+ PDIN1 PDIN2 PDIN3 PDIN4 PDIN5 PDIN6 PDIN7 PDBIN0 PDBIN1
+ PDBIN2 PDBIN3 PDBIN4 PDBIN5 PDBIN6 PDBIN7 LOADS_B LW1_B LW0_B
+ LOADREF_B LOADMARGIN_B LEG5 LEG67 DIS SWN SW1 SW0 SAE DLAT READY V2V VCCD
+ 0 tolfuse_ctrl

* loads, as in the macro
CLOADS_B LOADS_B 0 250f
CLW1_B LW1_B 0 250f
CLW0_B LW0_B 0 250f
CDIS DIS 0 250f
CSWN SWN 0 250f
CSW1 SW1 0 250f
CSW0 SW0 0 250f
CSAE SAE 0 250f
CDLAT DLAT 0 250f
CLOADREF_B LOADREF_B 0 75f
CLOADMARGIN_B LOADMARGIN_B 0 25f
CLEG5 LEG5 0 10f
CLEG67 LEG67 0 15f
CREADY READY 0 20f

.tran 1n 23u 0 2n

.control
save v(v2v_source) v(v2v) v(vccd) v(ready) v(xctrl.por) v(xctrl.por_node) i(vv2v) i(vvccd)
run

* Each V2V event is found from the source's PWL list, as pairs of time and level.
let pw = @vv2v[pwl]
let vccd_level = v(vccd)[length(time) - 1]
let v2v_level = pw[5]
let half = vccd_level / 2

* time at which the source reaches 1.8 V on each ramp up
let at_first = pw[2] + (pw[4] - pw[2]) * 1.8 / v2v_level
let at_slow = pw[10] + (pw[12] - pw[10]) * 1.8 / v2v_level
let at_fast = pw[18] + (pw[20] - pw[18]) * 1.8 / v2v_level
let at_dip = pw[26] + (pw[28] - pw[26]) * (1.8 - pw[27]) / (v2v_level - pw[27])

* count the edges of READY
let high = v(ready) gt half
let count = length(time)
let rises = 0
let falls = 0
let index = 1
while index lt count
  if high[index] gt high[index - 1]
    let rises = rises + 1
  end
  if high[index] lt high[index - 1]
    let falls = falls + 1
  end
  let index = index + 1
end

* READY with V2V at 0 V, during the VCCD ramp and then with VCCD up, before the
* first ramp and after the slow fall
let pw_vccd = @vvccd[pwl]
let ramp_vccd = time le pw_vccd[2]
let off_first = (time gt pw_vccd[2]) & (time le pw[2])
let off_second = (time ge pw[8]) & (time le pw[10])
let ready_ramp_mv = 1000 * vecmax(v(ready) * ramp_vccd)
let ready_off_mv = 1000 * vecmax(v(ready) * (off_first + off_second))

* READY through the 1.6 V dip
let shallow = (time ge pw[30]) & (time le pw[36] + 100e-9)
let ready_shallow_min_v = vecmin(v(ready) * shallow + vccd_level * (1 - shallow))

* reset capacitor on each ramp up, lowest before the ramp reaches 1.8 V
let ramp_slow = (time ge pw[10]) & (time le at_slow)
let ramp_fast = (time ge pw[18]) & (time le at_fast)
let ramp_dip = (time ge pw[26]) & (time le at_dip)
let por_slow_mv = 1000 * vecmin(v(xctrl.por_node) * ramp_slow + 10 * (1 - ramp_slow))
let por_fast_mv = 1000 * vecmin(v(xctrl.por_node) * ramp_fast + 10 * (1 - ramp_fast))
let por_dip_mv = 1000 * vecmin(v(xctrl.por_node) * ramp_dip + 10 * (1 - ramp_dip))

* static current with READY high, before the slow fall
let quiet_from = pw[4] + 1e-6
let quiet_to = pw[6]
meas tran i_v2v avg i(vv2v) from=$&quiet_from to=$&quiet_to
meas tran i_vccd avg i(vvccd) from=$&quiet_from to=$&quiet_to
let i_v2v_ua = -1e6 * i_v2v
let i_vccd_ua = -1e6 * i_vccd

* delays from 1.8 V and V2V at each fall of READY
meas tran up_first when v(ready)=$&half rise=1
meas tran up_slow when v(ready)=$&half rise=2
meas tran up_fast when v(ready)=$&half rise=3
meas tran up_dip when v(ready)=$&half rise=4
meas tran v2v_fall_slow_v find v(v2v) when v(ready)=$&half fall=1
meas tran v2v_fall_fast_v find v(v2v) when v(ready)=$&half fall=2
meas tran v2v_fall_dip_v find v(v2v) when v(ready)=$&half fall=3

* A run with other than four rises and three falls of READY has a stray edge or
* a missing one, so it prints no figure.
if rises ne 4
  echo error: READY rose $&rises times, expected 4
else
  if falls ne 3
    echo error: READY fell $&falls times, expected 3
  else
    let t_ready_ns = 1e9 * (up_first - at_first)
    let t_ready_slow_ns = 1e9 * (up_slow - at_slow)
    let t_ready_fast_ns = 1e9 * (up_fast - at_fast)
    let t_ready_dip_ns = 1e9 * (up_dip - at_dip)
    print t_ready_ns t_ready_slow_ns t_ready_fast_ns t_ready_dip_ns
    print v2v_fall_slow_v v2v_fall_fast_v v2v_fall_dip_v
    print por_slow_mv por_fast_mv por_dip_mv
    print ready_ramp_mv ready_off_mv ready_shallow_min_v i_v2v_ua i_vccd_ua
  end
end
.endc

.end
