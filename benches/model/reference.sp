* tolfuse model block: verify reference through the row's return switch

* The reference with the row driver of the selected row, whose return switch
* closes with RWL. SL is held at 0 V: its drop is common to the bitline and REF.
* The eight sense amplifiers hang on REF by their INN switches.
.csparam v2v_level={v2v}

* supplies
vvdd vdd 0 {vdd}
vv2v v2v 0 {v2v}
vvccd vccd 0 {vccd}

* reference and return switch
vref_drive ref 0 0
vloadref_b loadref_b 0 {v2v}
vrdrow rdrow 0 {v2v}
vsl sl 0 0
xref ref refret loadref_b loadref_b v2v v2v v2v 0 tolfuse_ref
xrow 0 rdrow sl rwl refret vdd v2v 0 tolfuse_rowdrv

* sense amplifiers, bitlines held at 0.25 V
vbitline bitline 0 0.25
vsw1 sw1 0 0
xsa0 bitline bitline ref 0 sw1 0 0 0 0 dout0 v2v vccd 0 tolfuse_sa
xsa1 bitline bitline ref 0 sw1 0 0 0 0 dout1 v2v vccd 0 tolfuse_sa
xsa2 bitline bitline ref 0 sw1 0 0 0 0 dout2 v2v vccd 0 tolfuse_sa
xsa3 bitline bitline ref 0 sw1 0 0 0 0 dout3 v2v vccd 0 tolfuse_sa
xsa4 bitline bitline ref 0 sw1 0 0 0 0 dout4 v2v vccd 0 tolfuse_sa
xsa5 bitline bitline ref 0 sw1 0 0 0 0 dout5 v2v vccd 0 tolfuse_sa
xsa6 bitline bitline ref 0 sw1 0 0 0 0 dout6 v2v vccd 0 tolfuse_sa
xsa7 bitline bitline ref 0 sw1 0 0 0 0 dout7 v2v vccd 0 tolfuse_sa

.control
let c_open = 0
let c_closed = 0
set wr_singlescale
set wr_vecnames

* legs alone, then legs and their weak loads
echo "reference: REF sweep"
dc vref_drive 0 $&v2v_level 0.01
wrdata reference_legs.dat i(vref_drive)
alter vloadref_b dc = 0
dc vref_drive 0 $&v2v_level 0.01
wrdata reference_loaded.dat i(vref_drive)

* capacitance of REF at 0.25 V with its loads on, INN switches open then closed
echo "reference: capacitance"
alter vref_drive dc = 0.25
alter vref_drive ac = 1
ac lin 1 10meg 10meg
let const.c_open = imag(i(vref_drive)) / (2 * pi * 10e6)
alter vsw1 dc = $&v2v_level
ac lin 1 10meg 10meg
let const.c_closed = imag(i(vref_drive)) / (2 * pi * 10e6)
print const.c_open const.c_closed
.endc
