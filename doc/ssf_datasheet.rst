Super source follower, datasheet
================================

``eis_ssf`` is a unity-gain PMOS buffer for a slow analog node, such as the control voltage of a DLL, that must drive a few picofarads at a low output impedance. A PMOS follower M1 takes the input on its gate, and the feedback device M2 from ``vdd`` closes a local loop on the output, so the output impedance is M1's 1/gm divided by the loop gain. An NMOS mirror from the 5 uA reference at ``ibias`` biases both devices. Rz and Cc in series compensate the loop, and a second capacitor Cc_vdd from the node between them to ``vdd`` carries M2's gate along with the supply. The output sits one source-gate drop above the input, and the block is specified with the output 0.4 to 0.7 V below VDD.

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

Every figure below holds with the output anywhere in its window, 2 pF on ``out`` and the reference at 0.8 and 1.2 of its 5 uA. The reference is a current source from ``vdd`` into ``ibias``, and it is counted in the supply current. The input is driven from a low-impedance source, as in every bench. With the input on a capacitor, such as the DLL's loop capacitor, M1's gate-source capacitance makes the input follow the output, so the output impedance and the supply rejection are worse than the table below gives. The input level is the one that puts the output at its window point, so the input must sit roughly 0.6 to 1.2 V below the output level it wants. The figures are signed off at the corners below, on the extracted netlist with wire resistance. Corners that are not in the locked specification were added where a crossing of process, supply and temperature gave a worse figure.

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
   * - ``fs_hot_1v62_rlow``
     - fs
     - 1.62 V
     - 125 C
     - low
     - low

.. generated corners end

Specification
-------------

Each row gives the worst value over every corner, window point and reference level of the row, and where it was found. The supply rejection row is a stretch goal. Since Cc was split it is met with the input driven from a low-impedance source, as Super source follower, layout, section Supply rejection, explains.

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
     - 51.56 ohm
     - ``tt``
     - 0.7 V below VDD, 0.8 of the reference, sample 20
     - met
   * - phase margin of the local feedback loop, broken by a probe
     - at least 45 deg
     - 51.85 deg
     - ``fs_hot_1v62_rlow``
     - 0.7 V below VDD, 0.8 of the reference
     - met
   * - -3 dB bandwidth from the input to the output
     - at least 20 MHz
     - 31.67 MHz
     - ``fs_hot_1v62_rlow``
     - 0.4 V below VDD, 0.8 of the reference
     - met
   * - current from VDD plus the reference current
     - at most 100 uA
     - 82.85 uA
     - ``tt``
     - 0.4 V below VDD, 1.2 of the reference, sample 23
     - met
   * - layout area of the whole block
     - at most 2500 um2
     - 1979 um2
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
     - 0.2075 us
     - ``sf_cold_1v62_rhigh``
     - 0.55 V below VDD, 0.8 of the reference
     - met
   * - supply rejection at 1 MHz
     - at least 30 dB
     - 30.11 dB
     - ``fs_hot_1v62_rhigh``
     - 0.7 V below VDD, 0.8 of the reference
     - met (stretch row)
   * - output impedance magnitude at 100 kHz, at every corner
     - at most 100 ohm
     - 73.04 ohm
     - ``fs_hot_1v62_rhigh``
     - 0.7 V below VDD, 0.8 of the reference
     - met
   * - current from VDD plus the reference current, at every corner
     - at most 100 uA
     - 81.87 uA
     - ``ff_cold``
     - 0.4 V below VDD, 1.2 of the reference
     - met
   * - current from VDD plus the reference current, with mismatch at ff, -40 C and 1.98 V
     - at most 100 uA
     - 84.58 uA
     - ``ff_cold``
     - 0.4 V below VDD, 1.2 of the reference, sample 23
     - met
   * - current from VDD plus the reference current, with mismatch at ss, -40 C and 1.98 V
     - at most 100 uA
     - 84.21 uA
     - ``ss_cold_high``
     - 0.4 V below VDD, 1.2 of the reference, sample 23
     - met
   * - mid-band gain, at 100 kHz, with mismatch where it is lowest
     - at least 0.85 V/V
     - 0.9817 V/V
     - ``fs_hot_1v62_rhigh``
     - 0.7 V below VDD, 0.8 of the reference, sample 20
     - met
   * - output impedance magnitude at 100 kHz, with mismatch where it is highest
     - at most 100 ohm
     - 76.07 ohm
     - ``fs_hot_1v62_rhigh``
     - 0.7 V below VDD, 0.8 of the reference, sample 20
     - met
   * - phase margin of the local feedback loop, with mismatch where it is lowest
     - at least 45 deg
     - 49.44 deg
     - ``fs_hot_1v62_rlow``
     - 0.7 V below VDD, 0.8 of the reference, sample 25
     - met
   * - -3 dB bandwidth from the input to the output, with mismatch where it is lowest
     - at least 20 MHz
     - 29.96 MHz
     - ``fs_hot_1v62_rlow``
     - 0.4 V below VDD, 0.8 of the reference, sample 25
     - met
   * - input level that holds the output in its window, with mismatch where it is lowest
     - at least 0.1 V
     - 0.1636 V
     - ``sf_cold_1v62_rhigh``
     - 0.7 V below VDD, 1.2 of the reference, sample 17
     - met
   * - from VDD reaching 90 % on a 1 us ramp until the output is within 1 % of its final value, with mismatch where it is slowest
     - at most 10 us
     - 0.2175 us
     - ``sf_cold_1v62_rhigh``
     - 0.55 V below VDD, 0.8 of the reference, sample 14
     - met

