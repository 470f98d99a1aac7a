* tolfuse link bench model

* The link keeps ri until current above ib has flowed for tb in all, then commits
* and settles at rb within tb/100. State s: below 1 intact, 1 to 2 blowing, 2 blown.
* A pulse below ib leaves the link as it is, so a partly blown link (rb of a few
* kohm) never blows further. Node imon carries the link current, 1 V per A.
* The intact value is the voltage of Vset, 1 V per kohm, so a bench can change it
* with ngspice's alter between runs without parsing the netlist again. The blow
* condition reads the current through Vmon: a comparison against a node voltage in
* a B source stalled Newton's method (37 iterations a timepoint).
.subckt link p n ri=150 rb=50k ib=5m tb=1u
Vset rset 0 {ri/1000}
Vmon p m 0
Hmon imon 0 Vmon 1
Cstate s 0 1p
Rstate s 0 1e18
Bheat 0 s i = {1p/tb} * ((v(s) < 1 && abs(i(Vmon)) > ib) ? 1 : ((v(s) >= 1 && v(s) < 2) ? 100 : 0))
Blink m n i = v(m,n) / (1000 * v(rset) + (rb - 1000 * v(rset)) * 0.5 * (1 + tanh(40 * (v(s) - 1.5))))
.ends link
