tolfuse datasheet
=================

tolfuse is a 32-bit one-time-programmable memory for SKY130, built to hold the
production trim word of an automotive power-management chip. Each bit is a pair of
polysilicon links, and exactly one link of the pair is blown when the bit is
programmed. A normal read compares the two links of a cell, so the bit needs no
reference and reads at every corner from -40 to 125 C. A verify read compares the
selected link with an on-chip reference of about 8.7 kohm, so that a link blown too
little is caught on the tester rather than in the field. The array is 4 rows of 8
cells. Programming is done once, on the tester, by the program-verify sequencer
``tolfuse_seq`` that comes with the macro.

The macro is a hard block on the kit's 5 V devices. Its cell array is drawn and
extracted, and every figure in this datasheet that comes from a transistor-level run
was simulated with that extracted array. The other blocks are schematics, except in
the access and recovery figures over the supply, temperature and process ranges, which
come from the drawn and extracted load, sense amplifier and reference.

Ports and supplies
------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 2.7 to 5.5 V read, 4.75 to 5.25 V program
     - Program current, and the drivers of SL, PD and PDB
   * - V2V
     - supply
     - 1.8 to 2.2 V, through 50 ohm
     - Read wordlines, bitline loads, reference, sense amplifiers, control
   * - VCCD
     - supply
     - 1.6 to 1.95 V
     - Input receivers and DOUT buffers
   * - VSS
     - ground
     -
     -
   * - A[4:0]
     - input
     - VCCD
     - A[4:3] selects the row, A[2:0] the column of a program pulse
   * - DIN
     - input
     - VCCD
     - Program: 1 blows the BL-side link, 0 the BLB-side link. Verify: selects the link
       that is compared with the reference
   * - PGM
     - input
     - VCCD
     - Program pulse. The addressed link conducts while PGM is high
   * - RD
     - input
     - VCCD
     - A rising edge starts a self-timed read of the row A[4:3]
   * - VFY
     - input
     - VCCD
     - 1 makes the read a verify read
   * - MSEL[1:0]
     - input
     - VCCD
     - Verify margin (section "Verify margin"). 00 is the specification's verify read
   * - DOUT[7:0]
     - output
     - VCCD
     - Data of the 8 columns of the row read, held until the next read
   * - READY
     - output
     - VCCD
     - High once V2V is above the brown-out trip, which lies below V2V's range, and the
       control logic's power-on reset is over. The macro takes RD and PGM only then

Bit k of the trim word is the cell at row k / 8, column k mod 8. In a normal read
DOUT[c] is 1 when the BL-side link of cell c is blown, so a bit programmed with DIN 1
reads 1. In a verify read DOUT[c] is 1 when the link that DIN selects is above the
verify threshold.

The supplies can come up and go down in any order. Programming is disarmed at
power-up and while VCCD is below its valid level, and it arms once PGM has been seen
low with VCCD valid. A clamp holds every SL switch off and every PD line low while V2V
is below about 1.2 V, and a V2V that drops during a program pulse ends the pulse. The
power-on reset of the control logic lasts up to about 540 ns after V2V is up (ss), so
the first read or program pulse must come at least 800 ns after the supplies are
valid, as every bench applies it, or after READY has risen with V2V within its range.

READY rises at the brown-out trip, below V2V's range, so it does not show that V2V is
within 1.8 to 2.2 V. On a slow V2V ramp READY can be high while V2V is still too low
for the address latches to follow A, so the chip must start reads and pulses only once
V2V is within its range. A brown-out detector on V2V clears
the power-on reset whenever V2V drops below its trip, so every dip that upsets the
control logic gives a full reset, and READY is low from the trip until that reset is
over. READY leaves the V2V domain through a thick-oxide stage into a VCCD buffer, so it
is 0 V whenever V2V is absent, also with VCCD up. A macro without V2V ignores RD and
leaves DOUT at 0, which without READY would read as a blank part.

.. list-table::
   :header-rows: 1

   * - READY
     - Value
   * - Rise after V2V and VCCD are at their levels, every supply order
     - 149 ns (ff) to 543 ns (ss), at most 1000 ns
   * - V2V at which READY falls, 10 us and 100 ns V2V falls (block bench)
     - 1.12 to 1.50 V and 0.90 to 1.33 V
   * - Lowest V2V with READY high, every supply order
     - 0.95 V (ss) to 1.35 V (slown_cold), at least 0.7 V
   * - A V2V dip to 1.6 V
     - READY stays high
   * - Static current of the detector and READY
     - about 2 uA from V2V and 1 uA from VCCD

