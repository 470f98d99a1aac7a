* tolfuse model block: bitline load current

* One load with its strong pair on and one with its weak pair on, each drain
* held by the swept source through its own ammeter. V2V is the corner's value
* without the 50 ohm feed, whose drop is common to the bitlines and REF.
.csparam v2v_level={v2v}

* loads, strong and weak pair on
vv2v v2v 0 {v2v}
vstrong_on strong_gate 0 0
vweak_on weak_gate 0 0
xstrong bl_strong blb_strong strong_gate v2v v2v 0 v2v 0 tolfuse_load
xweak bl_weak blb_weak v2v weak_gate weak_gate 0 v2v 0 tolfuse_load

* drains on the swept source
vdrain drain 0 0
vstrong_bl drain bl_strong 0
vstrong_blb drain blb_strong 0
vweak_bl drain bl_weak 0
vweak_blb drain blb_weak 0

.control
set wr_singlescale
set wr_vecnames
echo "load: drain sweep"
dc vdrain 0 $&v2v_level 0.01
wrdata load.dat i(vstrong_bl) i(vstrong_blb) i(vweak_bl) i(vweak_blb)
.endc
