Super source follower, layout
=============================

The block ``eis_ssf`` is drawn by ``eisbufferlib/blocks/ssf.py`` from the library's primitives, with every size taken from the size table that the schematic reads. ``make`` writes it to ``build/gds/eis_ssf.gds`` as one flat cell, and its subcircuit to ``build/spice/eis_ssf.spice``, written from the size table and never from the layout. The block measures 78.17 x 25.32 um, 1979.1 um2 against the 2500 um2 of the area row and the 2000 um2 goal.

.. image:: ssf_floorplan.png
   :alt: Floorplan of eis_ssf

The picture was drawn from the GDS of commit ad83f76 by ``python doc/ssf_floorplan.py --commit ad83f76 build/gds/eis_ssf.gds doc/ssf_floorplan.png``, which names each part from the block's own placement and prints the commit below the block. Without arguments the script writes ``build/doc/ssf_floorplan.png``, and the picture here is drawn again whenever the layout changes. It stops with an error when the GDS is not the one that the checkout draws, to avoid names placed on the wrong shapes.

Floorplan
---------

M1 and M2 sit side by side in the top row. Both are flipped, so their drain and source tracks face a routing channel across the middle of the block and their gate tracks face the top edge. The sink mirror and Rz sit in the bottom row with their drains facing the same channel, and Cc stands at the right, lifted so that the met4 from Rz can pass under it to the top plate and so that its bottom plate reaches the height of the ``out`` bus. Cc_vdd stands above Cc and shares its top plate node ``comp`` through a met4 arm. A p-tap ring on ``vss`` surrounds the whole block, and the rings of the primitives are tied to it on met1 at its top and bottom bars.

.. list-table::
   :header-rows: 1

   * - part
     - primitive
     - contents
   * - M1
     - device array
     - pfet_01v8_lvt, 20 fingers of 7/1.5 um and a dummy at each end, in its own n-well with its n-tap ring on ``out`` and a p-tap ring outside
   * - M2
     - device array
     - pfet_01v8, 4 fingers of 3/0.5 um and a dummy at each end, in its own n-well with its n-tap ring on ``vdd`` and a p-tap ring outside
   * - sinks
     - single-finger mirror
     - nfet_01v8 of 4/2 um, the diode M5, the two fingers of M3 and the ten of M4 in one row, with a dummy at each end and a p-tap ring
   * - Cc
     - MIM array
     - one cap_mim_m3_1 of 22 x 5.3 um, bottom plate on ``out``
   * - Cc_vdd
     - MIM array
     - one cap_mim_m3_1 of 22 x 11 um, bottom plate on ``vdd``, top plate on ``comp`` with Cc
   * - Rz
     - resistor string
     - one res_xhigh_po of 0.35 x 1.5 um in a p-tap ring, from ``x`` to the top plate of Cc

The sink mirror uses units of one finger, because the size table gives the diode a single 4/2 um device and the schematic draws every unit as one. ``plan_finger_mirror`` pairs the units of each output around a shared drain, so M3 is one pair and M4 five, and interdigitates the pairs. The diode is the one odd unit, and it stands at the left end with its drain outwards. The dummy beside it has that drain on both sides, so it is shorted and carries no current.

Pins
----

Every pin is labelled on metal at the edge of the block.

.. list-table::
   :header-rows: 1

   * - pin
     - metal
     - edge
   * - ``vdd``
     - met3
     - top, a stripe over M1 and M2 from beside ``in``, with a met3 strap down onto the bottom plate of Cc_vdd
   * - ``in``
     - met2
     - top, above the left end of M1
   * - ``ibias``
     - met2
     - bottom, below the sinks
   * - ``vss``
     - met3
     - bottom, a stripe from the left end to short of ``ibias``, on via stacks from the tie strip of the block's ring
   * - ``out``
     - met3
     - right, on the bottom plate of Cc

Routing
-------

Two met1 buses cross the channel, ``out`` below ``x``. Every track of a device reaches its bus by a met2 jumper with a via1 at each end, and a jumper may cross any other met1 track on its way. M2's drain reaches the ``out`` bus over four vias, and the bus reaches Cc's bottom plate through a stack of two via1 and two via2 and a met3 tab. Rz's far end climbs a via stack to met4 and runs under Cc into the arm of its top plate.

M1's source does not join the ``out`` bus. It senses ``out`` on a met3 line of its own, which drops beside the capacitors to the ``out`` tab on the bottom plate of Cc, next to the ``out`` pin. The loop then holds the voltage at the plate, and the wire from M2's drain to the plate lies inside the loop.

The block was first drawn with M1's source on the bus near M2. That connection is kept as a study variant, ``benches/ssf/study/sense_on_bus.patch``, and ``benches/ssf/study/sense_on_bus.sh`` applies it to a scratch copy of the project, builds the copy and the unpatched project, and runs ``signoff sim signoff/ssf.toml zout --samples 0`` on both. Before the resize, on the uncommitted tree over commit 16228cd, the worst output resistance after extraction was 82.5 ohm with the bus connection and 78.0 ohm (77.97) with the sense line, both at ff_hot_low_chigh with the output 0.7 V below VDD and 0.8 of the reference. The schematic gave 77.2 ohm there, so the bus connection would have missed the 80 ohm budget (Super source follower, schematic level, section Budgets), which the sense line held. Those figures have not been reproduced. The script builds two copies of the project and sets no job count for its sweeps, and it was not repeated on the resized block.

