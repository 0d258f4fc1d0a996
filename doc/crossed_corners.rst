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

The run of 2026-12-21 (``python3 tools/crossed.py --jobs 7``, commit 4de8adf with the first half's switch of the x8
leg at 2 um, the netlist of the sign-off run quoted in the README) ran 143 bench runs, each bench at each
crossing, with the extracted array. The benches that take the range ran in both: fullscale, rout, wake and op
through their half-range rows, function through its own wake into the half range, and powerdown and wake_led
through copies of their rows that tools/crossed.py adds with half_a high (the rows ending in _half that the
configuration does not hold). 341 row figures came back, every run gave its figures, and 8 row figures
missed their limits:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Cause
   * - ss_hv_cold
     - function_tt, function
     - 1 check missed
     - The check of the vdda current 2.0 to 2.9 us after pd, with the clock stopped, read 1.04 uA against 1 uA.
       The vbc delay there lasts 2.12 us (a copy of the powerdown deck with vbcg probed), so the vbc leg was
       still on for part of that window. The settled power-down current at that crossing is 4.6 nA
       (pd_current). Every other check of the bench passed.
   * - ff_lv_hot, ff_rc_high
     - wake_led_charge_half
     - 0.104 and 0.111 pC
     - In the half range the cell lines charge to the dump clamp's level at 25.5 uA, so an LED node held at the
       51 uA level by a second source loses more charge than in the full range (0.084 to 0.099 pC at the four
       corners). The row is the full range's row, copied here, and is no row of the sign-off.
   * - sf_lv_cold
     - op_plain_newton, op_plain_newton_half
     - 1 point each
     - Code 0 awake took 256 (full range) and 232 (half range) Newton iterations from scratch and fell to gmin
       stepping.
   * - ff_hv_cold, sf_hv_hot
     - op_plain_newton_half
     - 1 point each
     - Code 255 awake at ff_hv_cold (205 iterations) and code 0 awake at sf_hv_hot (178) fell to gmin stepping.

