Super source follower, layout
=============================

The block ``eis_ssf`` is drawn by ``eisbufferlib/blocks/ssf.py`` from the library's primitives, with every size taken from the size table that the schematic reads. ``make`` writes it to ``build/gds/eis_ssf.gds`` as one flat cell, and its subcircuit to ``build/spice/eis_ssf.spice``, written from the size table and never from the layout. The block measures 64.93 x 22.26 um, 1445.2 um2 against the 2500 um2 of the area row.

.. image:: ssf_floorplan.png
   :alt: Floorplan of eis_ssf

The picture was drawn from the GDS of commit 485d721 by ``python doc/ssf_floorplan.py``, which names each part from the block's own placement and prints the commit below the block. The script writes ``build/doc/ssf_floorplan.png``, and that file is copied over this one when the layout changes. It stops with an error when the GDS is not the one that the checkout draws, to avoid names placed on the wrong shapes.

Floorplan
---------

M1 and M2 sit side by side in the top row. Both are flipped, so their drain and source tracks face a routing channel across the middle of the block and their gate tracks face the top edge. The sink mirror and Rz sit in the bottom row with their drains facing the same channel, and Cc stands at the right, lifted by 3 um so that the met4 from Rz can pass under it to the top plate. A p-tap ring on ``vss`` surrounds the whole block, and the rings of the primitives are tied to it on met1 at its top and bottom bars.

.. list-table::
   :header-rows: 1

   * - part
     - primitive
     - contents
   * - M1
     - device array
     - pfet_01v8_lvt, 12 fingers of 5/2 um and a dummy at each end, in its own n-well with its n-tap ring on ``out`` and a p-tap ring outside
   * - M2
     - device array
     - pfet_01v8, 4 fingers of 3/0.5 um and a dummy at each end, in its own n-well with its n-tap ring on ``vdd`` and a p-tap ring outside
   * - sinks
     - single-finger mirror
     - nfet_01v8 of 2/2 um, the diode M5, the two fingers of M3 and the ten of M4 in one row, with a dummy at each end and a p-tap ring
   * - Cc
     - MIM array
     - one cap_mim_m3_1 of 16 x 16 um, bottom plate on ``out``
   * - Rz
     - resistor string
     - one res_xhigh_po of 0.35 x 1.5 um in a p-tap ring, from ``x`` to the top plate of Cc

The sink mirror uses units of one finger, because the size table gives the diode a single 2/2 um device and the schematic draws every unit as one. ``plan_finger_mirror`` pairs the units of each output around a shared drain, so M3 is one pair and M4 five, and interdigitates the pairs. The diode is the one odd unit, and it stands at the left end with its drain outwards. The dummy beside it has that drain on both sides, so it is shorted and carries no current.

Pins
----

Every pin is labelled on metal at the edge of the block.

.. list-table::
   :header-rows: 1

   * - pin
     - metal
     - edge
   * - ``vdd``
     - met2
     - top, above M2
   * - ``in``
     - met2
     - top, above the left end of M1
   * - ``ibias``
     - met2
     - bottom, below the sinks
   * - ``vss``
     - met1
     - bottom, the tie strip of the block's ring
   * - ``out``
     - met3
     - right, on the bottom plate of Cc

Routing
-------

Two met1 buses cross the channel, ``out`` below ``x``. Every track of a device reaches its bus by a met2 jumper with a via1 at each end, and a jumper may cross any other met1 track on its way. M2's drain reaches the ``out`` bus over four vias, and the bus reaches Cc's bottom plate through a stack of two via1 and two via2 and a met3 tab. Rz's far end climbs a via stack to met4 and runs under Cc into the arm of its top plate.

M1's source does not join the ``out`` bus. It senses ``out`` on a met3 line of its own, which joins the bottom plate of Cc beside the ``out`` pin. The loop then holds the voltage at the plate, and the wire from M2's drain to the plate lies inside the loop.

