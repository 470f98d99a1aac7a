* tolfuse model block: bitline of column 4, row 2 selected

* The extracted array with the load and the sense amplifier of column 4. Row 2
* is selected and its SL held at the swept source voltage. Its two links of
* column 4 are 1 ohm, so the read NMOS sees the SL level at its source.
.csparam v2v_level={v2v}
.param ri_r2c4a=1 ri_r2c4b=1

* supplies
vv2v v2v 0 {v2v}
vvccd vccd 0 {vccd}

* array, row 2 selected
vsl sl2 0 0
vrwl rwl2 0 {v2v}
vdrain drain 0 0
vbl drain bl4 0
vblb drain blb4 0
vothers others 0 0
xarray 0 0 sl2 0 0 0 rwl2 0
+ others others others others bl4 others others others others others others others blb4 others others others
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tolfuse_array

* load and sense amplifier of column 4, all off
vloads_b loads_b 0 {v2v}
vlw1_b lw1_b 0 {v2v}
vlw0_b lw0_b 0 {v2v}
vswn swn 0 0
vsw1 sw1 0 0
vsw0 sw0 0 0
vref ref 0 0.25
xload bl4 blb4 loads_b lw1_b lw0_b 0 v2v 0 tolfuse_load
xsa bl4 blb4 ref swn sw1 sw0 0 0 0 dout v2v vccd 0 tolfuse_sa
cdout dout 0 20f

.control
let c_open_bl = 0
let c_open_blb = 0
let c_closed_bl = 0
let c_closed_blb = 0
set wr_singlescale
set wr_vecnames

* read NMOS against drain and source
echo "bitline: read NMOS sweep"
dc vdrain 0 $&v2v_level 0.05 vsl 0 $&v2v_level 0.1
wrdata bitline_nmos.dat v(sl2) i(vbl) i(vblb)

* Take the capacitance of BL and of BLB at 0.25 V with the weak loads on, as in
* a verify read, first with the input switches open, then with the BL and the
* BLB switch closed in turn. The AC drive sits on one bitline's ammeter, so the
* other bitline stays quiet and their coupling counts. The bitline then moves
* by -1, hence the sign.
echo "bitline: capacitance"
alter vsl dc = 0
alter vdrain dc = 0.25
alter vlw1_b dc = 0
alter vlw0_b dc = 0
alter vbl ac = 1
ac lin 1 10meg 10meg
let const.c_open_bl = -imag(i(vbl)) / (2 * pi * 10e6)
alter vsw1 dc = $&v2v_level
ac lin 1 10meg 10meg
let const.c_closed_bl = -imag(i(vbl)) / (2 * pi * 10e6)
alter vsw1 dc = 0
alter vbl ac = 0
alter vblb ac = 1
ac lin 1 10meg 10meg
let const.c_open_blb = -imag(i(vblb)) / (2 * pi * 10e6)
alter vsw0 dc = $&v2v_level
ac lin 1 10meg 10meg
let const.c_closed_blb = -imag(i(vblb)) / (2 * pi * 10e6)
print const.c_open_bl const.c_open_blb const.c_closed_bl const.c_closed_blb
.endc