The operating-point misses are the fragility of plain Newton from scratch that doc/notes/operating_point.rst
describes between the locked corners; doc/notes/half_range.rst gives the iteration counts. None of the misses
was mended for a crossing, and no crossing was added to signoff/mendac.toml. The run before this one, on
2026-12-20, was made before the fail-safe enable, the settled wake, the steering line and the half range, and
met every row at every crossing. The linearity bench was left out, because its rows are judged over mismatch at
the locked corners and a nominal sweep adds nothing there. The table gives each row's figure in the unit of its
limit (``python3 tools/crossed.py --table``).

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
     - 1 (missed)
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
     - 1 (missed)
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
     - 51.09
     - 50.98
     - 51
     - 51.25
     - 50.73
     - 50.94
     - 51.01
     - 51.11
     - 50.95
     - 50.99
   * - full_scale_half
     - 25.42
     - 25.52
     - 25.49
     - 25.51
     - 25.63
     - 25.37
     - 25.46
     - 25.51
     - 25.53
     - 25.48
     - 25.5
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
     - 212
     - 307.4
     - 282.7
     - 365.7
     - 232.2
     - 301.7
     - 243.3
     - 295
     - 239.1
     - 338.5
   * - rout_ss_hot
     - 411.7
     - 212
     - 307.4
     - 282.7
     - 365.7
     - 232.2
     - 301.7
     - 243.3
     - 295
     - 239.1
     - 338.5
   * - rout_step_half
     - 0.004235
     - 0.008215
     - 0.006079
     - 0.005493
     - 0.004717
     - 0.007627
     - 0.006415
     - 0.006562
     - 0.00642
     - 0.006938
     - 0.005349
   * - wake
     - 1.599
     - 1.89
     - 1.509
     - 2.03
     - 1.987
     - 1.464
     - 2.23
     - 1.824
     - 2.306
     - 1.339
     - 1.832
   * - wake_ready_error
     - -0.2051
     - 0.08693
     - 0.1494
     - -0.1143
     - 0.04834
     - -0.1793
     - -0.06088
     - -0.4174
     - 0.2224
     - -0.143
     - -0.02065
   * - wake_short_ready_error
     - -0.06755
     - 0.08114
     - 0.1511
     - 0.001331
     - 0.04319
     - -0.03588
     - -0.01944
     - -0.2141
     - 0.1359
     - -0.02896
     - 0.03955
   * - wake_half
     - 2.096
     - 2.298
     - 2.758
     - 3.164
     - 2.719
     - 2.577
     - 3.582
     - 3.102
     - 3.076
     - 2.875
     - 2.365
   * - wake_half_ready_error
     - -0.03345
     - 0.1826
     - 0.1357
     - -0.01517
     - 0.1661
     - -0.02993
     - 0.2266
     - -0.03827
     - 0.2677
     - -0.00887
     - 0.08682
   * - wake_half_short_ready_error
     - 0.01128
     - 0.1314
     - 0.1075
     - 0.005649
     - 0.1118
     - 0.01708
     - 0.2253
     - 0.03598
     - 0.1706
     - 0.01519
     - 0.0801
   * - wake_led_charge
     - 0.01054
     - 0.04005
     - 0.02723
     - 0.007272
     - 0.01222
     - 0.0398
     - 0.04232
     - 0.01892
     - 0.03771
     - 0.024
     - 0.0209
   * - wake_led_charge_half
     - 0.07182
     - 0.1043 (missed)
     - 0.0896
     - 0.05159
     - 0.07575
     - 0.09819
     - 0.0928
     - 0.08328
     - 0.1112 (missed)
     - 0.09716
     - 0.08924
   * - pd_current
     - 4.639
     - 6.77
     - 5.024
     - 4.252
     - 6.034
     - 4.956
     - 6.271
     - 6.051
     - 6.971
     - 5.411
     - 5.464
   * - pd_out_tail
     - 0.1401
     - 0.1516
     - 0.1226
     - 0.1348
     - 0.1716
     - 0.1349
     - 0.1554
     - 0.1746
     - 0.1612
     - 0.1489
     - 0.1483
   * - pd_mid_peak
     - 0.004643
     - -0.1908
     - 0.00522
     - 0.003164
     - -0.03241
     - 0.007298
     - -0.5477
     - -0.1021
     - -0.191
     - 0.004743
     - 0.004649
   * - pd_out_tail_half
     - 0.1414
     - 0.1573
     - 0.1194
     - 0.1444
     - 0.1626
     - 0.1228
     - 0.1481
     - 0.1603
     - 0.1552
     - 0.1368
     - 0.1401
   * - pd_mid_peak_half
     - 0.0004561
     - -0.1956
     - 0.0009635
     - 0.0004529
     - -0.0363
     - 0.001564
     - -0.5542
     - -0.1078
     - -0.1964
     - -0.0001216
     - -0.0007715
   * - pd_current_half
     - 4.64
     - 6.778
     - 5.025
     - 4.253
     - 6.045
     - 4.958
     - 6.273
     - 6.051
     - 6.982
     - 5.412
     - 5.463
   * - supply
     - 64.29
     - 64.72
     - 64.52
     - 64.46
     - 64.96
     - 64.13
     - 64.57
     - 64.59
     - 64.82
     - 64.45
     - 64.56
   * - settle_stretch
     - 100.7
     - 109.3
     - 91.42
     - 89.53
     - 110.6
     - 101.2
     - 118.2
     - 115.2
     - 119.6
     - 107.3
     - 104.5
   * - bias_load
     - 25.29
     - 24.05
     - 24.6
     - 25.35
     - 24.49
     - 24.8
     - 23.99
     - 24.06
     - 24.69
     - 24.8
     - 24.66
   * - pd_no_logic_supply
     - 11.88
     - 16.03
     - 12.54
     - 11.09
     - 14.15
     - 12.69
     - 15.53
     - 15.56
     - 16.05
     - 13.96
     - 13.79
   * - pd_logic_powerup
     - 0.03185
     - 0.03308
     - 0.03241
     - 0.02928
     - 0.03662
     - 0.02831
     - 0.03573
     - 0.03259
     - 0.03644
     - 0.02984
     - 0.03317
   * - steer_glitch
     - 0.001108
     - 0.001169
     - 0.001158
     - 0.0007771
     - 0.001397
     - 0.0009657
     - 0.001795
     - 0.001238
     - 0.001558
     - 0.001005
     - 0.001246
   * - steer_on
     - 1.89
     - 1.71
     - 1.89
     - 1.71
     - 1.89
     - 1.71
     - 1.89
     - 1.71
     - 1.89
     - 1.71
     - 1.89
   * - op_plain_newton
     - 0
     - 0
     - 0
     - 1 (missed)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - op_plain_newton_half
     - 0
     - 0
     - 1 (missed)
     - 1 (missed)
     - 1 (missed)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