The block was first drawn with M1's source on the bus near M2. That connection is kept as a study variant, ``benches/ssf/study/sense_on_bus.patch``, and ``benches/ssf/study/sense_on_bus.sh`` applies it to a scratch copy of the project, builds the copy and the unpatched project, and runs ``signoff sim signoff/ssf.toml zout --samples 0`` on both. On the uncommitted tree over commit 16228cd the worst output resistance after extraction is 82.5 ohm with the bus connection and 78.0 ohm (77.97) with the sense line, both at ff_hot_low_chigh with the output 0.7 V below VDD and 0.8 of the reference. The schematic gives 77.2 ohm there, so the bus connection would miss the 80 ohm budget (Super source follower, schematic level, section Budgets), which the sense line holds.

The output resistance row is 100 ohm, so the configuration extracts wire resistance (``parasitics = "rc"``), and every bench runs on that netlist. Magic then names each net only by its located pieces, such as ``x__a_1364_2544t15``. The probe takes every such piece of ``x`` as ``x``, moves all four fingers of M2 onto the probe net, and joins the probe's ``x`` side to the piece under the first finger. The other pieces still reach it through the extracted wires.

Results
-------

``signoff run signoff/ssf.toml`` at commit 2c10903 ends with ``SIGNOFF PASS``. drc, lvs and pex pass, and every row was measured on the extracted netlist at every corner, window point and reference level, with the mismatch samples that the specification asks for. The run took 4 min 17 s with its processes held to two cores.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - extracted
     - schematic (867710f)
     - where, on the extracted netlist
   * - gain
     - at least 0.85
     - 0.982
     - 0.981
     - ff_hot_low_chigh, 0.7 V below VDD, 0.8 of the reference
   * - rout (30 samples at tt)
     - at most 100 ohm
     - 40.3 ohm
     - 39.6 ohm
     - tt, 0.7 V below VDD, 0.8 of the reference
   * - rout_corners
     - at most 100 ohm
     - 78.0 ohm
     - 77.2 ohm
     - ff_hot_low_chigh, 0.7 V below VDD, 0.8 of the reference
   * - pm
     - at least 45 deg
     - 51.7 deg
     - 52.1 deg
     - ff_cold_rhigh, 0.7 V below VDD, 1.2 of the reference
   * - bw
     - at least 20 MHz
     - 22.2 MHz
     - 22.7 MHz
     - ff_hot_low_chigh, 0.4 V below VDD, 0.8 of the reference
   * - idd (30 samples at tt)
     - at most 100 uA
     - 82.7 uA
     - 81.6 uA
     - tt, 0.4 V below VDD, 1.2 of the reference
   * - idd_corners
     - at most 100 uA
     - 80.7 uA
     - 80.5 uA
     - ff_cold, 0.4 V below VDD, 1.2 of the reference
   * - idd_ff_cold (30 samples)
     - at most 100 uA
     - 84.2 uA
     -
     - ff_cold, 0.4 V below VDD, 1.2 of the reference
   * - idd_ss_cold_high (30 samples)
     - at most 100 uA
     - 83.8 uA
     - 82.6 uA
     - ss_cold_high, 0.4 V below VDD, 1.2 of the reference
   * - input_level
     - at least 0.1 V
     - 0.167 V
     - 0.167 V
     - ss_cold, 0.7 V below VDD, 1.2 of the reference
   * - startup
     - at most 10 us
     - 0.10 us
     - 0.10 us
     - ss_hot, 0.8 of the reference
   * - area
     - at most 2500 um2
     - 1445.2 um2
     - 
     - the bounding box
   * - psrr (stretch)
     - at least 30 dB
     - 25.4 dB
     - 25.5 dB
     - ff_hot_low_chigh, 0.7 V below VDD, 0.8 of the reference