The output resistance row is 100 ohm, so the configuration extracts wire resistance (``parasitics = "rc"``), and every bench runs on that netlist. Magic then names each net only by its located pieces, such as ``x__a_1364_2544t15``. The probe takes every such piece of ``x`` as ``x``, moves all four fingers of M2 onto the probe net, and joins the probe's ``x`` side to the piece under the first finger. The other pieces still reach it through the extracted wires.

Results
-------

The run of record is ``signoff run -j 1 signoff/ssf.toml`` at commit ae7764b, the block with Cc split into Cc and Cc_vdd (section Supply rejection). It ended ``SIGNOFF PASS`` in 16 min 47 s on one process, while the delay line's crossings ran on the other. drc, lvs, pex and the LEF checks pass, all eight goals and the four faults pass, and every row was measured on the extracted netlist at each of the 13 corners, both window ends and both reference levels, with the mismatch samples that the specification asks for. The same block at commit 0e0d2ab, before fs_hot_1v62_rlow was a corner and the mismatch rows of the margin and the bandwidth moved there, ended ``SIGNOFF PASS`` in 8 min 58 s on two processes with the same figures at the other 12 corners. The schematic column is the same design run on the schematic by ``benches/ssf/study/psrr/attempt.sh`` (section Attempts), which ran the loop, zout, ac, op, psrr and startup benches at those 12 corners, so it lacks fs_hot_1v62_rlow.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - goal
     - extracted
     - schematic
     - where, on the extracted netlist
   * - gain
     - at least 0.85
     - 0.97
     - 0.9823
     - 0.9820
     - fs_hot_1v62_rhigh, 0.7 V below VDD, 0.8 of the reference
   * - rout (30 samples at tt)
     - at most 100 ohm
     -
     - 51.6 ohm
     -
     - tt, 0.7 V below VDD, 0.8 of the reference
   * - rout_corners
     - at most 100 ohm
     - 80 ohm
     - 73.0 ohm
     - 71.5 ohm
     - fs_hot_1v62_rhigh, 0.7 V below VDD, 0.8 of the reference
   * - pm
     - at least 45 deg
     - 50 deg
     - 51.8 deg
     - 53.8 deg at ff_hot_low
     - fs_hot_1v62_rlow, 0.7 V below VDD, 0.8 of the reference
   * - bw
     - at least 20 MHz
     - 22 MHz
     - 31.7 MHz
     - 35.5 MHz at ff_hot_low
     - fs_hot_1v62_rlow, 0.4 V below VDD, 0.8 of the reference
   * - idd (30 samples at tt)
     - at most 100 uA
     -
     - 82.9 uA
     -
     - tt, 0.4 V below VDD, 1.2 of the reference
   * - idd_corners
     - at most 100 uA
     - 90 uA
     - 81.9 uA
     - 81.7 uA
     - ff_cold and ff_cold_rhigh, 0.4 V below VDD, 1.2 of the reference
   * - idd_ff_cold (30 samples)
     - at most 100 uA
     - 90 uA
     - 84.6 uA
     -
     - ff_cold, 0.4 V below VDD, 1.2 of the reference
   * - idd_ss_cold_high (30 samples)
     - at most 100 uA
     -
     - 84.2 uA
     -
     - ss_cold_high, 0.4 V below VDD, 1.2 of the reference
   * - input_level
     - at least 0.1 V
     - 0.15 V
     - 0.165 V
     - 0.166 V
     - sf_cold_1v62_rhigh, 0.7 V below VDD, 1.2 of the reference
   * - startup
     - at most 10 us
     -
     - 0.21 us
     - 0.17 us
     - sf_cold_1v62_rhigh, 0.55 V below VDD, 0.8 of the reference
   * - area
     - at most 2500 um2
     - 2000 um2
     - 1979.1 um2
     -
     - the bounding box
   * - psrr (stretch)
     - at least 30 dB
     -
     - 30.1 dB
     - 30.6 dB
     - fs_hot_1v62_rhigh, 0.7 V below VDD, 0.8 of the reference

The goals are the budgets of the size study (Super source follower, schematic level, section Budgets), held as ``[[goal]]`` rows of ``signoff/ssf.toml``. The closest are the area, 20.9 um2 under its goal because Cc_vdd is placed above Cc, and the phase margin, 1.8 degrees over. At ff_hot_low extraction takes 1.3 degrees of margin (52.5 against 53.8 degrees) and 3.2 MHz of bandwidth (32.3 against 35.5 MHz), and at fs_hot_1v62_rhigh it adds 1.6 ohm of output resistance. It adds most output resistance where the sink at ``x`` is close to triode, 7.0 ohm at sf_cold_1v62_rhigh with the output 0.4 V below VDD and 1.2 of the reference (57.0 against 50.0 ohm). The stretch row psrr is met with 0.1 dB to spare and has left ``signoff/pending`` (section Supply rejection).

Before the split the run of record was ``signoff run -j 2 signoff/ssf.toml`` at commit 7640e55, with Cc of 17 x 17 um to ``out`` and sink units of 3/2 um. It ended ``SIGNOFF PASS`` in 9 min 53 s on two processes. It gave the same figures as the run of record before it, at commit 7d8a469: 0.9823 for the gain, 71.5 ohm, 51.7 degrees at fs_cold_1v98_rhigh, 23.6 MHz, 81.2 uA at ff_cold, 0.165 V, 0.15 us, 1755.2 um2 and 26.3 dB.

