* tolfuse program path bench
.include ../cells/tolfuse.spice

* Row driver 0 and PD driver 7 with the array and the top level's SL wire, driven
* straight from V2V-level inputs, so the path is measured without the control
* logic. Row 0 column 7 is the farthest cell along SL, and only its BL link conducts.
* The link never blows.
.param rlink=200
.param ri_r0c7a={rlink} ib_r0c7a=1

* supplies
Vvdd vdd 0 {vpgm}
Vv2v v2v_source 0 {v2v}
Rv2v v2v_source v2v 50

* program request held for the whole run
Vpgm pgm_source 0 pwl(0 0 10n 0 11n {v2v})
Rpgm pgm_source pgmrow 200
Vpdin pdin_source 0 pwl(0 0 10n 0 11n {v2v})
Rpdin pdin_source pdin 200
Rpdbin pdbin 0 200
Rrdrow rdrow 0 200
Rpdoff pdoff 0 200

* path
Xrow pgmrow rdrow sl_driver rwl refret vdd v2v 0 tolfuse_rowdrv
Xpd pdin pdbin pd_driver pdb_driver vdd v2v 0 tolfuse_pddrv
Xpdoff pdoff pdoff pd_off pdb_off vdd v2v 0 tolfuse_pddrv
Vsl sl_driver sl_wire 0
Rsl sl_wire sl 2.5
Csl sl 0 25f
Rpd pd_driver pd 5
Rpdb pdb_driver pdb 5
Rrefret refret 0 1meg
Xarray sl 0 0 0 rwl 0 0 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ pd_off pd_off pd_off pd_off pd_off pd_off pd_off pd pdb_off pdb_off pdb_off pdb_off pdb_off pdb_off pdb_off pdb
+ 0 tolfuse_array
Rbl0 bl0 0 1meg
Rbl1 bl1 0 1meg
Rbl2 bl2 0 1meg
Rbl3 bl3 0 1meg
Rbl4 bl4 0 1meg
Rbl5 bl5 0 1meg
Rbl6 bl6 0 1meg
Rbl7 bl7 0 1meg
Rblb0 blb0 0 1meg
Rblb1 blb1 0 1meg
Rblb2 blb2 0 1meg
Rblb3 blb3 0 1meg
Rblb4 blb4 0 1meg
Rblb5 blb5 0 1meg
Rblb6 blb6 0 1meg
Rblb7 blb7 0 1meg

.tran 0.1n 100n

* Take the settled current from the end of a transient, so a failed operating point can't pass unseen.
.control
save v(vdd) v(sl) v(xarray.r0c7_la) i(vsl)
foreach value 200 120
  alterparam rlink = $value
  reset
  run
  meas tran current avg i(vsl) from=80n to=100n
  meas tran supply avg v(vdd) from=80n to=100n
  meas tran line avg v(sl) from=80n to=100n
  meas tran drain avg v(xarray.r0c7_la) from=80n to=100n
  let i_ma = current * 1000
  let r_path_ohm = supply / current - $value
  let r_switch_ohm = (supply - line) / current
  let r_program_ohm = drain / current
  echo "link = $value"
  print i_ma r_path_ohm r_switch_ohm r_program_ohm
end
.endc

.end