Every budget holds after extraction (Super source follower, schematic level, section Budgets). The output resistance is 78.0 ohm against 80 ohm, the margin 51.7 degrees against 50 degrees, the bandwidth at ff_hot_low_chigh 22.2 MHz against 22 MHz, the supply current with mismatch 84.2 uA at ff_cold against 90 uA (row ``idd_ff_cold``, added after the table's run, in the ``.ci/run`` at commit 76e18dd), and the gain 0.982 against 0.97. The stretch row psrr is missed and stays on ``signoff/pending``.

By corner, each figure the worst over both window ends and both reference levels, without mismatch:

.. list-table::
   :header-rows: 1

   * - corner
     - gain
     - bw (MHz)
     - rout (ohm)
     - idd (uA)
     - input (V)
     - pm (deg)
     - settle (us)
     - psrr (dB)
   * - tt
     - 0.992
     - 29.3
     - 39.5
     - 79.7
     - 0.535
     - 54.5
     - 0.00
     - 28.4
   * - ss_hot
     - 0.987
     - 22.9
     - 64.2
     - 79.0
     - 0.434
     - 55.9
     - 0.10
     - 26.1
   * - ss_cold
     - 0.993
     - 34.9
     - 59.5
     - 78.8
     - 0.167
     - 55.6
     - 0.05
     - 28.3
   * - ff_cold
     - 0.993
     - 37.3
     - 30.3
     - 80.7
     - 0.683
     - 52.9
     - 0.00
     - 30.5
   * - ff_hot_low
     - 0.982
     - 26.6
     - 77.4
     - 79.2
     - 0.594
     - 52.3
     - 0.00
     - 26.9
   * - ss_hot_rlow
     - 0.987
     - 27.4
     - 56.2
     - 80.1
     - 0.791
     - 52.2
     - 0.00
     - 28.1
   * - ff_cold_rhigh
     - 0.993
     - 34.7
     - 30.8
     - 80.7
     - 0.683
     - 51.7
     - 0.00
     - 28.7
   * - ff_hot_low_chigh
     - 0.982
     - 22.2
     - 78.0
     - 79.2
     - 0.594
     - 55.2
     - 0.10
     - 25.4
   * - ss_cold_high
     - 0.993
     - 36.8
     - 30.8
     - 80.4
     - 0.524
     - 53.4
     - 0.00
     - 29.2

The probe was checked on the extracted block by the two other views of the same loop (Super source follower, schematic level, section Phase margin). ``signoff run signoff/ssf.toml``, in the uncommitted tree over commit 16228cd, ended with ``SIGNOFF PASS`` and gave the lowest margin, 51.74 degrees, at ff_cold_rhigh with the output 0.7 V below VDD and 1.2 of the reference. On the extracted netlist that this run left in ``build/signoff/ssf/netlists``, ``SSF_NETLIST=build/signoff/ssf/netlists/eis_ssf.spice .venv/bin/python -m pytest -q -rA tests/test_probe.py -k agrees`` passed and printed the figures below. The replica of the LC break sits on the piece of ``x`` under the first finger, as the probe's ``x`` side does.

.. list-table::
   :header-rows: 1

   * - view
     - tt, 0.55 V below VDD
     - ff_cold_rhigh, 0.7 V below VDD, 1.2 of the reference
   * - Tian probe
     - 56.14 deg at 48.91 MHz
     - 51.72 deg at 74.30 MHz
   * - LC break with the replica
     - 56.04 deg at 48.85 MHz
     - 51.55 deg at 74.11 MHz
   * - output impedance
     - 57.77 deg at 52.21 MHz
     - 52.67 deg at 79.16 MHz
   * - peak of the output impedance
     - 1431 ohm
     - 944 ohm
   * - closed-loop peaking, read as two-pole
     - 1.243, so 47.66 deg
     - 1.192, so 49.99 deg

The LC break stays within 0.2 degree and 0.3 % of the crossing. The output view reads 1.6 and 1.0 degrees high and 6.7 % and 6.5 % of the crossing high, inside the 2 degrees and 15 % that the tests hold on the schematic. As on the schematic, the two-pole reading of the peaking falls short of the probe at tt.

Extracted capacitance
---------------------

``eisbufferlib/checks/capacitance.py`` works out the wiring capacitance of a net by hand from its drawn shapes: area and fringe to the substrate, crossings over and under other nets, side walls beside them, and the n-well under the net, each with the typical unit value of the kit's Magic technology file. ``tests/test_ssf_block.py`` holds Magic's extraction (``signoff extract``) of ``x`` and ``out`` to that estimate within 25 %, which a factor of 2 would break. The figures below came from a call of the same functions on the layout of commit 2c10903. No command prints them and that call was not kept, so they have not been reproduced.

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

``benches/ssf/study/psrr/paths.py`` is a command bench that splits the supply inside a copy of the block's netlist. M2's diffusions on ``vdd`` go to a port ``m2_source``, M2's body (its n-well) to ``m2_well``, and every capacitor from a piece of ``vdd`` to another net to ``vdd_wires``. The rest stays on ``vdd``, which is the dummies and, after extraction, the resistance of the ``vdd`` wires. The deck applies the AC supply to all of them and then to one at a time, so each path is open alone while the others see a clean supply. It stops with the device named when a device touches ``vdd`` in any other way, and when it finds no finger of M1 or M2. It also checks that every pfet_01v8_lvt device has its body on ``out``, so M1's well is on ``out`` and is no path from the supply. Its configuration ``benches/ssf/study/psrr/paths.toml`` is ``signoff/ssf.toml`` with this bench added. The run with every port driven gives exactly the figures of the ``psrr`` bench on the schematic. After extraction it reads up to 0.1 dB lower, because the split ties M2's sources straight to their port and drops the ``vdd`` wire between them and the pin. The parts add up to the whole within 2e-6 of its magnitude.

The reference is an ideal current source from ``vdd`` in every bench, so it adds nothing there. On the chip the reference current will move with the supply through its own output conductance. The bench therefore also drives an AC current into ``ibias`` and prints the transresistance to ``out``.

The figures below are from ``signoff sim benches/ssf/study/psrr/paths.toml paths --corner tt,fs_hot_1v62_rhigh --samples 0 -j 2 --at below_vdd=0.4,0.7 --at ibias_scale=0.8,1.2 --at cload=2p``, with and without ``--schematic``, on the uncommitted tree over commit f7805f4. Each point is 0.7 V below VDD at 0.8 of the reference, the worst of the four window points at both corners.

.. list-table::
   :header-rows: 1

   * - path
     - tt, schematic
     - tt, extracted
     - fs_hot_1v62_rhigh, schematic
     - fs_hot_1v62_rhigh, extracted
   * - every path (the ``psrr`` bench)
     - 28.82 dB
     - 28.38 dB
     - 24.89 dB
     - 24.57 dB
   * - M2's source alone
     - 26.85 dB
     - 26.39 dB
     - 22.84 dB
     - 22.50 dB
   * - M2's n-well alone
     - 40.69 dB
     - 40.25 dB
     - 36.37 dB
     - 36.04 dB
   * - the rest of ``vdd`` and the wire capacitance to it
     - none
     - 79.9 dB
     - none
     - 78.2 dB
   * - M1's n-well
     - on ``out``
     - on ``out``
     - on ``out``
     - on ``out``
   * - reference current into ``ibias``
     - 18.6 kohm
     - 18.7 kohm
     - 22.1 kohm
     - 22.2 kohm

M2's source alone is about 2 dB worse than every path together. With the well held, a rise of the source also forward-biases M2's source against its body, and the body effect (gmbs2 of 84 uS beside gm2 of 321 uS at fs_hot_1v62_rhigh) adds to the current. The well path takes that share back, since the well and the source move together on the chip. The sinks sit between ``x`` or ``out`` and ``vss``, which carries no ripple in these benches. The extraction has no substrate resistance, so coupling through the substrate was not examined.

For the reference, 22.1 kohm means that a reference whose current moves by 1.43 uA per volt of supply would by itself bring the rejection to 30 dB at fs_hot_1v62_rhigh. A reference for this block should therefore have an output resistance above about 700 kohm towards ``vdd`` at 1 MHz, or a filter to the same effect.

Hand figure
~~~~~~~~~~~

The estimate gm1/(ωCc) takes gm1 from the bench's operating point (the sum over M1's fingers) and Cc from the passive corners of the sizing code (0.522 pF typical and 0.588 pF with high passives).

