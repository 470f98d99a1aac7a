* tolfuse row and PD driver bench
.include ../../cells/tolfuse_cell.spice
.include ../../cells/tolfuse_rowdrv.spice
.include ../../cells/tolfuse_pddrv.spice

* bench link value
* It takes effect where XLINKA and XLINKB are replaced by resistors of value {rlink}.
.param rlink=200

* supplies
* VDD holds vpgm through the program pulse and then falls to the read supply.
VVDD vdd 0 PWL(0 {vpgm} 300n {vpgm} 400n {vdd})
VMROW vdd vdd_row 0
VMPD vdd vdd_pd 0
VV2V v2v_src 0 {v2v}
RV2V v2v_src v2v 50

* control inputs
VPGM pgm_src 0 PWL(0 0 20n 0 21n {v2v} 220n {v2v} 221n 0)
RPGM pgm_src pgmrow 200
VPDIN pdin_src 0 PWL(0 0 20n 0 21n {v2v} 220n {v2v} 221n 0)
RPDIN pdin_src pdin 200
RPDBIN pdbin 0 200
VRD rd_src 0 PWL(0 0 600n 0 601n {v2v} 660n {v2v} 661n 0)
RRD rd_src rdrow 200

* drivers
XROW pgmrow rdrow sl rwl refret vdd_row v2v 0 tolfuse_rowdrv
XPD pdin pdbin pd pdb vdd_pd v2v 0 tolfuse_pddrv

* row wires
VMSL sl sl_wire 0
RSLW sl_wire sl_cells 5
CSLW sl_cells 0 60f
CRWLW rwl 0 60f
CPDW pd 0 60f
CPDBW pdb 0 60f

* programmed row, column 0 driven
XC0 sl_cells rwl bl0 blb0 pd pdb 0 tolfuse_cell
XC1 sl_cells rwl bl1 blb1 0 0 0 tolfuse_cell
XC2 sl_cells rwl bl2 blb2 0 0 0 tolfuse_cell
XC3 sl_cells rwl bl3 blb3 0 0 0 tolfuse_cell
XC4 sl_cells rwl bl4 blb4 0 0 0 tolfuse_cell
XC5 sl_cells rwl bl5 blb5 0 0 0 tolfuse_cell
XC6 sl_cells rwl bl6 blb6 0 0 0 tolfuse_cell
XC7 sl_cells rwl bl7 blb7 0 0 0 tolfuse_cell

* column 0 in the other rows
XC10 0 0 bl10 blb10 pd pdb 0 tolfuse_cell
XC20 0 0 bl20 blb20 pd pdb 0 tolfuse_cell
XC30 0 0 bl30 blb30 pd pdb 0 tolfuse_cell
RBL10 bl10 0 1meg
RBL20 bl20 0 1meg
RBL30 bl30 0 1meg
RBLB10 blb10 0 1meg
RBLB20 blb20 0 1meg
RBLB30 blb30 0 1meg

* bitline discharge and read loads
* Each BL takes 200 uA while RWL is high, the most that a strong load gives an intact link.
* A diode to V2V stands in for the load's headroom, so BL never rises above V2V plus a diode drop.
RBL0 bl0 0 1meg
RBL1 bl1 0 1meg
RBL2 bl2 0 1meg
RBL3 bl3 0 1meg
RBL4 bl4 0 1meg
RBL5 bl5 0 1meg
RBL6 bl6 0 1meg
RBL7 bl7 0 1meg
RBLB0 blb0 0 1meg
RBLB1 blb1 0 1meg
RBLB2 blb2 0 1meg
RBLB3 blb3 0 1meg
RBLB4 blb4 0 1meg
RBLB5 blb5 0 1meg
RBLB6 blb6 0 1meg
RBLB7 blb7 0 1meg
ILD0 0 bl0 PWL(0 0 615n 0 620n 200u 645n 200u 650n 0)
ILD1 0 bl1 PWL(0 0 615n 0 620n 200u 645n 200u 650n 0)
ILD2 0 bl2 PWL(0 0 615n 0 620n 200u 645n 200u 650n 0)
ILD3 0 bl3 PWL(0 0 615n 0 620n 200u 645n 200u 650n 0)
ILD4 0 bl4 PWL(0 0 615n 0 620n 200u 645n 200u 650n 0)
ILD5 0 bl5 PWL(0 0 615n 0 620n 200u 645n 200u 650n 0)
ILD6 0 bl6 PWL(0 0 615n 0 620n 200u 645n 200u 650n 0)
ILD7 0 bl7 PWL(0 0 615n 0 620n 200u 645n 200u 650n 0)