By corner, each figure the worst over both window ends and both reference levels, without mismatch, from the run of record:

.. list-table::
   :header-rows: 1

   * - corner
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
   * - ff_cold_rhigh
     - 0.9874
     - 42.2
     - 58.2
     - 56.7
     - 81.9
     - 0.744
     - 0.026
     - 32.7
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
   * - fs_cold_1v98_rhigh
     - 0.9877
     - 42.3
     - 57.8
     - 55.4
     - 81.6
     - 0.803
     - 0.016
     - 32.7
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
   * - sf_cold_1v62_rhigh
     - 0.9866
     - 57.0
     - 62.1
     - 53.0
     - 79.8
     - 0.165
     - 0.207
     - 30.3
   * - ss_cold
     - 0.9869
     - 51.3
     - 61.1
     - 52.3
     - 79.6
     - 0.219
     - 0.188
     - 31.7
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

The probe was checked on the extracted block by the two other views of the same loop (Super source follower, schematic level, section Phase margin). The tests hold tt and fs_cold_1v98_rhigh, the point of the lowest margin. ``signoff run -j 2 signoff/ssf.toml`` at commit 788a1b6 ended ``SIGNOFF PASS``, and on the netlist it left in ``build/signoff/ssf/netlists``, ``SSF_NETLIST=build/signoff/ssf/netlists/eis_ssf.spice .venv/bin/python -m pytest -q -rA tests/test_probe.py`` passed at the same commit and printed the figures below. The replica of the LC break sits on the piece of ``x`` under the first finger, as the probe's ``x`` side does. These figures are of the block before Cc was split. On the split block, extracted at commit ae7764b, the probe gives 61.82 degrees at tt and 57.79 degrees at fs_cold_1v98_rhigh, and the output view 4.9 and 5.1 degrees less, outside the 2 degrees that the test holds. The LC break still agrees, and the step overshoot now agrees with the probe within the 6 degrees that its test holds. The output-view test stays in as a listed miss (Listed misses, section The probe's margin against the loop read from the output impedance). If the output view is right, the lowest margin, 51.8 degrees by the probe at fs_hot_1v62_rlow, lies under the 50 degree budget, though above the 45 degree row. The test does not run at fs_hot_1v62_rlow.

.. list-table::
   :header-rows: 1

   * - view
     - tt, 0.55 V below VDD
     - fs_cold_1v98_rhigh, 0.7 V below VDD, 1.2 of the reference
   * - Tian probe
     - 56.91 deg at 51.59 MHz
     - 51.66 deg at 77.39 MHz
   * - LC break with the replica
     - 56.82 deg at 51.52 MHz
     - 51.52 deg at 77.18 MHz
   * - output impedance
     - 58.57 deg at 55.44 MHz
     - 52.84 deg at 82.74 MHz
   * - peak of the output impedance
     - 1241 ohm
     - 852 ohm
   * - closed-loop peaking, read as two-pole
     - 1.219, so 48.72 deg
     - 1.188, so 50.14 deg

The LC break stays within 0.2 degree and 0.3 % of the crossing. The output view reads 1.7 and 1.2 degrees high and 7.5 % and 6.9 % of the crossing high, inside the 2 degrees and 15 % that the tests hold. As on the schematic, the two-pole reading of the peaking falls short of the probe at tt.

Crossings
---------

The specification's ranges allow more combinations than the corners of ``signoff/ssf.toml``. ``signoff/ssf_crossings.toml``, written by ``tools/crossings.py`` and run outside CI, includes the follower's configuration and adds every crossing of process (tt, ss, ff, sf, fs), junction temperature (-40 and 125 C), supply (1.62 and 1.98 V) and passives (low and high) that it lacks, and sf and fs at 27 C and 1.8 V (``sf_typical`` and ``fs_typical``), which makes 43 corners in all. Note that the kit's ``sf`` section has the slow PMOS and the fast NMOS, and ``fs`` the fast PMOS and the slow NMOS. The configuration is run whole, with the mismatch rows and the faults. ``tools/crossings_table.py`` writes the tables below from the run's ``spec/values.csv``, each figure the worst of its row over both window ends and both reference levels, without mismatch.

The first run, ``signoff run -j 4 signoff/ssf_crossings.toml`` on the tree of commit f7805f4, ended with ``SIGNOFF FAIL``. ``rout_corners`` reached 100.5 ohm at fs_hot_1v62_rhigh with the output 0.7 V below VDD and 0.8 of the reference, over the 100 ohm row, and 100.02 ohm at fs_hot_1v62_rlow. Because that row failed without any fault, the fault ``quarter_feedback_corners`` could not be judged. The input level fell to 0.115 V at sf_cold_1v62_rhigh and sf_cold_1v62_rlow, with the output 0.7 V below VDD and 1.2 of the reference. That is above the 0.1 V row but under the 0.15 V that keeps 50 mV over it. The bandwidth fell to 21.6 MHz at fs_hot_1v62_rhigh, under its 22 MHz budget, and the phase margin to 51.3 degrees at fs_cold_1v98_rhigh.

Three crossings set every worst figure that the existing corners did not: fs_hot_1v62_rhigh (output resistance, gain, bandwidth and supply rejection), sf_cold_1v62_rhigh (input level and start-up) and fs_cold_1v98_rhigh (phase margin). The supply current was still worst at ff_cold and ff_cold_rhigh. The three crossings are now corners of ``signoff/ssf.toml``, so CI holds them.

