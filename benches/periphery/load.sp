* tolfuse bitline load, strong load current at a bitline of 0.1 V

* strong pair on, weak pair and discharge off
vv2v v2v 0 {v2v}
vloads loads_b 0 0
vlw1 lw1_b 0 {v2v}
vlw0 lw0_b 0 {v2v}
vdis dis 0 0
xload bl blb loads_b lw1_b lw0_b dis v2v 0 tolfuse_load

* bitlines held at 0.1 V, each through its own ammeter
vbl bl 0 0.1
vblb blb 0 0.1

.control
echo "load: operating point"
op
let bl_ua = i(vbl) * 1e6
let blb_ua = i(vblb) * 1e6
echo "i_strong_ua = $&bl_ua"
echo "i_strong_ua = $&blb_ua"
.endc
.end
