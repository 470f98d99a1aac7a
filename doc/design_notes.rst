Design notes
============

Each note records a design failure met on the way to the present circuit: what failed,
its cause and its fix. Figures name the run that made them. "Scratch run" means a block
bench run by hand on the schematic, outside sign-off.

Program path
------------

Program path spread
   The path without the link was measured first, before any ballast was drawn, by a
   settled transient of ``benches/program_path.sp`` (row driver, PD driver, array and the
   top level's 2.5 ohm SL wire estimate). From ss, 125 C, 4.75 V with a 200 ohm link to
   ff, -40 C, 5.25 V with a 120 ohm link the path falls from 200 ohm to 126 ohm, 1.6 times,
   against the 3 times that both program rows allow. The program current is 11.9 mA at
   ss (row: at least 10 mA) and 21.4 mA at ff (row: at most 25 mA) in the scratch run, so
   no ballast is used. The program bench on the whole macro gives the signed-off figures.

Pull-down gate bump at switch turn-on
   The SL pull-down gate rose to 0.34 V when the SL switch turned on at tt, and the program
   current overshot to 18.7 mA. A 0.4 ns edge on the switch gate coupled SL into the
   pull-down gate. The switch gate pull-down was cut from 8 um to 1 um (turn-on in about
   3 ns) and the pull-down gate's holding NMOS widened from 8 um to 12 um.

Break-before-make margin at ff
   The turn-on margin between the pull-down gate falling and the switch gate drive was
   1.0 ns at ff. The PMOS of the program-go NOR was made weaker (1 um by 1 um), which gives
   2.3 ns.

SL above 5.5 V at the end of a pulse
   At ff, SL overshot to 5.56 V when a pulse ended. PD fell before the row switch turned
   off, SL floated to VDD, and the switch gate edge pushed it higher. The PD driver's NMOS
   was cut from 8 um to 1 um, so PD falls slowly and holds SL down while the switch turns
   off. Peak SL is now 4.5 V. The control logic must therefore never drop PDIN before
   PGMROW.

Sensing path
------------

Latch offset grew with a larger input pair
   The first latch had an input offset sigma of 9.2 mV, and a larger input pair made it
   worse (11 to 12 mV). The tail was switched by SAE, so the tail node jumped about 1 V
   at SAE and dragged the floating input gates by an amount that depended on each
   device's mismatch. The tail is now on from the moment the input switches close until
   SAE falls (a NOR of SWN, SW1, SW0 and SAE), and the input pair is 12 um by 1 um.
   Sigma is 4.7 to 5.2 mV over the corners in 20 fixed-seed samples (scratch run of
   ``benches/blocks/sense.sp``).

Slow decision at slowp_cold
   The latch took 4.3 ns to resolve a 5 mV input at slowp_cold. A wider, shorter input
   pair of the same area and a stronger cross-coupled NMOS (4 um by 0.5 um) bring it to
   2.8 ns.

Verify threshold low at slowp_cold
   With a single reference leg the verify threshold was 7.0 kohm at slowp_cold against
   8.5 kohm expected. When the input switches opened, the eight REF-side switches dumped
   their channel charge into REF while each INN was still connected, and REF dipped
   about 90 mV against 17 mV on a bitline. Antiphase dummy switches recovered only 2 mV
   and were removed. The reference is now eight identical legs in parallel with a MIM
   capacitor, so REF looks like eight bitlines tied together and every disturbance
   appears equally on BL and REF. slowp_cold moved to 8.37 kohm and tt to 8.70 kohm
   (scratch run). The row driver's reference return switch carries all eight leg
   currents, so it was widened to 150 um, because each ohm of it moves the verify
   threshold by 8 ohm.

Held inputs kicked below ground at ff
   In the first whole-macro reads, verify reads at ff and normal reads at slowp_cold
   returned wrong words (28 and 32 wrong bits of 192 in ``read``), while the block bench had
   passed. At ff the latch inputs held 0.09 V (BL) against 0.39 V (REF) until the input
   switches opened, then both were pulled about 0.7 V below ground and came back with the
   sign flipped when SAE fired. The floating inputs were held only on the input pair's
   gates, and the tail, still switched by a slow NOR, fell by 0.9 V in the gap between the
   switches opening and SAE. A 200 fF MIM hold capacitor now sits on INP and on INN (REF
   carries eight of them in a verify read and a bitline one, so the 8 to 1 ratio of the
   reference is kept), and the tail is switched by SAE alone. The input switches were
   widened from 1 um to 2 um so the hold capacitors settle at slowp_cold.

Output latch flipped back at slown_cold
   With the inputs held, slown_cold still gave 12 wrong bits: the sense latch decided
   correctly, but the output latch was written only part of the way during DLAT and fell
   back when DLAT ended. At slown_cold the 5 V NMOS write stack is slow and the PMOS keeper
   fast. The write stacks were widened from 3 um to 6 um and the keepers' PMOS made weaker
   (0.5 um by 1 um).

Normal-read threshold that followed the simulator's tolerances
   After the sense amplifier got its hold capacitors, ``normal_threshold`` gave 1.0 kohm at
   slowp_cold and 0.93 kohm at tt, against 0.2 kohm before. With 800 ohm against the 200 ohm
   partner the latch inputs held a 30 mV difference the right way, and the latch still
   resolved the other way. The same tt bisection gave 0.20 kohm with gear integration, 0.65
   kohm with gear and a charge tolerance of 100 fC, 0.26 kohm with trapezoidal integration at
   the default 10 fC, and 0.20 kohm at 1 fC (scratch runs of the bench's deck). The benches
   had run with a charge tolerance of 100 fC to save time, while the held signal on a 200 fF
   hold capacitor is only a few fC. Every bench now runs with ``chgtol=1e-15``. The inverters
   that were added between the latch outputs and the output latch's write stacks at the same
   time, to make the latch outputs' loads independent of the held data, were kept.

Held inputs dumped into the next row
   The four rows read back to back in normal mode, as at power-up, gave a peak link
   current of 239 uA at ff against 214 uA for a normal read that follows verify reads
   (``read`` at ff, schematic array, with the sense amplifier of the first cut). The
   200 fF hold capacitors kept the previous read's bitline voltage (about 0.95 V on the
   blown side), and the input switches closed on them as the loads turned on, so their
   charge went out through the next row's intact link. Each sense amplifier now has two
   1 um NMOS that ground INP and INN while DIS is high, so the held inputs start every
   read at 0 V like the bitlines. The same bench then gave 147 uA at ff, with every
   normal read between 146 and 147 uA, and the access time moved from 22.21 to 22.27 ns
   (``read`` at ff, schematic array).

Read bench time
   The read bench took 2.1 minutes at tt on a quiet machine in two transients. It now
   reads the checkerboard and, after ``alter`` on every link in a stopped transient, the
   inverse in one transient of 5.5 us, and the back-to-back normal reads replace the
   normal read of each row, so the bench still makes 24 reads. It took 1.8 to 1.9 minutes
   at ff and slowp_cold. Of its 7279 timepoints at ff, about 250 of each read's 300 fall
   in the 40 ns after RD, so a longer step between reads saves little. A charge tolerance
   of 10 fC in place of 1 fC cut the run to 1.25 minutes with the same errors and a link
   current within 0.2 % (147.26 against 147.43 uA), but it raised the charge-dump peak of
   the old sense amplifier from 239 to 248 uA, so the bench keeps 1 fC.

Control logic
-------------

Power-on reset too long
   The first power-on reset (a 0.42 um by 20 um PMOS into 0.5 pF) lasted 1.4 us at tt,
   and the first read was lost. It is now 8 um long into a 12 um by 12 um MIM capacitor,
   about 350 ns at tt and 500 ns at slowp_cold. Every bench starts its first read or
   program pulse at 800 ns or later.

Latch outputs shorted to the pins
   The address latch seemed not to hold. Internal nodes named a0 to a4, din, vfy, pgm and
   rd matched port names in case-blind SPICE, so the latch outputs were tied to the pins.
   They were renamed.

PGM during a read cut the read short
   A PGM raised during a read stopped SAE from firing and left the load controls mid-rail,
   because the PGM recovery delay gated the read's start signal directly. A started read
   now holds itself on through a NAND, and the recovery holds back only the start.

Verify read after a program pulse used the wrong side
   With RD 2 ns after PGM fell, the data latch was open for only 1.5 ns, reached 0.9 V,
   and its keeper restored the old DIN. A read now closes the latches through a 3 to 7 ns
   delay stage, inside the 20 ns hold, while PGM still closes them at once.

Slow read at ss
   RD to DLAT falling was 56 ns at ss. The request latch had three PMOS in series, and the
   row tail's 200 fF capacitor had to charge before RDROW could rise. A NAND request latch,
   a 50 fF tail capacitor and trimmed delay stages bring it to 44.4 ns.

Program pulse with RD left high blew the read's link
   A read of row 1 column 2 with DIN 0 left RD high, A and DIN moved to row 2 column 5
   with DIN 1, and PGM was raised. The read's link r1c2b carried 16.7 mA and the
   addressed link r2c5a none (``program`` at tt, before the fix). The input latches were
   held by RD or busy, so they stayed closed while RD was high, and PGM was blocked only
   during busy. The latches' hold now follows busy alone, through the same 3 to 7 ns
   delay, so they reopen when the read ends and PGM captures the new address. The
   addressed link now carries 11.98 mA at ss and 17.07 mA at ff, the same as an ordinary
   pulse (``program`` at the five corners, rows ``program_rd_high_addressed`` and
   ``program_rd_high_other_links``), and ``ctrl_sequence`` stays at 0 errors at the six
   crossing corners (scratch run of ``block_ctrl``).

Current in the other links during a pulse
   The first measure of the other links took their peak over the whole pulse and gave
   276 to 436 uA, above the 250 uA read limit. Each edge of SL or PD charges the drains of
   the row's cells, and of the column's cells through the program NMOS's gate overlap,
   through their links, for 1 to 2 ns (about 430 uA at ff in every pulse, RD high or not).
   The row now judges the pulse after SL has settled, and the bench prints the edge peak
   as ``i_edge_other_ua`` beside it. Once settled, the other links of the pulsed column
   carry 92 uA at ff backwards, from the array's VSS, which sits 19 mV above VSS at 17 mA
   through the 1.14 ohm VSS grid, into the SL rows that the pull-downs hold at 0 V.

READY shorted to an inner node
   The first READY stage named its V2V-side node ``ready``, which SPICE takes as the
   same net as the port READY, so two drivers fought and the control block idled at
   89 uA (``block_ctrl`` at tt, schematic). The inner node is now ``ready_v2v``.

Power-on reset that did not re-arm
   After V2V fell, the reset node stayed at 0.68 to 0.73 V, held by the charging PMOS's
   drain junction and its reverse channel. On V2V's return the reset lasted about 80 ns
   and READY rose for a moment at 1.35 V of V2V, and dips to 1.0 and 0.6 V gave no
   reset at all (scratch runs at tt, schematic). A brown-out detector now clears the
   reset capacitor while V2V is below its trip, and a native diode lets the node follow
   V2V down to about 0.2 V when VCCD is absent. Every return then gives a full reset at
   every corner, within 16 ns of the first power-up's (``benches/blocks/ready.sp``).

Brown-out detector
   An NMOS against a PMOS, both driven by V2V, tripped anywhere from 0.75 V to above
   2.2 V over the corners, because sf and fs move the two thresholds apart. A divider
   into an NMOS with a PMOS load on V2V could be high only between |Vtp| and Vtn over the
   divider ratio, and that window closed at slowp_cold. A 1 to 2 Mohm load on V2V was
   too slow for a 100 ns return, a native load gated by V2V coupled the falling V2V into
   the output, and a native clear gated by a V2V-domain output leaked at 125 C and made
   the reset at ss 11 to 19 % longer. A thin PMOS load made READY fall only at 0.63 V of
   V2V in a 100 ns fall at ss. The detector is now a res_high_po divider with a MIM
   capacitor across its upper leg into a thick NMOS, with a thick PMOS load on VCCD, so
   its output is at VCCD level whatever V2V does. It trips at 1.1 to 1.5 V of V2V on a
   10 us fall (scratch runs of ``benches/blocks/ready.sp`` at the five corners).

Extra-high poly in the detector
   A first divider of res_xhigh_po stopped ``v2v_fall`` and a margin search at their
   first operating point ("out of range for ^" in the resistor's voltage coefficient),
   and sign-off voids any run with an ngspice error. The divider is res_high_po.

READY during a VCCD ramp with V2V at 0 V
   At slowp_cold READY stood high for 200 ns while VCCD ramped with V2V absent, because
   the thin-oxide buffer conducts from about 0.5 V of VCCD and the thick PMOS that holds
   its input only from about 1.2 V. The buffer is now a thin NOR with the detector's
   output, and a MIM capacitor from VCCD lifts its input with the ramp. READY then peaks
   at 33 to 39 mV during the ramp (``benches/blocks/ready.sp``, five corners).

Power and supplies
------------------

Program pulse at power-up after a power loss in mid-pulse
   With the falling supplies added to ``power_up``, VDD falling first during a program
   pulse and then coming back first, 1.1 us later and with V2V still absent, started a
   program pulse of up to 2.6 mA in the link addressed before (``power_up`` at tt,
   schematic array). VDD had fallen with the level shifters and gate drivers in their
   program state, and their gates were left up to 0.4 V off ground. On the next VDD ramp
   the V2V-absent detector node (DETR) rose only to half of VDD, because the gate of its
   long load PMOS held it back, so CLAMPB sat at mid-rail and lost the race with the gate
   drivers. The coupling capacitor on DETR was made four times larger (4 um by 4 um) and
   the CLAMPB inverter skewed to a low trip (NMOS 2 um, PMOS 0.42 um by 1 um), in the row
   and the PD drivers. The same case then stayed below 0.3 uA.

Charge of a program pulse's edges in the neighbouring links
   The first falling-supply runs reported 211 to 294 uA in links of the addressed row
   and column (``power_up`` at tt and ff, schematic array). They are 1 to 2 ns spikes at
   the start and the end of each pulse, when SL and PD swing by several volts and the
   LA and LB nodes of the other cells on them charge and discharge through their links.
   Every program pulse makes them. The bench now leaves the links of the addressed row
   and column out of its peak from 20 ns before to 50 ns after each edge of the pulse,
   and outside those windows they stayed below 46 uA at ff.

Power-up bench step
   A maximum step of a quarter of the ramp, in place of a tenth, gave a single timepoint
   during a VCCD fall at which two address latches that were held closed read 1, and a
   9 mA pulse in an unaddressed cell (``power_up`` at tt, extracted array, scratch run of
   the bench's deck). The next timepoint was back to the held values. The same case with
   a tenth of the ramp showed nothing, so the bench keeps a tenth.

Program pulse not ended by a fast V2V drop at ss
   At ss, V2V falling first in 100 ns during a program pulse ended the pulse 22 ns after
   V2V had reached 0 V, past the bench's 20 ns, and the addressed link kept 5.4 mA
   (``power_up`` at ss, extracted array). DETR starts to rise only once V2V is below the
   detector NMOS's threshold, and the long load PMOS then charged it at about 12 mV/ns at
   2.7 V and 125 C. The load PMOS was shortened from 20 um to 10 um and the CLAMPB NMOS
   widened from 2 um to 4 um. The same case then stayed at 21 uA at ss, and at slown_cold
   the clamps trip at 1.54 to 1.56 V of V2V on a 2 us fall, below the lowest V2V of 1.8 V,
   and every program pulse of the bench still started (``power_up`` at ss and slown_cold,
   extracted array).

Drawn array
-----------

Link size
   The link is a res_generic_po strip, 2.5 um wide and 6.72 um long, with a head of 10 by
   5 contacts at each end. It must stay within 120 to 200 ohm, contacts included, at every
   corner from -40 to 125 C. Sign-off simulates the kit's combined models, in which the
   strip is

       R = sw_rp1 * l / (w - 4 * sw_polycd - 0.056 um), tc1 8.916e-4, tc2 8.443e-7 from 27 C

   with sw_rp1 of 42.1 (resistors low), 48.2 and 55.6 ohm per square (resistors high) and
   sw_polycd of -5.5 nm (ff), 0 and +5.5 nm (ss). The strip is therefore narrowed by
   0.034 um at ff, 0.056 um at tt and 0.078 um at ss. A contact to poly (mrcp1) is 61.3,
   145.3 and 213.9 ohm with tc1 1.249e-3 and tc2 -6.647e-6 from 30 C, so 53.9 ohm at ff
   and -40 C and 226.4 ohm at ss and 125 C.

   The sheet and the temperature alone span 1.53 from ff at -40 C to ss at 125 C, which
   leaves little of the window's 1.67 for the width term and the heads. A wide strip
   shrinks the width term and holds many contacts. A head is not rcp1 divided by its
   contacts, because its rows are fed through the head's own poly: with rows 0.34 um
   apart across a 3.4 um head each step is 0.1 square, about 6 ohm at ss and 125 C,
   against 22.6 ohm for a row of ten contacts. The head is taken as a ladder, 0.285 um of
   poly from the body to the first row and then five rows of ten contacts joined by
   0.34 um steps. A head is then 6.4 ohm at ff and -40 C and 14.5 ohm at ss and 125 C,
   where 50 contacts in parallel would give 1.1 and 4.5 ohm. The body length sets both
   ends equally far inside the window:

   ==================  ===========  ============  ===========  ===========
   Corner              Body, -40 C  Heads, -40 C  Link, -40 C  Link, 125 C
   ==================  ===========  ============  ===========  ===========
   ff (res low)        108.3        12.9          121.2        140.8
   tt, skewed          125.1        19.3          144.4        167.9
   ss (res high)       145.6        24.8          170.4        198.1
   ==================  ===========  ============  ===========  ===========

   All values are in ohm. The link lies 1.0 % inside each end of the window. A 4 um strip
   with 12 by 4 contacts would leave 1.6 % at the cost of a wider cell. The bench
   ``array_links`` on the extracted array gives the same figures. The blow current and
   time of a 2.5 um strip are not modelled by the kit, so the bench link model's 5 mA for
   1 us stays an assumption. This strip was later replaced by a dogbone (below).

Link sized from the kit's older corner files
   The first link (1.5 by 4.3 um, 7 by 4 contacts a head) was sized from the sheet and
   narrowing in the kit's ``r+c`` corner files and gave 200.35 ohm at ss and 125 C
   (``array_links`` at ss, extracted). Sign-off simulates the combined models, whose
   resistors-high sheet is 55.6 ohm per square against 53.5. The link was resized against
   the combined models.

Contact heads counted as parallel contacts
   The second link (2.5 by 7.45 um, 10 by 5 contacts) met the row at 122.2 to 196.4 ohm
   (``array_links`` at ff and ss, extracted) with each head taken as rcp1 over 50. The
   ladder of the head's own poly adds 5 to 10 ohm a head, which would put ss at 125 C
   near 217 ohm. The bench now builds each head as that ladder from the kit's mrcp1 and
   res_generic_po at the corner, a test holds its rows, columns and pitch to the drawn
   contacts, and the body was shortened to 6.72 um.

Overlapping vias on the VSS spines
   The first DRC run failed via.2 and via.1a in both KLayout and Magic where the via
   arrays of the dummy rows and of the corner dummies overlapped on the spines. The dummy
   rows now reach the spines through the corner dummies' vias alone.

Array larger than the wire estimate
   The cell is 19.7 by 13.4 um and the array, with its dummy ring, spines and tap ring,
   168.6 by 81.0 um, against the 12 by 14 um pitch that the top level's wire estimate
   assumed. Each 32 um program NMOS takes 5 um across in four fingers, and a link head
   3.4 um. SL is therefore 168 um long, 3.18 ohm end to end at the kit's highest sheet
   and 125 C (against 2.5 ohm estimated), and BL 81 um. The top level now takes its SL
   and VSS resistors from the drawing, and the extraction gives BL and BLB 20.2 fF each.

Wide strip that could not blow
   The 2.5 by 6.72 um strip held its window, but res_generic_po is unsilicided poly,
   0.18 um thick on 0.326 um of field oxide, which opens only once it melts at 1414 C.
   With all of its heat taken down through the oxide, the signed-off currents heat it by
   a few hundred kelvin, far short of melting, and its body lay under the met3 SL and VSS
   bands. The link was redrawn as the dogbone below, and its temperature is estimated in
   the ``program`` bench (section "Link temperature").

Dogbone link
   The link is a res_generic_po dogbone. Its neck, 1.1 um wide and 1.90 um long under the
   poly-resistor marker (66/13), widens at each end into a head 6.0 um wide that holds
   17 by 5 contacts (85 a head) at a 0.34 um pitch. The neck is what Magic extracts and
   what the cell schematic holds (``w=1.1 l=1.90``). No li or metal lies over the neck or
   within 1 um of it, so the first contact row sits 1.17 um into the head, where the edge
   of its li is 1.005 um from the neck. The met3 VSS band runs below the necks and the SL
   band above them, each 1.05 um clear.

   ===============================  ===============================
   Drawn                            Value
   ===============================  ===============================
   Neck, w by l                     1.1 by 1.90 um (1.73 squares)
   Head width                       6.0 um
   Contacts a head                  17 columns by 5 rows, 85
   Neck to the first contact row    1.17 um
   Row pitch                        0.34 um
   Cell pitch                       24.9 by 13.4 um
   ===============================  ===============================

   Sign-off simulates the kit's combined models, so the neck is

       R = sw_rp1 * l / (w - 4 * sw_polycd - 0.056 um), tc1 8.916e-4, tc2 8.443e-7 from 27 C

   with sw_rp1 of 42.1, 48.2 and 55.6 ohm per square and a narrowing of 0.034 um (ff,
   resistors low), 0.056 um (tt, fs, sf) and 0.078 um (ss, resistors high). A contact
   (mrcp1) is 53.9 ohm at ff and -40 C and 226.4 ohm at ss and 125 C, as in "Link size".

   The sheet and the temperature alone span 1.53 from ff at -40 C to ss at 125 C, and
   the narrowing brings a 1.1 um neck to 1.600 (1.593 at 1.2 um, 1.606 at 1.0 um). The
   window with 1 % left at each end, 121.2 to 198.0 ohm, allows 1.634. Poly of any width
   scales by about the same ratio as the neck, while a contact scales by 4.2, so the
   heads must hold their contact term to a few ohm and may carry poly freely.

   Each head is a ladder, as before: the lead-in from the neck to the first row, then five
   rows of 17 contacts joined by 0.34 um steps of head poly. At ss and 125 C a row is
   13.3 ohm and a step 3.5 ohm, so rows past the first few carry little:

   ====  ================  =================
   Rows  Ladder, ss 125 C  Ladder, ff -40 C
   ====  ================  =================
   1     25.35             10.97
   2     19.47             9.80
   3     18.04             9.61
   4     17.58             9.58
   5     17.42             9.57
   6     17.36             9.57
   ====  ================  =================

   The ladder includes the 1.17 um lead-in (12.0 ohm at ss and 125 C, 7.8 ohm at ff and
   -40 C). Five rows are kept because the sixth gains less than 0.1 ohm.

   The ladder takes the current as uniform across the head from the neck's end onwards.
   It is not: the current leaves a 1.1 um neck and spreads across 6 um before the first
   row. ``tolfuse/head_spreading.py`` solves one drawn head as a poly sheet on a 5 nm
   grid, each contact a conductance of 1/rcp1 spread over its cut, fed from half the neck,
   whose own squares are then taken off:

   ==============  =========  ======  ===============
   Corner          2D head    Ladder  Excess, squares
   ==============  =========  ======  ===============
   ss, 125 C       42.11      17.42   0.400
   tt, 27 C        32.55      13.18   0.398
   ff, -40 C       25.16      9.57    0.390
   ==============  =========  ======  ===============

   All values are in ohm. ``benches/array_links.sp`` puts the largest excess, 0.40 squares
   of 6 um poly (``hspread``), ahead of each ladder, and ``tests/test_head_spreading.py``
   holds it to the solution, which its tests also hold to a plain strip and to the
   closed form of a symmetric step in a sheet. Because that poly scales like the neck, it
   takes neck length, not window: with it the neck is 1.73 squares where a ladder alone
   would have asked for about 2.5. The contacts themselves are only 4.2 ohm a head at ss
   and 125 C, against 2.7 ohm for 85 contacts in parallel.

   With the spreading term each corner gives

   ==================  ===========  ===========  ===========  ===========  ===========
   Corner              Neck, -40 C  Head, -40 C  Link, -40 C  Link, 27 C   Link, 125 C
   ==================  ===========  ===========  ===========  ===========  ===========
   ff (res low)        70.8         25.56        122.0        129.4        141.6
   tt, fs, sf          82.8         30.67        144.1        153.0        167.5
   ss (res high)       97.6         36.17        169.9        180.4        197.4
   ==================  ===========  ===========  ===========  ===========  ===========

   All values are in ohm, each head counted twice in the link. At ss and 125 C the neck
   is 113.2 ohm and a head 42.1 ohm. The neck length is on the 10 nm grid that keeps the
   centred cut arrays on the 5 nm manufacturing grid (1.905 um failed DRC on cut spacing
   and size). ``array_links`` on the extracted array (``signoff run
   signoff/tolfuse_array.toml``, SIGNOFF PASS with this layout) gives 121.98 to 141.63 ohm
   at ff, 144.18 to 167.46 ohm at tt, slown_cold and slowp_cold, and 169.98 to 197.44 ohm
   at ss, each from -40 to 125 C.

   With the neck at 1.73 squares, 58 % of an intact link is neck at ff and -40 C and 57 %
   at ss and 125 C. The rest is dissipated in the heads, mostly in the spreading poly next
   to the neck. The blow current and time of the bench link model remain assumptions.

Spreading out of a narrow neck left out of the head ladder
   The dogbone was first sized by hand with the ladder alone, which gave a 1.2 by 3.0 um
   neck with the same heads at 121.4 to 197.7 ohm. The ladder treats the head as uniform
   from the neck's end, which held for the 2.5 um strip in its 3.4 um head but not for a
   1.1 um neck in a 6 um head. A 2D solution of the head adds 0.39 to 0.40 squares a
   head, about 24 ohm at ss and 125 C, which would have put that link near 242 ohm. The
   bench now carries the spreading term, and the neck was shortened to 1.90 um.

Met3 bands wider than 3 um at 0.3 um spacing
   The first DRC of the dogbone array failed m3.3cd in KLayout (35 places) and met3.3d in
   Magic (148 places): the SL band, the VSS band and its tab over the program NMOS are
   wider than 3 um and were drawn 0.3 um apart. They now keep 0.4 um, which narrows the SL
   band to 4.05 um (SL row 3.99 ohm end to end at 125 C) and the VSS band to 4.95 um
   (worst cell 1.22 ohm to the spines).

Drawn periphery
---------------

Latch offset from wire on its output nodes
   The first extraction of the drawn sense amplifier gave a nominal input offset of
   about -7 mV at tt in a verify read, against about 0 mV on the schematic (block bench
   ``benches/periphery/sa.sp``). The OUTN strap under the input pair was longer than
   the OUTP strap, and a scratch run of the schematic with 0.63 fF added on OUTN alone
   moved the offset by -5.2 mV. The OUTP strap now runs out to the OUTN drains and is a
   little wider, so both latch nodes carry about the same wire. The nominal offset on
   the extraction is then -1.38 to +0.41 mV over the five corners. What is left comes
   from the coupling of each input to the opposite output (0.89 fF from INP to OUTN
   against 0.79 fF from INN to OUTP).

Hold capacitor straps shorted
   The first drawing of the two hold capacitors ran the INN strap on met4 over the INP
   plate's met4 and shorted INP to INN (LVS). Each strap now rises from its own plate's
   top edge and crosses to its pad above the plates.

Input pair dummies in every simulation
   The dummy at each end of the interdigitated input pair shares its inner diffusion
   with a TAIL column. With its gate and outer side on V2V it was a real device, which
   LVS needed in the schematic, so the macro would have simulated 16 more transistors
   in every bench. Both sides and the gate of each dummy are now on TAIL, so it is off
   and shorted, and LVS drops it. The schematic keeps the sense amplifier's devices as
   they were, and the offset sigma of the ten samples moved from 6.18 to 6.17 mV.

Extracted periphery too slow for the two-core budget
   Side by side at tt, ``read`` took 278 s on the extracted load, sense amplifier and
   reference and 278 s on their schematics (scratch runs, 32.3 against 31.2 ns of
   access time, the same link current), so the blocks were given their layouts in the
   models configuration. In the two-core clean-clone run of 3acd3ee, though,
   ``write_read`` took 77.2 minutes of run time against 64.3 in the run of 9b3734d,
   its longest corner 17.1 minutes against 14.0, and ``normal_threshold`` 0.96 minutes a
   run against 0.81, while ``read`` took 15.7 against 15.3.
   The cause was not found in the time the run left. ``write_read`` spends most of its
   timepoints in verify reads right after program pulses, where the extraction's
   coupling between the latch's inputs and outputs and the wire on REF may hold the
   step down. The blocks went back to their schematics in the models configuration and
   the item stands in ``signoff/pending``. Scratch runs of ``write_read`` at tt with one
   block extracted at a time, four side by side on four cores, had reached bit 24 of 32
   on the schematics after 13 minutes, bit 23 with the load or the reference extracted
   and bit 21 with the sense amplifier extracted, so most of the slowdown is the sense
   amplifier's (runs stopped there).

Spacing met while drawing the periphery
   Tap strips under 0.41 um left no room for a licon (now 0.42 to 0.5 um); separate
   nsdm boxes on the switch row came closer than 0.38 um (one implant now covers the
   row); the thick n-wells of the sense amplifier need 2.0 um between them in Magic's
   rules (the level stage moved); the met1 of the reference's tap ring, drawn inset
   by ``tap()``, left notches where its sides met (full met1 over each side). In the
   reference, n-diffusion of the replica NMOS lay more than 15 um from a p-tap (Magic's
   LU.2), so a p-tap strip now runs between the resistor heads and the replicas.

Link temperature
----------------

The neck's temperature in a program pulse is estimated by the electro-thermal model
``benches/models/link_thermal.spice``, which the ``program`` bench places in both links
of r3c7 (bench links open) and pulses through the whole transistor program path.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Neck
     - 1.1 by 1.90 um, 15 segments
     - ``NECK_WIDTH`` and ``NECK_LENGTH`` of ``layout/tolfuse_array.py``
   * - Heads
     - 6 um wide, 17 by 5 contacts, 1.17 um lead, 0.40 squares of spreading
     - ``layout/tolfuse_array.py`` and ``benches/array_links.sp``
   * - Poly thickness, field oxide under it
     - 0.18 um, 0.3262 um
     - the kit's Magic technology file (``height allpoly``)
   * - Sheet, narrowing, tc1 and tc2
     - the kit's ``sw_rp1``, ``sw_polycd``, ``poly_dw``, ``tc1rsgpu``, ``tc2rsgpu``
     - the kit's combined models, at the simulation's corner
   * - Poly thermal conductivity
     - 35 W/(m K)
     - Tai, Mastrangelo and Muller, "Thermal conductivity of heavily doped LPCVD
       polysilicon", IEDM 1987 (0.30 to 0.35 W/(cm K)); the top of the range
   * - Oxide thermal conductivity
     - 1.38 W/(m K)
     - Incropera and DeWitt, "Fundamentals of Heat and Mass Transfer", Table A.3,
       fused silica at 300 K
   * - Heat capacity
     - silicon 2330 kg/m3, 712 J/(kg K); fused silica 2220 kg/m3, 745 J/(kg K)
     - Incropera and DeWitt, Tables A.1 and A.3, at 300 K
   * - Heat path down
     - k_ox (w/h + 1.393 + 0.667 ln(w/h + 1.444)) per length, h the oxide
     - the microstrip line capacitance for w/h above 1 (Pozar, "Microwave
       Engineering", microstrip section), by the analogy of heat and electrostatic flux

Assumptions. The substrate under the oxide and both heads are held at the
simulation's temperature. The oxide is taken to fill the space above the neck as well
as below it. The conductivities and heat capacities are their 300 K values (the
oxide's conductivity rises with temperature in the same tables, so the hot neck loses
heat faster than the model says). Half the oxide column under the neck, widened by
its thickness, is lumped with the poly's own capacity. Melting and latent heat are not
modelled, so a figure above 1414 C means only that the neck would reach its melting
point. The model's mismatch is the cold resistance's only: the kit's mismatch draw of
res_generic_po is not applied to the segments. The healing length with these values
is 0.92 um (tt), so the heads cool the middle of the 1.90 um neck to about 37 % of a
long strip's rise before the temperature coefficient adds its share.

Time to steady state. A step of current into the middle segment settles to 99 % of
its rise in 206 ns (``tests/test_link_thermal.py``), and the held neck's middle moves
by less than 0.01 K over the second half of each 1 us pulse in every program run
(``program.t_neck_drift_k``), so 1 us pulses reach the thermal steady state.

Operating point stopped by an overflow
   The first program run at tt stopped ngspice with "out of range for ^" in the
   operating point. Newton's method tried temperatures near 1e195 on its way, where
   tc2's square overflows. The temperature argument of the resistance is now limited
   to -200 to 3000 C, far outside any temperature that the neck reaches.

Cold neck 0.3 % below the kit's resistor
   The model took tc1 and tc2 about the 30 C of the kit's contact models, and at 27 C
   its neck was 140.6 ohm against the kit's 141.0 ohm. The combined models give
   res_generic_po its coefficients on an instance with no model, so ngspice takes them
   about its default tnom of 27 C. The model's reference temperature is now 27 C, and
   ``tests/test_link_thermal.py`` holds the cold link (neck and heads) to the kit's
   resistor and contacts within 0.01 % at tt 27 C, ss 125 C and ff -40 C.

No steady state at a constant current
   A constant 20 mA into the link with the kit's coefficient extrapolated gave no
   operating point. Fed from an ideal current, the neck's power grows with its
   resistance and the quadratic tc2 term wins, so the neck runs away. A program path is
   a source with series resistance, whose power falls once the link passes the path's
   resistance. The model's mode test feeds both necks from a source through 200 ohm.

Neck below its melting point at the specification's program corners
   The first run of the ``program`` bench, with the 100 um SL switch, gave the lower
   figure 641 C at ss (4.75 V, 125 C), 836 C at tt and 1138 C at ff (5.25 V, -40 C),
   short of 1414 C at every corner (neck 1.92 um long then). The drawn neck is 1.90 um
   long (1.73 squares), not the 3.2 um of the first estimate, because each head's first contact row sits 1.17 um
   into the head to keep its li 1 um from the neck. With a healing length of 0.92 um
   the heads take most of the neck's heat. The program path was given the most power
   that the SL switch can give (below), which lifts every corner, and the datasheet
   gives the programming conditions at which the estimate reaches 1414 C. A longer
   neck, within the link window, would lift every corner further.

SL switch widened for the neck's power
   At 100 um the SL switch left ss at 11.95 mA into 200 ohm (row: at least 10 mA) and
   ff at 21.30 mA into 120 ohm (row: at most 25 mA). Widening it to 250 um and 400 um
   raised ff to 22.23 mA and 22.35 mA only, because the cell's drawn program NMOS sets
   most of the path, while ss rose to 13.17 mA and 13.39 mA. The switch is 400 um. The
   lower neck figure then rose from 641 C to 818 C at ss and from 1138 C to 1475 C at
   ff. The read after a program pulse peaks at 48 to 139 uA over the corners and
   ``power_up`` at 24.2 uA (ss) and 130.1 uA (ff), against 250 uA (scratch runs of the
   ``program`` and ``power_up`` benches on the schematic program path with the
   extracted array). The row driver's break-before-make margin fell from 1.83 to
   1.69 ns at ff and is 1.69 to 4.77 ns over the five corners (scratch runs of
   ``block_drivers``, schematic).

Program supply and temperature that heat the neck most
   At 5.25 V the lower figure is highest at -40 C at every corner (tt 1370 C, ss
   1280 C, ff 1458 C, slown_cold 1347 C, slowp_cold 1390 C) and lowest at 125 C (1023
   to 1091 C), because the path's transistors are strongest when cold. It reaches
   1414 C only at ff, so the project row holds it at 5.25 V and -40 C at ff alone, and
   a stretch row prints it at every corner's own conditions (scratch runs of
   ``program`` with the drawn 1.1 by 1.90 um neck, extracted array).

Narrower neck for more heat
   A 1.0 um neck heats more for the same current, but the spreading into the heads grows
   to 0.43 squares (``tolfuse/head_spreading.py``) and the window then leaves a neck of
   1.66 um. In a scratch run of ``program`` at tt, 5.25 V and -40 C (neck model at those
   dimensions, the drawn array otherwise) the lower figure was 1393 C against 1370 C for
   the drawn 1.1 by 1.90 um neck, still short of 1414 C, with less of the window left at
   ff. The neck stays 1.1 um wide.


Heat term overflowed at an operating point
   The neck model's own bench, once the neck pulses left ``program``, stopped at tt at
   its first operating point ("9.36e168 out of range for *" in the heat source of the
   last segment): Newton's method tried a segment voltage far out of range, and the
   heat term squares it. The same circuit had settled inside ``program``. The heat term
   now clips the segment voltage at 50 V, over twenty times the whole neck's drop in a
   pulse, and ``neck`` gave 1088.4 C at tt, 1369.9 C at tt and 1458.1 C at ff at
   5.25 V and -40 C, as ``program`` had (scratch runs, extracted array).

Testbenches
-----------

Comparisons in ngspice control blocks
   The first threshold bisections returned values such as 0.9 for a flag. In an ngspice
   ``.control`` block, ``>`` on a ``let`` or ``if`` line is an output redirection, not a
   comparison, so the flag took the DOUT voltage and a file was written. The benches use
   ``gt`` and ``lt``.

Vectors lost across runs
   A vector made after the first ``run`` lives in that run's plot and is gone once the next
   run starts a new plot. Every vector that a bisection keeps is made before the first run,
   in the const plot, and only updated afterwards.

Time reversal in the write-read tester
   The first ``write_read`` run at tt gave the right result but printed 244 "time
   reversal" errors from ngspice's Icarus shim. After a rejected analog timestep the
   analog side steps back behind the Verilog time, and the shim reports it whenever the
   step back is longer than one Verilog time unit (1 ps then). The tester now runs on a
   10 ns unit and the bench's largest analog step is 9 ns, so no step back can exceed it.

CI time of the write-read bench
   With a 1 fC charge tolerance, ``write_read`` was on course for about 65 minutes a corner on a loaded
   machine, beyond the bench's time-out. It runs at 100 fC instead (25 to 39 minutes a
   corner in the CI run). The claim that its reads can afford that because they compare
   signals far apart did not hold (see the write-read tolerance note below). The slow ramps of ``power_up`` were shortened from 5 us
   to 2 us, still four times the power-on reset.

CI over its time with the default solver
   The first clean-clone CI run took 76 minutes on 8 cores against the 30 minutes aimed
   at. Scratch runs at tt showed where the time goes: in the first 8 us of ``write_read``
   the matrix factorisation took 23 s of 60 s, and each timepoint needs four to five
   Newton iterations. Quiet stretches are held to the 9 ns step that the tester's time
   unit allows, but they cost less than the reads, which take about 300 timepoints each.
   With ngspice's KLU solver (``klu`` in the ``[spice]`` options) the same 8 us took 28 s
   with the same timepoints and iterations, and the first half of ``read`` 67 s against
   112 s. In scratch runs of every bench at tt, KLU gave the figures of the first CI run
   (``read``, ``normal_threshold`` with its ten mismatch samples, ``verify_threshold``,
   ``program``'s read after a pulse, ``supply``, ``power_up`` and ``write_read``), and the
   same DOUT after the first read. Other settings were tried on the first half of ``read`` and not kept: an
   absolute current tolerance of 100 pA and a voltage tolerance of 10 uV cut the iterations
   by 2 to 4 %, and gear integration needed 60 % more. A 100 fC charge tolerance in
   ``power_up`` saved 7 % and halved its figure (6.97 to 3.59 uA at tt), so that bench
   keeps 1 fC.

Netlist parsed again at every bisection step
   The KLU run of CI was still on course for about 50 minutes: a ``verify_threshold`` run
   took 5 to 6 minutes under a full machine. The threshold benches changed the link under
   test with ``alterparam`` and ``reset``, and ``power_up`` changed its supply timing the
   same way, and each reset parses the whole netlist again. Parsing the macro with the
   kit's models takes about 11 s (10 s of it expanding subcircuits and parameters), as much
   as the transient of one read. The link model now takes its intact value from a
   source, Vset, at 1 V per kohm, which ``alter`` changes between runs; ``power_up`` alters
   its sources' PWL lists. The figures at tt did not move (normal 0.201 kohm, verify
   8.25 kohm both cases, power-up 6.97 uA, program 13.79 and 18.67 mA, scratch runs of each
   bench). A ``verify_threshold`` run at tt took 316 s in the KLU CI run, eight runs at a
   time, and 157 s after the change in a scratch run, four at a time; ``power_up`` took
   220 s in that scratch run.

Link model that stalled Newton's method
   The first link model with Vset compared the link voltage with ib times the voltage of
   Vset in the blow condition. With that comparison the first 300 ns of a threshold run
   took 93,600 Newton iterations for 2,500 timepoints (37 a timepoint) against 730 for
   134 with the fixed value. The blow condition now reads the link current through a
   0 V source, Vmon, which also feeds the current monitor through a linear CCVS, and the
   iterations are back to 728 for 134 timepoints.

Fewer reads in the threshold searches
   The alter-based CI run took 1845 s on 8 cores, 216 CPU-minutes, still over the 30
   minutes aimed at. Eleven of the 25 ``normal_threshold`` runs ended at the bottom of the
   range (0.20 kohm) after eight reads. The bench now reads first at 2 % above the 200 ohm
   partner, which ends such a run after one read, and bisects 0.2 to 2.5 kohm in place of
   0.2 to 4 kohm (a threshold above 2.5 kohm still ends near 2.5 kohm and fails the 2 kohm
   limit). ``verify_threshold`` searches the case with the rest of the row blown within
   10 % of the first case's result, which the two cases differed by at most 2 % in that
   run, and goes back to the whole range when the threshold is not inside.

Verify reads near the threshold that do not decide monotonically
   With the narrower search, the ff case with the rest of the row blown gave 6.75 kohm
   against 6.93 kohm from the whole-range search. Single reads at ff with the rest blown
   (scratch run of the bench's deck) gave 1 at 6.794 kohm and 6.90 kohm but 0 at 6.78,
   6.80 and 6.86 kohm, each repeatable. Within about 2 % of the threshold the latch's
   decision follows the simulator's step sequence rather than the link value: a 1 % change
   of the link moves the bitline by about 3 mV, while the 1 fC charge tolerance on a 200 fF
   hold capacitor is 5 mV. A threshold from either search is therefore good to a few
   percent, not 2 %: over the three CI runs of the same day, which differed in the link
   model's structure and in the search, the case with the rest blown gave 7.78, 7.94 and
   8.18 kohm at slowp_cold. The rows' margins (6.66 kohm against 5 kohm at worst) are far
   wider.

Threshold decisions on the first read after power-up
   Every bisection step of ``normal_threshold`` and ``verify_threshold`` started a new
   transient, so every decision was the first read after power-up, with the held inputs,
   REF and the reference return at 0 V, while in use a read follows other reads. Both
   benches now run one transient with a read every 300 ns from 800 ns. The transient
   stops 50 ns before each read, the links under test are changed with ``alter`` on their
   Vset sources and DIN with ``alter`` on its PWL list, and it resumes. The first read only
   sets up the history. The normal search decides the BL side (row 3, column 7) and the
   BLB side (column 6) in the same reads; its second step splits at 234 ohm, because most
   thresholds lie just above the partner. The verify search runs DIN 1 and DIN 0, each
   with the rest of row 2 intact and blown, and each later case starts within 4 % of the
   one before. A 1 kohm partner on both sides gave 1.006 kohm on both (scratch run at tt,
   schematic), which checks the bisection and the BLB polarity. A run costs about 0.3 to
   0.75 minute (normal) and 1.0 to 1.8 minutes (verify), because each read of the whole
   macro costs 3.5 to 4.5 s at the 1 fC tolerance and the power-up only about 6 s.

Write-read tolerance margin
   ``verify_threshold`` run at other charge tolerances (scratch configurations, schematic)
   gave 5.0 to 5.2 kohm at tt and 7.5 to 7.7 kohm at ff at the 100 fC of ``write_read``,
   against 8.2 to 8.3 and 6.8 kohm at 1 fC, and 8.6 to 29.9 kohm at tt at 1 pC. So
   ``write_read``'s partly blown bit (3 kohm) fails verify at 100 fC with a margin of 5.0
   against 3 kohm at tt, far less than the earlier note assumed. A looser tolerance is
   not safe. That bench also runs at a truncation tolerance of 1, which ngspice sets for
   the whole circuit whenever an XSPICE device is present; ``set xtrtol=7`` cut a tt run
   from 849 s to 519 s but gave 4 errors (bits 2 and 4 took two pulses, and bit 22 passed
   verify after one pulse with its link still intact), so it was dropped. A verify search
   at the bench's own tolerances is recorded in the next note.

Verify decisions at the write-read tolerances
   ``write_read`` runs with a charge tolerance of 100 fC, a current tolerance of 100 pA
   and, because its tester is an XSPICE device, a truncation tolerance of 1 (ngspice
   prints "Reducing trtol to 1 for xspice 'A' devices"). ``verify_threshold`` with those
   three tolerances gave 7.99 to 8.65 kohm at tt, 9.57 to 10.46 at ss, 6.78 to 7.05 at ff,
   7.94 to 8.34 at slown_cold and 7.69 to 8.57 at slowp_cold over two runs a corner on the redrawn array, close
   to the 1 fC figures. At 100 fC with the sign-off's other options (truncation tolerance
   7) it gave 5.77 to 9.26, 9.42 to 10.50, 5.29 to 6.38, 6.15 to 9.96 and 6.63 to 9.17
   kohm, and on the array before its redrawing 6.24 to 8.47 kohm at tt and 12.50 to
   12.87 kohm at slowp_cold, so there the decisions follow the simulator's steps. The
   bench's partly blown link (3 kohm) is at most 0.57 of the lowest of all these (ff), and
   its blown links (50 kohm) at least 3.8 times the highest (12.87 kohm), both more than
   the 30 % kept. At 10 fC the search agreed with 1 fC within 4 % at tt (7.91 to 8.48
   kohm) and ss (10.02 to 10.22 kohm), and at 30 fC it did not at tt (9.45 kohm in the DIN
   0 case with the rest of the row intact, 15 % high). A whole ``write_read`` run at tt
   took 1165 s at 10 fC against 685 s at 100 fC, run side by side, which is more than the
   10 % that CI can afford, so the bench keeps 100 fC. Every figure is a scratch run on
   the schematic blocks and the extracted array.

V2V-absent clamp on a slow V2V fall
   The block bench ``benches/blocks/v2v_fall.sp`` lets V2V fall from its level to 0 V in 2
   us with VDD and VCCD held, on the control logic with its four row drivers and eight PD
   drivers, once with PGM low and once with a program pulse of row 1, column 5 under way
   and PGM left high. A PGMROW, PDIN or PDBIN counts as held below 0.6 V, under the lowest
   level-shifter input threshold (0.87 V at ss, 0.94 V at tt, 0.95 to 1.13 V at
   slown_cold, with the input ramped at the corner's V2V). Every unaddressed output stayed
   below 0.5 mV down to 0 V of V2V. The clamps tripped at 0.79 V (ss), 0.98 V (tt) and
   1.57 V (slown_cold), and the pulse under way ended at the trip. No unaddressed SL, PD
   or PDB rose above 33 uV. A 20 us fall gave higher trips, 0.89 V (ss) and 1.61 V
   (slown_cold), so the bench keeps 2 us. A planted 20 kohm pull-up on PDIN3 was reported
   lost at 1.663 V against 1.664 V from an independent measure, which checks the bench's
   search. Scratch runs, schematic.

Mismatch rows at the crossing corners
   ``make crossings`` runs every bench with ``--samples 0``, but the scratch configuration
   kept ``threshold_normal_mismatch`` and ``threshold_verify_mismatch`` without their
   ``samples`` key, so ``doc/crossings.rst`` printed their nominal figures as met as if
   samples had run. ``tolfuse/crossings.py`` now leaves out every row with samples, names
   them in the report's text with the nominal rows that judge the same figures, and marks
   any sampled row's figure as a nominal run that is not judged.

Write-read CPU time not reduced
   A tester time unit of 100 ns, with the sequencer clock at 5 MHz, a 2 us pulse of 10
   cycles and the largest analog step raised from 9 to 90 ns, gave no saving (about 13 s
   a program-verify cycle against 12.5 s, scratch run at tt, schematic). Of about 720
   timepoints a cycle the two verify reads take about 440, the PGM edges and the blow
   about 170 and the quiet stretches only about 100, so the plan's longer quiet steps
   cannot bring the bench to 6 minutes. The tester was left as it was.

Write-read tester idle time
   The tester wrote its end line at 123.4 us while the transient ran to 140 us, and it
   waited 1.45 us before the first pulse, 30 clocks for the supply move and four clocks a
   read-back read. It now releases the sequencer at 100 ns and holds the first request
   to 800 ns (first PGM at 1.05 us, after the power-on reset of about 500 ns at
   slowp_cold), waits 15 clocks for the 1 us supply move, reads back in three clocks
   a read (DOUT sampled 200 ns after RD, against 22 to 44 ns of access), and the
   transient stops at 121.5 us, 1.2 us after the end line, so an extra pulse pushes the
   end line past the stop and the measurement fails. Side by side at tt this took 447 s
   against 455 s (37,338 against 39,362 timepoints, 0 errors, scratch runs of the bench's
   deck); slown_cold also gave 0 errors. Each of the 36 program-verify cycles costs about
   10.9 s, so the cycles alone take about 392 s and the bench stays above its 6 minutes.
   A 50 ns tester unit, which would keep 10 MHz with 45 ns quiet steps, is not available,
   because a Verilog time unit must be 1, 10 or 100 of a unit.
   With ngspice's truncation tolerance under XSPICE set back to the usual 7
   (``xtrtol=7``) and the 1 fC charge tolerance of the other benches, scratch runs at tt
   and ss had reached bit 24 and 25 of 32 after about 7 minutes (0 wrong so far, bit 13
   flagged, bit 22 retried), on course for 9 to 10 minutes, so that pair brings nothing
   and the runs were stopped.

Verify search placed by the held inputs
   ``verify_threshold`` took 12 to 13 reads a run. It now takes the difference of column
   4's held inputs at the last sample before SAE rises, which grows with the log of the
   link (about 0.23 V per unit at tt, 0.17 at ss, 0.30 at ff). The power-up read at
   8.7 kohm places the first test, a secant over the last two reads refines the slope, and
   an offset shifted by every decision that contradicts it moves the estimate and carries
   into the next case. The next read goes to the estimate, or 2 % inside an end already
   decided, and every bracket still closes on decided reads at most 2 % apart inside
   2.5 to 30 kohm. Scratch runs took 8 to 10 reads against 12 to 13, and about 20 % less
   time side by side (tt 51 s against 66 s). The thresholds moved by at most 1.5 % at
   tt, ss, ff and ff mismatch sample 1, and by 3.1 % in the two rest-blown cases at
   slowp_cold (7.85 to 8.00 kohm against 7.94 to 8.18), inside the spread of the
   earlier CI runs for that case. In the same runs the held difference at which DOUT4
   flips moved with the case and the history by up to 5 % of link (at slowp_cold -2 to
   +0.3 mV with the rest intact, -3.3 to -5.5 mV with the rest blown); REF carries all
   eight INN inputs, so the kick at SAE likely depends on what the other seven latches
   decide. Not mended, since the rows' margins are wide. An indexed vector in a ``while``
   condition made ngspice read the rest of the condition as one vector name, so the
   bench copies it with ``let`` first. A 150 ns read period saved about 5 % of the
   timepoints (250 of a read's 288 fall in its first 60 ns) and moved the slowp_cold
   figures, so both threshold benches keep 300 ns. The normal search was left as it
   was: at slowp_cold its held difference moves only 0.05 mV per ohm against a decision
   near 1.1 mV, so the held voltages cannot place its tests better.

Simulator settings tried for CPU time
   On the extracted array, a verify search at tt spends 71 % of its transient time in
   device evaluation, 16 % in factorisation and 6.5 s in the parse (8469 equations,
   ``acct`` statistics). ``bypass=1`` gave the same thresholds and no saving. The 64 bench
   links cost about 3 % of an iteration, so the link model was left as it is.
   ``trtol=14`` made reads about 40 % cheaper, but moved the verify threshold by 16 % at
   ss and 8 % at ff and the normal threshold by 3.4 % at slowp_cold, so it was dropped
   (scratch runs on the same cells in both runs).

Runs that do not finish
   In the clean-clone run of 2026-12-23, ``read`` at slown_cold and one verify mismatch
   sample at ff (sample 8) had not finished after sign-off's time-out, while the same
   benches took 2 to 8 minutes at the other corners and samples. A scratch rerun of the
   slown_cold read took 1306 timepoints in its first 300 ns, before any read, with no node
   ringing and the V2V-absent clamps settled (DETR 0.26 V, CLAMPB at VDD). ``read`` at
   ss_cold, sf_hot and ff_hot_low in ``make crossings`` slowed the same way.

   Cause: KLU's pivot threshold. A scratch run of the first 40 ns at slown_cold took 9771
   Newton iterations for 255 timepoints (38 a timepoint, steps growing to 320 ps and cut
   back at 640 ps) while no node moved by more than 0.2 uV. The same deck with the default
   solver took 32 iterations for 17 timepoints, and with KLU at ``pivrel=0.1`` (default
   1e-3) also 32 for 17; a 100 pA current tolerance gave 674 for 34 and a gmin of 1e-10
   or a larger state resistor in the link model changed nothing. With KLU's loose pivots
   the solution of this matrix at -40 C is rough at the level of the current tolerance,
   so Newton's convergence test keeps failing. Fix: ``pivrel=0.1`` in the ``[spice]``
   options. The first 1.2 us of ``read`` at slown_cold took 14.2 s (4101 iterations, 1055
   timepoints) against over 13 minutes unfinished, and at tt 14.0 s against 14.5 s.
   With that and the fingers joined (below), the whole ``read`` took 116 s at tt (160 s
   before, same figures to 0.1 %: 31.21 ns, 92.83 uA) and 128 s at slown_cold (0 errors,
   35.14 ns, 77.42 uA), scratch runs on the extracted array, two at a time.

Program NMOS fingers simulated one by one
   The extraction gives each program NMOS as its four 8 um fingers, 256 of the 384
   transistors in the array, each a BSIM4 instance with its own body network. The
   netlist script now joins fingers of one size that share gate, bulk and the pair of
   drain and source nets into one device with ``mult`` and ``m`` set to their count
   (the kit's mismatch term divides by sqrt(l w mult), so a sample keeps the fingers'
   spread), as LVS joins them. The array keeps 128 transistors.

CPU budget with every bench in place
   With the model bench, its planted fault and the sequencer's three benches added,
   the clean-clone run of 6263deb took 208.8 minutes of run time on 8 busy cores, and a
   benchmark run of the macro's sign-off pinned to two cores took 155.4 (77 minutes of
   wall time), against the 100 budgeted. ``write_read`` is 67.6 of those 155.4. Its tt
   deck alone on one core took 656 s for 37,342 timepoints, 18 s a program-verify cycle,
   of which the two verify reads take about 440 of some 720 timepoints (note above), so
   a cycle cannot come near the 10 s that 6 minutes a corner allow while each read
   costs what it does. ``method=gear`` in the ``write_read`` deck was slower: 13 bits in
   5.5 minutes against 18 bits for the same deck with the trapezoidal rule, side by
   side on two cores (scratch runs at tt, extracted array), so it was dropped. The
   other benches are already at their fewest reads (``normal_threshold`` ends at its
   first decision where the bit reads blown 2 % above its partner, ``verify_threshold``
   places its tests from the held inputs), and the three rows with mismatch samples
   and the locked corners fix the count of runs. The budget stays open.

Neck pulses in every program run
   The two neck pulses took about a third of each ``program`` run (78 s against 51 s
   without them at tt, scratch runs), and ``program`` runs at five corners, twice more
   for the current rows and five more times for the planted fault ``load_on_vdd``. The
   pulses are now a bench of their own, ``neck`` (3.5 us, about 27 s at tt), which runs
   only for the two neck rows, and ``program`` stops at 5.8 us (about 56 s at tt) with
   its figures unchanged.

Sequencer benches
-----------------

Order check counted a same-step move twice or not at all
   The first strobe order check in ``benches/seq_bench.sv`` judged a move of A, DIN or
   VFY from the present level of PGM and RD. When a move and an edge fell in the same
   time step, whichever process ran second already saw the other's new value, so a move
   with a rising edge was counted twice and a move with a falling edge was missed (the
   case ``tests/cases/strobe_order_check.sv``). Each process now judges only from the
   edge and move times that the others have recorded, and the case counts each of the
   seven planted violations once.

Reset test saw no reset on the RTL
   With rst_n low from time 0 and the clock held low, every output of the RTL stayed
   unknown, while the gate netlist's flops cleared at once. An RTL flop written as
   ``always_ff @(posedge clk or negedge rst_n)`` acts only on an edge of rst_n, and a
   variable that starts at 0 has none. The reset test now drops rst_n from a defined
   high level, and both views then count no unknown output.

Power-up reader
   The view's first power-on delay of 500 ns made ``seq_bench`` fail five checks,
   because the sequencer's first PGM comes at 450 ns while READY was still low. The
   view's delay is now 350 ns, the control logic's reset at tt. The random read of a
   virgin pair changed the known answers of ``tests/cases/view_check.sv``, which now
   reports the seed's latch offsets and starts its reads with no power-on delay.
   The flow script rejected the reader's timing report, because OpenSTA escapes the
   brackets of an instance name in its parasitics report and not in its pin list, so
   the synchroniser's tie cell looked like a loaded driver without parasitics. Names
   are now compared with their escapes removed. Icarus refused a conditional between
   two enumerated values, which the reader writes as if and else.

Behavioural view gave DOUT before the circuit
   The view gave DOUT 45 ns after RD, set from the five sign-off corners on the
   schematic periphery (43.6 ns at ss), and took a read raised 2 ns after PGM fell at
   once. With the drawn load, sense amplifier and reference extracted, the circuit gave
   DOUT 51.3 ns after RD at ss, -40 C with resistors high, and 123.4 ns after the RD of
   a read that its program recovery held back (``view_timing``, ``make view-timing`` at
   commit fa7cf33). The sequencer and the reader raise RD 200 ns after PGM falls and
   sample DOUT 300 ns after RD, so ``seq_bench`` and ``boot_bench`` never sampled in
   the gap, and no bench compared the view's timing with the transistors'. The view now
   gives DOUT 55 ns after RD and starts a read raised within 77 ns of PGM falling only
   then, above the circuit's worst of 52.2 ns (three mismatch samples at ss_cold) and
   76.9 ns (VDD 5.5 V at ss_cold). Rows ``view_access`` and ``view_held_read`` in
   ``signoff/tolfuse_view.toml`` hold it there at ss_cold and ss.

READY on a slow V2V ramp
   The datasheet let the first read come once READY had risen and its power-up steps
   released the reader to wait for READY. READY rises at the brown-out trip, 1.1 to
   1.5 V of V2V, below V2V's 1.8 V minimum, so on a slow V2V ramp a read can come while
   the address latches cannot yet follow A. A whole-macro run at slowp_cold with V2V
   rising at 18 mV/us, made outside this project's benches and not repeated here, read
   row 3's data for row 2 with READY high and V2V at 1.374 V. The datasheet and README
   now say that READY does not show V2V within its range, and the power-up steps start
   reads and pulses only once it is. No bench ramps V2V slowly through reads.

View timing bench never armed the view
   The first ``benches/view_timing.sv`` declared PGM with an initial value of 0. A
   declaration's initial value gives no event, so the view never saw PGM low, ignored
   the pulse as unarmed and took the read after it at once. The bench now sets its
   inputs in its initial block and drops PGM from unknown to 0 at 1 ns.

Read model
----------

Latch offset deck with REF at its full size
   The first latch offset deck fed REF through an eighth of the bitline's resistance into
   eight times its capacitance, as REF looks from the reference legs, and gave an offset of
   3.45 mV at tt in verify with nominal devices. The charge of its one REF-side input
   switch then went into eight bitlines' worth of capacitance, while in the macro all
   eight INN switches open together into REF, so each sees one bitline's share. The deck
   now gives REF the same resistance and capacitance as BL, and the offset is 0.30 mV
   (scratch runs of ``benches/model/latch.sp`` at tt, schematic).

Timing deck at a fine print step
   ``benches/model/timing.sp`` took 57 s at tt with a 0.1 ns print step and no largest
   step. With a 1 ns print step and a 5 ns largest step it took 9 s, and the verify
   development time moved from 15.029 to 15.019 ns (scratch runs, schematic).

Margin page without its row labels
   The first ``make margins`` wrote no page, because sign-off's ``table.md`` names a row
   by its description, not by its name. ``tolfuse/margins.py`` reads the descriptions
   from the configuration and still fails where a row is absent.