The follower was then resized on the evidence of the size study (Super source follower, schematic level, section Crossings study). M1 went from 12 fingers of 5/2 um to 20 fingers of 7/1.5 um, the sink units from 2/2 to 3/2 um and Cc from 16 x 16 to 17 x 17 um, and M2 and Rz were kept. The second run, ``signoff run -j 4 signoff/ssf_crossings.toml`` on the tree of commit 7d8a469 (the same design files, run before the commit), ended with ``SIGNOFF PASS``, with the four faults and all eight goals passed. Every binding row holds at every crossing, and so does every goal. The worst figures all fall on corners of ``signoff/ssf.toml`` and equal those of the run of record (section Results): 71.5 ohm and 23.6 MHz at fs_hot_1v62_rhigh, 51.7 degrees at fs_cold_1v98_rhigh and 0.165 V at sf_cold_1v62_rhigh. The stretch row psrr is still missed, 26.3 dB at worst at fs_hot_1v62_rhigh.

Cc was then split into Cc and Cc_vdd, and the sink units widened to 4/2 um (section Supply rejection). The third run, ``signoff run -j 1 signoff/ssf_crossings.toml`` at commit 0e0d2ab, ended with ``SIGNOFF PASS`` in 34 min 16 s on one process, with the four faults and all eight goals passed. Every binding row and goal holds at every crossing, and psrr is at least 30.1 dB at every crossing. The output resistance (73.0 ohm), the gain (0.9823) and psrr (30.1 dB) are still worst at fs_hot_1v62_rhigh, the input level (0.165 V) and start-up (0.21 us) at sf_cold_1v62_rhigh, and the supply current (81.87 uA) at ff_cold. The phase margin and the bandwidth are now worst at a crossing that ``signoff/ssf.toml`` lacked, fs_hot_1v62_rlow, with 51.85 degrees (0.7 V, 0.8) and 31.7 MHz (0.4 V, 0.8), because the low passives leave the least Cc across M2. That crossing is now a corner of ``signoff/ssf.toml``.

After the split:

.. include:: ssf_crossings.rst

After the resize, before the split:

.. include:: ssf_crossings_unsplit.rst

Before the resize:

.. include:: ssf_crossings_before.rst

Mismatch at the tightest points
-------------------------------

The locked rows without samples are judged on the nominal models, and the two locked rows with samples draw them at tt. Each binding row therefore has a row of its own in ``signoff/ssf.toml`` that draws 30 mismatch samples at the crossing and window point where the crossings run found its least room (section Crossings). Each such row runs at one window point only, to keep CI short. The supply current already had such a row, ``idd_ff_cold``, at ff_cold, and the crossings run at commit 0e0d2ab confirmed ff_cold as the highest of every crossing (81.87 uA, against 81.82 uA at sf_cold_1v98_rlow). The area has no mismatch. After the split the phase margin and the bandwidth have least room at fs_hot_1v62_rlow, so their rows moved there from fs_cold_1v98_rhigh and fs_hot_1v62_rhigh.

The figures are from the run of record, ``signoff run -j 1 signoff/ssf.toml`` at commit ae7764b, which ended ``SIGNOFF PASS`` (section Results). Each is the worst of the 30 samples.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - corner and point
     - without mismatch
     - worst sample
   * - ``gain_mismatch``
     - at least 0.85
     - fs_hot_1v62_rhigh, 0.7 V below VDD, 0.8 of the reference
     - 0.9823
     - 0.9817 (sample 20)
   * - ``rout_mismatch``
     - at most 100 ohm
     - fs_hot_1v62_rhigh, 0.7 V below VDD, 0.8 of the reference
     - 73.0 ohm
     - 76.1 ohm (sample 20)
   * - ``pm_mismatch``
     - at least 45 deg
     - fs_hot_1v62_rlow, 0.7 V below VDD, 0.8 of the reference
     - 51.8 deg
     - 49.4 deg (sample 25)
   * - ``bw_mismatch``
     - at least 20 MHz
     - fs_hot_1v62_rlow, 0.4 V below VDD, 0.8 of the reference
     - 31.7 MHz
     - 30.0 MHz (sample 25)
   * - ``idd_ff_cold``
     - at most 100 uA
     - ff_cold, 0.4 V below VDD, 1.2 of the reference
     - 81.9 uA
     - 84.6 uA (sample 23)
   * - ``input_level_mismatch``
     - at least 0.1 V
     - sf_cold_1v62_rhigh, 0.7 V below VDD, 1.2 of the reference
     - 0.165 V
     - 0.164 V (sample 17)
   * - ``startup_mismatch``
     - at most 10 us
     - sf_cold_1v62_rhigh, 0.55 V below VDD, 0.8 of the reference
     - 0.21 us
     - 0.22 us (samples 14 and 20)

Every row holds. Mismatch moves the phase margin most, from 49.4 to 53.8 degrees over the samples, so the worst sample lies 0.6 degree under the 50 degree budget of the size study, which is held on the nominal models only.

