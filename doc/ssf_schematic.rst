Super source follower, schematic level
======================================

The follower buffers the DLL's control node. A PMOS follower M1 (pfet_01v8_lvt, gate ``in``, source and n-well at ``out``) drives the node ``x`` at its drain, and M2 (pfet_01v8, gate ``x``, source at ``vdd``) closes a local loop back onto ``out``. An NMOS mirror from the ``ibias`` diode sinks I1 = 2 Iref at ``x`` and I3 = 10 Iref at ``out``, so M1 carries I1 and M2 carries I1 + I3. Rz and Cc in series from ``x`` to ``out`` split the two loop poles.

Sizes
-----

Every size lives in ``eisbufferlib/sizing/ssf_sizes.toml``, which ``python -m eisbufferlib.sizing.ssf --write`` writes from the constants of the sizing code. ``xschem/make_eis_ssf.py`` draws ``xschem/eis_ssf.sch`` from it, one instance for each finger or mirror unit, and ``make`` draws it again into ``build/xschem``, netlists it there with the kit's xschemrc and moves the netlist to ``build/schematic/eis_ssf.spice``. A test fails when the committed schematic or the netlist differs from the table. Rz was set by the first size study, and M1, the sink units and Cc by the crossings study (section Size study). The report of ``python -m eisbufferlib.sizing.ssf`` at commit 7d8a469 gives the predicted figures of these sizes at every corner (section Sizing code).

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - size
   * - M1
     - pfet_01v8_lvt
     - 20 fingers of 7/1.5 um
   * - M2
     - pfet_01v8
     - 4 fingers of 3/0.5 um
   * - M5, M3, M4
     - nfet_01v8
     - 1, 2 and 10 units of 3/2 um
   * - Cc
     - cap_mim_m3_1
     - 17 x 17 um, 0.588 pF typical
   * - Rz
     - res_xhigh_po_0p35
     - 1.5 um long, 10.85 kohm typical

Testbenches
-----------

The benches in ``benches/ssf/`` are plain ngspice decks that print ``name = value``. Each reads ``{vdd}``, ``{below_vdd}``, ``{cload}`` and ``{ibias_scale}``, with the reference current taken from ``vdd`` so that the supply current counts it once. The 5 uA reference is set in one place, as ``iref`` in ``benches/ssf/reference.inc``, which every deck and the probe's deck include before scaling it by ``ibias_scale``.

The input servo is ``benches/ssf/servo.inc``, which every deck includes. It is a secant search on the DC level of the input source, one operating point a step, until ``out`` sits ``below_vdd`` under VDD within 2 uV. Because the level is a plain DC value, the servo is open in every AC run. A VCVS behind an inductor, the usual trick, was tried first. In that exploratory run its operating point settled on a false solution at ff, 125 C and 1.62 V, with the input near -130 V. The deck was not kept, and the figure has not been reproduced. A deck whose search misses the window by more than 0.1 mV prints no figure, so its row fails.

.. list-table::
   :header-rows: 1

   * - bench
     - prints
     - method
   * - ``op``
     - ``idd``, ``vin``
     - operating point at the window point
   * - ``ac``
     - ``gain``, ``bw``
     - AC from ``in``, gain at 100 kHz, -3 dB point relative to it
   * - ``zout``
     - ``rout``
     - AC current into ``out`` with ``in`` held, magnitude at 100 kHz
   * - ``psrr``
     - ``psrr``
     - AC on ``vdd`` with ``in`` held, attenuation to ``out`` at 1 MHz in dB
   * - ``loop``
     - ``pm``, ``ugf``
     - Tian probe between ``x`` and the gates of M2, with ``in`` held
   * - ``zpeak``
     - ``zpeak``, ``cout``, ``closed_peak``, ``margin``, ``crossing``
     - AC current into ``out`` with ``in`` held, swept from 10 kHz to 10 GHz, and the loop gain read from it (section Phase margin). It has no row of its own and is run by ``tests/test_probe.py``
   * - ``startup``
     - ``settle``, ``final``
     - servo at the final VDD, then ``in`` held at that level while VDD ramps from 0 in ``ramp`` (1 us); time from VDD at 90 % of the ramp until ``out`` stays within 1 % of its final value, and 0 when it is already there

The loop bench is a command bench, ``benches/ssf/probe.py``. signoff hands it the netlist of each run, and the script moves the gate of every PMOS whose gate is on ``x`` and whose diffusions are on ``out`` and ``vdd``, in either order, onto a new net ``loop_probe``. It refuses to go on unless the widths of those devices add up to M2's in the size table within 1 %, because Magic writes one device for each finger and a probe that breaks only some of them measures a different loop. The net pieces that resistance extraction names ``x__1`` and so on count as ``x``. The two nets become ports of the cell, and ``benches/ssf/tian.inc`` breaks the loop between them with a voltage and a current injection (Tian's method) and prints ``pm`` and ``ugf`` from the loop gain (Tv Ti - 1) / (2 + Tv + Ti).

In the start-up deck the reference reaches ``ibias`` through a 1:1 mirror of kit pfet_01v8 devices (2/4 um) from ``vdd``. We chose the mirror over a source that follows the ramp because only a transistor from ``vdd`` stops the current when the supply is too low to carry it. The mirror's input is a sink whose current falls to zero as its node nears ground (the tanh of its voltage over 50 mV), so neither side of the mirror carries current before the supply does. signoff notes the two PMOS as kit devices in no layout, which is expected for bench devices. The ramp time is the deck's parameter ``ramp``, 1 us as the locked row assumes, and the settling time is counted from 0.9 ``ramp``.

``tests/test_startup.py`` runs the deck at tt on the schematic netlist, with 1.2 of the reference. It checks that ``ibias`` is at 0 V while VDD is 0 V and that a 10 us ramp reads under 1 us. Run once against the old deck with the ideal source and the fixed 0.9 us point, the test failed on both, with ``ibias`` at 0.78 V at the first time point and 7.2 us for the 10 us ramp. In a one-off run at the same point the mirror gave 5.97 uA for 6 uA at the final VDD. Neither of those two runs was kept. ``signoff sim signoff/ssf.toml startup`` on the extracted block gives 0.10 us at worst, at ff_hot_low_chigh with the output 0.55 V below VDD and 0.8 of the reference, the same worst as with the ideal source. ss_cold moved from 0.05 to 0.10 us and ss_hot from 0.10 to 0.06 us. The test and the ``signoff sim`` run are from the uncommitted tree over commit 16228cd.

Budgets
-------

