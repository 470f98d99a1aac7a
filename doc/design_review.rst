Design review
=============

The plan was reviewed before any circuit was designed, and again later by reading the
plan and the specification. The table keeps every failing case that was found, its fix,
and the run that covers it. A result of "open" means that the covering run does not yet
pass, and the item stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - Eight latches kick 1.5 to 5 fC each into the shared REF node at SAE, moving it by
       0.2 to 0.4 V and the verify threshold by 1 to 12 kohm.
     - serious
     - The sense amplifier's input switches connect BL, BLB or REF only while the bitlines
       develop, and open before SAE.
     - ``verify_threshold`` with the other seven columns all intact and all blown, and
       the row ``threshold_verify_mismatch``. Met: 6.75 to 9.88 kohm over the corners with both cases, schematic.
   * - 2
     - In verify the loads of all 16 links return through the selected SL while the
       reference returns to VSS, so the threshold falls by up to 16 times the SL
       resistance, below 5 kohm at ff.
     - serious
     - Only the DIN-side weak loads are on in verify, and the reference returns through
       the selected row's SL (return switch in ``tolfuse_rowdrv``). SL wire at most 5 ohm.
     - ``verify_threshold``, both cases of the rest of the row. Met: the two cases differ by at most 0.24 kohm (slowp_cold) at any corner, schematic; reads within a few percent of the threshold do not decide monotonically (design notes), so part of that difference is the search's.
   * - 3
     - VDD up while V2V is absent: the level shifters wake at random and a link carries
       9 to 25 mA for as long as V2V stays away.
     - serious
     - A clamp in the VDD domain of every row and PD driver holds the SL switch off and
       PD, PDB low while V2V is below about 1.3 V. PGM acts on its rising edge only.
     - ``power_up`` and the row ``power_up_link_current``. Met: at most 13.8 uA (slown_cold) over the 24 cases at every corner, schematic.
   * - 4
     - The kit's fs section makes the 5 V NMOS slow and the PMOS fast, so the plan's
       skewed crossing was the easiest case for the level shifters.
     - serious
     - Corners ``slown_cold`` (fs, 5.5 V, -40 C) and ``slowp_cold`` (sf, 2.7 V, -40 C).
     - Every locked row at every corner. Every row below is run at all five corners.
   * - 5
     - The ballast's poly contacts were left out of the program path, and swing about
       four times over the corners.
     - serious
     - The transistors' own spread was measured first. It is 1.6 times from ss, 125 C to
       ff, -40 C, so no ballast is used and no contact is in the path.
     - ``program_path`` and ``program`` at ss and ff. Met: 11.9 mA at ss and 21.4 mA at ff in ``program``, schematic.
   * - 6
     - CI time: whole-circuit runs with 200 us pulses and the sequencer's clock in ngspice
       cost far beyond the run time-out.
     - serious
     - ``write_read`` uses 2 us pulses into links that blow in 1 us, with the sequencer
       and its clock in Icarus. Thresholds bisect from one short read per step.
     - Bench times in the README. Two clean-clone CI runs on 8 cores took 29 and 32 minutes (1725 s and 1930 s), around the 30 minutes aimed at, after the KLU solver and one netlist parse a run (design notes). Open: the benches take 186 to 217 CPU-minutes against the 100 budgeted, and ``write_read`` 11 to 17 minutes a corner against 6, so CI on 2 cores would take about 100 to 115 minutes (estimate, not run).
   * - 7
     - RWL lags the loads, so a bitline charged by a 200 uA load is dumped through an
       intact link at about 0.75 mA.
     - moderate
     - RWL rises first; the loads turn on after it and off before it falls.
     - ``read`` row ``read_link_current``. Met: at most 217 uA, at ff, schematic.
   * - 8
     - The sequencer sets the next A and DIN on the same edge as PGM, so the macro can
       capture the old address and blow the partner link.
     - moderate
     - A, DIN and VFY need 20 ns of setup and hold. The sequencer sets them one clock
       before each strobe and holds them one clock after it.
     - ``write_read``, and ``seq_bench``, which times A, DIN and VFY against every rising
       and falling edge of RD and PGM and needs them one clock before and after. Met:
       ``write_read`` has no wrong bit at any corner (extracted array), and ``seq_bench``
       reports no failure. The planted fault ``tests/faults/seq_din_with_strobe.patch``
       (DIN flipped on the edge that raises RD) gives 43 failures in a scratch run.
   * - 9
     - A retry into a partly blown link drives only 0.9 to 3.8 mA, so a bench link that
       changes above a set current, and a yield model that draws afresh, overstate yield.
     - moderate
     - One law for the bench link model: a link blows once current above i_blow has
       flowed for t_blow in all, and a link blown to a few kohm never blows further.
     - ``write_read`` with bit 13 left at 3 kohm (must end flagged) and bit 22 needing a
       retry, ``seq_bench`` with a link left at 3 kohm, and ``make trim-yield``. Met in
       ``write_read`` at every corner: bit 13 ends flagged after four pulses and bit 22
       passes after two. ``seq_bench``'s partly blown link ends flagged after four
       pulses. The trim-yield Monte Carlo applies the same law (a pulse blows a link only
       while it carries 5 mA), and its tests hold a 3 kohm link flagged.
   * - 10
     - The mismatch rows ran at typical only, though each threshold is nearest its limit
       at another corner.
     - moderate
     - Normal mismatch at tt and slowp_cold, verify mismatch at ss and ff, ten samples each.
     - Rows ``threshold_normal_mismatch`` and ``threshold_verify_mismatch``. Met: normal at most 0.54 kohm, verify within 6.66 to 10.48 kohm, schematic.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 11
     - VCCD comes up last with PGM held high: PGM looks like a rising edge and blows a link.
     - serious
     - Programming is disarmed at power-up and whenever VCCD is below its valid level. It
       arms only after VCCD is valid and PGM has been seen low.
     - ``power_up`` with PGM following VCCD in every supply order. Met: at most 13.8 uA (slown_cold) over the 24 cases at every corner, schematic.
   * - 12
     - The power_up bench had no row, so a program pulse at power-up failed nothing.
     - serious
     - Project row ``power_up_link_current``: at most 250 uA at every corner.
     - ``power_up``. Met: at most 13.8 uA (slown_cold) over the 24 cases at every corner, schematic.
   * - 13
     - A read started 2 ns after PGM falls connects the bitlines to an SL still at VDD.
     - serious
     - RWL is held off until PGM has been low for a recovery time longer than the row
       driver's break-before-make and SL discharge; RD is remembered, not lost.
     - ``tolfuse_ctrl`` block bench case with RD 2 ns after PGM. Met: the block bench reads correctly with RD 2 ns after PGM at every corner (scratch run), and the project row ``read_after_program_link_current`` holds the whole macro's link current in that read to 138 uA.
   * - 14
     - VFY is not captured with A and DIN, so a verify read can change mode midway.
     - moderate
     - VFY is captured at the rising edge of RD with A and DIN, and the sequencer drives
       it with the same timing.
     - ``tolfuse_ctrl`` block bench, ``write_read``. Met in the ``tolfuse_ctrl`` block bench at every corner (scratch run). VFY is held by the same latch as A and DIN.