Before the split the same rows, with the margin at fs_cold_1v98_rhigh (0.7 V, 1.2) and the bandwidth at fs_hot_1v62_rhigh (0.4 V, 0.8), were run by ``signoff run -j 2 signoff/ssf.toml`` at commit 7640e55, which ended ``SIGNOFF PASS``. Their worst samples were 0.9817, 74.0 ohm, 48.4 degrees, 22.3 MHz, 83.5 uA, 0.163 V and 0.153 us. The split raised the worst sample of the margin by 1.0 degree and of the bandwidth by 7.7 MHz. On the split block the margin row at its old point gave 53.8 degrees at worst (commit 0e0d2ab).

Extracted capacitance
---------------------

``eisbufferlib/checks/capacitance.py`` works out the wiring capacitance of a net by hand from its drawn shapes: area and fringe to the substrate, crossings over and under other nets, side walls beside them, and the n-well under the net, each with the typical unit value of the kit's Magic technology file. ``tests/test_ssf_block.py`` holds Magic's extraction (``signoff extract``) of ``x`` and ``out`` to that estimate within 25 %, which a factor of 2 would break. The figures below came from a call of the same functions on the layout of commit 2c10903, before the resize. No command prints them and that call was not kept, so they have not been reproduced.

.. list-table::
   :header-rows: 1

   * - net
     - area and fringe
     - crossings
     - side walls
     - n-well
     - estimate
     - extracted
   * - ``x``
     - 11.28 fF
     - 0.20 fF
     - 5.24 fF
     - 0
     - 16.71 fF
     - 17.11 fF
   * - ``out``
     - 33.29 fF
     - 0.25 fF
     - 11.80 fF
     - 34.61 fF
     - 79.96 fF
     - 78.60 fF

Half of ``out`` is the n-well of M1, which sits on ``out`` because M1's body is tied to its source. Most of the rest is Cc's bottom plate to the substrate. Both are small beside the 2 pF load.

Supply rejection
----------------

At 1 MHz the supply reaches ``out`` almost only through M2's source. A supply step raises M2's source-gate voltage, and the loop can cancel the extra current only by lifting ``x`` with the supply. ``x`` moves only as fast as M1 charges Cc (``x`` to ``out``, and ``out`` barely moves), so M1 must carry a current of about jωCc times the ripple. That current needs a ripple of jωCc/gm1 on M1's source, which is ``out``. The rejection is therefore close to gm1/(ωCc), and M2's own gm drops out.

The block therefore splits the compensation capacitance. Cc, 22 x 5.3 um, runs from ``comp`` to ``out`` as before, and Cc_vdd, 22 x 11 um, runs from ``comp`` to ``vdd``. Cc_vdd drags ``x`` along with the supply by itself, so M1 has to charge only the smaller Cc. Moving the whole of Cc to ``vdd`` had cost the loop its margin (section Attempts), but with a third of the earlier capacitance still across M2 the split keeps 51.8 degrees at its lowest. After extraction the split gives 30.1 dB at fs_hot_1v62_rhigh, 0.7 V below VDD and 0.8 of the reference, against 26.3 dB before it, in the run of record (section Results).

The path study and the hand figure below were made on the block before the split, with Cc of 17 x 17 um from ``comp`` to ``out``, and were not run again on the split block. Note that the path bench counts Cc_vdd, a capacitor from ``vdd`` to another net, with the wire capacitance on ``vdd_wires``.

``benches/ssf/study/psrr/paths.py`` is a command bench that splits the supply inside a copy of the block's netlist. M2's diffusions on ``vdd`` go to a port ``m2_source``, M2's body (its n-well) to ``m2_well``, and every capacitor from a piece of ``vdd`` to another net to ``vdd_wires``. The rest stays on ``vdd``, which is the dummies and, after extraction, the resistance of the ``vdd`` wires. The deck applies the AC supply to all of them and then to one at a time, so each path is open alone while the others see a clean supply. It stops with the device named when a device touches ``vdd`` in any other way, and when it finds no finger of M1 or M2. It also checks that every pfet_01v8_lvt device has its body on ``out``, so M1's well is on ``out`` and is no path from the supply. Its configuration ``benches/ssf/study/psrr/paths.toml`` is ``signoff/ssf.toml`` with this bench added. The parts add up to the whole within 3e-6 of its magnitude.

The reference is an ideal current source from ``vdd`` in every bench, so it adds nothing there. On the chip the reference current will move with the supply through its own output conductance. The bench therefore also drives an AC current into ``ibias`` and prints the transresistance to ``out``.

The figures below are from ``signoff sim benches/ssf/study/psrr/paths.toml paths --corner tt,fs_hot_1v62_rhigh --samples 0 -j 2 --at below_vdd=0.4,0.7 --at ibias_scale=0.8,1.2 --at cload=2p``, with and without ``--schematic``, at commit 788a1b6. With every port driven the bench gives the figures of ``signoff sim signoff/ssf.toml psrr`` with the same options on the schematic to five digits. After extraction it lies within 0.04 dB of the ``psrr`` figures of ``signoff run -j 2 signoff/ssf.toml`` at that commit, because the split ties M2's sources straight to their port and drops the ``vdd`` wire between them and the pin. Each point is 0.7 V below VDD at 0.8 of the reference, the worst of the four window points at fs_hot_1v62_rhigh. At tt the two window ends at 0.8 of the reference lie within 0.02 dB of each other.