Each binding row has a budget at or inside its limit. The architecture set the budgets from a schematic study of the first sizes at the seven corners of the locked table, both window ends and both reference levels, with ideal passives and no wiring, so that the layout would have room (eisbufferlib architecture, section Budgets). The first design review lowered the margin budget from 60 to 50 degrees (F6), and the second asked for the bandwidth budget to hold at ff_hot_low_chigh too (R2), as described in Design review, section First review and section Second review. Since the crossings the budgets are ``[[goal]]`` rows of ``signoff/ssf.toml``, so that a change which eats the margin fails CI before a limit does. A goal holds its figure at every corner, so the bandwidth budget now holds everywhere, and the input level's budget was raised from 0.1 to 0.15 V, 50 mV over its row. The first study's figures below are quoted from the architecture, and no run kept in this repository repeats them.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - budget
     - goal
     - first study, worst of 28 points
   * - supply current
     - at most 100 uA
     - 90 uA
     - ``spec.idd_corners`` and ``spec.idd_ff_cold``
     - 89 uA at ss_cold, 1.2 of the reference
   * - gain
     - at least 0.85
     - 0.97
     - ``spec.gain``
     - 0.984
   * - output resistance at 100 kHz
     - at most 100 ohm
     - 80 ohm
     - ``spec.rout_corners``
     - 65 ohm at ff_hot_low, 0.7 V below VDD
   * - phase margin
     - at least 45 deg
     - 50 deg
     - ``spec.pm``
     - 57 deg at ss_hot_rlow
   * - bandwidth
     - at least 20 MHz
     - 22 MHz
     - ``spec.bw``
     - 26 MHz at ff_hot_low, 0.8 of the reference
   * - input level
     - at least 0.1 V
     - 0.15 V
     - ``spec.input_level``
     - 0.125 V at ss_cold
   * - area
     - at most 2500 um2
     - 2000 um2
     - ``spec.area``
     - not simulated
   * - psrr at 1 MHz (stretch)
     - at least 30 dB
     - none
     - none
     - 25 dB

The architecture gave Cc 250 um2 of the area budget. At 17 x 17 um it takes 289 um2 of drawn plate.

The output window is held open by three inequalities, which the sizing code checks at every corner, window end and reference level. The margins below are the worst that ``python -m eisbufferlib.sizing.ssf`` prints at commit 7d8a469.

.. list-table::
   :header-rows: 1

   * - condition
     - keeps
     - worst margin
     - where
   * - VDD - V(out) - Vsg1 >= 0.1 V
     - the input level
     - 0.063 V
     - sf_cold_1v62_rhigh, 0.7 V below VDD, 1.2 of the reference
   * - Vsg2 >= VDD - V(out) + Vdsat1
     - M1 saturated
     - 0.19 V
     - fs_hot_1v62_rhigh, 0.7 V below VDD, 0.8 of the reference
   * - Vsg2 <= VDD - Vdsat3
     - the sink at ``x`` saturated
     - 0.090 V
     - sf_cold_1v62_rhigh, 0.4 V below VDD, 1.2 of the reference

The architecture gave M2 enough overdrive to sit near its zero-temperature-coefficient point, so that Vsg2 would move little with temperature. The report of the sizing code shows that it does not. Vsg2 is VDD less the ``x`` column of that report, and between ss_cold and ss_hot, both at 1.62 V, it falls from 1.31 to 1.08 V at 0.8 of the reference and from 1.36 to 1.15 V at 1.2, with the output 0.4 V below VDD. Over the 165 K between the two corners that is -1.40 and -1.30 mV/K, and the 0.7 V end of the window gives -1.41 and -1.32 mV/K. A negative coefficient works against both inequalities on Vsg2, because Vsg2 is lowest where M1 needs it high (hot) and highest where the sink at ``x`` needs it low (cold). The margins in the table are what is left after it.

Input level and M1's threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the low end of the window the input sits at VDD - 0.7 V - Vsg1, so the input level row is a row on M1's threshold. ``benches/ssf/study/m1_threshold.sh`` runs the deck ``benches/ssf/study/m1_threshold.sp`` on M1 alone, with the size table's fingers, its source and well on ``out`` at VDD - 0.7 V and its drain held at 0.25 V, near ``x`` at the cold 1.62 V corners. The deck sweeps the gate and reads the input level where M1 carries 12 uA, which is the sink at ``x`` (2 Iref) at 1.2 of the reference. The script runs it at -40 C and 1.62 V in each process section, once with pfet_01v8_lvt as drawn and once with a standard-threshold pfet_01v8 of the same size. The figures below are from ``benches/ssf/study/m1_threshold.sh`` on the uncommitted tree over commit 7d8a469. Beside them is the input column of the crossings run after the resize (Super source follower, layout, section Crossings) at the crossing of the same process, -40 C and 1.62 V, where both passive corners give the same figure.

.. list-table::
   :header-rows: 1

   * - process
     - Vsg1, lvt
     - input, lvt
     - crossings run
     - Vsg1, pfet_01v8
     - input, pfet_01v8
   * - tt
     - 0.619 V
     - 0.301 V
     - 0.303 V (tt_cold_1v62)
     - 1.147 V
     - -0.227 V
   * - ss
     - 0.703 V
     - 0.217 V
     - 0.219 V (ss_cold)
     - 1.159 V
     - -0.239 V
   * - ff
     - 0.535 V
     - 0.385 V
     - 0.386 V (ff_cold_1v62)
     - 1.136 V
     - -0.216 V
   * - sf
     - 0.758 V
     - 0.162 V
     - 0.165 V (sf_cold_1v62)
     - 1.188 V
     - -0.268 V
   * - fs
     - 0.476 V
     - 0.444 V
     - 0.445 V (fs_cold_1v62)
     - 1.106 V
     - -0.186 V

M1 alone reads within 3 mV of the whole follower, so M1's own Vsg sets the input level. The kit's sf section has the slowest PMOS of the five, 55 mV above ss, which is why sf_cold_1v62 and not ss_cold has the lowest input level. A pfet_01v8 would put the input 0.19 to 0.27 V below ground at every process, and that is why M1 is an lvt device (review finding F1). Note that the lvt device spreads more with process, 0.28 V from fs to sf against 0.08 V for the standard device, so the slow-PMOS crossings have to be run.

Before the resize M1 (12 fingers of 5/2 um) needed 0.810 V at sf in a single-device run whose deck was not kept, and the crossings run at commit f7805f4 gave an input level of 0.115 V at sf_cold_1v62. The wider and shorter M1 lowers Vsg1 by about 50 mV at that point, and the input level rose by the same amount, to 0.165 V, 15 mV over the 0.15 V goal.

Results
-------

