.. Written by tolfuse/margins.py (make margins); do not edit.

Figures of ``make margins`` on 2026-12-24 at commit 760350e, from the ``margins`` bench at ss, tt, ff without mismatch samples. Each corner's model and formula come from its own block simulations, and the transistor figures from the six searches of ``benches/margin_threshold.sp`` on the whole macro with the extracted array. Each pair gives DIN 1 (BL side) / DIN 0 (BLB side) in kohm, and the error is the worse side's distance from its own formula, at most 10 % in rows ``margin_01``, ``margin_10``, ``margin_11``. Each search closes on two decided reads 2 % apart and gives their geometric mean, so a transistor figure and its error are good to about 1 %.

.. list-table::
   :header-rows: 1

   * - MSEL
     - Corner
     - Model
     - Formula
     - Transistors
     - Error (%)
   * - 01
     - ss
     - 6.53 / 6.53
     - 6.51 / 6.51
     - 6.38 / 6.44
     - 1.97
   * - 01
     - tt
     - 5.63 / 5.63
     - 5.63 / 5.63
     - 5.53 / 5.57
     - 1.76
   * - 01
     - ff
     - 4.78 / 4.78
     - 4.77 / 4.77
     - 4.76 / 4.72
     - 0.98
   * - 10
     - ss
     - 14.50 / 14.50
     - 14.55 / 14.55
     - 14.41 / 14.41
     - 0.98
   * - 10
     - tt
     - 11.76 / 11.76
     - 11.77 / 11.77
     - 11.65 / 11.65
     - 0.98
   * - 10
     - ff
     - 9.68 / 9.68
     - 9.67 / 9.67
     - 9.77 / 9.77
     - 0.99
   * - 11
     - ss
     - 18.16 / 18.16
     - 18.23 / 18.23
     - 18.05 / 18.05
     - 0.98
   * - 11
     - tt
     - 14.61 / 14.61
     - 14.58 / 14.58
     - 14.72 / 14.72
     - 0.99
   * - 11
     - ff
     - 12.00 / 12.00
     - 11.91 / 11.91
     - 12.11 / 12.03
     - 1.66

The formula takes R_D, the model's default threshold, and R_rd, the read NMOS at the bitline's held verify voltage with the link at R_D, both in kohm:

.. list-table::
   :header-rows: 1

   * - Corner
     - R_D
     - R_rd
   * - ss
     - 9.95 / 9.95
     - 3.83 / 3.83
   * - tt
     - 8.26 / 8.26
     - 2.27 / 2.27
   * - ff
     - 6.87 / 6.87
     - 1.53 / 1.53

Sign-off's verdict on the rows over this run's corners:

- ``margin_01``: met on the schematic, worst 1.9748 % at ss
- ``margin_10``: met on the schematic, worst 0.99013 % at ff
- ``margin_11``: met on the schematic, worst 1.6575 % at ff
