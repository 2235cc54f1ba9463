.. Written by tools/crossings_table.py from signoff run -j 2 signoff/delay_line_crossings.toml on the tree of commit 2afe3cc; do not edit.

.. list-table::
   :header-rows: 1

   * - crossing
     - fast (ns)
     - slow (ns)
     - ratio
     - spread
     - ripple (mV)
     - replica margin (mV)
   * - ff_cold
     - 4.871
     - 8.119
     - 1.667
     - 0.033
     - 3.24
     - 217
   * - ff_cold_1v62_rhigh
     - 9.571
     - 27.359
     - 2.858
     - 0.055
     - 1.86
     - 310
   * - ff_cold_1v62_rlow
     - 9.571
     - 27.360
     - 2.859
     - 0.054
     - 1.86
     - 310
   * - ff_cold_rhigh
     - 4.871
     - 8.120
     - 1.667
     - 0.033
     - 3.15
     - 217
   * - ff_hot_1v62_rhigh
     - 12.213
     - 26.868
     - 2.200
     - 0.297
     - 1.54
     - 432
   * - ff_hot_1v98_rhigh
     - 7.686
     - 12.123
     - 1.577
     - 0.259
     - 2.71
     - 374
   * - ff_hot_high
     - 7.685
     - 12.122
     - 1.577
     - 0.259
     - 2.71
     - 374
   * - ff_hot_low
     - 12.213
     - 26.870
     - 2.200
     - 0.297
     - 1.54
     - 432
   * - fs_cold_1v62_rhigh
     - 12.499
     - 41.297
     - 3.304
     - 0.055
     - 1.49
     - 429
   * - fs_cold_1v62_rlow
     - 12.499
     - 41.297
     - 3.304
     - 0.055
     - 1.49
     - 429
   * - fs_cold_1v98_rhigh
     - 5.952
     - 10.281
     - 1.727
     - 0.077
     - 2.88
     - 327
   * - fs_cold_1v98_rlow
     - 5.952
     - 10.281
     - 1.727
     - 0.077
     - 2.88
     - 327
   * - fs_hot_1v62_rhigh
     - 14.985
     - 34.886
     - 2.328
     - 0.374
     - 1.26
     - 544
   * - fs_hot_1v62_rlow
     - 14.984
     - 34.888
     - 2.328
     - 0.374
     - 1.25
     - 544
   * - fs_hot_1v98_rhigh
     - 9.050
     - 14.475
     - 1.599
     - 0.305
     - 2.34
     - 477
   * - fs_hot_1v98_rlow
     - 9.050
     - 14.475
     - 1.599
     - 0.305
     - 2.35
     - 477
   * - fs_typical
     - 9.423
     - 18.778
     - 1.993
     - 0.162
     - 2.01
     - 414
   * - sf_cold_1v62_rhigh
     - 10.964
     - 30.000
     - 2.736
     - 0.193
     - 1.72
     - 94
   * - sf_cold_1v62_rlow
     - 10.964
     - 30.001
     - 2.736
     - 0.193
     - 1.72
     - 94
   * - sf_cold_1v98_rhigh
     - 5.463
     - 8.850
     - 1.620
     - 0.143
     - 2.24
     - 12
   * - sf_cold_1v98_rlow
     - 5.463
     - 8.849
     - 1.620
     - 0.143
     - 2.24
     - 12
   * - sf_hot_1v62_rhigh
     - 13.143
     - 27.752
     - 2.112
     - 0.104
     - 1.53
     - 229
   * - sf_hot_1v62_rlow
     - 13.143
     - 27.754
     - 2.112
     - 0.104
     - 1.56
     - 229
   * - sf_hot_1v98_rhigh
     - 8.221
     - 12.694
     - 1.544
     - 0.116
     - 2.68
     - 187
   * - sf_hot_1v98_rlow
     - 8.221
     - 12.693
     - 1.544
     - 0.116
     - 2.67
     - 187
   * - sf_typical
     - 8.419
     - 15.495
     - 1.841
     - 0.080
     - 2.42
     - 97
   * - ss_cold
     - 13.973
     - 44.570
     - 3.190
     - 0.110
     - 1.35
     - 211
   * - ss_cold_1v62_rlow
     - 13.973
     - 44.570
     - 3.190
     - 0.110
     - 1.35
     - 211
   * - ss_cold_1v98_rhigh
     - 6.538
     - 11.081
     - 1.695
     - 0.070
     - 2.91
     - 127
   * - ss_cold_1v98_rlow
     - 6.538
     - 11.081
     - 1.695
     - 0.071
     - 2.91
     - 127
   * - ss_hot
     - 16.155
     - 36.714
     - 2.273
     - 0.181
     - 1.26
     - 340
   * - ss_hot_1v62_rlow
     - 16.155
     - 36.715
     - 2.273
     - 0.181
     - 1.25
     - 340
   * - ss_hot_1v98_rhigh
     - 9.658
     - 15.260
     - 1.580
     - 0.177
     - 2.24
     - 291
   * - ss_hot_rlow
     - 9.657
     - 15.260
     - 1.580
     - 0.177
     - 2.25
     - 291
   * - tt
     - 8.852
     - 16.969
     - 1.917
     - 0.062
     - 2.22
     - 258
   * - tt_cold_1v62_rhigh
     - 11.588
     - 34.751
     - 2.999
     - 0.087
     - 1.63
     - 263
   * - tt_cold_1v62_rlow
     - 11.588
     - 34.752
     - 2.999
     - 0.087
     - 1.63
     - 263
   * - tt_cold_1v98_rhigh
     - 5.655
     - 9.483
     - 1.677
     - 0.056
     - 2.04
     - 175
   * - tt_cold_1v98_rlow
     - 5.654
     - 9.483
     - 1.677
     - 0.057
     - 2.04
     - 175
   * - tt_hot_1v62_rhigh
     - 14.049
     - 31.374
     - 2.233
     - 0.229
     - 1.39
     - 389
   * - tt_hot_1v62_rlow
     - 14.048
     - 31.377
     - 2.233
     - 0.229
     - 1.38
     - 389
   * - tt_hot_1v98_rhigh
     - 8.617
     - 13.598
     - 1.578
     - 0.209
     - 2.49
     - 335
   * - tt_hot_1v98_rlow
     - 8.616
     - 13.598
     - 1.578
     - 0.209
     - 2.49
     - 335