Since the resize the schematic figures come from variant F of the size study (section Crossings study), run from commit 3c8eb52. It has the sizes of the table above and ran the loop, zout, ac and op benches with ``signoff sim signoff/ssf.toml BENCH -j 2 --schematic --samples 0`` at all 12 corners of ``signoff/ssf.toml``, both window ends and both reference levels. The psrr, start-up and mismatch rows were not run on this schematic, and the run of record holds them after extraction (Super source follower, layout, section Results). Every binding row and every goal that the four benches measure is met.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - goal
     - worst on the schematic
     - where
   * - gain
     - at least 0.85
     - 0.97
     - 0.9821
     - fs_hot_1v62_rhigh, 0.7 V below VDD, 0.8 of the reference
   * - rout_corners
     - at most 100 ohm
     - 80 ohm
     - 70.6 ohm
     - fs_hot_1v62_rhigh, 0.7 V below VDD, 0.8 of the reference
   * - pm
     - at least 45 deg
     - 50 deg
     - 51.6 deg
     - fs_cold_1v98_rhigh, 0.7 V below VDD, 1.2 of the reference
   * - bw
     - at least 20 MHz
     - 22 MHz
     - 24.0 MHz
     - fs_hot_1v62_rhigh, 0.4 V below VDD, 0.8 of the reference
   * - idd_corners
     - at most 100 uA
     - 90 uA
     - 81.1 uA
     - ff_cold and ff_cold_rhigh, 0.4 V below VDD, 1.2 of the reference
   * - input_level
     - at least 0.1 V
     - 0.15 V
     - 0.166 V
     - sf_cold_1v62_rhigh, 0.7 V below VDD, 1.2 of the reference

By corner, each figure the worst over both window ends and both reference levels:

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - bw (MHz)
     - rout (ohm)
     - idd (uA)
     - input (V)
   * - tt
     - 0.987
     - 30.6
     - 47.6
     - 80.0
     - 0.608
   * - ss_hot
     - 0.986
     - 24.4
     - 61.6
     - 79.2
     - 0.519
   * - ss_cold
     - 0.987
     - 37.0
     - 48.8
     - 79.1
     - 0.219
   * - ff_cold
     - 0.987
     - 38.5
     - 39.2
     - 81.1
     - 0.745
   * - ff_hot_low
     - 0.984
     - 27.4
     - 63.7
     - 79.4
     - 0.687
   * - ss_hot_rlow
     - 0.986
     - 27.8
     - 56.3
     - 80.3
     - 0.878
   * - ff_cold_rhigh
     - 0.987
     - 39.6
     - 39.5
     - 81.1
     - 0.745
   * - ff_hot_low_chigh
     - 0.984
     - 24.4
     - 64.2
     - 79.4
     - 0.687
   * - ss_cold_high
     - 0.987
     - 39.4
     - 41.6
     - 80.8
     - 0.577
   * - fs_hot_1v62_rhigh
     - 0.982
     - 24.0
     - 70.6
     - 79.2
     - 0.745
   * - sf_cold_1v62_rhigh
     - 0.987
     - 37.3
     - 55.1
     - 79.2
     - 0.166
   * - fs_cold_1v98_rhigh
     - 0.988
     - 38.6
     - 39.5
     - 80.8
     - 0.803

Sizes before the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the crossings, ``signoff run signoff/ssf.toml`` at commit 867710f was the run of record, with M1 at 12 fingers of 5/2 um, sink units of 2/2 um and Cc of 16 x 16 um, at the nine corners of that time. Its schematic is the one of the earlier resize at commit 6040e1b. Every row was held on the schematic netlist, because the block had no layout at that commit. A locked row with samples runs its mismatch at tt alone, so ``signoff/ssf.toml`` adds ``rout_corners`` and ``idd_corners``, which hold the same limits at every corner, and ``idd_ss_cold_high``, which adds mismatch at ss_cold_high. Every binding row but area, which needs the layout, was met on the schematic. The stretch row psrr was missed.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst on the schematic
     - where
   * - gain
     - at least 0.85
     - 0.981
     - ff_hot_low_chigh, 0.7 V below VDD, 0.8 of the reference
   * - rout (30 samples at tt)
     - at most 100 ohm
     - 39.6 ohm
     - tt, 0.7 V below VDD, 0.8 of the reference
   * - rout_corners
     - at most 100 ohm
     - 77.2 ohm
     - ff_hot_low_chigh, 0.7 V below VDD, 0.8 of the reference
   * - pm
     - at least 45 deg
     - 52.1 deg
     - ff_cold_rhigh, 0.7 V below VDD, 1.2 of the reference
   * - bw
     - at least 20 MHz
     - 22.65 MHz
     - ff_hot_low_chigh, 0.4 V below VDD, 0.8 of the reference
   * - idd (30 samples at tt)
     - at most 100 uA
     - 81.6 uA
     - tt, 0.4 V below VDD, 1.2 of the reference
   * - idd_corners
     - at most 100 uA
     - 80.5 uA
     - ff_cold, 0.4 V below VDD, 1.2 of the reference
   * - idd_ss_cold_high (30 samples)
     - at most 100 uA
     - 82.6 uA
     - ss_cold_high, 0.4 V below VDD, 1.2 of the reference
   * - input_level
     - at least 0.1 V
     - 0.167 V
     - ss_cold, 0.7 V below VDD, 1.2 of the reference
   * - startup
     - at most 10 us
     - 0.10 us
     - ff_hot_low_chigh, 0.55 V below VDD, 0.8 of the reference
   * - psrr (stretch)
     - at least 30 dB
     - 25.5 dB
     - ff_hot_low_chigh, 0.7 V below VDD, 0.8 of the reference

The same run by corner is given below. Each figure is the worst over both window ends and both reference levels, taken from that run's ``spec/values.csv`` without mismatch. The start-up bench runs with the output 0.55 V below VDD only, so its settling time is the worst over the two reference levels.

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - bw (MHz)
     - rout (ohm)
     - idd (uA)
     - input (V)
     - settle (us)
     - psrr (dB)
   * - tt
     - 0.992
     - 30.0
     - 38.5
     - 79.6
     - 0.536
     - 0.00
     - 28.6
   * - ss_hot
     - 0.987
     - 23.3
     - 63.1
     - 78.9
     - 0.434
     - 0.10
     - 26.3
   * - ss_cold
     - 0.993
     - 35.7
     - 52.1
     - 78.7
     - 0.167
     - 0.04
     - 28.7
   * - ff_cold
     - 0.993
     - 38.4
     - 29.4
     - 80.5
     - 0.683
     - 0.00
     - 30.7
   * - ff_hot_low
     - 0.981
     - 27.4
     - 76.6
     - 79.1
     - 0.594
     - 0.00
     - 27.1
   * - ss_hot_rlow
     - 0.987
     - 28.2
     - 55.4
     - 80.0
     - 0.792
     - 0.00
     - 28.2
   * - ff_cold_rhigh
     - 0.993
     - 35.3
     - 29.9
     - 80.5
     - 0.683
     - 0.00
     - 28.9
   * - ff_hot_low_chigh
     - 0.981
     - 22.7
     - 77.2
     - 79.1
     - 0.594
     - 0.10
     - 25.5
   * - ss_cold_high
     - 0.993
     - 37.5
     - 29.9
     - 80.3
     - 0.524
     - 0.00
     - 29.4

