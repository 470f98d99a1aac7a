* tolfuse link bench model

* The link keeps ri until current above ib has flowed for tb in all, then commits
* and settles at rb within tb/100. State s: below 1 intact, 1 to 2 blowing, 2 blown.
* A pulse below ib leaves the link as it is, so a partly blown link (rb of a few
* kohm) never blows further. Node imon carries the link current, 1 V per A.
.subckt link p n ri=150 rb=50k ib=5m tb=1u
Cstate s 0 1p
Rstate s 0 1e18
Bheat 0 s i = {1p/tb} * ((v(s) < 1 && abs(v(p,n)) > ib*ri) ? 1 : ((v(s) >= 1 && v(s) < 2) ? 100 : 0))
Blink p n i = v(p,n) / (ri + (rb - ri) * 0.5 * (1 + tanh(40 * (v(s) - 1.5))))
Bmonitor imon 0 v = v(p,n) / (ri + (rb - ri) * 0.5 * (1 + tanh(40 * (v(s) - 1.5))))
.ends link
