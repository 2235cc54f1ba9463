.. Written by tools/crossings_table.py from signoff run -j 4 signoff/delay_line_crossings.toml on the tree of commit 499708c; do not edit.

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
     - 4.087
     - 6.621
     - 1.620
     - 0.023
     - 1.57
     - 181
   * - ff_cold_1v62_rhigh
     - 7.922
     - 22.569
     - 2.849
     - 0.044
     - 1.67
     - 278
   * - ff_cold_1v62_rlow
     - 7.922
     - 22.570
     - 2.849
     - 0.044
     - 1.67
     - 278
   * - ff_cold_rhigh
     - 4.087
     - 6.621
     - 1.620
     - 0.023
     - 1.49
     - 181
   * - ff_hot_1v62_rhigh
     - 10.171
     - 21.824
     - 2.146
     - 0.286
     - 1.46
     - 391
   * - ff_hot_1v98_rhigh
     - 6.410
     - 9.887
     - 1.542
     - 0.250
     - 2.45
     - 326
   * - ff_hot_high
     - 6.410
     - 9.887
     - 1.542
     - 0.250
     - 2.45
     - 326
   * - ff_hot_low
     - 10.171
     - 21.826
     - 2.146
     - 0.286
     - 1.45
     - 391
   * - fs_cold_1v62_rhigh
     - 10.316
     - 34.361
     - 3.331
     - 0.058
     - 1.36
     - 398
   * - fs_cold_1v62_rlow
     - 10.316
     - 34.361
     - 3.331
     - 0.058
     - 1.36
     - 398
   * - fs_cold_1v98_rhigh
     - 4.982
     - 8.373
     - 1.681
     - 0.080
     - 1.80
     - 290
   * - fs_cold_1v98_rlow
     - 4.981
     - 8.373
     - 1.681
     - 0.080
     - 1.80
     - 290
   * - fs_hot_1v62_rhigh
     - 12.550
     - 28.640
     - 2.282
     - 0.359
     - 1.21
     - 503
   * - fs_hot_1v62_rlow
     - 12.550
     - 28.642
     - 2.282
     - 0.359
     - 1.21
     - 503
   * - fs_hot_1v98_rhigh
     - 7.577
     - 11.879
     - 1.568
     - 0.295
     - 2.21
     - 428
   * - fs_hot_1v98_rlow
     - 7.577
     - 11.879
     - 1.568
     - 0.295
     - 2.22
     - 428
   * - fs_typical
     - 7.928
     - 15.526
     - 1.958
     - 0.162
     - 1.86
     - 376
   * - sf_cold_1v62_rhigh
     - 9.045
     - 24.608
     - 2.721
     - 0.180
     - 1.59
     - 65
   * - sf_cold_1v62_rlow
     - 9.045
     - 24.609
     - 2.721
     - 0.180
     - 1.59
     - 65
   * - sf_cold_1v98_rhigh
     - 4.591
     - 7.196
     - 1.567
     - 0.131
     - 1.96
     - -21
   * - sf_cold_1v98_rlow
     - 4.591
     - 7.195
     - 1.567
     - 0.131
     - 1.97
     - -21
   * - sf_hot_1v62_rhigh
     - 10.940
     - 22.522
     - 2.059
     - 0.103
     - 1.46
     - 192
   * - sf_hot_1v62_rlow
     - 10.940
     - 22.524
     - 2.059
     - 0.103
     - 1.47
     - 192
   * - sf_hot_1v98_rhigh
     - 6.859
     - 10.344
     - 1.508
     - 0.117
     - 2.01
     - 143
   * - sf_hot_1v98_rlow
     - 6.859
     - 10.343
     - 1.508
     - 0.117
     - 1.99
     - 143
   * - sf_typical
     - 7.084
     - 12.752
     - 1.800
     - 0.070
     - 1.41
     - 64
   * - ss_cold
     - 11.445
     - 36.753
     - 3.211
     - 0.099
     - 1.25
     - 183
   * - ss_cold_1v62_rlow
     - 11.445
     - 36.754
     - 3.211
     - 0.099
     - 1.25
     - 183
   * - ss_cold_1v98_rhigh
     - 5.460
     - 8.979
     - 1.644
     - 0.060
     - 2.40
     - 92
   * - ss_cold_1v98_rlow
     - 5.460
     - 8.979
     - 1.644
     - 0.060
     - 2.43
     - 92
   * - ss_hot
     - 13.485
     - 29.970
     - 2.222
     - 0.178
     - 1.20
     - 304
   * - ss_hot_1v62_rlow
     - 13.485
     - 29.971
     - 2.223
     - 0.178
     - 1.20
     - 304
   * - ss_hot_1v98_rhigh
     - 8.072
     - 12.483
     - 1.546
     - 0.177
     - 2.16
     - 247
   * - ss_hot_rlow
     - 8.072
     - 12.483
     - 1.546
     - 0.177
     - 2.16
     - 247
   * - tt
     - 7.439
     - 13.989
     - 1.880
     - 0.065
     - 2.03
     - 222
   * - tt_cold_1v62_rhigh
     - 9.546
     - 28.674
     - 3.004
     - 0.077
     - 1.50
     - 233
   * - tt_cold_1v62_rlow
     - 9.546
     - 28.675
     - 3.004
     - 0.077
     - 1.50
     - 233
   * - tt_cold_1v98_rhigh
     - 4.732
     - 7.713
     - 1.630
     - 0.047
     - 2.14
     - 140
   * - tt_cold_1v98_rlow
     - 4.731
     - 7.713
     - 1.630
     - 0.047
     - 2.15
     - 140
   * - tt_hot_1v62_rhigh
     - 11.707
     - 25.530
     - 2.181
     - 0.223
     - 1.32
     - 350
   * - tt_hot_1v62_rlow
     - 11.707
     - 25.532
     - 2.181
     - 0.223
     - 1.32
     - 350
   * - tt_hot_1v98_rhigh
     - 7.191
     - 11.101
     - 1.544
     - 0.206
     - 2.34
     - 289
   * - tt_hot_1v98_rlow
     - 7.191
     - 11.100
     - 1.544
     - 0.206
     - 2.33
     - 289
