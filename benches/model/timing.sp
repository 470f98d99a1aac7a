* tolfuse model block: development time of the read timer

* The control block drives the loads, the sense amplifiers and the reference of
* eight columns, as in the macro, with the bitlines held at 0.1 V. A verify read
* of row 2 with DIN 1 at 800 ns is followed by a normal read at 1100 ns.
.csparam v2v_level={v2v}

* supplies, up together in 100 ns
vv2v v2v_source 0 pwl(0 0 100n {v2v})
rv2v v2v_source v2v 50
vvccd vccd_source 0 pwl(0 0 100n {vccd})
rvccd vccd_source vccd 1

* pins at VCCD levels through 200 ohm
vrd rd_source 0 pwl(0 0 800n 0 801n {vccd} 820n {vccd} 821n 0 1100n 0 1101n {vccd} 1120n {vccd} 1121n 0)
rrd rd_source rd 200
va4 a4_source 0 pwl(0 0 150n 0 151n {vccd})
ra4 a4_source a4 200
vdin din_source 0 pwl(0 0 150n 0 151n {vccd})
rdin din_source din 200
vvfy vfy_source 0 pwl(0 0 150n 0 151n {vccd} 1000n {vccd} 1001n 0)
rvfy vfy_source vfy 200
vlow low_source 0 0
rlow low_source low 200

xctrl low low low low a4 din low rd vfy low low
+ pgmrow0 pgmrow1 pgmrow2 pgmrow3 rdrow0 rdrow1 rdrow2 rdrow3
+ pdin0 pdin1 pdin2 pdin3 pdin4 pdin5 pdin6 pdin7 pdbin0 pdbin1 pdbin2 pdbin3 pdbin4 pdbin5 pdbin6 pdbin7
+ loads_b lw1_b lw0_b loadref_b loadmargin_b leg5 leg67 dis swn sw1 sw0 sae dlat ready v2v vccd 0 tolfuse_ctrl

* row and column driver inputs, estimated
cpgmrow0 pgmrow0 0 40f
cpgmrow1 pgmrow1 0 40f
cpgmrow2 pgmrow2 0 40f
cpgmrow3 pgmrow3 0 40f
crdrow0 rdrow0 0 40f
crdrow1 rdrow1 0 40f
crdrow2 rdrow2 0 40f
crdrow3 rdrow3 0 40f
cpdin0 pdin0 0 40f
cpdin1 pdin1 0 40f
cpdin2 pdin2 0 40f
cpdin3 pdin3 0 40f
cpdin4 pdin4 0 40f
cpdin5 pdin5 0 40f
cpdin6 pdin6 0 40f
cpdin7 pdin7 0 40f
cpdbin0 pdbin0 0 40f
cpdbin1 pdbin1 0 40f
cpdbin2 pdbin2 0 40f
cpdbin3 pdbin3 0 40f
cpdbin4 pdbin4 0 40f
cpdbin5 pdbin5 0 40f
cpdbin6 pdbin6 0 40f
cpdbin7 pdbin7 0 40f

* loads, sense amplifiers and reference of eight columns
vbitline bitline 0 0.1
xload0 bitline bitline loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xload1 bitline bitline loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xload2 bitline bitline loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xload3 bitline bitline loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xload4 bitline bitline loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xload5 bitline bitline loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xload6 bitline bitline loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xload7 bitline bitline loads_b lw1_b lw0_b dis v2v 0 tolfuse_load
xsa0 bitline bitline ref swn sw1 sw0 sae dis dlat dout0 v2v vccd 0 tolfuse_sa
xsa1 bitline bitline ref swn sw1 sw0 sae dis dlat dout1 v2v vccd 0 tolfuse_sa
xsa2 bitline bitline ref swn sw1 sw0 sae dis dlat dout2 v2v vccd 0 tolfuse_sa
xsa3 bitline bitline ref swn sw1 sw0 sae dis dlat dout3 v2v vccd 0 tolfuse_sa
xsa4 bitline bitline ref swn sw1 sw0 sae dis dlat dout4 v2v vccd 0 tolfuse_sa
xsa5 bitline bitline ref swn sw1 sw0 sae dis dlat dout5 v2v vccd 0 tolfuse_sa
xsa6 bitline bitline ref swn sw1 sw0 sae dis dlat dout6 v2v vccd 0 tolfuse_sa
xsa7 bitline bitline ref swn sw1 sw0 sae dis dlat dout7 v2v vccd 0 tolfuse_sa
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
cdout4 dout4 0 20f
cdout5 dout5 0 20f
cdout6 dout6 0 20f
cdout7 dout7 0 20f
vref ref 0 0.1
xref ref 0 loadref_b loadmargin_b leg5 leg67 v2v 0 tolfuse_ref

.control
save lw1_b loads_b sw1 swn sae
echo "timing: two reads"
tran 1n 1250n 0 5n
let half = v2v_level / 2
meas tran verify_loads when v(lw1_b) = $&half fall=1 td=800n
meas tran verify_switches when v(sw1) = $&half fall=1 td=800n
meas tran verify_sae when v(sae) = $&half rise=1 td=800n
meas tran normal_loads when v(loads_b) = $&half fall=1 td=1100n
meas tran normal_switches when v(swn) = $&half fall=1 td=1100n
meas tran normal_sae when v(sae) = $&half rise=1 td=1100n
let t_dev_verify = verify_switches - verify_loads
let t_gap_verify = verify_sae - verify_switches
let t_dev_normal = normal_switches - normal_loads
let t_gap_normal = normal_sae - normal_switches
print t_dev_verify t_gap_verify t_dev_normal t_gap_normal
.endc
