* tolfuse electro-thermal link

* The neck of the dogbone link is split into 15 segments along its length. Each
* segment is a resistor at its own temperature node and heats that node by its own
* I^2 R. Temperatures are voltages (1 V per K, in C) and heat flows are currents
* (1 A per W). The nodes lose heat down through the field oxide to the substrate and
* along the poly to their neighbours, and the heads are sinks at the simulation's
* temperature. The two heads are the kit's contacts and poly at that temperature.
* Sheet, narrowing, tc1 and tc2 are the kit's own parameters of res_generic_po, so
* the cold link equals the drawn link at every resistor corner. Melting, latent
* heat and any change of the conductivities with temperature are not modelled.
*
* held=0 extrapolates the kit's tc1 and tc2 to any temperature. held=1 keeps them
* up to thold and lets the resistance grow above it at its slope there.
.subckt link_thermal p n w=1.1 l=1.90 held=0 thold=125
+ hwidth=6.0 hcolumns=17 hlead=1.17 hpitch=0.34 hspread=0.40
+ tc1={tc1rsgpu} tc2={tc2rsgpu} tref=27

* geometry, from the kit's Magic technology file (allpoly height 0.3262, thickness 0.18)
.param tpoly = 0.18e-6
.param tox = 0.3262e-6

* materials
* kpoly: heavily doped LPCVD polysilicon, 0.30 to 0.35 W/(cm K) at room temperature
* (Tai, Mastrangelo and Muller, "Thermal conductivity of heavily doped LPCVD
* polysilicon", IEDM 1987); the top of the range is taken, so the heads draw the
* most heat. kox and the heat capacities: fused silica and silicon at 300 K
* (Incropera and DeWitt, "Fundamentals of Heat and Mass Transfer", Tables A.3
* and A.1).
.param kpoly = 35
.param kox = 1.38
.param rhocpoly = {2330 * 712}
.param rhocox = {2220 * 745}

* electrical width and segment, as the kit's res_generic_po subcircuit computes them (um)
.param weff = {w - 1e6 * (sw_polycd * 4 - poly_dw)}
.param rseg = {sw_rp1 * l / weff / 15}
.param dx = {l * 1e-6 / 15}
.param wm = {weff * 1e-6}

* heat paths
* Down: a strip at height tox over the substrate in oxide, with the fringe of the
* microstrip line capacitance per length for w/h above 1 (Pozar, "Microwave
* Engineering", microstrip section) used as the thermal shape factor. Along: the
* poly's cross-section. Capacity: the poly, and half the oxide column under it,
* widened by tox, as a linear profile stores.
.param shape = {wm / tox + 1.393 + 0.667 * ln(wm / tox + 1.444)}
.param gdown = {kox * shape * dx}
.param glat = {kpoly * wm * tpoly / dx}
.param cseg = {rhocpoly * wm * tpoly * dx + 0.5 * rhocox * tox * (wm + tox) * dx}

* resistance against its value at tref
* The kit's res_generic_po carries tc1 and tc2 on an instance with no model, so
* ngspice takes them about its default tnom of 27 C, not the 30 C of the kit's
* contact models. tref follows the resistor, so the cold neck equals it.
* Newton's method can try temperatures far out of range on its way to the operating
* point, where tc2's square overflows and ngspice stops, so the argument is limited
* to -200 to 3000 C, well outside any temperature that the neck reaches.
.param slope = {tc1 + 2 * tc2 * (thold - tref)}
.func bounded(celsius) {min(max(celsius, -200), 3000)}
.func rrel(celsius) {1 + tc1 * (bounded(celsius) - tref - held * max(bounded(celsius) - thold, 0))
+ + tc2 * (bounded(celsius) - tref - held * max(bounded(celsius) - thold, 0)) ** 2
+ + held * slope * max(bounded(celsius) - thold, 0)}
* The heat term squares the segment's voltage, which Newton's method can also throw
* far out of range, so the voltage is limited to 50 V there, over twenty times the
* whole neck's drop in a pulse.
.func clipped(volts) {min(max(volts, -50), 50)}

* substrate and heads at the simulation's temperature
Bsub tsub 0 v = temper

* segments, from the p head to the n head
Bseg1 e0 e1 i = v(e0,e1) / ({rseg} * rrel(v(t1)))
Bheat1 0 t1 i = clipped(v(e0,e1)) * clipped(v(e0,e1)) / ({rseg} * rrel(v(t1)))
Rdown1 t1 tsub {1 / gdown}
Cheat1 t1 tsub {cseg}
Bseg2 e1 e2 i = v(e1,e2) / ({rseg} * rrel(v(t2)))
Bheat2 0 t2 i = clipped(v(e1,e2)) * clipped(v(e1,e2)) / ({rseg} * rrel(v(t2)))
Rdown2 t2 tsub {1 / gdown}
Cheat2 t2 tsub {cseg}
Bseg3 e2 e3 i = v(e2,e3) / ({rseg} * rrel(v(t3)))
Bheat3 0 t3 i = clipped(v(e2,e3)) * clipped(v(e2,e3)) / ({rseg} * rrel(v(t3)))
Rdown3 t3 tsub {1 / gdown}
Cheat3 t3 tsub {cseg}
Bseg4 e3 e4 i = v(e3,e4) / ({rseg} * rrel(v(t4)))
Bheat4 0 t4 i = clipped(v(e3,e4)) * clipped(v(e3,e4)) / ({rseg} * rrel(v(t4)))
Rdown4 t4 tsub {1 / gdown}
Cheat4 t4 tsub {cseg}
Bseg5 e4 e5 i = v(e4,e5) / ({rseg} * rrel(v(t5)))
Bheat5 0 t5 i = clipped(v(e4,e5)) * clipped(v(e4,e5)) / ({rseg} * rrel(v(t5)))
Rdown5 t5 tsub {1 / gdown}
Cheat5 t5 tsub {cseg}
Bseg6 e5 e6 i = v(e5,e6) / ({rseg} * rrel(v(t6)))
Bheat6 0 t6 i = clipped(v(e5,e6)) * clipped(v(e5,e6)) / ({rseg} * rrel(v(t6)))
Rdown6 t6 tsub {1 / gdown}
Cheat6 t6 tsub {cseg}
Bseg7 e6 e7 i = v(e6,e7) / ({rseg} * rrel(v(t7)))
Bheat7 0 t7 i = clipped(v(e6,e7)) * clipped(v(e6,e7)) / ({rseg} * rrel(v(t7)))
Rdown7 t7 tsub {1 / gdown}
Cheat7 t7 tsub {cseg}
Bseg8 e7 e8 i = v(e7,e8) / ({rseg} * rrel(v(t8)))
Bheat8 0 t8 i = clipped(v(e7,e8)) * clipped(v(e7,e8)) / ({rseg} * rrel(v(t8)))
Rdown8 t8 tsub {1 / gdown}
Cheat8 t8 tsub {cseg}
Bseg9 e8 e9 i = v(e8,e9) / ({rseg} * rrel(v(t9)))
Bheat9 0 t9 i = clipped(v(e8,e9)) * clipped(v(e8,e9)) / ({rseg} * rrel(v(t9)))
Rdown9 t9 tsub {1 / gdown}
Cheat9 t9 tsub {cseg}
Bseg10 e9 e10 i = v(e9,e10) / ({rseg} * rrel(v(t10)))
Bheat10 0 t10 i = clipped(v(e9,e10)) * clipped(v(e9,e10)) / ({rseg} * rrel(v(t10)))
Rdown10 t10 tsub {1 / gdown}
Cheat10 t10 tsub {cseg}
Bseg11 e10 e11 i = v(e10,e11) / ({rseg} * rrel(v(t11)))
Bheat11 0 t11 i = clipped(v(e10,e11)) * clipped(v(e10,e11)) / ({rseg} * rrel(v(t11)))
Rdown11 t11 tsub {1 / gdown}
Cheat11 t11 tsub {cseg}
Bseg12 e11 e12 i = v(e11,e12) / ({rseg} * rrel(v(t12)))
Bheat12 0 t12 i = clipped(v(e11,e12)) * clipped(v(e11,e12)) / ({rseg} * rrel(v(t12)))
Rdown12 t12 tsub {1 / gdown}
Cheat12 t12 tsub {cseg}
Bseg13 e12 e13 i = v(e12,e13) / ({rseg} * rrel(v(t13)))
Bheat13 0 t13 i = clipped(v(e12,e13)) * clipped(v(e12,e13)) / ({rseg} * rrel(v(t13)))
Rdown13 t13 tsub {1 / gdown}
Cheat13 t13 tsub {cseg}
Bseg14 e13 e14 i = v(e13,e14) / ({rseg} * rrel(v(t14)))
Bheat14 0 t14 i = clipped(v(e13,e14)) * clipped(v(e13,e14)) / ({rseg} * rrel(v(t14)))
Rdown14 t14 tsub {1 / gdown}
Cheat14 t14 tsub {cseg}
Bseg15 e14 e15 i = v(e14,e15) / ({rseg} * rrel(v(t15)))
Bheat15 0 t15 i = clipped(v(e14,e15)) * clipped(v(e14,e15)) / ({rseg} * rrel(v(t15)))
Rdown15 t15 tsub {1 / gdown}
Cheat15 t15 tsub {cseg}

* along the poly, ends into the heads
Rend0 tsub t1 {0.5 / glat}
Rlat1 t1 t2 {1 / glat}
Rlat2 t2 t3 {1 / glat}
Rlat3 t3 t4 {1 / glat}
Rlat4 t4 t5 {1 / glat}
Rlat5 t5 t6 {1 / glat}
Rlat6 t6 t7 {1 / glat}
Rlat7 t7 t8 {1 / glat}
Rlat8 t8 t9 {1 / glat}
Rlat9 t9 t10 {1 / glat}
Rlat10 t10 t11 {1 / glat}
Rlat11 t11 t12 {1 / glat}
Rlat12 t12 t13 {1 / glat}
Rlat13 t13 t14 {1 / glat}
Rlat14 t14 t15 {1 / glat}
Rend15 t15 tsub {0.5 / glat}

* p head: spreading out of the neck (hspread squares, as benches/array_links.sp),
* lead to the first row of contacts, then a row every hpitch
Xspreadp e0 hsp sky130_fd_pr__res_generic_po w={hwidth} l={hspread * hwidth}
Xleadp hsp hp1 sky130_fd_pr__res_generic_po w={hwidth} l={hlead}
Rrowp1 hp1 p mrcp1 m={hcolumns}
Xstepp1 hp1 hp2 sky130_fd_pr__res_generic_po w={hwidth} l={hpitch}
Rrowp2 hp2 p mrcp1 m={hcolumns}
Xstepp2 hp2 hp3 sky130_fd_pr__res_generic_po w={hwidth} l={hpitch}
Rrowp3 hp3 p mrcp1 m={hcolumns}
Xstepp3 hp3 hp4 sky130_fd_pr__res_generic_po w={hwidth} l={hpitch}
Rrowp4 hp4 p mrcp1 m={hcolumns}
Xstepp4 hp4 hp5 sky130_fd_pr__res_generic_po w={hwidth} l={hpitch}
Rrowp5 hp5 p mrcp1 m={hcolumns}

* n head, the same from the other end of the neck
Xspreadn e15 hsn sky130_fd_pr__res_generic_po w={hwidth} l={hspread * hwidth}
Xleadn hsn hn1 sky130_fd_pr__res_generic_po w={hwidth} l={hlead}
Rrown1 hn1 n mrcp1 m={hcolumns}
Xstepn1 hn1 hn2 sky130_fd_pr__res_generic_po w={hwidth} l={hpitch}
Rrown2 hn2 n mrcp1 m={hcolumns}
Xstepn2 hn2 hn3 sky130_fd_pr__res_generic_po w={hwidth} l={hpitch}
Rrown3 hn3 n mrcp1 m={hcolumns}
Xstepn3 hn3 hn4 sky130_fd_pr__res_generic_po w={hwidth} l={hpitch}
Rrown4 hn4 n mrcp1 m={hcolumns}
Xstepn4 hn4 hn5 sky130_fd_pr__res_generic_po w={hwidth} l={hpitch}
Rrown5 hn5 n mrcp1 m={hcolumns}
.ends link_thermal
