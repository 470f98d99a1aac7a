* tolfuse model block: noise on the held inputs

* The selected cell of column 4 with its load and sense amplifier, and the
* reference with its return switch, in the state just before the input
* switches open: a verify read with DIN 1 (verify=1), or a normal read with the
* BLB link intact (verify=0). The seven other amplifiers hang on REF. The noise
* of the held difference is that of INP - INN integrated over frequency with the
* switches closed. KLU breaks .noise, so this deck selects the default solver.
.option sparse
.param verify=1 r_link=8.7k r_partner=200
.param ri_r2c4a={r_link} ri_r2c4b={r_partner}
.param on_verify={v2v * (1 - verify)} on_normal={v2v * verify}

* supplies
vvdd vdd 0 {vdd}
vv2v v2v_source 0 {v2v}
rv2v v2v_source v2v 50
vvccd vccd 0 {vccd}

* array, row 2 selected and SL held at 0 V
vrdrow rdrow 0 {v2v}
vsl sl2 0 0
vothers others 0 0
xarray 0 0 sl2 0 0 0 rwl2 0
+ others others others others bl4 others others others others others others others blb4 others others others
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tolfuse_array
xrow 0 rdrow sl2 rwl2 refret vdd v2v 0 tolfuse_rowdrv

* column 4 in development
vloads_b loads_b 0 {on_normal}
vlw1_b lw1_b 0 {on_verify}
vswn swn 0 {on_verify}
vsw1 sw1 0 {on_normal}
xload bl4 blb4 loads_b lw1_b v2v 0 v2v 0 tolfuse_load
xsa bl4 blb4 ref swn sw1 0 0 0 0 dout v2v vccd 0 tolfuse_sa

* reference and the other amplifiers on REF
vloadref_b loadref_b 0 {on_verify}
xref ref refret loadref_b loadref_b v2v v2v v2v 0 tolfuse_ref
vbitline bitline 0 dc 0.25 ac 1
xsa0 bitline bitline ref swn sw1 0 0 0 0 dout0 v2v vccd 0 tolfuse_sa
xsa1 bitline bitline ref swn sw1 0 0 0 0 dout1 v2v vccd 0 tolfuse_sa
xsa2 bitline bitline ref swn sw1 0 0 0 0 dout2 v2v vccd 0 tolfuse_sa
xsa3 bitline bitline ref swn sw1 0 0 0 0 dout3 v2v vccd 0 tolfuse_sa
xsa5 bitline bitline ref swn sw1 0 0 0 0 dout5 v2v vccd 0 tolfuse_sa
xsa6 bitline bitline ref swn sw1 0 0 0 0 dout6 v2v vccd 0 tolfuse_sa
xsa7 bitline bitline ref swn sw1 0 0 0 0 dout7 v2v vccd 0 tolfuse_sa

.control
echo "noise: held inputs"
op
print v(bl4) v(blb4) v(ref)
noise v(xsa.inp,xsa.inn) vbitline dec 10 1k 100g
setplot noise2
let noise_v = onoise_total
print noise_v
.endc