The rise and the lowest V2V come from ``power_up`` in the sign-off run of the table
(rows ``ready_rise`` and ``ready_low_without_v2v``). The fall levels, the dip and the
current come from the block bench ``benches/blocks/ready.sp`` on the schematic control
block, run by hand at the five corners.

Timing
------

A, DIN and VFY are captured at the rising edge of RD or PGM, and need 20 ns of setup
and 20 ns of hold around it. PGM acts on its rising edge only. PGM is ignored during a
read, and RD is ignored while PGM is high. A read that starts within the recovery time
after PGM falls is held back until the recovery time has run out, and then runs as
usual, so a read raised 2 ns after a pulse returns correct data later.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Setup and hold of A, DIN and VFY at the rising edge of RD or PGM
     - at least 20 ns
   * - Access time, rising RD to valid DOUT, worst over the supply, temperature and
       process ranges
     - 51.3 ns at ss, -40 C, resistors high, VDD 2.7 V, V2V 1.8 V, VCCD 1.6 V, up to
       52.2 ns with mismatch (at most 100 ns)
   * - Access time at the slowest sign-off corner
     - 43.6 ns at ss (45.3 ns with the drawn periphery)
   * - Program recovery, PGM falling to RD
     - at least 77 ns. A read raised sooner starts 77 ns after PGM falls, so its DOUT
       is valid up to 77 ns plus the access time after PGM falls
   * - Read cycle, one read after another
     - 200 ns
   * - Program pulse, as the sequencer applies it
     - 200 us by default (2000 cycles of its 10 MHz clock), or the length set on its
       pulse pin
   * - First access after the supplies are valid
     - 800 ns

The sequencer runs on a 10 MHz clock. It sets A, DIN and VFY one clock (100 ns)
before each rising edge of PGM or RD and holds them one clock after it, which leaves
80 ns of margin on either side of the macro's 20 ns. RD is high for one clock, and
the sequencer samples DOUT three clocks (300 ns) after RD rises, well after the worst
access time. It raises RD two clocks after PGM falls, after the program recovery.

The access and recovery figures over the ranges come from the ``view_timing`` bench of
``make view-timing`` at commit fa7cf33, on the whole macro with the drawn load, sense
amplifier and reference extracted and the control block and drivers as schematics, at
the five sign-off corners and six crossings. The slowest corner, ss at -40 C with
resistors high, gave an access of 51.3 ns and a recovery of 76.8 ns, measured from PGM
falling to the row's read enable rising. Three fixed-seed mismatch samples there gave
up to 52.2 ns of access, and VDD at 5.5 V gave 76.9 ns of recovery (scratch runs of the
same bench). The 43.6 ns at ss comes from the sign-off run of the table below, with the
periphery as schematics.

The behavioural view ``views/tolfuse.sv``, for simulating the chip's own logic, drives
DOUT unknown from 5 ns after RD until 55 ns after it, and starts a read raised within
77 ns after PGM falls only once those 77 ns have run out. A DOUT sampled before the
circuit gives it therefore reads as unknown in the view. The rows ``view_access`` and
``view_held_read`` of ``signoff/tolfuse_view.toml`` hold the view's DOUT-valid time at
or after the circuit's at ss at 125 C and at -40 C.

Electrical characteristics
--------------------------

The table below holds every row of the specification and the project's own rows, as
the sign-off run named in its first line printed them. The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - V2V
     - VCCD
     - Program supply
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - 2.0 V
     - 1.8 V
     - 5.0 V
   * - ss
     - slow, resistors high
     - 2.7 V
     - 125 C
     - 1.8 V
     - 1.6 V
     - 4.75 V
   * - ff
     - fast, resistors low
     - 5.5 V
     - -40 C
     - 2.2 V
     - 1.95 V
     - 5.25 V
   * - slown_cold
     - slow 5 V NMOS, fast 5 V PMOS
     - 5.5 V
     - -40 C
     - 1.8 V
     - 1.6 V
     - 5.25 V
   * - slowp_cold
     - slow 5 V PMOS, fast 5 V NMOS
     - 2.7 V
     - -40 C
     - 1.8 V
     - 1.6 V
     - 4.75 V

.. include:: characteristics.rst

The verify threshold moves with the reference's high-resistance poly, with
temperature and with the latch's offset. It stays between 5 and 15 kohm at every
corner and mismatch sample:

.. image:: plot_verify_threshold.png