* load headroom
.model load_clamp d is=1e-14 n=1
DCL0 bl0 v2v load_clamp
DCL1 bl1 v2v load_clamp
DCL2 bl2 v2v load_clamp
DCL3 bl3 v2v load_clamp
DCL4 bl4 v2v load_clamp
DCL5 bl5 v2v load_clamp
DCL6 bl6 v2v load_clamp
DCL7 bl7 v2v load_clamp

* reference leg return
IREF 0 refret PWL(0 0 615n 0 620n 30u 645n 30u 650n 0)
RREF refret 0 1meg

.tran 0.1n 700n

* program pulse
.meas tran i_prog avg i(vmsl) from=150n to=210n
.meas tran i_prog_ma param='i_prog*1000'
.meas tran v_sl_prog_v find v(sl_cells) at=200n
.meas tran v_pd_v find v(pd) at=200n
.meas tran v_pdb find v(pdb) at=200n
.meas tran v_pdb_mv param='v_pdb*1000'

* break-before-make
* The pull-down counts as off below 0.3 V on its gate and the switch below 0.4 V of gate drive.
.meas tran t_pd_off when v(xrow.pdg)=0.3 fall=1
.meas tran t_sw_on when v(xrow.swg)={vpgm-0.4} fall=1
.meas tran t_sw_off when v(xrow.swg)={vpgm-0.4} rise=1
.meas tran t_pd_on when v(xrow.pdg)=0.3 rise=1
.meas tran t_bbm_on_ns param='(t_sw_on-t_pd_off)*1e9'
.meas tran t_bbm_off_ns param='(t_pd_on-t_sw_off)*1e9'
.meas tran t_bbm_ns param='min(t_bbm_on_ns,t_bbm_off_ns)'
.meas tran v_pdg_peak max v(xrow.pdg) from=30n to=215n
.meas tran v_pdg_peak_mv param='v_pdg_peak*1000'
.meas tran v_sl_peak_v max v(sl) from=0 to=300n
.meas tran t_sl_on trig v(pgmrow) val={0.5*v2v} rise=1 targ v(sl_cells) val=2 rise=1
.meas tran t_sl_low trig v(pgmrow) val={0.5*v2v} fall=1 targ v(sl_cells) val=0.05 fall=1

* idle supply current
.meas tran i_idle_row avg i(vmrow) from=540n to=595n
.meas tran i_idle_row_ua param='i_idle_row*1e6'
.meas tran i_idle_pd avg i(vmpd) from=540n to=595n
.meas tran i_idle_pd_ua param='i_idle_pd*1e6'

* read wordline and SL rise
.meas tran t_rwl_rise trig v(rwl) val={0.1*v2v} rise=1 targ v(rwl) val={0.9*v2v} rise=1
.meas tran t_rwl_fall trig v(rwl) val={0.9*v2v} fall=1 targ v(rwl) val={0.1*v2v} fall=1
.meas tran t_rwl_delay trig v(rdrow) val={0.5*v2v} rise=1 targ v(rwl) val={0.5*v2v} rise=1
.meas tran v_sl_read find v(sl_cells) at=640n
.meas tran v_sl_read_mv param='v_sl_read*1000'
.meas tran v_sl_pin find v(sl) at=640n
.meas tran i_sl_read find i(vmsl) at=640n
.meas tran r_pulldown_ohm param='-v_sl_pin/i_sl_read'
.meas tran i_sl_read_ma param='-i_sl_read*1000'
.meas tran v_sl_1p6ma_mv param='1.6*(r_pulldown_ohm+5)'
.meas tran v_refret find v(refret) at=640n
.meas tran r_refret_ohm param='(v_refret-v_sl_pin)/30u'

* conversions to ns
.meas tran t_sl_on_ns param='t_sl_on*1e9'
.meas tran t_sl_low_ns param='t_sl_low*1e9'
.meas tran t_rwl_rise_ns param='t_rwl_rise*1e9'
.meas tran t_rwl_fall_ns param='t_rwl_fall*1e9'
.meas tran t_rwl_delay_ns param='t_rwl_delay*1e9'

.end
