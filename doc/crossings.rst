.. Written by tolfuse/crossings.py (make crossings); do not edit.

Crossing corners
================

Figures of ``make crossings`` on 2026-12-23 at commit 207d2c7, on the netlists that the models
configuration simulates. The corners are:

- ``ss_cold``: ss, -40 C, 2.7 V, resistors high
- ``ff_hot_low``: ff, 125 C, 2.7 V, resistors low
- ``sf_hot``: kit sf (slow 5 V PMOS), 125 C, 2.7 V
- ``fs_hot``: kit fs (slow 5 V NMOS), 125 C, 5.5 V
- ``ss_res_low``: ss, 125 C, 2.7 V, resistors low
- ``ff_res_high``: ff, -40 C, 5.5 V, resistors high

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - Limit
     - Result
   * - read_errors
     - ss_cold
     - 0.0
     - at most 0
     - met
   * - read_errors
     - ff_hot_low
     - 0.0
     - at most 0
     - met
   * - read_errors
     - sf_hot
     - 0.0
     - at most 0
     - met
   * - read_errors
     - fs_hot
     - 0.0
     - at most 0
     - met
   * - read_errors
     - ss_res_low
     - 0.0
     - at most 0
     - met
   * - read_errors
     - ff_res_high
     - 0.0
     - at most 0
     - met
   * - access_time
     - ss_cold
     - 49.367 ns
     - at most 100 ns
     - met
   * - access_time
     - ff_hot_low
     - 27.676 ns
     - at most 100 ns
     - met
   * - access_time
     - sf_hot
     - 38.06 ns
     - at most 100 ns
     - met
   * - access_time
     - fs_hot
     - 32.296 ns
     - at most 100 ns
     - met
   * - access_time
     - ss_res_low
     - 32.285 ns
     - at most 100 ns
     - met
   * - access_time
     - ff_res_high
     - 32.647 ns
     - at most 100 ns
     - met
   * - read_link_current
     - ss_cold
     - 55.101 uA
     - at most 250 uA
     - met
   * - read_link_current
     - ff_hot_low
     - 74.626 uA
     - at most 250 uA
     - met
   * - read_link_current
     - sf_hot
     - 57.975 uA
     - at most 250 uA
     - met
   * - read_link_current
     - fs_hot
     - 78.235 uA
     - at most 250 uA
     - met
   * - read_link_current
     - ss_res_low
     - 61.628 uA
     - at most 250 uA
     - met
   * - read_link_current
     - ff_res_high
     - 145.363 uA
     - at most 250 uA
     - met
   * - threshold_normal
     - ss_cold
     - 0.20199009877 kohm
     - at most 2.0 kohm
     - met
   * - threshold_normal
     - ff_hot_low
     - 0.20199009877 kohm
     - at most 2.0 kohm
     - met
   * - threshold_normal
     - sf_hot
     - 0.20199009877 kohm
     - at most 2.0 kohm
     - met
   * - threshold_normal
     - fs_hot
     - 0.20199009877 kohm
     - at most 2.0 kohm
     - met
   * - threshold_normal
     - ss_res_low
     - 0.20199009877 kohm
     - at most 2.0 kohm
     - met
   * - threshold_normal
     - ff_res_high
     - 0.20199009877 kohm
     - at most 2.0 kohm
     - met
   * - threshold_normal_mismatch
     - ss_cold
     - 0.20199009877 kohm
     - at most 2.0 kohm
     - met
   * - threshold_normal_mismatch
     - ff_hot_low
     - 0.20199009877 kohm
     - at most 2.0 kohm
     - met
   * - threshold_normal_mismatch
     - sf_hot
     - 0.20199009877 kohm
     - at most 2.0 kohm
     - met
   * - threshold_normal_mismatch
     - fs_hot
     - 0.20199009877 kohm
     - at most 2.0 kohm
     - met
   * - threshold_normal_mismatch
     - ss_res_low
     - 0.20199009877 kohm
     - at most 2.0 kohm
     - met
   * - threshold_normal_mismatch
     - ff_res_high
     - 0.20199009877 kohm
     - at most 2.0 kohm
     - met
   * - threshold_verify
     - ss_cold
     - 8.9897888754 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - ss_cold
     - 9.0787966424 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - ss_cold
     - 8.8143826604 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - ff_hot_low
     - 7.6559992933 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - ff_hot_low
     - 7.5809405131 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - sf_hot
     - 8.8415772037 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - sf_hot
     - 8.7548951164 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - fs_hot
     - 8.8309233096 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - fs_hot
     - 8.7443456721 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - ss_res_low
     - 7.4457605013 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - ss_res_low
     - 7.5194808662 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - ss_res_low
     - 7.5939311353 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - ff_res_high
     - 9.1734139916 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify
     - ff_res_high
     - 9.0834786039 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - ss_cold
     - 8.9897888754 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - ss_cold
     - 9.0787966424 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - ss_cold
     - 8.8143826604 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - ff_hot_low
     - 7.6559992933 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - ff_hot_low
     - 7.5809405131 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - sf_hot
     - 8.8415772037 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - sf_hot
     - 8.7548951164 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - fs_hot
     - 8.8309233096 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - fs_hot
     - 8.7443456721 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - ss_res_low
     - 7.4457605013 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - ss_res_low
     - 7.5194808662 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - ss_res_low
     - 7.5939311353 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - ff_res_high
     - 9.1734139916 kohm
     - 5.0 to 15.0 kohm
     - met
   * - threshold_verify_mismatch
     - ff_res_high
     - 9.0834786039 kohm
     - 5.0 to 15.0 kohm
     - met
   * - program_current_min
     - ss_cold vpgm=4.75
     - 14.74374 mA
     - at least 10 mA
     - met
   * - program_current_min
     - ff_hot_low vpgm=4.75
     - 12.52251 mA
     - at least 10 mA
     - met
   * - program_current_min
     - sf_hot vpgm=4.75
     - 12.33216 mA
     - at least 10 mA
     - met
   * - program_current_min
     - fs_hot vpgm=4.75
     - 12.13667 mA
     - at least 10 mA
     - met
   * - program_current_min
     - ss_res_low vpgm=4.75
     - 11.97611 mA
     - at least 10 mA
     - met
   * - program_current_min
     - ff_res_high vpgm=4.75
     - 15.19135 mA
     - at least 10 mA
     - met
   * - program_current_max
     - ss_cold vpgm=5.25
     - 20.22626 mA
     - at most 25 mA
     - met
   * - program_current_max
     - ff_hot_low vpgm=5.25
     - 16.68551 mA
     - at most 25 mA
     - met
   * - program_current_max
     - sf_hot vpgm=5.25
     - 16.5103 mA
     - at most 25 mA
     - met
   * - program_current_max
     - fs_hot vpgm=5.25
     - 15.82074 mA
     - at most 25 mA
     - met
   * - program_current_max
     - ss_res_low vpgm=5.25
     - 15.70435 mA
     - at most 25 mA
     - met
   * - program_current_max
     - ff_res_high vpgm=5.25
     - 21.34584 mA
     - at most 25 mA
     - met
   * - drivers_break_before_make
     - ss_cold
     - 3.16778 ns
     - at least 0 ns
     - met
   * - drivers_break_before_make
     - ff_hot_low
     - 3.62883 ns
     - at least 0 ns
     - met
   * - drivers_break_before_make
     - sf_hot
     - 4.46038 ns
     - at least 0 ns
     - met
   * - drivers_break_before_make
     - fs_hot
     - 4.03916 ns
     - at least 0 ns
     - met
   * - drivers_break_before_make
     - ss_res_low
     - 5.02872 ns
     - at least 0 ns
     - met
   * - drivers_break_before_make
     - ff_res_high
     - 1.83849 ns
     - at least 0 ns
     - met
   * - ctrl_sequence
     - ss_cold
     - 0.0
     - at most 0
     - met
   * - ctrl_sequence
     - ff_hot_low
     - 0.0
     - at most 0
     - met
   * - ctrl_sequence
     - sf_hot
     - 0.0
     - at most 0
     - met
   * - ctrl_sequence
     - fs_hot
     - 0.0
     - at most 0
     - met
   * - ctrl_sequence
     - ss_res_low
     - 0.0
     - at most 0
     - met
   * - ctrl_sequence
     - ff_res_high
     - 0.0
     - at most 0
     - met
   * - sense_normal
     - ss_cold
     - 0.199218 kohm
     - at most 2.0 kohm
     - met
   * - sense_normal
     - ff_hot_low
     - 0.199218 kohm
     - at most 2.0 kohm
     - met
   * - sense_normal
     - sf_hot
     - 0.199218 kohm
     - at most 2.0 kohm
     - met
   * - sense_normal
     - fs_hot
     - 0.199218 kohm
     - at most 2.0 kohm
     - met
   * - sense_normal
     - ss_res_low
     - 0.199218 kohm
     - at most 2.0 kohm
     - met
   * - sense_normal
     - ff_res_high
     - 0.199218 kohm
     - at most 2.0 kohm
     - met
   * - sense_verify
     - ss_cold
     - 9.49681 kohm
     - 5.0 to 15.0 kohm
     - met
   * - sense_verify
     - ff_hot_low
     - 8.13073 kohm
     - 5.0 to 15.0 kohm
     - met
   * - sense_verify
     - sf_hot
     - 9.31423 kohm
     - 5.0 to 15.0 kohm
     - met
   * - sense_verify
     - fs_hot
     - 9.40507 kohm
     - 5.0 to 15.0 kohm
     - met
   * - sense_verify
     - ss_res_low
     - 8.05219 kohm
     - 5.0 to 15.0 kohm
     - met
   * - sense_verify
     - ff_res_high
     - 9.68298 kohm
     - 5.0 to 15.0 kohm
     - met
   * - sense_link_current
     - ss_cold
     - 54.2656 uA
     - at most 250 uA
     - met
   * - sense_link_current
     - ff_hot_low
     - 76.0496 uA
     - at most 250 uA
     - met
   * - sense_link_current
     - sf_hot
     - 59.1274 uA
     - at most 250 uA
     - met
   * - sense_link_current
     - fs_hot
     - 78.8483 uA
     - at most 250 uA
     - met
   * - sense_link_current
     - ss_res_low
     - 62.3185 uA
     - at most 250 uA
     - met
   * - sense_link_current
     - ff_res_high
     - 146.439 uA
     - at most 250 uA
     - met

100 figures, 0 missed or not measured.
