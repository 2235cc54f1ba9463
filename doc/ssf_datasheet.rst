Super source follower, datasheet
================================

``eis_ssf`` is a unity-gain PMOS buffer for a slow analog node, such as the control voltage of a DLL, that must drive a few picofarads at a low output impedance. A PMOS follower M1 takes the input on its gate, and the feedback device M2 from ``vdd`` closes a local loop on the output, so the output impedance is M1's 1/gm divided by the loop gain. An NMOS mirror from the 5 uA reference at ``ibias`` biases both devices, and Rz and Cc in series compensate the loop. The output sits one source-gate drop above the input, and the block is specified with the output 0.4 to 0.7 V below VDD.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - ``vdd``
     - supply
     - 1.62 to 1.98 V
   * - ``vss``
     - supply
     - ground and substrate
   * - ``in``
     - input
     - gate of M1, high impedance
   * - ``out``
     - output
     - 0.4 to 0.7 V below VDD, into 2 pF
   * - ``ibias``
     - input
     - reference current into the block, 5 uA nominal and 4 to 6 uA in the specification

Operating conditions
--------------------

Every figure below holds with the output anywhere in its window, 2 pF on ``out`` and the reference at 0.8 and 1.2 of its 5 uA. The reference is a current source from ``vdd`` into ``ibias``, and it is counted in the supply current. The input level is the one that puts the output at its window point, so the input must sit roughly 0.6 to 1.2 V below the output level it wants. The figures are signed off at the corners below, on the extracted netlist with wire resistance. Corners that are not in the locked specification were added where a crossing of process, supply and temperature gave a worse figure.

.. generated corners begin
.. Written by python doc/ssf_datasheet.py; edit the script, not this block.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - resistors
     - capacitors
   * - ``tt``
     - tt
     - 1.8 V
     - 27 C
     - typical
     - typical
   * - ``ss_hot``
     - ss
     - 1.62 V
     - 125 C
     - high
     - high
   * - ``ss_cold``
     - ss
     - 1.62 V
     - -40 C
     - high
     - high
   * - ``ff_cold``
     - ff
     - 1.98 V
     - -40 C
     - low
     - low
   * - ``ff_hot_low``
     - ff
     - 1.62 V
     - 125 C
     - low
     - low
   * - ``ss_hot_rlow``
     - ss
     - 1.98 V
     - 125 C
     - low
     - low
   * - ``ff_cold_rhigh``
     - ff
     - 1.98 V
     - -40 C
     - high
     - high
   * - ``ff_hot_low_chigh``
     - ff
     - 1.62 V
     - 125 C
     - high
     - high
   * - ``ss_cold_high``
     - ss
     - 1.98 V
     - -40 C
     - high
     - high
   * - ``fs_hot_1v62_rhigh``
     - fs
     - 1.62 V
     - 125 C
     - high
     - high
   * - ``sf_cold_1v62_rhigh``
     - sf
     - 1.62 V
     - -40 C
     - high
     - high
   * - ``fs_cold_1v98_rhigh``
     - fs
     - 1.98 V
     - -40 C
     - high
     - high

.. generated corners end

Specification
-------------

Each row gives the worst value over every corner, window point and reference level of the row, and where it was found. The supply rejection row is a stretch goal and gates nothing. Its miss is explained in Super source follower, layout, section Supply rejection.

.. generated specification begin
.. Written by python doc/ssf_datasheet.py; edit the script, not this block.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - worst
     - corner
     - point
     - status
   * - mid-band gain, at 100 kHz
     - at least 0.85 V/V
     - 0.9823 V/V
     - ``fs_hot_1v62_rhigh``
     - 0.7 V below VDD, 0.8 of the reference
     - met
   * - output impedance magnitude at 100 kHz
     - at most 100 ohm
     - 49.62 ohm
     - ``tt``
     - 0.7 V below VDD, 0.8 of the reference, sample 23
     - met
   * - phase margin of the local feedback loop, broken by a probe
     - at least 45 deg
     - 51.66 deg
     - ``fs_cold_1v98_rhigh``
     - 0.7 V below VDD, 1.2 of the reference
     - met
   * - -3 dB bandwidth from the input to the output
     - at least 20 MHz
     - 23.59 MHz
     - ``fs_hot_1v62_rhigh``
     - 0.4 V below VDD, 0.8 of the reference
     - met
   * - current from VDD plus the reference current
     - at most 100 uA
     - 82.02 uA
     - ``tt``
     - 0.4 V below VDD, 1.2 of the reference, sample 2
     - met
   * - layout area of the whole block
     - at most 2500 um2
     - 1755 um2
     - 
     - the bounding box of eis_ssf
     - met
   * - input level that holds the output in its window, so the driving stage keeps 0.1 V of headroom
     - at least 0.1 V
     - 0.1652 V
     - ``sf_cold_1v62_rhigh``
     - 0.7 V below VDD, 1.2 of the reference
     - met
   * - from VDD reaching 90 % on a 1 us ramp until the output is within 1 % of its final value
     - at most 10 us
     - 0.1475 us
     - ``sf_cold_1v62_rhigh``
     - 0.55 V below VDD, 0.8 of the reference
     - met
   * - supply rejection at 1 MHz
     - at least 30 dB
     - 26.34 dB
     - ``fs_hot_1v62_rhigh``
     - 0.7 V below VDD, 0.8 of the reference
     - missed (stretch row)
   * - output impedance magnitude at 100 kHz, at every corner
     - at most 100 ohm
     - 71.49 ohm
     - ``fs_hot_1v62_rhigh``
     - 0.7 V below VDD, 0.8 of the reference
     - met
   * - current from VDD plus the reference current, at every corner
     - at most 100 uA
     - 81.24 uA
     - ``ff_cold``
     - 0.4 V below VDD, 1.2 of the reference
     - met
   * - current from VDD plus the reference current, with mismatch at ff, -40 C and 1.98 V
     - at most 100 uA
     - 83.48 uA
     - ``ff_cold``
     - 0.4 V below VDD, 1.2 of the reference, sample 2
     - met
   * - current from VDD plus the reference current, with mismatch at ss, -40 C and 1.98 V
     - at most 100 uA
     - 83.14 uA
     - ``ss_cold_high``
     - 0.4 V below VDD, 1.2 of the reference, sample 2
     - met

