.. Written by tools/crossings_table.py from signoff run -j 2 signoff/delay_line_crossings.toml on the tree of commit bdf2ef9; do not edit.

.. list-table::
   :header-rows: 1

   * - crossing
     - fast (ns)
     - slow (ns)
     - ratio
     - spread
     - ripple (mV), failing, the line does not run at 500 MHz
     - replica margin (mV)
   * - ff_cold
     - 4.407
     - 7.281
     - 1.652
     - 0.093
     - 2.28
     - 181
   * - ff_cold_1v62_rhigh
     - 8.523
     - 24.824
     - 2.913
     - 0.102
     - 1.69
     - 278
   * - ff_cold_1v62_rlow
     - 8.523
     - 24.825
     - 2.913
     - 0.102
     - 1.69
     - 278
   * - ff_cold_rhigh
     - 4.408
     - 7.281
     - 1.652
     - 0.093
     - 2.27
     - 181
   * - ff_hot_1v62_rhigh
     - 11.034
     - 24.420
     - 2.213
     - 0.194
     - 1.46
     - 391
   * - ff_hot_1v98_rhigh
     - 7.007
     - 11.033
     - 1.575
     - 0.157
     - 2.49
     - 326
   * - ff_hot_high
     - 7.006
     - 11.032
     - 1.575
     - 0.157
     - 2.50
     - 326
   * - ff_hot_low
     - 11.033
     - 24.422
     - 2.213
     - 0.194
     - 1.45
     - 391
   * - fs_cold_1v62_rhigh
     - 10.944
     - 37.484
     - 3.425
     - 0.049
     - 1.40
     - 398
   * - fs_cold_1v62_rlow
     - 10.944
     - 37.484
     - 3.425
     - 0.049
     - 1.40
     - 398
   * - fs_cold_1v98_rhigh
     - 5.309
     - 9.130
     - 1.720
     - 0.047
     - 2.11
     - 290
   * - fs_cold_1v98_rlow
     - 5.308
     - 9.130
     - 1.720
     - 0.047
     - 2.11
     - 290
   * - fs_hot_1v62_rhigh
     - 13.485
     - 31.931
     - 2.368
     - 0.259
     - 1.19
     - 503
   * - fs_hot_1v62_rlow
     - 13.484
     - 31.932
     - 2.368
     - 0.259
     - 1.19
     - 503
   * - fs_hot_1v98_rhigh
     - 8.206
     - 13.181
     - 1.606
     - 0.193
     - 2.21
     - 428
   * - fs_hot_1v98_rlow
     - 8.206
     - 13.180
     - 1.606
     - 0.193
     - 2.22
     - 428
   * - fs_typical
     - 8.471
     - 17.052
     - 2.013
     - 0.065
     - 1.90
     - 376
   * - sf_cold_1v62_rhigh
     - 9.731
     - 26.913
     - 2.766
     - 0.231
     - 1.56
     - 65
   * - sf_cold_1v62_rlow
     - 9.731
     - 26.914
     - 2.766
     - 0.231
     - 1.56
     - 65
   * - sf_cold_1v98_rhigh
     - 4.932
     - 7.872
     - 1.596
     - 0.195
     - 2.21
     - -21
   * - sf_cold_1v98_rlow
     - 4.932
     - 7.872
     - 1.596
     - 0.195
     - 2.22
     - -21
   * - sf_hot_1v62_rhigh
     - 11.855
     - 25.020
     - 2.111
     - 0.025
     - 1.47
     - 192
   * - sf_hot_1v62_rlow
     - 11.854
     - 25.021
     - 2.111
     - 0.025
     - 1.46
     - 192
   * - sf_hot_1v98_rhigh
     - 7.474
     - 11.478
     - 1.536
     - 0.029
     - 2.33
     - 143
   * - sf_hot_1v98_rlow
     - 7.474
     - 11.478
     - 1.536
     - 0.029
     - 2.31
     - 143
   * - sf_typical
     - 7.638
     - 14.033
     - 1.837
     - 0.134
     - 2.09
     - 63
   * - ss_cold
     - 12.179
     - 39.822
     - 3.270
     - 0.166
     - 1.25
     - 183
   * - ss_cold_1v62_rlow
     - 12.179
     - 39.822
     - 3.270
     - 0.166
     - 1.25
     - 183
   * - ss_cold_1v98_rhigh
     - 5.808
     - 9.745
     - 1.678
     - 0.139
     - 1.79
     - 92
   * - ss_cold_1v98_rlow
     - 5.808
     - 9.745
     - 1.678
     - 0.139
     - 1.79
     - 92
   * - ss_hot
     - 14.473
     - 33.168
     - 2.292
     - 0.087
     - 1.20
     - 304
   * - ss_hot_1v62_rlow
     - 14.473
     - 33.170
     - 2.292
     - 0.087
     - 1.20
     - 304
   * - ss_hot_1v98_rhigh
     - 8.725
     - 13.788
     - 1.580
     - 0.073
     - 2.18
     - 247
   * - ss_hot_rlow
     - 8.724
     - 13.788
     - 1.580
     - 0.074
     - 2.17
     - 247
   * - tt
     - 7.987
     - 15.381
     - 1.926
     - 0.050
     - 2.07
     - 222
   * - tt_cold_1v62_rhigh
     - 10.209
     - 31.308
     - 3.067
     - 0.139
     - 1.51
     - 233
   * - tt_cold_1v62_rlow
     - 10.209
     - 31.309
     - 3.067
     - 0.139
     - 1.51
     - 233
   * - tt_cold_1v98_rhigh
     - 5.064
     - 8.425
     - 1.664
     - 0.120
     - 2.04
     - 140
   * - tt_cold_1v98_rlow
     - 5.064
     - 8.425
     - 1.664
     - 0.120
     - 2.07
     - 140
   * - tt_hot_1v62_rhigh
     - 12.634
     - 28.397
     - 2.248
     - 0.133
     - 1.31
     - 350
   * - tt_hot_1v62_rlow
     - 12.634
     - 28.399
     - 2.248
     - 0.133
     - 1.31
     - 350
   * - tt_hot_1v98_rhigh
     - 7.816
     - 12.321
     - 1.576
     - 0.108
     - 2.37
     - 289
   * - tt_hot_1v98_rlow
     - 7.816
     - 12.321
     - 1.576
     - 0.108
     - 2.37
     - 289
