.. Written by tools/crossings_table.py from signoff run -j 4 signoff/ssf_crossings.toml on the tree of commit f7805f4, before the resize; do not edit.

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
     - 0.9926
     - 30.3
     - 52.9
     - 37.3
     - 80.7
     - 0.683
     - 0.000
     - 30.5
   * - ff_cold_1v62_rhigh
     - 0.9925
     - 42.7
     - 53.2
     - 33.2
     - 79.1
     - 0.326
     - 0.081
     - 28.2
   * - ff_cold_1v62_rlow
     - 0.9925
     - 42.6
     - 53.9
     - 36.2
     - 79.1
     - 0.326
     - 0.066
     - 29.8
   * - ff_cold_rhigh
     - 0.9926
     - 30.8
     - 51.7
     - 34.7
     - 80.7
     - 0.683
     - 0.000
     - 28.7
   * - ff_hot_1v98_rhigh
     - 0.9819
     - 71.5
     - 54.7
     - 22.7
     - 80.3
     - 0.951
     - 0.000
     - 25.7
   * - ff_hot_1v98_rlow
     - 0.9819
     - 70.9
     - 51.9
     - 27.0
     - 80.3
     - 0.951
     - 0.000
     - 27.2
   * - ff_hot_low
     - 0.9816
     - 77.4
     - 52.3
     - 26.6
     - 79.2
     - 0.594
     - 0.056
     - 26.9
   * - ff_hot_low_chigh
     - 0.9816
     - 78.0
     - 55.2
     - 22.2
     - 79.2
     - 0.594
     - 0.103
     - 25.4
   * - fs_cold_1v62_rhigh
     - 0.9923
     - 38.7
     - 52.3
     - 31.7
     - 78.9
     - 0.381
     - 0.076
     - 28.0
   * - fs_cold_1v62_rlow
     - 0.9923
     - 38.3
     - 52.9
     - 35.1
     - 78.9
     - 0.381
     - 0.071
     - 29.6
   * - fs_cold_1v98_rhigh
     - 0.9924
     - 31.9
     - 51.3
     - 33.0
     - 80.4
     - 0.739
     - 0.000
     - 28.4
   * - fs_cold_1v98_rlow
     - 0.9924
     - 31.4
     - 52.1
     - 36.0
     - 80.4
     - 0.739
     - 0.000
     - 30.1
   * - fs_hot_1v62_rhigh
     - 0.9746
     - 100.5
     - 55.0
     - 21.6
     - 79.0
     - 0.648
     - 0.107
     - 24.6
   * - fs_hot_1v62_rlow
     - 0.9746
     - 100.0
     - 51.8
     - 25.9
     - 79.0
     - 0.648
     - 0.046
     - 26.0
   * - fs_hot_1v98_rhigh
     - 0.9750
     - 93.9
     - 54.6
     - 22.0
     - 80.1
     - 1.006
     - 0.000
     - 24.9
   * - fs_hot_1v98_rlow
     - 0.9750
     - 93.4
     - 51.5
     - 26.3
     - 80.1
     - 1.006
     - 0.000
     - 26.3
   * - fs_typical
     - 0.9905
     - 42.7
     - 53.4
     - 27.9
     - 79.6
     - 0.670
     - 0.000
     - 27.8
   * - sf_cold_1v62_rhigh
     - 0.9922
     - 85.4
     - 57.2
     - 35.9
     - 78.9
     - 0.115
     - 0.117
     - 26.2
   * - sf_cold_1v62_rlow
     - 0.9922
     - 85.4
     - 57.6
     - 38.0
     - 78.9
     - 0.115
     - 0.100
     - 26.7
   * - sf_cold_1v98_rhigh
     - 0.9926
     - 30.4
     - 53.7
     - 38.1
     - 80.6
     - 0.471
     - 0.000
     - 29.4
   * - sf_cold_1v98_rlow
     - 0.9926
     - 30.0
     - 54.7
     - 39.5
     - 80.6
     - 0.471
     - 0.000
     - 31.1
   * - sf_hot_1v62_rhigh
     - 0.9889
     - 58.7
     - 56.3
     - 23.4
     - 79.2
     - 0.382
     - 0.066
     - 26.4
   * - sf_hot_1v62_rlow
     - 0.9889
     - 58.0
     - 53.2
     - 27.5
     - 79.2
     - 0.382
     - 0.066
     - 28.1
   * - sf_hot_1v98_rhigh
     - 0.9890
     - 50.6
     - 55.6
     - 23.9
     - 80.3
     - 0.740
     - 0.000
     - 26.7
   * - sf_hot_1v98_rlow
     - 0.9890
     - 49.9
     - 52.7
     - 27.9
     - 80.3
     - 0.740
     - 0.000
     - 28.4
   * - sf_typical
     - 0.9920
     - 38.5
     - 55.4
     - 30.4
     - 79.8
     - 0.403
     - 0.031
     - 28.7
   * - ss_cold
     - 0.9926
     - 59.5
     - 55.6
     - 34.9
     - 78.8
     - 0.167
     - 0.100
     - 28.3
   * - ss_cold_1v62_rlow
     - 0.9926
     - 59.4
     - 55.9
     - 37.3
     - 78.8
     - 0.167
     - 0.086
     - 29.1
   * - ss_cold_1v98_rlow
     - 0.9927
     - 30.3
     - 54.1
     - 38.6
     - 80.4
     - 0.524
     - 0.000
     - 31.0
   * - ss_cold_high
     - 0.9927
     - 30.8
     - 53.4
     - 36.8
     - 80.4
     - 0.524
     - 0.000
     - 29.2
   * - ss_hot
     - 0.9870
     - 64.2
     - 55.9
     - 22.9
     - 79.0
     - 0.434
     - 0.061
     - 26.1
   * - ss_hot_1v62_rlow
     - 0.9870
     - 63.5
     - 52.7
     - 26.9
     - 79.0
     - 0.434
     - 0.066
     - 27.7
   * - ss_hot_1v98_rhigh
     - 0.9872
     - 56.9
     - 55.3
     - 23.3
     - 80.1
     - 0.791
     - 0.000
     - 26.4
   * - ss_hot_rlow
     - 0.9872
     - 56.2
     - 52.2
     - 27.4
     - 80.1
     - 0.791
     - 0.000
     - 28.1
   * - tt
     - 0.9916
     - 39.5
     - 54.5
     - 29.3
     - 79.7
     - 0.535
     - 0.011
     - 28.4
   * - tt_cold_1v62_rhigh
     - 0.9925
     - 49.0
     - 54.3
     - 34.2
     - 79.0
     - 0.246
     - 0.091
     - 28.4
   * - tt_cold_1v62_rlow
     - 0.9926
     - 48.9
     - 54.9
     - 36.8
     - 79.0
     - 0.246
     - 0.076
     - 30.0
   * - tt_cold_1v98_rhigh
     - 0.9926
     - 30.7
     - 52.6
     - 35.8
     - 80.5
     - 0.604
     - 0.000
     - 29.0
   * - tt_cold_1v98_rlow
     - 0.9927
     - 30.2
     - 53.5
     - 38.0
     - 80.5
     - 0.604
     - 0.000
     - 30.7
   * - tt_hot_1v62_rhigh
     - 0.9849
     - 69.5
     - 55.6
     - 22.6
     - 79.1
     - 0.514
     - 0.103
     - 25.8
   * - tt_hot_1v62_rlow
     - 0.9849
     - 68.8
     - 52.5
     - 26.8
     - 79.1
     - 0.514
     - 0.061
     - 27.4
   * - tt_hot_1v98_rhigh
     - 0.9850
     - 62.7
     - 55.0
     - 23.0
     - 80.2
     - 0.872
     - 0.000
     - 26.1
   * - tt_hot_1v98_rlow
     - 0.9850
     - 62.0
     - 52.1
     - 27.2
     - 80.2
     - 0.872
     - 0.000
     - 27.7