The normal-read threshold is the blown-link resistance at which a bit first reads as
blown against a 200 ohm partner. It lies at the bottom of the searched range at most
corners, so a link 2 % above its partner already reads as blown:

.. image:: plot_normal_threshold.png

The read current through an intact link is held by the 50 ohm feed of V2V and the
load sizes, and stays below 250 uA in every read, in a read raised just after a
program pulse and while the supplies rise and fall in any order:

.. image:: plot_link_current.png

The program current at the far cell (200 ohm link) and the near cell (120 ohm link)
over the program supply:

.. image:: plot_program_current.png

The curves are drawn by ``python3 -m tolfuse.datasheet`` from sign-off's
``spec/values.csv`` of the run named in the table, and from two further runs made by
hand with ``signoff sim``: ``verify_threshold`` at tt over -40, 27 and 125 C, and
``program`` at ss, tt and ff over a program supply of 4.75, 5.0 and 5.25 V.

Verify margin
-------------

MSEL[1:0] sets how many of the reference's eight weak loads and eight legs conduct in
a verify read, and with them the verify threshold. It is captured with A, DIN and VFY
(20 ns of setup and hold) and acts on verify reads only. Each leg's replica read NMOS
is its own switch and each load's gate its own enable, so no device is added in the
signal path, and with MSEL at 00 the verify read is the specification's.

.. list-table::
   :header-rows: 1

   * - MSEL
     - Loads on
     - Legs on
     - k
     - Use
   * - 00
     - 8
     - 8
     - 1
     - The specification's verify read, 8.7 kohm typical
   * - 01
     - 6
     - 8
     - 3/4
     - Drift check at power-up, about 5.6 kohm at tt
   * - 10
     - 8
     - 6
     - 4/3
     - Tighter verify on the tester, about 11.8 kohm at tt
   * - 11
     - 8
     - 5
     - 8/5
     - Tightest verify on the tester, about 14.6 kohm at tt

The read NMOS is in series with the link, and its replica with each leg, so the
threshold of a setting is k (R_D + R_rd) - R_rd rather than k R_D, with R_D the
default threshold and R_rd the read NMOS (1.5 kohm at ff to 3.8 kohm at ss). A link
that has drifted to 4 kohm reads below the drift threshold at every corner (4.7 kohm
at ff), so the power-up reader sets its margin bit. ``make margins`` searches every
setting on the macro at ss, tt and ff and compares it with the formula, with R_D and
R_rd taken from the model's block simulations at the same corner. CI runs the same
search at tt (rows ``margin_01``, ``margin_10`` and ``margin_11``, at most 10 %).

.. include:: margins.rst

The model's threshold of every setting over the corners, with the transistors'
figures where a run holds them:

.. image:: plot_margin_threshold.png

Link model
----------

The kit has no model of a link blowing. The simulations use a bench model in which a
link keeps its intact value until a current of at least 5 mA has flowed through it
for 1 us in all, and then takes its blown value. A pulse below 5 mA leaves the link as
it is, so a link blown only part of the way, to a few kohm, never blows further. The
5 mA and the 1 us are assumptions of this datasheet, not measured properties, and
must be measured on silicon before the program supply and pulse length are fixed for
production.

Programming conditions
----------------------

The link's neck is unsilicided poly, 1.1 um wide and about 1.9 um long between two
wide contacted heads, and it opens only once its hottest part melts (1414 C). The kit
holds no model of that, so the neck's peak temperature in a program pulse is
estimated by an electro-thermal model of the neck, pulsed from the macro's pins
through the whole program path: control, the row driver's SL switch, SL, the cell's
program NMOS and VSS. The model gives two figures, one with the kit's temperature
coefficient extrapolated and one with the resistance growing above 125 C only at its
125 C slope, and the lower of the two counts. The table gives it for a 1 us pulse.

.. list-table::
   :header-rows: 1

   * - Corner
     - At the corner's program supply and temperature
     - At 5.25 V, -40 C
     - At 5.25 V, 125 C
   * - tt
     - 1088 C (5.0 V, 27 C)
     - 1370 C
     - 1059 C
   * - ss
     - 808 C (4.75 V, 125 C)
     - 1280 C
     - 1035 C
   * - ff
     - 1458 C (5.25 V, -40 C)
     - 1458 C
     - 1062 C
   * - slown_cold
     - 1347 C (5.25 V, -40 C)
     - 1347 C
     - 1023 C
   * - slowp_cold
     - 1081 C (4.75 V, -40 C)
     - 1390 C
     - 1091 C