.. list-table::
   :header-rows: 1

   * - path
     - tt, schematic
     - tt, extracted
     - fs_hot_1v62_rhigh, schematic
     - fs_hot_1v62_rhigh, extracted
   * - every path (the ``psrr`` bench)
     - 29.16 dB
     - 28.65 dB
     - 26.77 dB
     - 26.31 dB
   * - M2's source alone
     - 27.21 dB
     - 26.69 dB
     - 24.72 dB
     - 24.25 dB
   * - M2's n-well alone
     - 41.16 dB
     - 40.65 dB
     - 38.26 dB
     - 37.80 dB
   * - the rest of ``vdd`` and the wire capacitance to it
     - none
     - 82.2 dB
     - none
     - 80.8 dB
   * - M1's n-well
     - on ``out``
     - on ``out``
     - on ``out``
     - on ``out``
   * - reference current into ``ibias``
     - 14.2 kohm
     - 14.3 kohm
     - 16.5 kohm
     - 16.6 kohm

M2's source alone is about 2 dB worse than every path together. With the well held, a rise of the source also forward-biases M2's source against its body, and the body effect (gmbs2 of 84 uS beside gm2 of 322 uS at fs_hot_1v62_rhigh) adds to the current. The well path takes that share back, since the well and the source move together on the chip. The sinks sit between ``x`` or ``out`` and ``vss``, which carries no ripple in these benches. The extraction has no substrate resistance, so coupling through the substrate was not examined.

For the reference, 16.5 kohm means that a reference whose current moves by 1.9 uA per volt of supply would by itself bring the rejection to 30 dB at fs_hot_1v62_rhigh. A reference for this block should therefore have an output resistance above about 520 kohm towards ``vdd`` at 1 MHz, or a filter to the same effect. With Cc split the block meets 30 dB with only 0.1 dB to spare, so any supply dependence of the reference takes the figure under 30 dB. The transresistance was not measured on the split block.

Before the resize the same command, on the uncommitted tree over commit f7805f4, gave 24.89 dB on the schematic and 24.57 dB after extraction at fs_hot_1v62_rhigh, with M2's source alone at 22.50 dB and its n-well at 36.04 dB after extraction. That run has not been reproduced. The resize raised gm1 there from 82.4 to 112.1 uS and Cc with high passives from 0.588 to 0.663 pF, so the hand figure below rose by 1.6 dB, and the schematic rose by 1.9 dB.

Hand figure
~~~~~~~~~~~

The estimate gm1/(ωCc) takes gm1 from the bench's operating point (the sum over M1's fingers) and Cc from the passive corners of the sizing code (0.588 pF typical and 0.663 pF with high passives).

.. list-table::
   :header-rows: 1

   * - point
     - gm1
     - Cc
     - gm1/(ωCc) at 1 MHz
     - run, schematic
     - ratio
   * - tt, 0.7 V, 0.8
     - 131.9 uS
     - 0.588 pF
     - 31.05 dB
     - 29.16 dB
     - 1.24
   * - fs_hot_1v62_rhigh, 0.7 V, 0.8
     - 112.1 uS
     - 0.663 pF
     - 28.60 dB
     - 26.77 dB
     - 1.23

The estimate reads high by 24 % and 23 %, well inside a factor of 2. It leaves out the rest of the capacitance at ``x`` that M1 must also charge (Cgd of M2, and the drains of M1 and of the sink at ``x``). The worst point is the one with the least gm1, which is M1 at 0.8 of the reference and hot.

Attempts
~~~~~~~~

Two design attempts have been run on the stretch row. The first was made before the resize and on the schematic only, and it counts here although it was not run again on the resized block. The second is the split of Cc, adopted at commit ad83f76.

.. list-table::
   :header-rows: 1

   * - Row
     - Change
     - Reason
     - Figures
     - Run
     - Adopted
   * - psrr
     - Cc's bottom plate moved from ``out`` to ``vdd`` in the schematic netlist, on the block before the resize (M1 12 x 5/2 um, Cc 16 x 16 um); the layout was not redrawn
     - Cc on ``vdd`` pulls ``x`` along with the supply, so M1 no longer charges it
     - psrr 29.22 dB at worst (sf_cold_1v62_rhigh, 0.4 V, 1.2), pm 35.0 deg at ff_hot_low with ten points under 45 deg, bw 42.8 MHz; rout, gain, input level and idd unchanged
     - ``benches/ssf/study/psrr/cc_to_vdd.sh``, ``signoff sim signoff/ssf.toml BENCH -j 2 --schematic --samples 0`` at every corner, on the uncommitted tree over commit f7805f4; made before the resize and not run again
     - no, the phase margin misses its row
   * - psrr
     - Cc split into Cc of 22 x 5.3 um to ``out`` and Cc_vdd of 22 x 11 um to ``vdd`` from the same ``comp`` node, laid out with Cc_vdd above Cc; the sink units widened from 3/2 to 4/2 um in the same change (area 1755.2 to 1979.1 um2)
     - keep enough Miller capacitance on ``out`` for the margin while Cc_vdd moves ``x`` with the supply
     - after extraction psrr 30.11 dB at fs_hot_1v62_rhigh, 0.7 V, 0.8 (30.56 dB on the schematic); pm 52.5 deg, rout_corners 73.0 ohm, bw 32.3 MHz, gain 0.9823, input level 0.165 V, idd 81.9 uA, startup 0.21 us, all inside their goals
     - ``benches/ssf/study/psrr/attempt.sh benches/ssf/study/psrr/cc_split.patch`` at commit 682bc48, after extraction and on the schematic at every corner of ``signoff/ssf.toml`` (4 min 31 s on two processes); then ``signoff run -j 2 signoff/ssf.toml`` at commit 0e0d2ab, ``SIGNOFF PASS``
     - yes, at commit ad83f76, with the line's crossings still open (below)