Phase margin
------------

Variant F of the size study measured the phase margin at every corner, window end and reference level on the schematic, with the probe described under Testbenches (section Results). The worst is 51.6 degrees at fs_cold_1v98_rhigh with the output 0.7 V below VDD and 1.2 of the reference. That meets the 45 degree row and the 50 degree goal (section Budgets). Before the crossings the run of record at commit 867710f gave 52.1 degrees at worst, at ff_cold_rhigh, and ``project:ssf:pm_budget`` was taken off ``signoff/pending`` with that resize.

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin (deg)
   * - tt
     - 54.8 to 59.3
   * - ss_hot
     - 54.2 to 59.2
   * - ss_cold
     - 54.5 to 60.6
   * - ff_cold
     - 55.0 to 58.7
   * - ff_hot_low
     - 52.9 to 54.7
   * - ss_hot_rlow
     - 52.8 to 54.7
   * - ff_cold_rhigh
     - 52.0 to 59.4
   * - ff_hot_low_chigh
     - 53.6 to 58.9
   * - ss_cold_high
     - 52.9 to 59.9
   * - fs_hot_1v62_rhigh
     - 53.3 to 58.5
   * - sf_cold_1v62_rhigh
     - 55.4 to 61.1
   * - fs_cold_1v98_rhigh
     - 51.6 to 59.1