The neck runs hottest at 5.25 V and -40 C at every corner, because the program path
is then at its strongest. At those conditions the estimate reaches 1414 C in a part
of fast process (ff) and stays 24 to 134 K below it in the others, so no programming
condition within the specification's program supply (4.75 to 5.25 V) and temperature
(-40 to 125 C) can be shown to melt the neck in every part. At the trim procedure's
27 C and 5.0 V the estimate is 1088 C at tt.

The estimate rests on these assumptions:

- The neck is 15 segments, each a resistor at its own temperature with the kit's
  sheet, narrowing, tc1 and tc2 at the corner, so that it is drawn at the link's
  intact value.
- Heat leaves down through 0.326 um of field oxide, with edge spreading, to a
  substrate at the ambient temperature, and along the poly into the heads, which are
  held at the ambient temperature.
- Polysilicon conducts 35 W/(m K) and oxide 1.38 W/(m K), both at their room
  temperature values.
- Melting and latent heat are not modelled. A neck that the estimate takes past
  1414 C would only reach its melting point.

The 1 us pulse reaches the thermal steady state, because the neck settles to 99 % of
its rise in about 0.2 us. Silicon test structures decide: a neck that the estimate
melts remains an assumption until test structures are measured, as the bench model's
5 mA and 1 us are.

The figures come from the ``program`` bench run by hand with ``signoff sim`` on
2026-12-24, on the schematic program path with the extracted array and the drawn neck
(1.1 by 1.90 um, 0.40 squares of head spreading): one scratch run per corner at the
corner's own conditions, and one at each corner with ``--at vpgm=5.25 --at temp=-40``
and with ``--at vpgm=5.25 --at temp=125``. Sign-off holds the ff figure at 5.25 V and
-40 C (row ``neck_melts``) and prints the others (row ``neck_melts_every_corner``).
The neck pulses have since moved into a bench of their own, ``neck``, which gave the
same figures in the sign-off run of the table (1088 C at tt, 1458 C at ff at 5.25 V and
-40 C).

Production trim procedure
-------------------------

You program the trim word on the tester with the sequencer ``tolfuse_seq``, clocked
at 10 MHz, with VDD at the program supply (4.75 to 5.25 V), V2V at 2.0 V and VCCD at
1.8 V. The neck's estimated temperature (section "Programming conditions") is highest
at 5.25 V and -40 C, so program at the top of the program supply and at the coldest
temperature the tester allows until test structures have fixed the conditions. The sequencer is synthesised onto sky130_fd_sc_hd at 1.8 V beside the
macro, and its macro-side outputs drive the macro's inputs directly.

.. list-table::
   :header-rows: 1

   * - Sequencer port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - Asynchronous reset, active low. It drops PGM at once, also in mid-pulse
   * - start
     - input
     - One clock high starts the program-verify procedure of one bit
   * - address[4:0], data
     - input
     - Bit to program (row in address[4:3], column in address[2:0]) and its value
   * - pulse_cycles[15:0]
     - input
     - Pulse length in clock cycles; 0 selects the default of 2000 (200 us)
   * - dout[7:0]
     - input
     - The macro's DOUT
   * - a[4:0], din, pgm, rd, vfy
     - output
     - To the macro's A, DIN, PGM, RD and VFY
   * - busy, done
     - output
     - busy while a bit is in progress; done rises when it ends and stays high until the next start
   * - flag
     - output
     - The bit failed verify after four pulses
   * - pulses[2:0]
     - output
     - Pulses applied to the last bit

1. Power up in any order and wait at least 800 ns. Hold the sequencer in reset
   (``rst_n`` low) until its clock runs.
2. Set the pulse pin (``pulse_cycles``) to 0 for the default 200 us pulse, or to the
   length qualified for the product, in clock cycles. Hold MSEL at 00 for the
   specification's verify, or at 10 or 11 for a tighter one (section "Verify margin").
3. For each bit k from 0 to 31, set ``address`` to k and ``data`` to the bit's value,
   and raise ``start`` for one clock. The sequencer applies a pulse, then verifies the
   bit twice: with the bit's own DIN (the blown link must read above the verify
   threshold) and with the inverse (the partner must read intact). If either fails it
   pulses again, up to four pulses in all, and then raises ``flag``. Wait for
   ``done``, and record ``flag`` and ``pulses``.
4. Reject the part if any bit ends flagged. A flagged bit has a link left between
   the blow limit and the verify threshold, which another pulse will not move, a link
   that did not blow in four pulses, or a partner that does not read intact.