.. list-table::
   :header-rows: 1

   * - point
     - gm1
     - Cc
     - gm1/(ωCc) at 1 MHz
     - run, schematic
     - ratio
   * - tt, 0.7 V, 0.8
     - 102.7 uS
     - 0.522 pF
     - 29.91 dB
     - 28.82 dB
     - 1.13
   * - fs_hot_1v62_rhigh, 0.7 V, 0.8
     - 82.4 uS
     - 0.588 pF
     - 26.96 dB
     - 24.89 dB
     - 1.27

The estimate reads high by 13 % and 27 %, well inside a factor of 2. It leaves out the rest of the capacitance at ``x`` that M1 must also charge (Cgd of M2, and the drains of M1 and of the sink at ``x``). The worst point is the one with the least gm1, which is M1 at 0.8 of the reference and hot.

Attempt on the stretch row
~~~~~~~~~~~~~~~~~~~~~~~~~~

Following the estimate, we moved Cc's terminal from ``out`` to ``vdd``, so that Cc itself pulls ``x`` along with the supply and M1 no longer has to. ``benches/ssf/study/psrr/cc_to_vdd.sh`` builds a scratch copy of the project, moves that terminal in the schematic netlist (the layout is not redrawn), and runs the loop, zout, ac, op, psrr and startup benches with ``signoff sim signoff/ssf.toml BENCH -j 2 --schematic --samples 0`` at every corner of ``signoff/ssf.toml``. The block as it stands was run with the same commands. Both runs are on the uncommitted tree over commit f7805f4.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - block as it stands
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

