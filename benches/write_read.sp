* tolfuse write-read bench
.include ../cells/tolfuse.spice

* supplies, V2V and VCCD up in 100 ns, VDD at the program supply from the start
* until the tester moves it to the read supply, in 1 us, for the read-back
.model supply_level dac_bridge out_low={vpgm} out_high={vdd} t_rise=1u t_fall=1u
Asupply [dsupply] [vdd_source] supply_level
Rvdd vdd_source vdd 1
Vv2v v2v_source 0 pwl(0 0 100n {v2v})
Rv2v v2v_source v2v 50
Vvccd vccd_source 0 pwl(0 0 100n {vccd})
Rvccd vccd_source vccd 1

* The tester runs in Icarus: the program-verify sequencer with its 10 MHz clock, then
* a read-back at the read supply. It writes write_read.txt in the run folder.
* Its pins reach the macro through 1 ns edges and 200 ohm.
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/write_read_tester.vvp"]
.model to_pin dac_bridge out_low=0 out_high={vccd} t_rise=1n t_fall=1n
.model from_pin adc_bridge in_low=0.6 in_high=0.9 rise_delay=100p fall_delay=100p
Atester [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dready dreader] [da4 da3 da2 da1 da0 ddin dpgm drd dvfy dsupply dmsel1 dmsel0] tester
Aout [da4 da3 da2 da1 da0 ddin dpgm drd dvfy dmsel1 dmsel0] [a4_source a3_source a2_source a1_source a0_source din_source pgm_source rd_source vfy_source msel1_source msel0_source] to_pin
Ain [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready reader] [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dready dreader] from_pin

* Read back through the power-up reader (rtl/tolfuse_boot.sv) at the typical
* supplies, the corner tt: four normal reads and two verify reads of every row at
* MSEL 01, one word, margin mask and BLANK. At every other corner the tester reads
* every row back itself, in normal mode and in verify with DIN 1 and DIN 0.
.param boot_readback = {abs(vdd - 3.3) < 1m && abs(v2v - 2.0) < 1m ? 1 : 0}
Vreader reader 0 {boot_readback * vccd}
Ra0 a0_source a0 200
Ra1 a1_source a1 200
Ra2 a2_source a2 200
Ra3 a3_source a3 200
Ra4 a4_source a4 200
Rdin din_source din 200
Rpgm pgm_source pgm 200
Rrd rd_source rd 200
Rvfy vfy_source vfy 200
Rmsel0 msel0_source msel0 200
Rmsel1 msel1_source msel1 200

* macro, DOUT into 20 fF
Xdut a0 a1 a2 a3 a4 din pgm rd vfy msel0 msel1 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 ready vdd v2v vccd 0 tolfuse
Cdout0 dout0 0 20f
Cdout1 dout1 0 20f
Cdout2 dout2 0 20f
Cdout3 dout3 0 20f
Cdout4 dout4 0 20f
Cdout5 dout5 0 20f
Cdout6 dout6 0 20f
Cdout7 dout7 0 20f
Cready ready 0 20f

* Links blow after 1 us above 5 mA to 50 kohm (the defaults), except two. Bit 13
* (row 1, column 5, BL side) blows only to 3 kohm, so verify fails and it must end
* flagged after four pulses. Bit 22 (row 2, column 6, BLB side) needs 3 us, so the
* first 2 us pulse leaves it intact and a retry blows it.
.param rb_r1c5a=3k tb_r2c6b=3u

* This bench runs with a 100 fC charge tolerance and a 100 pA current tolerance,
* where the threshold benches use 1 fC, to keep its 36 pulses and 78 reads within
* the CI time. Its XSPICE devices make ngspice reduce the truncation tolerance to 1
* for the whole circuit. Verify searches of verify_threshold.sp at these three
* tolerances, and at 100 fC with the sign-off's other options (truncation tolerance
* 7), gave these thresholds over their four cases and two runs a corner (scratch
* runs on 2026-12-24, schematic blocks with the redrawn array's extraction), beside
* the sign-off's 1 fC figures:
*
*   corner       bench's tolerances   100 fC alone     sign-off at 1 fC
*   tt           7.99 to 8.65 kohm    5.77 to 9.26     8.23 to 8.31
*   ss           9.57 to 10.46        9.42 to 10.50    9.80 to 10.00
*   ff           6.78 to 7.05         5.29 to 6.38     6.79 to 6.92
*   slown_cold   7.94 to 8.34         6.15 to 9.96     7.94 to 8.02
*   slowp_cold   7.69 to 8.57         6.63 to 9.17     7.85 to 8.00
*
* The links stay more than 30 % clear of every one of them. The partly blown bit
* (3 kohm) is at most 0.57 of the lowest threshold (ff), a blown link (50 kohm) at
* least 4.7 times the highest (ss), and an intact link (150 ohm) far below. At 10 fC
* the searches agreed with 1 fC within 4 % at tt and ss, but the bench took 1165 s
* at tt against 685 s at 100 fC, more than CI can afford. A truncation tolerance of
* 7 (set xtrtol=7) broke the pattern (design notes).
.option chgtol=1e-13 abstol=1e-10

* The tester writes its end line at 120.3 us, or 121.8 us after the reader's 51
* clocks, and the transient stops 1.2 us later. An extra pulse anywhere pushes the end
* line past the stop, so the measurement fails.
.param stop = {boot_readback ? 123.0u : 121.5u}
.tran 1n {stop} 0 9n

.control
save v(dout0) v(pgm)
run
.endc

.end