5. Set VDD to the read supply and read each row in normal mode (VFY low). The four
   rows must give the programmed word.

A bit that passes its verify at the tester's corner reads correctly in normal mode at
every corner, because the normal threshold is far below the lowest verify threshold.
The model quantifies this margin below.

Power-up reader
---------------

The chip reads the trim word at every power-up with ``tolfuse_boot``, which comes with
the macro and runs on the sequencer's 10 MHz clock on sky130_fd_sc_hd at 1.8 V. The
chip gives the macro's pins to the sequencer on the tester and to the reader in the
field. The reader starts when READY is high, reads the four rows in normal mode, then
every row in verify with DIN 1 and with DIN 0 at MSEL 01, the drift setting. Only after
the last read does it raise VALID, with the word, a margin mask and BLANK.

.. list-table::
   :header-rows: 1

   * - Reader port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - ready
     - input
     - The macro's READY
   * - dout[7:0]
     - input
     - The macro's DOUT
   * - a[4:0], din, pgm, rd, vfy, msel[1:0]
     - output
     - To the macro's pins. PGM is held low
   * - valid
     - output
     - High after the last read of a pass that READY stayed high through, then held
       until reset
   * - trim_word[31:0]
     - output
     - The normal read, bit 8 * row + column, 0 while VALID is low
   * - margin_mask[31:0]
     - output
     - Bits whose two verify reads are not exactly one blown link on the side that the
       normal read gives, 0 while VALID is low
   * - blank
     - output
     - Every link read intact in both verify reads. The word is a virgin part's latch
       offsets and must not be used

Each read takes four clocks, with A, DIN, VFY and MSEL set one clock before RD and
held one clock after it, and DOUT sampled 300 ns after RD rises. VALID rises 51
clocks (5.1 us) after READY, two of them in READY's synchroniser. Any low level of
READY clears the synchroniser at once, so a read cut short by a loss of V2V is never
taken, and the reader starts again from the first read two clocks after READY
returns. Once VALID is high, a later fall of READY starts no new pass, because the
links cannot have changed and the trims must not move.

At power-up the chip must:

1. Bring up the supplies in any order, with the reader in reset until its clock runs.
2. Release the reader, and start any read or pulse, only once V2V is within its
   range. The reader then waits for READY.
3. Wait for VALID, then use ``trim_word`` if BLANK is low.
4. Treat a set ``margin_mask`` bit as a drifted link. Its normal read is still
   correct, but the part has lost margin and can be logged or rejected.

On transistors, ``write_read`` reads its programmed word back through the reader at
tt: the word C5A36E19 came back with only bit 13's margin bit set (its link is left at
3 kohm, below the drift threshold) and BLANK low. At the other corners the tester reads
every row back itself.

Predicted yield
---------------

The yield comes from the model in ``tolfuse/model.py``, which predicts the verify and
normal thresholds from the load currents, the read NMOS, the reference leg, the latch
offset and the bitline capacitance of block simulations, and the probability that a
bit reads wrong from the latch offset and the noise on the held inputs. The latch
offset's sigma comes from a fixed-seed mismatch run of the sense amplifier, and the
noise from a ``.noise`` analysis, which is an estimate (ngspice has no noise in a
transient run). Against the transistors, the model's verify threshold agrees within 1.5 % at every
corner (row ``model_agreement``, at most 15 %, in the run of the table above). The
latch offset's sigma is 6.0 to 6.5 mV over the corners in 40 fixed-seed samples, and
the noise estimate on the held inputs is 0.2 to 0.3 mV (``make characterise``,
whose output ``tolfuse/model_corners.json`` the model reads). You can ask the model
for one bit directly::

    python -c "import tolfuse.model as m; print(m.bit_error(r_blown=6e3, mode='normal', corner='ss'))"

which prints 0.0: a 6 kohm link against a 200 ohm partner is so far beyond the
normal threshold that the probability lies below the smallest double.

``make trim-yield`` runs the model's Monte Carlo of the procedure above with a fixed
seed and a set count of words. The blown resistance of a link is assumed to be
log-normal. A pulse that blows an intact link gives it a value drawn from that spread,
and a share of pulses leaves the link as it was. The link law is that of the bench
model: a pulse blows a link only while it carries at least 5 mA, which at 5.0 V
through the tester's program path means a link below about 900 ohm. A link left
higher never changes again. The spread of blown resistance is not known for this
link, so the table shows how the figures move with it.

.. include:: trim_yield.rst
