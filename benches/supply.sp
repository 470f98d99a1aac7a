* tolfuse supply current bench
.include ../cells/tolfuse.spice

* supplies, up together in 100 ns
Vvdd vdd_source 0 pwl(0 0 100n {vdd})
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 pwl(0 0 100n {v2v})
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 pwl(0 0 100n {vccd})
Rvccd vccd_source vccd 1

* A 20 ns normal read of row 1 every 200 ns from 800 ns, after the power-on reset. The average is taken over
* the last four whole cycles.
Vrd rd_source 0 pulse(0 {vccd} 800n 1n 1n 20n 200n)
Rrd rd_source rd 200
Va3 a3_source 0 pwl(0 0 150n 0 151n {vccd})
Ra3 a3_source a3 200
Va0 a0_source 0 0
Ra0 a0_source a0 200
Va1 a1_source 0 0
Ra1 a1_source a1 200
Va2 a2_source 0 0
Ra2 a2_source a2 200
Va4 a4_source 0 0
Ra4 a4_source a4 200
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

* checkerboard in row 1
.param ri_r1c0a=20k ri_r1c0b=150
.param ri_r1c1a=150 ri_r1c1b=20k
.param ri_r1c2a=20k ri_r1c2b=150
.param ri_r1c3a=150 ri_r1c3b=20k
.param ri_r1c4a=20k ri_r1c4b=150
.param ri_r1c5a=150 ri_r1c5b=20k
.param ri_r1c6a=20k ri_r1c6b=150
.param ri_r1c7a=150 ri_r1c7b=20k

.tran 0.5n 2000n 0 10n

.control
save i(vvdd) i(vv2v) i(vvccd)
run
meas tran i_vdd avg i(vvdd) from=1190n to=1990n
meas tran i_v2v avg i(vv2v) from=1190n to=1990n
meas tran i_vccd avg i(vvccd) from=1190n to=1990n
let i_vdd_ua = -i_vdd * 1e6
let i_v2v_ua = -i_v2v * 1e6
let i_vccd_ua = -i_vccd * 1e6
let i_total_ma = -(i_vdd + i_v2v + i_vccd) * 1000
print i_vdd_ua i_v2v_ua i_vccd_ua i_total_ma
.endc

.end