Review of the first circuit and of the drawn array
--------------------------------------------------

The first circuit was reviewed by reading its netlists and benches and by short runs of
the whole macro outside CI. The plan's new parts (drawn array, model, sequencer, falling
supplies, CI budget) were reviewed by hand against the plan and the project's files.
Figures marked "extracted" come from the models configuration with the array simulated
from its extraction, in the clean-clone CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 15
     - A 0.4 um link cannot meet 120 to 200 ohm: the kit's width correction and sheet span
       1.67 over the corners before the contact heads, which add rcp1 (54 to 226 ohm a
       contact) over the contacts.
     - serious
     - The link is 2.5 by 6.72 um with 10 by 5 contacts a head, sized by the hand
       calculation in the design notes, which holds the width correction and treats each
       head as a ladder of contact rows fed through the head's own poly.
     - ``link_resistance`` in ``signoff/tolfuse_array.toml``, every link at every corner,
       also at -40 and 125 C. Met: 121.2 ohm (ff, -40 C) to 198.1 ohm (ss, 125 C),
       extracted, and a test holds the bench's contact count to the drawn one.
   * - 16
     - CI on 2 cores: 186 to 217 CPU-minutes of benches, plus the new parts, comes near
       CI's 120-minute limit.
     - serious
     - Threshold searches in one transient; ``read`` in one transient; falling supplies
       inside the ``power_up`` transients; the planted fault moved to the short
       ``program`` bench. A longer tester time unit, a looser truncation tolerance, device
       bypass and a cheaper link model were tried and gave nothing safe (design notes).
     - Bench times of the clean-clone CI run in the README. Runs that crawled at
       slown_cold were mended at their cause (KLU's pivot threshold), the program NMOS
       fingers are simulated as one device each, the verify search places its tests from
       the held inputs, and the write-read tester lost its idle clocks. Open: with every
       bench in place the models configuration took 155.4 minutes of run time in a
       benchmark run pinned to two cores (77 minutes of wall time) and 208.8 with all 8
       cores busy, against its 100 CPU-minutes, and ``write_read`` 11 to 15 minutes a
       corner against 6; it stands in ``signoff/pending``. The whole CI took 30 minutes
       on 8 cores, and comes to about 80 on 2, within the 120 at which a run fails.
   * - 17
     - With the pulse pin at 0 the sequencer's pulse is one clock, 100 ns, so nothing
       blows and every bit ends flagged.
     - serious
     - A pin value of 0 now selects 2000 cycles, 200 us at 10 MHz.
     - ``seq_bench`` measures PGM's width at pin 0 and at pin 20. Met: 200,000 ns and
       2,000 ns (scratch run of ``signoff sim`` on the RTL).
   * - 18
     - The hold capacitors keep the last read's voltage, so four back-to-back normal
       reads at ff dump it through the next row's intact link (239 uA).
     - serious
     - Two NMOS in every sense amplifier ground the held inputs while DIS is high.
       ``read`` now reads the four rows back to back in normal mode, checkerboard and
       inverse.
     - ``read_link_current``. Met at four corners, at most 147 uA at ff, extracted. Open at
       slown_cold, where ``read`` did not finish within sign-off's time-out.
   * - 19
     - Both threshold searches covered one side of the pair only.
     - moderate
     - ``normal_threshold`` searches the BL link of column 7 and the BLB link of column 6
       in the same reads; ``verify_threshold`` searches DIN 1 and DIN 0, each with the
       rest of the row intact and blown. Every figure is printed and judged.
     - ``threshold_normal``, ``threshold_verify`` and their mismatch rows. Met, extracted
       (README), but for one verify mismatch sample at ff that did not finish.
   * - 20
     - Every search decision was the first read after power-up.
     - moderate
     - Each search runs in one transient and decides on reads that follow an earlier read.
     - The threshold benches. Met (README).
   * - 21
     - Only rising supplies were tested, and a V2V drop during a pulse was not covered.
     - moderate
     - ``power_up`` falls every supply alone and in every order, fast and slow, with PGM
       low and during a program pulse (48 cases a corner). Two faults it found were mended:
       VDD returning first after a power loss in mid-pulse restarted the pulse, and a fast
       V2V drop at ss ended the pulse 22 ns late (design notes).
     - ``power_up_link_current``. Met at every corner, extracted (README). The block
       bench ``benches/blocks/v2v_fall.sp`` (2 us V2V fall, VDD and VCCD held, PGM low
       and PGM high in a pulse) holds every PGMROW, PDIN and PDBIN below 0.5 mV down to
       0 V of V2V, and the clamps trip at 0.79 V (ss), 0.98 V (tt) and 1.57 V
       (slown_cold), so the margin is the trip itself. Scratch runs, schematic.
   * - 22
     - The dummy strips are extracted as res_generic_po with no SL row or cell net, so the
       netlist script would refuse the netlist.
     - moderate
     - The script places each link by what it connects (SL row, program NMOS gate PD or
       PDB, read NMOS to BL or BLB), leaves out strips with both ends on VSS, and requires
       exactly 64 links.
     - ``tests/test_netlist.py`` on a small extracted case in ``tests/cases/``, and every
       bench of the models configuration on the real extraction.
   * - 23
     - A capacitance-only extraction would not see an SL drawn too narrow.
     - moderate
     - The top level keeps SL and VSS as lumped resistors, 3.18 and 1.14 ohm, from the
       drawn widths at the kit's highest sheet and 125 C.
     - ``tests/test_toplevel.py`` holds them to the layout script, and
       ``program_current_min``. Met: 11.98 mA at ss, extracted.
   * - 24
     - The claim that stepping the link in one transient saves time was wrong for a
       bisection.
     - moderate
     - Dropped. Searches stop the transient, ``alter`` the link and resume.
     - Bench times in the README.

Review of the landed macro and of the later steps
-------------------------------------------------

The landed macro (drawn array, model, sequencer, datasheet) was reviewed by reading its
cells, benches, layout script and documents, by a clean-clone CI run pinned to two cores
and by short runs of the whole macro outside CI. The later steps of the plan (a link
that can blow, the verify margin and power-up reader, the drawn periphery) were reviewed
by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 25
     - The drawn link could not be expected to blow. res_generic_po is unsilicided and
       opens only by melting, and the 2.5 by 6.72 um strip stays hundreds of kelvin short
       of 1414 C at every current the specification allows. Its body lay under the met3
       SL and VSS bands.
     - serious
     - The link is a dogbone: a 1.1 by 1.90 um neck between 6 um heads of 17 by 5
       contacts, with no li or metal within 1 um of the neck (design notes, "Dogbone
       link"). An electro-thermal model of the neck is pulsed in ``program``, and the
       datasheet gives the programming conditions.
     - ``link_resistance``: met, 121.98 to 197.44 ohm over the corners and -40 to
       125 C, extracted. ``tests/test_layout.py`` holds the clearance, the mirror and the
       head geometry. The neck's temperature: case 30.
   * - 26
     - PGM raised while RD is still high blew the link of the earlier read's address and
       DIN: the input latches were held by RD or busy.
     - serious
     - The latches' hold follows busy alone, through the same 3 to 7 ns delay.
     - ``program_rd_high_addressed`` and ``program_rd_high_other_links``: before the fix
       the read's link r1c2b carried 16.7 mA and the addressed link none (``program`` at
       tt). After it the addressed link carries 13.39 mA at ss to 18.95 mA at ff and
       every other link at most 108 uA once SL has settled (scratch runs of ``program``
       at the five corners, extracted array). ``ctrl_sequence`` stays at 0 errors at the
       six crossing corners.
   * - 27
     - ``write_read`` runs at a 100 fC charge tolerance, where a verify search had given
       about 5.0 kohm at tt against 8.3 kohm at 1 fC, so its verify decisions could be
       the simulator's rather than the circuit's.
     - moderate
     - Verify searches at the bench's own tolerances (100 fC and 100 pA, with the
       truncation tolerance of 1 that ngspice forces under its XSPICE tester) give 7.99
       to 8.65 kohm at tt and 9.57 to 10.46 kohm at ss, within 7 % of the 1 fC figures,
       so the bench keeps its tolerance. 10 fC agreed within 4 % but made the bench 70 %
       slower. The thresholds at every corner stand in the bench's header beside its
       link values.
     - Scratch verify searches at every corner, recorded in ``benches/write_read.sp``.
       Met: 6.78 to 10.46 kohm at the bench's tolerances and 5.29 to 10.50 kohm at
       100 fC alone, so the 3 kohm, 50 kohm and 150 ohm links stay more than 30 % clear
       of both at every corner.
   * - 28
     - ``doc/crossings.rst`` printed the mismatch rows at the crossings with nominal
       figures, as if their samples had run.
     - moderate
     - ``tolfuse/crossings.py`` leaves the sampled rows out of its scratch
       configuration, says so in the report, and never judges a sampled row's figure.
     - ``tests/test_crossings.py``, and ``doc/crossings.rst`` from ``make crossings``
       (README).
   * - 29
     - Heads three times the neck's width cannot hold the window, because each contact
       row is fed through the head's own poly.
     - serious
     - Heads 6 um wide with 17 by 5 contacts. A 2D solution of the drawn head
       (``tolfuse/head_spreading.py``) adds 0.39 to 0.40 squares for the current that
       spreads out of the neck, which the ladder of contact rows leaves out, so the neck
       was shortened to 1.90 um (1.73 squares) and the link bench carries the term.
     - ``link_resistance``: met, 121.98 to 197.44 ohm, 1.6 % inside 120 ohm and 1.3 %
       inside 200 ohm, extracted. ``tests/test_head_spreading.py`` holds the bench's term
       to the solution and the solution to a plain strip and to the closed form of a step.
   * - 30
     - A melt row at every corner cannot be met, and a single thermal node would report
       the neck's average.
     - serious
     - ``benches/models/link_thermal.spice``: 15 segments, each following its own
       temperature through the kit's tc1 and tc2, cooled through the oxide with edge
       spreading and along the poly into the heads. ``neck`` (once part of ``program``) prints the hottest
       segment with the coefficient extrapolated and held at its 125 C slope, and the
       lower counts. The SL switch was widened from 100 to 400 um to give ss more power
       (13.39 mA into 200 ohm against 11.95, ff 22.35 mA into 120 ohm against 25).
     - ``neck_melts`` (project row, ff at 5.25 V and -40 C) and
       ``neck_melts_every_corner`` (stretch). At 5.25 V and -40 C the estimate is 1458 C
       at ff, 1390 C at slowp_cold, 1370 C at tt, 1347 C at slown_cold and 1280 C at ss
       (scratch runs of ``program``, extracted array), so only a fast part can be shown
       to reach 1414 C. A 1.0 um neck gave 1393 C at tt against 1370 C and was not
       drawn (design notes). ``tests/test_link_thermal.py`` holds the model to a known
       rise and to the kit's cold resistance.
   * - 31
     - Margin-select thresholds off their ratios by up to 18 %: the read NMOS is in
       series with the link and its replica with each leg, so the threshold is
       k (R_D + R_rd) - R_rd, not k R_D. The drift setting is 4.8 kohm at ff, so a
       5 kohm drifted link would pass the drift check there.
     - serious
     - MSEL[1:0] switches the reference's margin loads and its legs' replica NMOS from
       the latched pins, with no device in the signal path. Rows hold each setting
       within 10 % of k (R_D + R_rd) - R_rd, with R_D and R_rd from the model's block
       simulations at the corner. The reader's drifted link is 4 kohm.
     - ``margin_01``, ``margin_10`` and ``margin_11`` at tt in CI: 1.76, 0.98 and 0.99 % in
       the clean-clone run of 9b3734d.
       ``make margins`` at ss, tt and ff (``doc/margins.rst``): every setting within
       2.1 % of its formula, 01 at 4.67 to 4.72 kohm at ff. Every locked row is met with
       MSEL at 00 in the same CI run.
   * - 32
     - The power-up reader cannot tell a missed read from a blank part, and a virgin
       part's normal read is random.
     - serious
     - READY (V2V present and the power-on reset over, with a brown-out detector that
       re-arms the reset on every V2V dip). ``rtl/tolfuse_boot.sv`` starts on READY,
       declares BLANK only with READY high throughout, raises VALID after the last read
       and restarts if READY falls. The view reads a virgin pair at random from a fixed
       seed.
     - ``reader_bench`` (healthy part, a link drifted to 4 kohm, a blank part, READY
       falling in mid-read, a reset in mid-read): 0 failures, and the planted fault
       ``boot_blank_from_normal.patch`` is caught. ``reader_reset`` 0 unknown outputs,
       the reader's stock flow with positive slack at both Liberty corners.
       ``write_read`` at tt read back C5A36E19 through the reader with only bit 13's
       margin bit set. ``power_up`` at the five corners: READY
       rises 149 to 543 ns after V2V and VCCD reach their levels and is never high below
       0.95 V of V2V (ss), over all 48 supply cases (same run).
   * - 33
     - The 2-core budget has little room: a clean-clone ``.ci/run`` pinned to two cores
       took 82.5 of the 100 minutes.
     - serious
     - The new cases run in the short ``program`` bench, the V2V fall is a block bench
       run by hand, and ``write_read`` keeps its tolerance (case 27).
     - The clean-clone ``.ci/run`` of cf70d75 pinned to two cores ended in 96.2 minutes,
       within the 100, with ``SIGNOFF PASS`` for both configurations (README). Only 3.8
       minutes are left: ``program`` grew from 4.8 to 20.2 minutes of run time and
       ``power_up`` from 12.9 to 20.0, so the margin and reader benches of the next step
       need time found elsewhere first. The neck pulses then moved from ``program`` into
       a bench of their own, ``neck``, which saved about 7 minutes of run time. With the
       margin rows and the reader on transistors at tt, ss and ff in ``make margins``, the
       clean-clone ``.ci/run`` of 9b3734d pinned to two cores ended in 98.6 minutes with
       ``SIGNOFF PASS`` for both configurations (198.7 minutes of run time, README), 1.4
       minutes inside the budget, so a drawn block can join the models configuration only
       once time is found again. The load, the sense amplifier and the reference were then drawn
       and signed off alone in ``signoff/tolfuse_periphery.toml`` (about 20 s of a CI
       run). A two-core clean-clone run of 3acd3ee with their extractions in the models
       configuration took 77.2 minutes of run time in ``write_read`` against 64.3 on
       their schematics and was on course for about 106 minutes of wall time, so the
       blocks stay on their schematics there and the item stands in ``signoff/pending``
       (``periphery_in_models``). The clean-clone run of a7d57ee, with the view
       configuration added, took 106.4 minutes on two cores, of which the view
       configuration took 1.9 (``ci_two_core_wall``, open).

Review of the behavioural view and the timing documents
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 34
     - The view's DOUT came before the circuit's: 45 ns against 51.3 ns, and no program
       recovery.
     - moderate
     - The view takes 55 ns and holds reads for 77 ns after PGM falls.
     - ``view_access``, ``view_held_read``: met, extracted periphery.
   * - 35
     - READY rises below V2V's range, yet the datasheet let reads start on READY.
     - moderate
     - Reads and pulses start only with V2V within its range.
     - Datasheet and README, read only. No bench.

