.. Written by tools/crossings_table.py from signoff run -j 4 signoff/ssf_crossings.toml on the tree of commit 7d8a469, after the resize; do not edit.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain
     - rout (ohm)
     - pm (deg)
     - bw (MHz)
     - idd (uA)
     - input (V)
     - startup (us)
     - psrr (dB)
   * - ff_cold
     - 0.9875
     - 40.3
     - 54.6
     - 37.5
     - 81.2
     - 0.744
     - 0.000
     - 30.4
   * - ff_cold_1v62_rhigh
     - 0.9873
     - 46.3
     - 53.2
     - 36.5
     - 79.5
     - 0.386
     - 0.100
     - 28.5
   * - ff_cold_1v62_rlow
     - 0.9873
     - 46.1
     - 55.5
     - 36.2
     - 79.5
     - 0.386
     - 0.086
     - 29.9
   * - ff_cold_rhigh
     - 0.9875
     - 40.6
     - 52.0
     - 38.7
     - 81.2
     - 0.744
     - 0.000
     - 28.9
   * - ff_hot_1v98_rhigh
     - 0.9843
     - 61.0
     - 53.3
     - 24.6
     - 80.7
     - 1.045
     - 0.000
     - 26.8
   * - ff_hot_1v98_rlow
     - 0.9843
     - 60.4
     - 52.2
     - 27.3
     - 80.7
     - 1.045
     - 0.000
     - 28.3
   * - ff_hot_low
     - 0.9842
     - 64.8
     - 52.5
     - 26.8
     - 79.5
     - 0.687
     - 0.046
     - 28.1
   * - ff_hot_low_chigh
     - 0.9841
     - 65.3
     - 53.7
     - 24.0
     - 79.5
     - 0.687
     - 0.041
     - 26.6
   * - fs_cold_1v62_rhigh
     - 0.9876
     - 45.4
     - 52.6
     - 35.8
     - 79.3
     - 0.445
     - 0.086
     - 28.5
   * - fs_cold_1v62_rlow
     - 0.9876
     - 45.1
     - 54.7
     - 35.7
     - 79.3
     - 0.445
     - 0.071
     - 29.9
   * - fs_cold_1v98_rhigh
     - 0.9877
     - 40.6
     - 51.7
     - 37.7
     - 81.0
     - 0.803
     - 0.000
     - 28.9
   * - fs_cold_1v98_rlow
     - 0.9877
     - 40.3
     - 54.1
     - 36.9
     - 81.0
     - 0.803
     - 0.000
     - 30.4
   * - fs_hot_1v62_rhigh
     - 0.9823
     - 71.5
     - 53.5
     - 23.6
     - 79.3
     - 0.745
     - 0.031
     - 26.3
   * - fs_hot_1v62_rlow
     - 0.9823
     - 71.0
     - 52.1
     - 26.4
     - 79.3
     - 0.745
     - 0.036
     - 27.8
   * - fs_hot_1v98_rhigh
     - 0.9825
     - 67.2
     - 53.0
     - 24.1
     - 80.5
     - 1.104
     - 0.000
     - 26.6
   * - fs_hot_1v98_rlow
     - 0.9825
     - 66.7
     - 51.8
     - 26.9
     - 80.5
     - 1.104
     - 0.000
     - 28.0
   * - fs_typical
     - 0.9870
     - 48.6
     - 54.0
     - 29.4
     - 80.0
     - 0.750
     - 0.000
     - 28.5
   * - sf_cold_1v62_rhigh
     - 0.9866
     - 62.3
     - 55.9
     - 36.4
     - 79.4
     - 0.165
     - 0.147
     - 28.2
   * - sf_cold_1v62_rlow
     - 0.9866
     - 62.2
     - 57.8
     - 36.1
     - 79.4
     - 0.165
     - 0.128
     - 28.9
   * - sf_cold_1v98_rhigh
     - 0.9868
     - 42.9
     - 53.3
     - 39.0
     - 81.2
     - 0.523
     - 0.000
     - 29.0
   * - sf_cold_1v98_rlow
     - 0.9868
     - 42.7
     - 55.7
     - 37.8
     - 81.2
     - 0.523
     - 0.000
     - 30.4
   * - sf_hot_1v62_rhigh
     - 0.9862
     - 61.5
     - 54.8
     - 24.3
     - 79.5
     - 0.466
     - 0.056
     - 26.9
   * - sf_hot_1v62_rlow
     - 0.9862
     - 61.0
     - 53.5
     - 27.0
     - 79.5
     - 0.466
     - 0.061
     - 28.4
   * - sf_hot_1v98_rhigh
     - 0.9863
     - 56.0
     - 54.1
     - 25.0
     - 80.7
     - 0.824
     - 0.000
     - 27.2
   * - sf_hot_1v98_rlow
     - 0.9863
     - 55.4
     - 53.0
     - 27.5
     - 80.7
     - 0.824
     - 0.000
     - 28.7
   * - sf_typical
     - 0.9869
     - 49.7
     - 55.5
     - 30.4
     - 80.2
     - 0.471
     - 0.016
     - 28.7
   * - ss_cold
     - 0.9870
     - 50.5
     - 54.8
     - 36.2
     - 79.2
     - 0.219
     - 0.128
     - 28.4
   * - ss_cold_1v62_rlow
     - 0.9870
     - 50.2
     - 56.6
     - 35.9
     - 79.2
     - 0.219
     - 0.107
     - 29.7
   * - ss_cold_1v98_rlow
     - 0.9871
     - 42.4
     - 55.3
     - 37.4
     - 80.9
     - 0.577
     - 0.000
     - 30.5
   * - ss_cold_high
     - 0.9871
     - 42.7
     - 53.1
     - 38.5
     - 80.9
     - 0.577
     - 0.000
     - 29.0
   * - ss_hot
     - 0.9858
     - 62.8
     - 54.5
     - 24.0
     - 79.3
     - 0.519
     - 0.051
     - 26.8
   * - ss_hot_1v62_rlow
     - 0.9858
     - 62.3
     - 53.0
     - 26.7
     - 79.3
     - 0.519
     - 0.056
     - 28.3
   * - ss_hot_1v98_rhigh
     - 0.9859
     - 57.9
     - 53.9
     - 24.6
     - 80.5
     - 0.877
     - 0.000
     - 27.1
   * - ss_hot_rlow
     - 0.9859
     - 57.3
     - 52.6
     - 27.2
     - 80.5
     - 0.877
     - 0.000
     - 28.6
   * - tt
     - 0.9870
     - 48.8
     - 54.8
     - 30.0
     - 80.1
     - 0.608
     - 0.000
     - 28.6
   * - tt_cold_1v62_rhigh
     - 0.9871
     - 48.2
     - 54.0
     - 36.4
     - 79.4
     - 0.303
     - 0.112
     - 28.4
   * - tt_cold_1v62_rlow
     - 0.9872
     - 47.9
     - 56.0
     - 36.1
     - 79.4
     - 0.303
     - 0.096
     - 29.8
   * - tt_cold_1v98_rhigh
     - 0.9873
     - 41.6
     - 52.6
     - 38.7
     - 81.1
     - 0.661
     - 0.000
     - 29.0
   * - tt_cold_1v98_rlow
     - 0.9873
     - 41.3
     - 55.0
     - 37.5
     - 81.1
     - 0.661
     - 0.000
     - 30.4
   * - tt_hot_1v62_rhigh
     - 0.9851
     - 63.6
     - 54.1
     - 24.0
     - 79.4
     - 0.603
     - 0.046
     - 26.7
   * - tt_hot_1v62_rlow
     - 0.9851
     - 63.0
     - 52.8
     - 26.8
     - 79.4
     - 0.603
     - 0.051
     - 28.2
   * - tt_hot_1v98_rhigh
     - 0.9853
     - 59.0
     - 53.6
     - 24.6
     - 80.6
     - 0.961
     - 0.000
     - 27.0
   * - tt_hot_1v98_rlow
     - 0.9853
     - 58.4
     - 52.4
     - 27.3
     - 80.6
     - 0.961
     - 0.000
     - 28.5