.. generated specification end

Input admittance
----------------

The input drives only the gates of M1, so it draws no dc current. At 1 MHz it looks like a small capacitor, mostly the wiring of ``in`` and M1's gate-drain overlap, because the gate's much larger capacitance to M1's source and n-well sits on ``out``, which follows the input. The phase lag of the follower makes the real part negative, so the input also looks like a negative resistance of several megohms. Against the DLL's 2 pF loop capacitor both are under 2 % of its admittance at 1 MHz. The specification sets no limit on either, so signoff prints these two rows (``cin`` and ``gin``) and gates nothing on them. The capacitance is Im(Y) / 2 pi f and the conductance is Re(Y), with Y the admittance into ``in`` at 1 MHz (``benches/ssf/cin.sp``) and the output held at its window point.

A hand estimate at tt, 0.4 V below VDD and 0.8 of the reference, adds M1's gate-drain capacitance, its gate capacitance to source and body times 1 - gain, and the wiring of ``in`` from the drawn shapes, counted in full. The device capacitances come from one finger of M1 at the same pin levels, 25.7 fF to source and body and 0.14 fF to the drain, so the 20 fingers give 9.1 fF, and the wiring adds 11.2 fF. The 20.3 fF this gives is 6 % above the 19.1 fF that the bench measures, mostly because part of the wiring lies over M1's n-well, which is ``out``. ``tests/test_model.py`` holds the two within 30 %, from ``.venv/bin/python -m pytest -q -rP tests/test_model.py`` at commit ba175a4.

.. generated input begin
.. Written by python doc/ssf_datasheet.py; edit the script, not this block.

.. list-table:: Input capacitance at 1 MHz, Im(Y) / 2 pi f
   :header-rows: 1

   * - corner
     - 0.4 V below VDD, 0.8 of the reference (fF)
     - 0.4 V below VDD, 1.2 of the reference (fF)
     - 0.7 V below VDD, 0.8 of the reference (fF)
     - 0.7 V below VDD, 1.2 of the reference (fF)
   * - ``tt``
     - 19.11
     - 19.2
     - 19.57
     - 19.36
   * - ``ss_hot``
     - 19.97
     - 20.28
     - 21.46
     - 20.7
   * - ``ss_cold``
     - 18.73
     - 18.66
     - 18.98
     - 18.69
   * - ``ff_cold``
     - 18.51
     - 18.54
     - 18.81
     - 18.69
   * - ``ff_hot_low``
     - 19.72
     - 20.13
     - 22.47
     - 21.46
   * - ``ss_hot_rlow``
     - 19.21
     - 19.66
     - 20.69
     - 20.13
   * - ``ff_cold_rhigh``
     - 18.98
     - 18.87
     - 19.27
     - 19.01
   * - ``ff_hot_low_chigh``
     - 20.49
     - 20.69
     - 23.22
     - 21.99
   * - ``ss_cold_high``
     - 18.65
     - 18.49
     - 18.9
     - 18.58
   * - ``fs_hot_1v62_rhigh``
     - 20.46
     - 20.69
     - 24.64
     - 22.73
   * - ``sf_cold_1v62_rhigh``
     - 18.91
     - 18.9
     - 19.14
     - 18.88
   * - ``fs_cold_1v98_rhigh``
     - 18.86
     - 18.79
     - 19.19
     - 18.96