The margin is lowest cold with high passives, at fs_cold_1v98_rhigh and ff_cold_rhigh, and ss_hot_rlow and ff_hot_low, with low passives, are about 1.2 degrees above. With the earlier 0.5 um Rz the low passives gave the lowest margin (see Size study). The bandwidth is lowest hot with high passives, at fs_hot_1v62_rhigh. Over the passive corners Cc moves by about 12 % and Rz by about 15 % either way (0.518 to 0.663 pF and 9.19 to 12.46 kohm at the corners' temperatures, in ``eisbufferlib/sizing/passives.csv`` at commit 7d8a469, which ``make gm-table`` writes), and the margin and the bandwidth both depend on the two.

Three checks stand behind the probe, all in ``tests/test_probe.py``. The Tian analysis of ``tian.inc`` is run on a two-stage loop of resistors, capacitors and transconductors, whose loop gain is calculated in the test, and it must agree within 0.5 degree and 1 % of the crossing.

The second check breaks the follower's own loop at M2's gates, with a large inductor that closes the loop at DC for the servo and a large capacitor that drives it. M2's gates then hang on the driven side, and ``x`` would lose their load, which the Tian probe keeps. The deck therefore puts a replica of M2 on ``x``: the fingers of M2 in the size table (four pfet_01v8 of 3/0.5 um), with source and body on ``vdd`` and the drain on a unity VCVS copy of ``out``. The copy holds the drain at M2's operating point and lets Cgd see the swing of ``x`` against ``out`` as M2's own does, while the replica's drain current goes into the VCVS and not into ``out``. Without the replica, as the break stood at commit 16228cd, it read 61.6 degrees at tt, 4.9 degrees above the probe. We repeated that figure in a scratch run that was not kept.

The third check looks at the loop from the output, with nothing broken. ``benches/ssf/zpeak.sp`` drives an AC current into ``out`` with ``in`` held and sweeps the output impedance. By Blackman's formula the admittance at ``out`` is its open-loop admittance times 1 + T. Far above the crossing the loop no longer acts, so the deck takes the largest capacitance seen at ``out`` above 500 MHz (``cout``) as the open-loop admittance and reads the loop gain as T = Yout / (s cout) - 1. Near the crossing the open-loop capacitance is some 5 % above ``cout``, so this view reads the crossing about 5 % high.

The tests hold the probe against the LC break within 2 degrees and 5 % of the crossing, and against the output view within 2 degrees and 15 %. Both are held at tt with the output 0.55 V below VDD, and at fs_cold_1v98_rhigh with the output 0.7 V below VDD and 1.2 of the reference, where the margin is lowest after extraction since the crossings became corners (Super source follower, layout, section Results). The margin hardly moves with the loop's gain, but the crossing does. The LC break also prints where its loop would cross if it were doubled or halved, and the tests require both frequencies to fall outside each tolerance, so a gain off by a factor of 2 fails. A swapped sense moves the margin by 180 degrees. The figures below come from ``.venv/bin/python -m pytest -q -rA tests/test_probe.py`` on the schematic netlist of ``make all``, in the uncommitted tree over commit 7d8a469 (tt) and the same tree with the test's worst point moved to fs_cold_1v98_rhigh (the other column).

.. list-table::
   :header-rows: 1

   * - view
     - tt, 0.55 V below VDD
     - fs_cold_1v98_rhigh, 0.7 V below VDD, 1.2 of the reference
   * - Tian probe
     - 57.14 deg at 54.62 MHz
     - 51.63 deg at 82.49 MHz
   * - LC break with the replica
     - 57.12 deg at 54.63 MHz
     - 51.59 deg at 82.47 MHz
   * - LC break, loop doubled and halved
     - crossing at 97.9 and 30.3 MHz
     - crossing at 139.7 and 45.6 MHz
   * - output impedance
     - 57.32 deg at 57.50 MHz
     - 51.40 deg at 86.43 MHz
   * - peak of the output impedance
     - 1214 ohm
     - 834 ohm
   * - closed-loop peaking, read as two-pole
     - 1.222, so 48.58 deg
     - 1.201, so 49.54 deg

The last row reads the same sweep as a two-pole loop, and it does not agree. The closed loop T / (1 + T), which the output view gives as 1 - s cout Zout, peaks by 1.222 at tt. A two-pole loop peaks that much (Mp = 1 / (2 zeta sqrt(1 - zeta^2))) at a damping of 0.46, which means 48.6 degrees of margin, 8.6 degrees under the probe. That case stays in the suite as a listed miss, marked xfail (Listed misses, section "The probe's margin against the closed-loop peaking at tt").

The earlier check against the overshoot of a 10 mV falling input step (``step`` bench) no longer holds, and it stays in the suite as a listed miss, marked xfail. With the sizes before the crossings (uncommitted tree over commit 16228cd) the step overshot by 0.22 % at the same point, which a two-pole loop would show at 73.2 degrees, 16.5 degrees above the probe and outside the 6 degrees the test allows. The test prints no figure when it fails, so no overshoot was read at the present sizes. We think the zero of Rz and Cc, which the longer Rz brings below the crossing, keeps the loop from overshooting as a two-pole loop does, but no run has shown this. A larger step is not used, because a falling step beyond about 70 mV cuts M2 off and the overshoot then shows slewing.

Sizing code
-----------

``python -m eisbufferlib.sizing.ssf`` finds the operating point of every corner, window end and reference level from ``eisbufferlib/sizing/gm_table.csv``. It reads the corners from ``signoff/ssf.toml`` and the locked limits file, the reference current from ``benches/ssf/reference.inc``, and the window (``below_vdd``), the reference scales (``ibias_scale``), the load (``cload``) and its two limits from the rows of the limits file. The limits are the maximum of ``rout`` and the minimum of ``input_level``. The rows whose conditions the code evaluates must agree on the window, scales and load, and a missing or garbled value stops the code with the file and row named. Only the rule that r stays within 1.5 to 2.2 is the code's own, a design choice from finding F6 (Design review, section First review). The code then evaluates equations (5) and (8) of the super source follower analysis (Design and Analysis of Super Source Follower, section "Analysis of super source follower"), the same two-node equations with the sinks' output conductance kept, the compensation ratio r = gm2 Cc / (gm1 CL), and the three headroom inequalities of section Budgets.

The paper's equations assume ideal sinks, and at tt the sink at ``x`` loads M1's drain about as much as M1's own output conductance does. With the sizes before the resize, equation (8) alone gave 16 ohm at tt with the output 0.4 V below VDD and 19 ohm at 0.7 V below, about half of the simulated figure, so the figures we compare are those with the sinks kept. ``tests/test_ssf_prediction.py`` runs the ``ac``, ``zout`` and ``op`` decks on the built netlist at tt and at the three skewed corners (fs_hot_1v62_rhigh, sf_cold_1v62_rhigh and fs_cold_1v98_rhigh), at both window ends and the nominal reference, and at the two points where the crossings run found the output resistance and the input level worst. It holds the prediction to 0.02 of gain, 30 % of output resistance and 10 mV of input level. The decks take the process section with its nominal passives, because Cc and Rz do not enter these three predictions and barely move the simulated figures at DC and 100 kHz. The predictions at the nominal reference are those that the test computes from the sizing code's functions, and no command prints them. The simulated figures at tt in the first table below come from ``signoff sim signoff/ssf.toml ac zout --corner tt --schematic --at below_vdd=0.4,0.7 --at ibias_scale=1 --samples 0`` on the uncommitted tree over commit 16228cd, with the sizes before the resize. An earlier run of the two decks, which was not kept, gave 34.1 and 31.5 ohm.

The gm table holds ngspice gate sweeps of each finger size at every process and temperature that the corners use, 20 mV of gate apart. The kit's sf and fs sections set both device types, so the skewed corners need no more than their own section name (sf has the fast NMOS and the slow PMOS). Of each sweep the generator keeps only the points around the currents that the sizing code asks of that device over the reference scales, one gate point beyond either end. It also keeps only the drain voltages at which the code can read the device. M2 sits across the output window at either width, so its rows run from 0.4 to 0.7 V. M1 and the sinks sit below ``out``, so theirs run from 0.05 V to one row above the highest VDD less 0.4 V, which is 1.6 V. The drain rows are 50 mV apart up to 1 V and 0.2 V apart above. Both cuts follow from the size table, the corners and the rows of the limits file alone, and every kept row equals its row in a full sweep. With the eight process and temperature pairs of the present corners and the present sizes, that leaves 2104 rows and 183 kB at commit 7d8a469. The committed table must stay under 300 kB, and ``tests/test_sizing.py`` holds it there. Without the drain cut the five pairs of the earlier corners already took 241 kB, and the sizing code prints the same report at those corners from either table.

``make gm-table`` writes the table and ``passives.csv`` (Cc and Rz at each passive corner) in about 3 minutes, outside CI. It reads ``eisbufferlib/sizing/ssf_sizes.toml``, ``signoff/ssf.toml`` and the limits file, so after any change to the size table (more M1 fingers, another M2 width or finger count, another mirror ratio), to the corners or to the window, we run ``make gm-table`` again and commit both tables with the change. ``python -m eisbufferlib.sizing.gm_table --sizes FILE --config FILE`` tabulates another size table or configuration. A table that lacks a device, a current or a corner of the sizes fails ``tests/test_sizing.py``, because the sizing code then stops with the device and corner named.

The grid itself adds some error. ``python -m eisbufferlib.sizing.gm_table --grid-error`` runs ngspice half way between the rows, over the drain voltages that the sizing code reads at the nominal sizes and at every corner, and compares the table's interpolation with it. Over 1364 such points the worst differences are 2.0 % in gm, 6.4 % in gds, 4.3 mV in Vgs and 3.2 mV in Vdsat, all for the sink at ``x`` with 0.175 V across it. sf_cold_1v62_rhigh puts ``x`` as low as 0.22 V, so the check now reaches that row. The check leaves out the quarter-width fault, which puts ``x`` near 0.06 to 0.09 V, deep in triode, where the drain step is coarse for the curves, so those predictions are rougher. These figures, and those in the tables below for the skewed corners, are from the uncommitted tree over commit f7805f4, with the sizes before the resize.

.. list-table::
   :header-rows: 1

   * - tt, nominal reference
     - predicted gain
     - simulated gain
     - predicted rout
     - simulated rout
   * - 0.7 V below VDD
     - 0.9918
     - 0.9918
     - 33.0 ohm
     - 33.7 ohm
   * - 0.4 V below VDD
     - 0.9931
     - 0.9931
     - 30.3 ohm
     - 31.1 ohm

At the skewed corners the table below compares the report of ``python -m eisbufferlib.sizing.ssf`` with ``signoff sim signoff/ssf.toml zout ac op --corner fs_hot_1v62_rhigh,sf_cold_1v62_rhigh,fs_cold_1v98_rhigh --schematic --samples 0 -j 2``, which runs every window end and reference level with the corners' own passives. Each point with the output 0.7 V below VDD is listed, together with sf_cold_1v62_rhigh 0.4 V below VDD at 1.2 of the reference, where the output resistance prediction is furthest off. Over all 12 points the gain agrees within 0.0006, the output resistance within 9.4 % and the input level within 4.3 mV, and the code predicts a slightly lower input level than the simulation everywhere.

.. list-table::
   :header-rows: 1

   * - Corner, below VDD, reference
     - predicted gain
     - simulated gain
     - predicted rout
     - simulated rout
     - predicted vin
     - simulated vin
   * - fs_hot_1v62_rhigh, 0.7 V, 0.8
     - 0.9731
     - 0.9737
     - 100.4 ohm
     - 100.2 ohm
     - 0.687 V
     - 0.688 V
   * - fs_hot_1v62_rhigh, 0.7 V, 1.2
     - 0.9801
     - 0.9806
     - 67.7 ohm
     - 67.5 ohm
     - 0.647 V
     - 0.649 V
   * - sf_cold_1v62_rhigh, 0.7 V, 0.8
     - 0.9925
     - 0.9925
     - 42.7 ohm
     - 42.7 ohm
     - 0.137 V
     - 0.140 V
   * - sf_cold_1v62_rhigh, 0.7 V, 1.2
     - 0.9925
     - 0.9925
     - 67.4 ohm
     - 61.6 ohm
     - 0.111 V
     - 0.115 V
   * - sf_cold_1v62_rhigh, 0.4 V, 1.2
     - 0.9924
     - 0.9925
     - 73.9 ohm
     - 68.4 ohm
     - 0.413 V
     - 0.417 V
   * - fs_cold_1v98_rhigh, 0.7 V, 0.8
     - 0.9923
     - 0.9924
     - 29.7 ohm
     - 30.7 ohm
     - 0.768 V
     - 0.769 V
   * - fs_cold_1v98_rhigh, 0.7 V, 1.2
     - 0.9927
     - 0.9927
     - 23.9 ohm
     - 24.5 ohm
     - 0.738 V
     - 0.739 V

At sf_cold_1v62_rhigh with 1.2 of the reference the sink at ``x`` is close to triode (0.059 V of margin with the output 0.4 V below VDD and 0.065 V at 0.7 V below), and the output resistance there rises with the reference current instead of falling. The code follows that trend but overstates the output resistance by 8.1 and 9.4 %. The grid's largest gds error is also for the sink at a low drain voltage, but no run has shown how much of the difference it accounts for.

``python -m eisbufferlib.sizing.ssf`` prints the worst points. With the skewed corners, on the uncommitted tree over commit f7805f4, it predicts 100.4 ohm at fs_hot_1v62_rhigh with the output 0.7 V below VDD and 0.8 of the reference (simulated 100.2 ohm), an input level of 0.111 V at sf_cold_1v62_rhigh with the output 0.7 V below VDD and 1.2 of the reference (simulated 0.115 V), and a margin of 0.059 V for the sink at ``x`` at sf_cold_1v62_rhigh with the output 0.4 V below VDD and 1.2 of the reference. Its margin and bandwidth estimates come from a two-pole loop without Rz. They give 34.7 degrees at worst (at ss_hot_rlow) against the 52.1 degrees simulated at commit 16228cd, and 29.4 MHz at fs_hot_1v62_rhigh against the 22.2 MHz that the ``signoff sim`` run above gives there, so they should be read as trends only.

For the present sizes the report of ``python -m eisbufferlib.sizing.ssf`` at commit 7d8a469 predicts 69.6 ohm at fs_hot_1v62_rhigh with the output 0.7 V below VDD and 0.8 of the reference, against 70.6 ohm in variant F of the size study, and an input level of 0.163 V at sf_cold_1v62_rhigh with the output 0.7 V below VDD and 1.2 of the reference, against 0.166 V. The sink at ``x`` keeps 0.090 V of margin at sf_cold_1v62_rhigh with the output 0.4 V below VDD and 1.2 of the reference, up from 0.059 V with the 2/2 um units, and M1 keeps 0.19 V at fs_hot_1v62_rhigh. The two-pole estimates give 30.1 degrees at ss_hot_rlow and 33.5 MHz at fs_hot_1v62_rhigh, against 51.6 degrees and 24.0 MHz in variant F.

Size study
----------

The sizes were chosen by size studies on the schematic. ``benches/ssf/study/variants.sh NAME SECTION.KEY=VALUE ...`` copies the project at its commit into a scratch folder and patches the size table with the changes of one variant, for example ``m1.fingers=16 rz.l=1.5``. It then draws and netlists the schematic and runs ``signoff sim CONFIG BENCH --schematic --samples 0`` for the loop, zout, ac and op benches, without mismatch, at every window end and reference level and at every corner of the configuration ``STUDY_CONFIG`` (``signoff/ssf.toml`` unless set), or at the corners listed in ``STUDY_CORNERS``. It prints the worst margin, output resistance, bandwidth, gain, input level and supply current, each with its point.

First study
~~~~~~~~~~~

M1 and Rz were first chosen at the nine corners of the time. The study was first run from commit 388f9f9, where M1 had 8 fingers, Rz was 0.5 um long and Cc was 16 x 16 um. Every variant but the first was run again on the uncommitted tree over commit 16228cd, with the script as it was then (``benches/ssf/study/variants.sh NAME FINGERS RZ CC``, which ran loop, zout and ac only), and each printed exactly the figures in the table. The first row cannot be repeated, because the size table now refuses an Rz shorter than 0.51 um, so its figures come from the study runs at commit 388f9f9 only.

.. list-table::
   :header-rows: 1

   * - M1 fingers
     - Rz (um)
     - Cc side (um)
     - pm (deg)
     - rout (ohm)
     - bw (MHz)
     - gain
     - note
   * - 8
     - 0.5
     - 16
     - 47.86
     - 94.96
     - 21.61
     - 0.9762
     - sizes before the study
   * - 8
     - 1.5
     - 16
     - 55.45
     - 95.01
     - 20.55
     - 0.9762
     -
   * - 12
     - 1.0
     - 16
     - 50.13
     - 77.16
     - 21.89
     - 0.9813
     -
   * - 12
     - 1.25
     - 16
     - 51.86
     - 77.17
     - 22.04
     - 0.9813
     -
   * - 12
     - 1.5
     - 16
     - 52.09
     - 77.18
     - 22.65
     - 0.9813
     - chosen
   * - 12
     - 1.75
     - 16
     - 48.10
     - 77.19
     - 23.90
     - 0.9813
     -
   * - 12
     - 2.0
     - 16
     - 43.97
     - 77.20
     - 26.14
     - 0.9813
     - misses the 45 degree row
   * - 14
     - 1.5
     - 16
     - 50.83
     - 72.50
     - 23.30
     - 0.9826
     -
   * - 16
     - 1.5
     - 16
     - 49.75
     - 69.12
     - 23.75
     - 0.9835
     -
   * - 12
     - 1.5
     - 17
     - 52.88
     - 77.53
     - 19.98
     - 0.9813
     - misses the 20 MHz row

Each figure is the worst over the 36 points. The output resistance and the gain are worst at ff_hot_low_chigh with the output 0.7 V below VDD and 0.8 of the reference, and the bandwidth at ff_hot_low_chigh with 0.4 V below VDD and 0.8 of the reference, in every variant.

More M1 width raises gm1 and lowers M1's share of the output conductance at ``x``, which takes the output resistance from 95 ohm at 8 fingers to 77 ohm at 12 and lower at 14 and 16. Rz barely moves it. A longer Rz moves the zero of Rz and Cc down and raises the margin until the zero comes near the crossing. At 12 fingers the worst point moves from ss_hot_rlow to ff_cold_rhigh between 1.25 and 1.5 um, and past 1.5 um the margin falls again, under the 45 degree row at 2.0 um. At a given Rz more M1 width costs margin, and a larger Cc costs bandwidth. We took 12 fingers, the fewest tried that hold the 80 ohm budget, and 1.5 um, the Rz with the highest margin at that width, which also holds the 50 degree and 22 MHz budgets. The 0.5 um Rz of the earlier table was also shorter than the 0.51 um that Magic's DRC accepts for this resistor, so its cell could not have been drawn at that size (Primitives, section Resistors).

Crossings study
~~~~~~~~~~~~~~~

The crossings run before the resize missed the output resistance row at fs_hot_1v62_rhigh and left the input level under its new 0.15 V budget at sf_cold_1v62_rhigh (Super source follower, layout, section Crossings). Both call for more M1, since more width raises gm1 and lowers Vsg1. The study tried the variants below, each a change to the size table of that time (M1 12 fingers of 5/2 um, sink units of 2/2 um, Cc 16 x 16 um, Rz 1.5 um). The variants from base to m1f24l15all were run from commit f7805f4 and the rest from commit 3c8eb52, with ``STUDY_JOBS=2``. base and m1f16 took their corners from ``signoff/ssf_crossings.toml`` and the rest from ``signoff/ssf.toml``, which already held the three new corners. The first ten ran at seven corners (``STUDY_CORNERS=fs_hot_1v62_rhigh,sf_cold_1v62_rhigh,fs_cold_1v98_rhigh,ff_hot_low,ss_cold,ff_cold_rhigh,ff_hot_low_chigh``), and the rest at all 12 corners of ``signoff/ssf.toml``. For example, variant F is ``STUDY_CONFIG=signoff/ssf.toml STUDY_JOBS=2 benches/ssf/study/variants.sh F m1.fingers=20 m1.w=7.0 m1.l=1.5 cc.w=17.0 cc.l=17.0 mirror.w=3.0``.

.. list-table::
   :header-rows: 1

   * - variant
     - change
     - corners
     - pm (deg)
     - rout (ohm)
     - bw (MHz)
     - gain
     - input (V)
   * - base
     - none
     - 7
     - 51.53
     - 100.2
     - 22.00
     - 0.9740
     - 0.115
   * - m1f16
     - M1 16 fingers
     - 7
     - 49.08
     - 86.5
     - 23.13
     - 0.9780
     - 0.134
   * - m1f20
     - M1 20 fingers
     - 7
     - 47.26
     - 78.9
     - 23.68
     - 0.9802
     - 0.147
   * - m1f16rz2
     - M1 16 fingers, Rz 2.0 um
     - 7
     - 40.66
     - 86.5
     - 27.29
     - 0.9780
     - 0.134
   * - m1f16l15
     - M1 16 x 5/1.5 um
     - 7
     - 53.89
     - 87.2
     - 24.95
     - 0.9773
     - 0.143
   * - m1f20l15
     - M1 20 x 5/1.5 um
     - 7
     - 52.30
     - 81.9
     - 25.48
     - 0.9787
     - 0.155
   * - m1f24l15
     - M1 24 x 5/1.5 um
     - 7
     - 50.99
     - 78.7
     - 25.65
     - 0.9796
     - 0.166
   * - m1f20rz1
     - M1 20 fingers, Rz 1.0 um
     - 7
     - 45.05 (ff_hot_low)
     - 78.9
     - 22.33
     - 0.9802
     - 0.147
   * - m1f24l15cc17
     - M1 24 x 5/1.5 um, Cc 17 um
     - 7
     - 51.69
     - 79.0
     - 23.13
     - 0.9796
     - 0.166
   * - m1f28l15
     - M1 28 x 5/1.5 um
     - 7
     - 49.57 (ff_hot_low)
     - 76.5
     - 25.59
     - 0.9802
     - 0.174
   * - m1f24l15all
     - M1 24 x 5/1.5 um
     - 12
     - 50.94 (ss_hot_rlow)
     - 78.7
     - 25.65
     - 0.9796
     - 0.166
   * - f28l125
     - M1 28 x 5/1.25 um, Cc 17 um
     - 12
     - 53.00
     - 89.2
     - 24.30
     - 0.9759
     - 0.188
   * - f28l15
     - M1 28 x 5/1.5 um, Cc 17 um
     - 12
     - 50.61
     - 76.8
     - 23.18
     - 0.9802
     - 0.174
   * - f32l125
     - M1 32 x 5/1.25 um, Cc 17 um
     - 12
     - 52.15
     - 88.1
     - 24.18
     - 0.9762
     - 0.195
   * - f24mw3
     - M1 24 x 5/1.5 um, Cc 17 um, units 3/2 um
     - 12
     - 51.76
     - 79.0
     - 23.13
     - 0.9796
     - 0.165
   * - f24mw4
     - M1 24 x 5/1.5 um, Cc 17 um, units 4/2 um
     - 12
     - 51.86
     - 79.7
     - 23.10
     - 0.9797
     - 0.165
   * - A
     - M1 28 x 5/1.5 um, Cc 17 um, units 3/2 um
     - 12
     - 50.72
     - 76.8
     - 23.17
     - 0.9802
     - 0.174
   * - B
     - A with Rz 1.3 um
     - 12
     - 51.72 (ss_hot_rlow)
     - 76.8
     - 22.16
     - 0.9802
     - 0.174
   * - D
     - A with Cc 17.5 um
     - 12
     - 51.00
     - 77.0
     - 22.04
     - 0.9802
     - 0.174
   * - E
     - A with Rz 1.4 um
     - 12
     - 51.91 (ss_hot_rlow)
     - 76.8
     - 22.60
     - 0.9802
     - 0.174
   * - F
     - M1 20 x 7/1.5 um, Cc 17 um, units 3/2 um
     - 12
     - 51.63
     - 70.6
     - 24.00
     - 0.9821
     - 0.166

Each figure is the worst over the corners run, both window ends and both reference levels. The output resistance and the gain are worst at fs_hot_1v62_rhigh with the output 0.7 V below VDD and 0.8 of the reference, the bandwidth at fs_hot_1v62_rhigh with 0.4 V below VDD and 0.8 of the reference, and the input level at sf_cold_1v62_rhigh with 0.7 V below VDD and 1.2 of the reference, in every variant. The margin is worst at fs_cold_1v98_rhigh with 0.7 V below VDD and 1.2 of the reference, unless another corner is named.

The base sizes give the crossings' figures on the schematic, 100.2 ohm and 0.115 V. At 2 um length, 20 fingers bring the output resistance under the 80 ohm budget, but the input level reaches only 0.147 V and the margin falls to 47.3 degrees. Rz does not give that margin back, because 1.0 um leaves 45.0 degrees at ff_hot_low and 2.0 um takes 16 fingers to 40.7 degrees. A 1.5 um M1 needs less Vsg and costs less margin, and 24 fingers of 5/1.5 um reach 78.7 ohm and 0.166 V. At 1.25 um the input level rises further, but the output resistance goes back to 88 or 89 ohm. Cc of 17 x 17 um raises the margin of the wider M1 by 0.7 degree at the cost of 2.5 MHz of bandwidth, which the wider M1 can spare.

Two extracted runs set the rest. ``signoff run signoff/ssf.toml`` with M1 at 24 fingers of 5/1.5 um, Cc of 17 x 17 um and sink units of 2/2 um, on an uncommitted tree over commit 3c8eb52, missed the output resistance goal with 80.68 ohm at sf_cold_1v62_rhigh, 0.4 V below VDD and 1.2 of the reference. The schematic gives 68.6 ohm there (m1f24l15cc17). At that point the sink at ``x`` is close to triode, with 0.059 V of margin in the sizing code. Sink units of 3/2 um bring the schematic figure there to 53.7 ohm (f24mw3). Units of 4/2 um give 49.6 ohm there but raise the worst output resistance and the supply current, so 3/2 um was kept. Variant A met every goal on the schematic, but the same sign-off run on its layout gave 2033 um2 of area, over the 2000 um2 goal. Variant F keeps A's total M1 width (140 um) in 20 fingers of 7 um, which shortens the M1 row, and its block measures 1755.2 um2 (Super source follower, layout, section Results). F also has the lowest output resistance of all variants, 70.6 ohm, and meets every goal that the four benches measure, so F was chosen. Its input level, 0.166 V, is 8 mV under A's, but still 16 mV over the goal.

Findings
--------

The phase margin and the bandwidth are now the closest to their goals. On the schematic the margin is 51.6 degrees at fs_cold_1v98_rhigh and the bandwidth 24.0 MHz at fs_hot_1v62_rhigh (variant F), and after extraction 51.7 degrees and 23.6 MHz (Super source follower, layout, section Results). The output resistance, the tightest row before the resize, is 70.6 ohm at fs_hot_1v62_rhigh with the output 0.7 V below VDD and 0.8 of the reference, and 71.5 ohm after extraction, against the 80 ohm goal. At that point the sizing code leaves M1 0.19 V of saturation margin. ``project:ssf:rout_budget`` was taken off ``signoff/pending`` with the earlier resize at commit 6040e1b.

The second review asked for the 22 MHz budget to hold at ff_hot_low_chigh too. There the bandwidth is 24.4 MHz on the schematic and 24.0 MHz after extraction, and the goal on ``spec.bw`` now holds 22 MHz at every corner. ``project:review:ff_hot_low_chigh_bw`` was taken off ``signoff/pending`` with the earlier resize.

The rule for Cc from review finding F6 (Design review, section First review) does not hold. With M1 at 20 fingers of 7/1.5 um gm1 is higher than the rule assumed, and the sizing code at commit 7d8a469 finds r between 0.58 and 0.94 over all points with the 0.588 pF Cc. The ratio reaches 1.5 at every point only from 1.522 pF typical and stays under 2.2 at every point only below 1.371 pF, so no single Cc meets the rule. The margin is set with Rz instead, and Cc was raised to 17 x 17 um only for the margin of the wider M1 (section Crossings study).

The stretch row psrr is 26.3 dB at worst after extraction, at fs_hot_1v62_rhigh with the output 0.7 V below VDD and 0.8 of the reference, against 30 dB. What sets it, and one recorded attempt on it, are described in Super source follower, layout, section Supply rejection. It stays on ``signoff/pending`` as ``project:ssf:psrr_stretch``.

Quarter-width feedback device
-----------------------------

The fault ``quarter_feedback`` patches M2 to a quarter of its width in the size table (``tests/faults/quarter_feedback.patch``), and ``make all`` draws the schematic, the M2 cell and the netlist again from it. With the present sizes the sizing code at commit 7d8a469 predicts an output resistance over 100 ohm at 28 of the 48 points and no operating point at 5 more, where M2 would need more Vsg than VDD. The highest prediction is 2.2 kohm at sf_cold_1v62_rhigh, 0.4 V below VDD, 0.8 of the reference, with ``x`` at 0.060 V.

The run of record ran the fault twice on the extracted block (Super source follower, layout, sections Results and Rings and faults). Against the locked row ``rout`` (30 mismatch samples at tt) it is caught with 1161 ohm at worst and all 120 values over the limit. Against ``rout_corners`` it is caught at every corner. The output resistance was over 100 ohm at 35 of the 48 points, and at ss_cold and sf_cold_1v62_rhigh, both 0.4 V below VDD with 1.2 of the reference, the servo could not bring the output into the window at all, so those points printed no figure.

.. list-table::
   :header-rows: 1

   * - corner
     - 0.4 V below, 0.8
     - 0.4 V below, 1.2
     - 0.7 V below, 0.8
     - 0.7 V below, 1.2
   * - tt
     - 143
     - 900
     - 108
     - 150
   * - ss_hot
     - 580
     - 4824
     - 195
     - 1545
   * - ss_cold
     - 1713
     - no figure
     - 867
     - 7019
   * - ff_cold
     - 96
     - 104
     - 84
     - 70
   * - ff_hot_low
     - 204
     - 2188
     - 131
     - 455
   * - ss_hot_rlow
     - 162
     - 366
     - 111
     - 105
   * - ff_cold_rhigh
     - 96
     - 104
     - 84
     - 70
   * - ff_hot_low_chigh
     - 205
     - 2188
     - 132
     - 455
   * - ss_cold_high
     - 115
     - 161
     - 94
     - 84
   * - fs_hot_1v62_rhigh
     - 199
     - 2110
     - 129
     - 337
   * - sf_cold_1v62_rhigh
     - 2587
     - no figure
     - 1596
     - 64573
   * - fs_cold_1v98_rhigh
     - 99.6
     - 107
     - 85
     - 71

The figures are output resistances in ohm from the ``zout`` logs of that fault run, by window point and reference level.