.. generated specification end

Input admittance
----------------

The input drives only the gates of M1, so it draws no dc current. At 1 MHz it looks like a small capacitor, mostly the wiring of ``in`` and M1's gate-drain overlap, because the gate's much larger capacitance to M1's source and n-well sits on ``out``, which follows the input. The phase lag of the follower makes the real part negative, so the input also looks like a negative resistance of several megohms. Against the DLL's 2 pF loop capacitor both are under 2 % of its admittance at 1 MHz. The specification sets no limit on either, so signoff prints these two rows (``cin`` and ``gin``) and gates nothing on them. The capacitance is Im(Y) / 2 pi f and the conductance is Re(Y), with Y the admittance into ``in`` at 1 MHz (``benches/ssf/cin.sp``) and the output held at its window point.

A hand estimate at tt, 0.4 V below VDD and 0.8 of the reference, adds M1's gate-drain capacitance, its gate capacitance to source and body times 1 - gain, and the wiring of ``in`` from the drawn shapes, counted in full. The device capacitances come from one finger of M1 at the same pin levels, 25.7 fF to source and body and 0.14 fF to the drain, so the 20 fingers give 9.1 fF, and the wiring adds 11.25 fF. The 20.3 fF this gives is 13 % above the 17.95 fF that the bench measures, mostly because part of the wiring lies over M1's n-well, which is ``out``. ``tests/test_model.py`` holds the two within 30 %, from ``.venv/bin/python -m pytest -q -rP tests/test_model.py -k hand_estimate`` on the merge of the split follower, commit 6e7b603.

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
     - 17.95
     - 18.37
     - 18.41
     - 18.51
   * - ``ss_hot``
     - 18.23
     - 19.07
     - 19.7
     - 19.48
   * - ``ss_cold``
     - 17.6
     - 17.82
     - 17.85
     - 17.86
   * - ``ff_cold``
     - 17.71
     - 17.92
     - 18.01
     - 18.06
   * - ``ff_hot_low``
     - 18.5
     - 19.26
     - 21.23
     - 20.57
   * - ``ss_hot_rlow``
     - 18.06
     - 18.85
     - 19.52
     - 19.29
   * - ``ff_cold_rhigh``
     - 17.85
     - 18.04
     - 18.14
     - 18.17
   * - ``ff_hot_low_chigh``
     - 18.68
     - 19.44
     - 21.39
     - 20.71
   * - ``ss_cold_high``
     - 17.56
     - 17.7
     - 17.81
     - 17.78
   * - ``fs_hot_1v62_rhigh``
     - 18.59
     - 19.39
     - 22.75
     - 21.41
   * - ``sf_cold_1v62_rhigh``
     - 17.79
     - 18.04
     - 18.03
     - 18.05
   * - ``fs_cold_1v98_rhigh``
     - 17.69
     - 17.93
     - 18.02
     - 18.1
   * - ``fs_hot_1v62_rlow``
     - 18.41
     - 19.21
     - 22.59
     - 21.26

.. list-table:: Input conductance at 1 MHz, Re(Y)
   :header-rows: 1

   * - corner
     - 0.4 V below VDD, 0.8 of the reference (uS)
     - 0.4 V below VDD, 1.2 of the reference (uS)
     - 0.7 V below VDD, 0.8 of the reference (uS)
     - 0.7 V below VDD, 1.2 of the reference (uS)
   * - ``tt``
     - -0.05283
     - -0.0415
     - -0.05194
     - -0.03963
   * - ``ss_hot``
     - -0.0746
     - -0.06059
     - -0.07256
     - -0.05523
   * - ``ss_cold``
     - -0.04703
     - -0.03609
     - -0.04621
     - -0.03483
   * - ``ff_cold``
     - -0.03822
     - -0.02962
     - -0.03771
     - -0.02879
   * - ``ff_hot_low``
     - -0.06232
     - -0.05057
     - -0.06136
     - -0.04708
   * - ``ss_hot_rlow``
     - -0.0594
     - -0.04842
     - -0.05796
     - -0.04407
   * - ``ff_cold_rhigh``
     - -0.04729
     - -0.03657
     - -0.04653
     - -0.03545
   * - ``ff_hot_low_chigh``
     - -0.07705
     - -0.0624
     - -0.07541
     - -0.05783
   * - ``ss_cold_high``
     - -0.04537
     - -0.0345
     - -0.04455
     - -0.0333
   * - ``fs_hot_1v62_rhigh``
     - -0.07942
     - -0.06487
     - -0.07793
     - -0.05995
   * - ``sf_cold_1v62_rhigh``
     - -0.04631
     - -0.03568
     - -0.04548
     - -0.03437
   * - ``fs_cold_1v98_rhigh``
     - -0.04894
     - -0.03825
     - -0.04819
     - -0.03707
   * - ``fs_hot_1v62_rlow``
     - -0.06421
     - -0.05255
     - -0.06347
     - -0.04882

.. generated input end

.. generated run begin
.. Written by python doc/ssf_datasheet.py; edit the script, not this block.

The tables were written by ``python doc/ssf_datasheet.py`` from the ``spec/values.csv`` of ``signoff run signoff/ssf.toml`` at commit ae7764b, which ended SIGNOFF PASS.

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

The plots were drawn by ``python doc/ssf_datasheet.py`` for the sign-off run of ``signoff run signoff/ssf.toml`` at commit ae7764b. The first four are bench runs of the extracted netlist that the run left, and each of them except the input sweep gives back the sign-off figure at its point within 1 %, or the script stops. The supply current is plotted from the run's own figures.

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