The split meets the row with only 0.1 dB to spare. The hand estimate with Cc alone, about 0.27 pF with high passives (scaled by area and perimeter from the 0.663 pF of 17 x 17 um), and the same gm1 of 112.1 uS gives 36.3 dB, 5.7 dB above the schematic run. With the Miller capacitance down to about a third, the rest of the capacitance at ``x`` and the loop gain left at 1 MHz are no longer small beside it, and the path study was not run on the split block to separate them. The run does not separate the wider sink units from the split either. Across the corners the wider units lowered the output resistance where the sink at ``x`` is close to triode (57.0 against 62.3 ohm at sf_cold_1v62_rhigh, 0.4 V, 1.2) and raised the supply current by 0.7 uA.

The adoption is not complete in one respect. The delay line holds the follower's extracted netlist, so the line's crossings were run again, ``signoff run -j 1 signoff/delay_line_crossings.toml`` at commit 0e0d2ab. It was stopped after 62 min 32 s in its faults, once its spec check had ended with an error: at fs_hot_1v98_rhigh, fs_hot_1v98_rlow and sf_hot_1v98_rhigh ngspice printed ``out of range`` in the body of Rz while the servo searched for the operating point, recovered by gmin stepping and finished, but signoff takes no value from a run with an error. The tuning ratios printed there (1.5080 at worst, at sf_hot_1v98_rhigh) lie within 0.0001 of those of the unsplit follower, which runs clean at the same three crossings (``signoff sim signoff/delay_line_crossings.toml delay --corner fs_hot_1v98_rhigh,fs_hot_1v98_rlow,sf_hot_1v98_rhigh --samples 0 -j 1`` on a copy of commit 7640e55). Every other row of the line that the run judged held, with 30 mismatch samples at tt (stage spread 0.129 at worst). The miss stands on ``signoff/pending`` as ``project:delay_line:crossings_split``. The same command on a copy of commit 90da3a7 with the sink units set back to 3/2 um in the size table, Cc still split, ran clean at the three crossings, with the same ratios, so the error comes with the wider sink units and the layout they bring, not with the split as such. That variant has not been signed off, and its crossings have not been run.

The line's own configuration holds with the split follower. ``signoff run -j 2 signoff/delay_line.toml`` at commit 6658d2a ended ``SIGNOFF PASS`` in 28 min 51 s on two processes, with both faults caught, the tuning ratio at least 1.508 (sf_hot_1v98_rlow) and the stage spread with 30 mismatch samples at tt at most 0.129. Its stretch rows print as on ``signoff/pending`` before the split (reach_fast 13.5 ns at ss_hot, stage_spread_corners 0.359 at fs_hot_1v62_rhigh, replica_fast -21 mV at sf_cold_1v98_rlow).

``benches/ssf/study/psrr/m1_share.patch`` gives M1 four units of the reference in place of two and the output sink eight in place of ten, so M1 carries twice its current. It was written as the next attempt and follows the split block, but it was not run, since the split met the row.

The first attempt, in detail: before the resize, following the estimate, we moved Cc's terminal from ``out`` to ``vdd``, so that Cc itself pulls ``x`` along with the supply and M1 no longer has to. ``benches/ssf/study/psrr/cc_to_vdd.sh`` builds a scratch copy of the project, moves that terminal in the schematic netlist (the layout is not redrawn), and runs the loop, zout, ac, op, psrr and startup benches with ``signoff sim signoff/ssf.toml BENCH -j 2 --schematic --samples 0`` at every corner of ``signoff/ssf.toml``. The block as it then stood was run with the same commands. Both runs were on the uncommitted tree over commit f7805f4 and have not been reproduced. The study rebuilds a copy of the project and runs six benches at every corner on it and on the block, a long run that was not repeated, and the attempt was not made again on the resized block.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - block before the resize
     - Cc to ``vdd``
   * - psrr
     - 30 dB (stretch)
     - 24.89 dB at fs_hot_1v62_rhigh, 0.7 V, 0.8
     - 29.22 dB at sf_cold_1v62_rhigh, 0.4 V, 1.2
   * - pm
     - 45 deg
     - 52.60 deg at fs_cold_1v98_rhigh, 0.7 V, 1.2
     - 35.01 deg at ff_hot_low, 0.7 V, 0.8
   * - rout_corners
     - 100 ohm
     - 100.22 ohm at fs_hot_1v62_rhigh, 0.7 V, 0.8
     - 100.22 ohm at the same point
   * - bw
     - 20 MHz
     - 22.24 MHz at fs_hot_1v62_rhigh, 0.4 V, 0.8
     - 42.76 MHz at ff_hot_low, 0.4 V, 0.8
   * - gain
     - 0.85
     - 0.9737 at fs_hot_1v62_rhigh, 0.7 V, 0.8
     - 0.9737 at the same point
   * - input_level
     - 0.1 V
     - 0.1151 V at sf_cold_1v62_rhigh, 0.7 V, 1.2
     - 0.1151 V at the same point
   * - idd_corners
     - 100 uA
     - 80.55 uA at ff_cold, 0.4 V, 1.2
     - 80.55 uA at the same point
   * - startup
     - 10 us
     - 112.5 ns at sf_cold_1v62_rhigh
     - 116.4 ns at sf_cold_1v62_rhigh

