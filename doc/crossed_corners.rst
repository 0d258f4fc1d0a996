Crossed corners
===============

The locked corners pair slow transistors with low supply and fast ones with high supply. Every bench of the
macro but linearity was also run once at the crossings that the specification's ranges allow, outside CI, to show that no
block depends on that pairing. ``python3 tools/crossed.py --jobs 4`` writes a throw-away configuration in
build/crossed/ from signoff/mendac.toml and its locked limits, with the corners below in place of the locked
ones and every row freed of its corner list and mismatch samples, so signoff judges every row at every crossing
on the nominal netlist. It then runs each bench at each crossing with ``signoff sim``, one run folder a worker.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdda
     - vddd
     - Temperature
     - R and C
   * - ss_hv_cold
     - ss
     - 1.89 V
     - 1.89 V
     - 0 C
     - high
   * - ff_lv_hot
     - ff
     - 1.71 V
     - 1.71 V
     - 70 C
     - low
   * - ff_hv_cold
     - ff
     - 1.89 V
     - 1.89 V
     - 0 C
     - low
   * - sf_lv_cold, fs_lv_cold
     - sf, fs
     - 1.71 V
     - 1.71 V
     - 0 C
     - typical
   * - sf_hv_hot, fs_hv_hot
     - sf, fs
     - 1.89 V
     - 1.89 V
     - 70 C
     - typical
   * - ss_rc_low
     - ss
     - 1.71 V
     - 1.71 V
     - 70 C
     - low
   * - ff_rc_high
     - ff
     - 1.89 V
     - 1.89 V
     - 70 C
     - high
   * - tt_vddd_high
     - tt
     - 1.71 V
     - 1.89 V
     - 27 C
     - typical
   * - tt_vddd_low
     - tt
     - 1.89 V
     - 1.71 V
     - 27 C
     - typical

The run of 2026-12-20, on the netlists of this revision with the extracted array, met every row at every
crossing: 88 runs, none missed and none without a figure. Nothing had to be mended for a crossing, so no
crossing was added to signoff/mendac.toml. The linearity bench was left out of this run, because its rows are
judged over mismatch at the locked corners and a nominal sweep adds nothing there. An earlier run with the
linearity bench, on the revision before the power-down detector was replaced by a delay, also met every row. The
table gives each row's figure in the unit of its limit (``python3 tools/crossed.py --table``).

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hv_cold
     - ff_lv_hot
     - ff_hv_cold
     - sf_lv_cold
     - sf_hv_hot
     - fs_lv_cold
     - fs_hv_hot
     - ss_rc_low
     - ff_rc_high
     - tt_vddd_high
     - tt_vddd_low
   * - function_tt
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - function
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - full_scale
     - 50.82
     - 51.08
     - 50.98
     - 51
     - 51.25
     - 50.73
     - 50.94
     - 51
     - 51.11
     - 50.95
     - 50.99
   * - rout_step
     - 0.00975
     - 0.01884
     - 0.01302
     - 0.01415
     - 0.01089
     - 0.01732
     - 0.01328
     - 0.01644
     - 0.01353
     - 0.01674
     - 0.01182
   * - rout
     - 411.7
     - 211.9
     - 307.4
     - 282.7
     - 365.6
     - 232.2
     - 301.7
     - 243.4
     - 295
     - 239.1
     - 338.6
   * - rout_ss_hot
     - 411.7
     - 211.9
     - 307.4
     - 282.7
     - 365.6
     - 232.2
     - 301.7
     - 243.4
     - 295
     - 239.1
     - 338.6
   * - wake
     - 1.343
     - 2.38
     - 2.238
     - 1.863
     - 2.011
     - 1.265
     - 2.269
     - 1.846
     - 2.364
     - 1.978
     - 2.431
   * - pd_current
     - 4.621
     - 6.659
     - 4.993
     - 4.224
     - 5.934
     - 4.934
     - 6.226
     - 6.006
     - 6.853
     - 5.383
     - 5.431
   * - pd_out_tail
     - 0.1448
     - 0.1602
     - 0.1336
     - 0.1467
     - 0.1732
     - 0.1251
     - 0.1613
     - 0.1779
     - 0.1652
     - 0.1473
     - 0.1472
   * - pd_mid_peak
     - -284.1
     - -323.4
     - -275.8
     - -282
     - -321
     - -285.6
     - -323.5
     - -333.7
     - -320.2
     - -299.2
     - -297.3
   * - supply
     - 64.21
     - 64.66
     - 64.44
     - 64.41
     - 64.88
     - 64.06
     - 64.49
     - 64.52
     - 64.74
     - 64.39
     - 64.48
   * - settle_stretch
     - 106.8
     - 117.8
     - 95.5
     - 91.1
     - 115.4
     - 104.7
     - 127.3
     - 121.4
     - 128.7
     - 110.8
     - 108.2
   * - bias_load
     - 25.17
     - 23.93
     - 24.49
     - 25.26
     - 24.37
     - 24.68
     - 23.82
     - 23.92
     - 24.57
     - 24.97
     - 24.07