The change raises the worst rejection by 4.3 dB, and 2 of the 48 points stay under 30 dB (29.83 dB remains at fs_hot_1v62_rhigh, 0.7 V, 0.8). It costs the loop its margin with low passives. Ten points fall under 45 degrees, all at ff_cold, ff_hot_low and ss_hot_rlow, so the attempt does not keep every binding row and is not adopted. No Rz was tried with Cc on ``vdd``. The three corners that the attempt was first tried on (fs_hot_1v62_rhigh, fs_cold_1v98_rhigh and ff_hot_low_chigh) all have high passives and kept 47.7 degrees or more. Note that the block as it stands also misses rout_corners by 0.22 ohm on the schematic.

Rings and faults
----------------

The ring check reads ``build/gds/eis_ssf.gds`` and finds seven rings: the n-tap and p-tap rings of M1 and of M2, the p-tap rings of the sinks and of Rz, and the block's own ring, which must hold every diffusion and every n-tap ring. In a block each primitive's ring is looked for only inside that primitive's box, so the block's ring cannot stand in for a missing one.

.. list-table::
   :header-rows: 1

   * - fault
     - planted as
     - caught by, in the run at 2c10903
   * - ``quarter_feedback``
     - M2 at a quarter of its width in the size table
     - ``spec:rout``, 1551.5 ohm at tt, 0.4 V below VDD, 1.2 of the reference, with 90 of 120 samples over the limit
   * - ``quarter_feedback_corners``
     - the same patch
     - ``spec:rout_corners``
   * - ``guard_ring_removed``
     - M1's n-tap ring dropped, in the M1 cell and in the block
     - ``lvs:eis_ssf``, where M1's well floats with three bodies on it
   * - ``block_ring_removed``
     - the block's ring not drawn
     - the ring check, which prints ``FAIL eis_ssf p-tap ring (vss) of the block``

With the quarter-width fault the servo of the ``zout`` bench cannot bring the output into the window at ss_cold, 0.4 V below VDD and 1.2 of the reference, so that point prints no figure.