.. list-table:: Input conductance at 1 MHz, Re(Y)
   :header-rows: 1

   * - corner
     - 0.4 V below VDD, 0.8 of the reference (uS)
     - 0.4 V below VDD, 1.2 of the reference (uS)
     - 0.7 V below VDD, 0.8 of the reference (uS)
     - 0.7 V below VDD, 1.2 of the reference (uS)
   * - ``tt``
     - -0.1069
     - -0.08187
     - -0.1062
     - -0.08045
   * - ``ss_hot``
     - -0.1482
     - -0.1151
     - -0.1466
     - -0.1109
   * - ``ss_cold``
     - -0.09502
     - -0.07135
     - -0.09407
     - -0.07021
   * - ``ff_cold``
     - -0.07804
     - -0.05933
     - -0.07752
     - -0.0587
   * - ``ff_hot_low``
     - -0.1247
     - -0.09733
     - -0.1239
     - -0.09462
   * - ``ss_hot_rlow``
     - -0.1175
     - -0.09132
     - -0.1163
     - -0.08794
   * - ``ff_cold_rhigh``
     - -0.0971
     - -0.07376
     - -0.09634
     - -0.07291
   * - ``ff_hot_low_chigh``
     - -0.155
     - -0.1208
     - -0.1535
     - -0.1173
   * - ``ss_cold_high``
     - -0.09213
     - -0.06868
     - -0.09124
     - -0.06768
   * - ``fs_hot_1v62_rhigh``
     - -0.1597
     - -0.1253
     - -0.1583
     - -0.1215
   * - ``sf_cold_1v62_rhigh``
     - -0.09346
     - -0.07032
     - -0.09247
     - -0.06905
   * - ``fs_cold_1v98_rhigh``
     - -0.1006
     - -0.07718
     - -0.09986
     - -0.07634

.. generated input end

.. generated run begin
.. Written by python doc/ssf_datasheet.py; edit the script, not this block.

The tables were written by ``python doc/ssf_datasheet.py`` from the ``spec/values.csv`` of ``signoff run signoff/ssf.toml`` at commit a322699, which ended SIGNOFF PASS.

.. generated run end

Plots
-----

Every plot was simulated on the extracted netlist with the same benches that signoff runs (``benches/ssf``). Each worst corner is taken at the window point and reference level where its row is worst, and tt is shown at the same point.

.. generated figures begin
.. Written by python doc/ssf_datasheet.py; edit the script, not this block.

.. figure:: ssf_datasheet_ac.png
   :alt: Gain and phase from ``in`` to ``out``

   Gain and phase from ``in`` to ``out``, at tt and at the corner with the least bandwidth. The dotted lines are -3 dB and the bandwidth limit.

.. figure:: ssf_datasheet_zout.png
   :alt: Output impedance

   Output impedance, at tt and at the corner with the highest output impedance at 100 kHz.

.. figure:: ssf_datasheet_loop.png
   :alt: Loop gain seen by the probe at M2's gates

   Loop gain seen by the probe at M2's gates, at tt and at the corner with the least phase margin, with the margin marked at the crossing.

.. figure:: ssf_datasheet_transfer.png
   :alt: Output against input

   Output against input, at tt and at the corner with the lowest input level. The band of each curve is its output window.

.. figure:: ssf_datasheet_idd.png
   :alt: Supply current with the reference

   Supply current with the reference, at every corner and window point. The dotted line is the limit.

The plots were drawn by ``python doc/ssf_datasheet.py`` for the sign-off run of ``signoff run signoff/ssf.toml`` at commit a322699. The first four are bench runs of the extracted netlist that the run left, and each of them except the input sweep gives back the sign-off figure at its point within 1 %, or the script stops. The supply current is plotted from the run's own figures.

.. generated figures end

Layout
------

.. image:: ssf_floorplan.png
   :alt: Floorplan of eis_ssf

The floorplan picture is drawn from the built GDS by ``python doc/ssf_floorplan.py``, which prints the commit of its GDS below the block. Super source follower, layout describes the floorplan.

Testbench
---------

``xschem/tb_eis_ssf.sch`` is a testbench to start from. It places the block's symbol with a 1.8 V supply, the 5 uA reference from ``vdd`` into ``ibias``, 2 pF on ``out`` and an input source with an AC stimulus, and it takes the tt models from the kit's corner symbol. Its command block runs an operating point and an AC sweep and prints the output level below VDD, the supply current, the gain at 100 kHz and the bandwidth. With ``vin`` at 0.771 V the output sits 0.55 V below VDD. ``make`` netlists it into ``build/schematic/tb_eis_ssf.spice``, together with the block's schematic, and ``tests/test_testbench.py`` runs that netlist at one point of the sign-off run.

Regenerating this datasheet
---------------------------

After ``signoff run signoff/ssf.toml`` has ended SIGNOFF PASS, ``python doc/ssf_datasheet.py --commit COMMIT`` rewrites the tables and the run sentences of this page and draws the plots again (about a minute on two cores). COMMIT is the commit the run was made at, and ``--run`` takes a run folder other than ``build/signoff/ssf``. ``--tables-only`` leaves the plots as they are. The script stops when the run did not pass, when a figure of a table is missing from the run, when the checkout's design files differ from COMMIT or the run is older than it, and when a run at a worst corner does not give back the signed-off figure.
