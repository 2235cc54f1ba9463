.. Written by tools/crossings_table.py from signoff run -j 1 signoff/ssf_crossings.toml at commit 0e0d2ab, with Cc split; do not edit.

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
     - 0.9874
     - 41.8
     - 59.5
     - 48.4
     - 81.9
     - 0.744
     - 0.006
     - 33.4
   * - ff_cold_1v62_rhigh
     - 0.9873
     - 47.5
     - 59.3
     - 54.0
     - 79.9
     - 0.386
     - 0.163
     - 32.0
   * - ff_cold_1v62_rlow
     - 0.9873
     - 47.1
     - 59.6
     - 46.5
     - 79.9
     - 0.386
     - 0.147
     - 32.7
   * - ff_cold_rhigh
     - 0.9874
     - 42.2
     - 58.2
     - 56.7
     - 81.9
     - 0.744
     - 0.026
     - 32.7
   * - ff_hot_1v98_rhigh
     - 0.9843
     - 62.7
     - 58.9
     - 35.8
     - 81.1
     - 1.045
     - 0.000
     - 30.8
   * - ff_hot_1v98_rlow
     - 0.9843
     - 61.9
     - 52.6
     - 33.0
     - 81.1
     - 1.045
     - 0.000
     - 31.7
   * - ff_hot_low
     - 0.9842
     - 66.1
     - 52.5
     - 32.3
     - 79.9
     - 0.687
     - 0.056
     - 31.4
   * - ff_hot_low_chigh
     - 0.9842
     - 66.8
     - 59.3
     - 34.8
     - 79.9
     - 0.687
     - 0.056
     - 30.5
   * - fs_cold_1v62_rhigh
     - 0.9876
     - 46.8
     - 58.7
     - 52.9
     - 79.7
     - 0.445
     - 0.143
     - 32.1
   * - fs_cold_1v62_rlow
     - 0.9876
     - 46.4
     - 58.8
     - 45.6
     - 79.7
     - 0.445
     - 0.133
     - 32.9
   * - fs_cold_1v98_rhigh
     - 0.9877
     - 42.3
     - 57.8
     - 55.4
     - 81.6
     - 0.803
     - 0.016
     - 32.7
   * - fs_cold_1v98_rlow
     - 0.9877
     - 41.8
     - 58.8
     - 47.3
     - 81.6
     - 0.803
     - 0.000
     - 33.5
   * - fs_hot_1v62_rhigh
     - 0.9823
     - 73.0
     - 58.9
     - 34.1
     - 79.7
     - 0.745
     - 0.046
     - 30.1
   * - fs_hot_1v62_rlow
     - 0.9823
     - 72.3
     - 51.8
     - 31.7
     - 79.7
     - 0.745
     - 0.046
     - 30.9
   * - fs_hot_1v98_rhigh
     - 0.9826
     - 68.9
     - 58.5
     - 35.0
     - 80.9
     - 1.103
     - 0.000
     - 30.4
   * - fs_hot_1v98_rlow
     - 0.9826
     - 68.2
     - 52.0
     - 32.4
     - 80.9
     - 1.103
     - 0.000
     - 31.2
   * - fs_typical
     - 0.9870
     - 50.3
     - 59.0
     - 40.2
     - 80.5
     - 0.750
     - 0.026
     - 32.2
   * - sf_cold_1v62_rhigh
     - 0.9866
     - 57.0
     - 62.1
     - 53.0
     - 79.8
     - 0.165
     - 0.207
     - 30.3
   * - sf_cold_1v62_rlow
     - 0.9866
     - 56.9
     - 61.1
     - 46.0
     - 79.8
     - 0.165
     - 0.193
     - 30.6
   * - sf_cold_1v98_rhigh
     - 0.9868
     - 44.5
     - 59.9
     - 56.0
     - 81.8
     - 0.523
     - 0.061
     - 32.6
   * - sf_cold_1v98_rlow
     - 0.9868
     - 44.1
     - 60.9
     - 48.1
     - 81.8
     - 0.523
     - 0.041
     - 33.3
   * - sf_hot_1v62_rhigh
     - 0.9862
     - 62.8
     - 60.8
     - 34.7
     - 79.8
     - 0.465
     - 0.081
     - 31.0
   * - sf_hot_1v62_rlow
     - 0.9862
     - 62.0
     - 53.7
     - 32.2
     - 79.8
     - 0.465
     - 0.076
     - 31.9
   * - sf_hot_1v98_rhigh
     - 0.9863
     - 57.8
     - 60.2
     - 35.7
     - 81.1
     - 0.824
     - 0.000
     - 31.4
   * - sf_hot_1v98_rlow
     - 0.9864
     - 57.0
     - 53.7
     - 33.0
     - 81.1
     - 0.824
     - 0.000
     - 32.4
   * - sf_typical
     - 0.9869
     - 51.2
     - 61.3
     - 41.0
     - 80.7
     - 0.470
     - 0.076
     - 32.3
   * - ss_cold
     - 0.9869
     - 51.3
     - 61.1
     - 52.3
     - 79.6
     - 0.219
     - 0.188
     - 31.7
   * - ss_cold_1v62_rlow
     - 0.9869
     - 51.0
     - 60.4
     - 45.5
     - 79.6
     - 0.219
     - 0.172
     - 32.1
   * - ss_cold_1v98_rlow
     - 0.9871
     - 43.9
     - 60.4
     - 47.4
     - 81.5
     - 0.577
     - 0.026
     - 33.4
   * - ss_cold_high
     - 0.9871
     - 44.3
     - 59.6
     - 55.1
     - 81.5
     - 0.577
     - 0.046
     - 32.6
   * - ss_hot
     - 0.9858
     - 64.3
     - 60.4
     - 34.1
     - 79.6
     - 0.519
     - 0.066
     - 30.9
   * - ss_hot_1v62_rlow
     - 0.9858
     - 63.5
     - 53.1
     - 31.8
     - 79.6
     - 0.519
     - 0.071
     - 31.8
   * - ss_hot_1v98_rhigh
     - 0.9859
     - 59.7
     - 59.9
     - 35.1
     - 80.9
     - 0.877
     - 0.000
     - 31.3
   * - ss_hot_rlow
     - 0.9859
     - 58.9
     - 53.2
     - 32.5
     - 80.9
     - 0.877
     - 0.000
     - 32.2
   * - tt
     - 0.9870
     - 50.4
     - 60.2
     - 40.7
     - 80.6
     - 0.608
     - 0.051
     - 32.3
   * - tt_cold_1v62_rhigh
     - 0.9871
     - 49.3
     - 60.2
     - 53.2
     - 79.8
     - 0.303
     - 0.172
     - 31.9
   * - tt_cold_1v62_rlow
     - 0.9871
     - 48.9
     - 60.0
     - 46.0
     - 79.8
     - 0.303
     - 0.158
     - 32.6
   * - tt_cold_1v98_rhigh
     - 0.9873
     - 43.2
     - 58.9
     - 55.9
     - 81.7
     - 0.661
     - 0.036
     - 32.7
   * - tt_cold_1v98_rlow
     - 0.9873
     - 42.8
     - 60.0
     - 47.9
     - 81.7
     - 0.661
     - 0.016
     - 33.4
   * - tt_hot_1v62_rhigh
     - 0.9851
     - 65.1
     - 59.8
     - 34.5
     - 79.7
     - 0.603
     - 0.051
     - 30.7
   * - tt_hot_1v62_rlow
     - 0.9851
     - 64.3
     - 52.8
     - 32.0
     - 79.7
     - 0.603
     - 0.061
     - 31.6
   * - tt_hot_1v98_rhigh
     - 0.9853
     - 60.8
     - 59.4
     - 35.4
     - 81.0
     - 0.961
     - 0.000
     - 31.1
   * - tt_hot_1v98_rlow
     - 0.9853
     - 60.0
     - 52.9
     - 32.7
     - 81.0
     - 0.961
     - 0.000
     - 32.0
