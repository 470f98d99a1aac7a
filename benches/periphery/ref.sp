* tolfuse verify reference: equivalent leg at MSEL 00

* supplies and controls: every load off, every replica on
vv2v v2v 0 {v2v}
vloadref loadref_b 0 {v2v}
vloadmargin loadmargin_b 0 {v2v}
vleg5 leg5 0 {v2v}
vleg67 leg67 0 {v2v}
vrefret refret 0 0
xref ref refret loadref_b loadmargin_b leg5 leg67 v2v 0 tolfuse_ref

* REF held at the bitline's level
vref ref 0 0.25

.control
echo "ref: operating point"
op
let leg = -8 * 0.25 / i(vref) / 1000
echo "leg_kohm = $&leg"
.endc
.end