The change raised the worst rejection by 4.3 dB, and 2 of the 48 points stayed under 30 dB (29.83 dB at fs_hot_1v62_rhigh, 0.7 V, 0.8). It cost the loop its margin with low passives. Ten points fell under 45 degrees, all at ff_cold, ff_hot_low and ss_hot_rlow, so the attempt did not keep every binding row and was not adopted. No Rz was tried with Cc on ``vdd``. The three corners that the attempt was first tried on (fs_hot_1v62_rhigh, fs_cold_1v98_rhigh and ff_hot_low_chigh) all have high passives and kept 47.7 degrees or more. Note that the block before the resize also missed rout_corners by 0.22 ohm on the schematic.

Rings and faults
----------------

The ring check reads ``build/gds/eis_ssf.gds`` and finds seven rings: the n-tap and p-tap rings of M1 and of M2, the p-tap rings of the sinks and of Rz, and the block's own ring, which must hold every diffusion and every n-tap ring. In a block each primitive's ring is looked for only inside that primitive's box, so the block's ring cannot stand in for a missing one.

.. list-table::
   :header-rows: 1

   * - fault
     - planted as
     - caught by, in the run of record
   * - ``quarter_feedback``
     - M2 at a quarter of its width in the size table
     - ``spec:rout``, 1161.3 ohm at tt, 0.4 V below VDD, 1.2 of the reference, with all 120 samples over the limit
   * - ``quarter_feedback_corners``
     - the same patch
     - ``spec:rout_corners``, over 100 ohm at 35 of the 48 points and no figure at 2 more
   * - ``guard_ring_removed``
     - M1's n-tap ring dropped, in the M1 cell and in the block
     - ``lvs:eis_ssf``, where M1's well floats with three bodies on it
   * - ``block_ring_removed``
     - the block's ring not drawn
     - the ring check, which prints ``FAIL eis_ssf p-tap ring (vss) of the block``

With the quarter-width fault the servo of the ``zout`` bench cannot bring the output into the window at ss_cold and at sf_cold_1v62_rhigh, both 0.4 V below VDD and 1.2 of the reference, so those points print no figure. The sizing code finds no operating point for M2 there either (Super source follower, schematic level, section Quarter-width feedback device).

LEF
---

``make all`` writes the block's LEF, ``build/lef/eis_ssf.lef``, from the built GDS with Magic's ``lef write -pinonly -nomaster`` (``tools/lef.tcl``). Each pin is the pin shape drawn for it, and the rest of every net is written as obstruction. The wells are left out. The script first sets each port's class and use, which Magic writes as the pin's DIRECTION and USE, and then heads the file with a comment that says it is generated. Positions below are from the macro's lower-left corner, as OpenROAD places it.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - shape
     - direction
     - use
   * - ``vdd``
     - met3
     - 45.725 x 2 um on the top edge, x from 6.84 to 52.565 um
     - INOUT
     - POWER
   * - ``vss``
     - met3
     - 31.425 x 2 um on the bottom edge, x from 0.125 to 31.55 um
     - INOUT
     - GROUND
   * - ``in``
     - met2
     - 0.26 x 0.6 um on the top edge, x from 5.58 um
     - INPUT
     - ANALOG
   * - ``out``
     - met3
     - 1.4 x 1 um on the right edge, y from 9.56 um
     - OUTPUT
     - ANALOG
   * - ``ibias``
     - met2
     - 0.26 x 0.6 um on the bottom edge, x from 32.55 um
     - INPUT
     - ANALOG

The supply stripes are sized for a router's straps, not for the current. The block draws at most about 100 uA, which met3 would carry in a small fraction of its 0.3 um minimum width. At 2 um, a 1.6 um met4 strap, as in the usual sky130 power grid, lands an array of via3s where it crosses a stripe, and the stripe stays under the 3 um at which met3 needs its wider spacing. A met3 strap can also join a stripe along the edge. The block has no met4 left of x = 39 um, so a vertical met4 strap between x = 6.84 and 31.55 um crosses both stripes. Note that such a strap passes over M1 and the sinks. Each stripe ends 1 um short of the signal pin beside it, to leave the router room to reach that pin.

Magic draws pwell 130 nm around the p-taps of a GDS it reads, so its own box of the cell reaches 5 nm past the drawn one on the left. The Makefile therefore hands the script the box that KLayout reads from the GDS, and the LEF is exactly as large as the layout, 78.165 by 25.32 um in ``signoff run -j 2 signoff/ssf.toml`` at commit 0e0d2ab. The committed copy ``lef/eis_ssf.lef`` must equal a fresh one (signoff's rebuilt check), and signoff's lef check holds its size, each pin on its own net's metal and all metal under a pin or an obstruction.

``tests/test_lef.py`` reads the committed LEF into OpenROAD with the kit's technology LEF, as a place-and-route user would. ``tools/place_ssf.tcl`` places the macro in a die with a 10 um margin and reports its size and, for each pin, the use and direction that OpenROAD read and every shape where it landed. The test holds the size to the GDS within 1 nm, the five pins to the uses and directions of the table, and every shape of ``vdd`` and ``vss`` to the macro's edge (within the same 1 nm) and to a width of at least 2 um. It also reads ``tests/cases/eis_ssf_vss_without_use.lef``, the committed LEF with the USE line of ``vss`` left out, and the check must report ``vss`` as a SIGNAL pin.
