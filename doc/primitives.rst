Primitives
==========

Every cell is drawn in integer nanometres on the 5 nm grid, with its lower left diffusion corner at the origin. Parameters are given in micrometres and checked before anything is drawn. A width or length under the kit minimum, a value off the grid, a finger count that is not a positive whole number, an unknown device or an unknown kit raises ``DesignRuleError``, which carries the rule name and the value.

Device rows
-----------

A row is a list of gate nets, one per finger, and a list of diffusion nets, one more than the fingers. Neighbouring fingers share their diffusion. A dummy finger has no gate net of its own, and its gate is tied to the ring around the row.

Each diffusion gap carries a column of licons and an li strap that runs up past the poly end caps to a met1 track of its net. Each gate ends below the diffusion in a poly pad with one licon under npc, and an li strap runs down to a met1 track of the gate net. Tracks are 0.23 um wide on a 0.4 um pitch, one per net and side, so the first track above and below is the one nearest the devices. A dummy's pad strap instead runs down to the inner ring.

A gate net that is also a diffusion net, as in a diode-connected device, has a track on each side of the row. A met2 strap joins the two across the row, on a via at each end, at the net's diffusion contact nearest the middle of its gates. The via pads are 0.26 um across, 0.015 um proud of the track on each side, which leaves 0.155 um to the next track.

The finger pitch is the gate length plus 0.28 um (two licon.11 spacings and a licon). Below a gate length of 0.27 um the poly pad is wider than the gate, and the gap grows to keep poly.2 between neighbouring pads.

The generators ``nfet_01v8``, ``pfet_01v8`` and ``pfet_01v8_lvt`` in ``eisbufferlib.devices.mos`` draw one device of alternating sources and drains. The lvt device gets lvtn 0.18 um around its diffusion.

Arrays and rings
----------------

``plan_array`` lays out one or more units on a common source ``s``. One unit has nets ``d`` and ``g`` and any finger count (``eis_pfet_min`` has three). More units have ``d1``, ``g1`` and so on, and each needs an even finger count. An n-type array sits in a p-tap ring, which is its body and the ``vss`` pin. A p-type array sits in its own n-well with an n-tap ring, and the ring is tied to the body net (the source by default) by running that net's track out over the ring. A body net that the row does not have, such as ``vdd`` under an inverter's PMOS whose source is a starved node, gets a met1 tie strip on the ring's top bar, named after it. A p-tap ring 0.45 um outside the n-tap ring carries ``vss``. ``draw_array(..., tie_body=True)`` also ties an n-type row's ``vss`` track to its p-tap ring, as the delay line draws its starving NMOS.

Rings are 0.34 um of tap and li, with licons on the grid and kept 0.12 um from each bar end, and their implant extends 0.125 um on both sides. ``ptap_ring``, ``ntap_ring`` and ``nested_rings`` draw them alone around an opening of any width and height from 1 um.

In ``nested_rings`` the gap from the n-tap to the p-tap is given in um, 0.45 by default, and must be at least 0.31 um, the n-well's 0.18 um over the n-tap (difftap.10) plus 0.13 um from the n-well to the p-tap (difftap.11). Because signoff's lvs refuses a schematic that holds no device, the opening can hold one ``pfet_01v8`` or ``pfet_01v8_lvt`` as a single row, with its body on the n-well (``vdd``), pins ``d``, ``g`` and ``s``, and the same margins to the ring as in the arrays (``nested_rings_subckt`` and ``nested_ring_plan`` give its subcircuit and ring plan).

Current mirrors
---------------

``plan_mirror`` in ``eisbufferlib.primitives.current_mirror`` takes a list of whole-number ratios, the first of them the diode-connected reference, and draws ``units`` units for each step of ratio. Every unit is one device of an even finger count on the common source ``s``, and every gate is on ``ref``. The reference's drain is ``ref`` too, and the outputs' drains are ``out1``, ``out2`` and so on. The ports are ``ref``, the outputs, ``s`` and ``vss``. ``draw_array`` draws the plan with its dummies, at least one at each end, and the rings of the arrays above: a p-tap ring on ``vss`` around an n-type mirror, and around a p-type one an n-well with an n-tap ring on ``s`` and a p-tap ring outside.

Each device gives half its units to each side of the row's middle, and the two sides mirror each other, so the centroids meet in the middle. Within a side the devices are spread in proportion to their counts. The units left over by odd counts go in the middle, the reference's at the centre. The centroids all meet when at most one count is odd: 1:2:10 gives ``B B A B B B R B B B A B B`` (R the reference, A and B the outputs), and 1:1 drawn as two units each gives ``R O O R``. With more odd counts the leftover units sit on both sides of the reference's, and the centroids no longer meet exactly.

A ratio of zero, a negative or non-whole ratio, fewer than two ratios, an odd finger count or a dummy count under one raises ``DesignRuleError`` like the size checks.

Pairs
-----

``plan_differential_pair`` and ``plan_matched_pair`` in ``eisbufferlib.primitives.pairs`` place two devices, A and B, each of ``units`` units of an even finger count, in one row with dummies at both ends. The ports are ``ga``, ``gb``, ``da``, ``db``, the common source and ``vss``. The differential pair stands in common centroid, ``A B B A`` repeated, on the source ``tail``, and an odd unit count per device raises ``DesignRuleError``. The matched pair is interdigitated, ``A B A B``, on the source ``s``. A p-type pair shares one n-well, with its n-tap ring on the source and a p-tap ring outside, and an n-type pair sits in a p-tap ring on ``vss``.

Python API and command line
---------------------------

Every primitive is drawn from its parameters by one function in ``eisbufferlib.views``, which returns the layout, the top cell, its ports, the subcircuit text and the ring plan. ``views.write`` writes them to temporary names and renames them together, so a failure leaves no view of the cell, old or new. A cell's views are ``NAME.gds`` and ``NAME.rings.json`` in the GDS folder, and ``NAME.spice`` in the spice folder, with the design value in ``NAME.param`` for a MIM array or a resistor string. The ring check reads ``NAME.rings.json``, so it can check any cell drawn this way.

.. code-block:: python

   from eisbufferlib import views

   drawn = views.PRIMITIVES["mirror"]("my_mirror", kind="nfet_01v8", w=2, l=4, ratios=(1, 4))
   views.write(drawn, "build/gds", "build/spice")

The command line takes the same parameters in micrometres, one sub-command for each primitive. ``python -m eisbufferlib KIND --help`` lists the options of each with its default. ``views.write`` and the command line refuse a cell name that breaks the rule in the README (section Command line) before anything is written. The rule's length bound leaves room for the subcells ``NAME_row`` and ``NAME_device`` within the 32 characters that GDSII allows.

.. list-table::
   :header-rows: 1

   * - primitive
     - example
   * - MOS array
     - ``python -m eisbufferlib array my_array --kind pfet_01v8_lvt --w 1 --l 0.5 --units 2 --fingers 2``
   * - current mirror
     - ``python -m eisbufferlib mirror my_mirror --kind nfet_01v8 --w 2 --l 4 --ratios 1,4``
   * - differential pair
     - ``python -m eisbufferlib diffpair my_pair --kind nfet_01v8 --w 2 --l 1 --units 2``
   * - matched pair
     - ``python -m eisbufferlib matched-pair my_pair --kind pfet_01v8 --w 2 --l 1 --units 1``
   * - guard rings
     - ``python -m eisbufferlib rings my_rings --width 3 --height 4 --gap 0.5 --device pfet_01v8,1,0.5,2``
   * - MIM array
     - ``python -m eisbufferlib mim my_mim --w 5 --l 4 --rows 1 --columns 2``
   * - resistor string
     - ``python -m eisbufferlib resistor my_string --w 0.69 --l 2 --segments 2``
   * - pnp
     - ``python -m eisbufferlib pnp my_pnp --emitter 3.4``

Each writes into ``build/gds`` and ``build/spice`` unless ``--gds`` and ``--spice`` name other folders, which are made if they are missing. ``python -m eisbufferlib.checks.rings --gds build/gds my_mirror`` then checks the rings of the new cell. ``python -m eisbufferlib`` with no sub-command builds the signed-off cells (all of them, or those named), ``--list`` prints them, and ``--sizes FILE`` gives the follower's size table to M1, M2, Cc, Rz and the block. An error stops only the cell it belongs to and is printed on one line, for example ``error: eis_ssf_rz: ... [rz] l = 0.5 um is below the minimum of 0.51 um``, and the command then exits with 1 (2 for a usage error).

Datasheet
---------

Sizes are the drawn bounding boxes, and every figure comes from ``signoff run signoff/primitives.toml`` at commit 867710f, on the extracted netlists. The ratio errors and the pnp's vbe (row ``pnp_vbe``) hold at tt, ss_hot and ff_cold, and the spreads and offsets are over 30 mismatch samples at tt. Rows ``mim_value`` and ``res_value`` run at tt only, as their limits say, because the design values are the typical ones. The mirrors run at 5 uA into the reference and the pairs at a 20 uA tail, with every drain at the reference's voltage or at a fixed one.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - measured
   * - ``eis_nmirror_1_2_10``
     - 177.86 x 6.16
     - 1095.6
     - ratio error under 1e-11; spread (sigma/mean) 0.62 % on out2, 0.81 % on out1
   * - ``eis_pmirror_1_1``
     - 86.40 x 7.34
     - 634.2
     - ratio error under 1e-11; spread 0.65 %
   * - ``eis_nfet_diffpair``
     - 14.82 x 8.16
     - 120.9
     - offset sigma 1.42 mV
   * - ``eis_pfet_matched_pair``
     - 26.40 x 9.74
     - 257.1
     - offset sigma 1.39 mV
   * - ``eis_pnp``
     - 3.45 x 3.45
     - 11.9
     - vbe 0.743 V at tt, 0.572 V at ss_hot, 0.850 V at ff_cold
   * - ``eis_mim_2x2``
     - 21.70 x 21.70
     - 470.9
     - cap_error +1.92 % at tt
   * - ``eis_ssf_cc``
     - 22.86 x 6.16
     - 140.8
     - cap_error +2.23 % at tt, in ``signoff run -j 2 signoff/primitives.toml`` at commit 855714b
   * - ``eis_res_string_4``
     - 4.73 x 11.05
     - 52.3
     - r_error -0.0045 % at tt
   * - ``eis_ssf_rz``
     - 2.24 x 7.55
     - 16.9
     - r_error -0.0025 % at tt
   * - ``eis_m1_follower``
     - 42.76 x 11.94
     - 510.6
     - drc, lvs and pex only, in the same run at 7d8a469
   * - ``eis_m2_feedback``
     - 8.28 x 7.94
     - 65.7
     - drc, lvs and pex only
   * - ``eis_nfet_array_1x4``
     - 14.82 x 7.76
     - 115.0
     - drc, lvs and pex only
   * - ``eis_guard_rings``
     - 6.51 x 5.51
     - 35.9
     - drc and pex; lvs is a tool row on ``signoff/pending``

The benches are ``benches/primitives/mirror.sp``, ``pmirror.sp``, ``pair.sp`` and ``diffpair.sp``. A pair's offset is the gate step that balances its drain currents, found from two operating points 1 mV apart. ``tests/test_primitive_benches.py`` runs each bench on a cell of known ratio or offset (one output finger too many, or a 2 mV source in one gate) and must read it back, sign included.

The mirror and pair sizes come from mismatch runs. The sizes first given to these cells were units of 4/4 um for the NMOS mirror, 4/2 um for the PMOS mirror and fingers of 2/1 um for the pairs. The same configuration, run on those sizes before they were changed, gave a spread of 0.92 % on out2 and 1.07 % on out1, 2.37 % for the PMOS mirror, and offsets of 3.59 mV for the PMOS pair and 2.15 mV for the NMOS pair, so three rows failed. That run was made on an uncommitted tree and was not kept, and these figures have not been reproduced. Exploratory ngspice runs of the benches, 30 seeds each with the kit's mismatch models, then suggested that at equal gate area a longer unit matched better than a wider one, because of its higher overdrive, which is why the mirrors went to lengths of 6 and 8 um. Those runs used subcircuits typed out by a script that was not kept, so no kept run shows this. The NMOS mirror is 28 fingers in one row, 177.86 um long and 6.16 um tall, so a block that uses it will want a folded floorplan.

pnp cell
--------

``pnp_05v5`` in ``eisbufferlib.primitives.pnp`` draws the kit's vertical pnp from layers. A square p+ emitter sits in an n-well, which is the base, and the substrate under the well is the collector. Magic takes n-well under the pnp marker (82/44) for the base of a pnp and names the device by its emitter area, so the generator draws only the two emitters the kit models, 0.68 x 0.68 um (``sky130_fd_pr__pnp_05v5_W0p68L0p68``) and 3.40 x 3.40 um (``sky130_fd_pr__pnp_05v5_W3p40L3p40``). Any other size raises ``DesignRuleError`` naming these two. The cell ``eis_pnp`` has the 0.68 um emitter.

The emitter's lower left corner is at the origin. It carries a square array of licons and mcons under li and a met1 pad. An n-tap ring 0.27 um from the emitter (difftap.3) contacts the base, with the n-well filled under and inside it, and a p-tap ring 0.31 um outside the n-tap ring contacts the collector. That gap is the n-well's 0.18 um over the n-tap plus the 0.13 um from n-well to p-tap (difftap.11). Both rings are drawn by ``draw_ring`` and pinned by a met1 tie strip on their bottom bars. The marker covers the whole device out to the p-tap ring. The cell measures 3.45 x 3.45 um with the implants, and the p-tap ring 3.2 x 3.2 um.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - ``c``
     - collector, the p-tap ring and the substrate
   * - ``b``
     - base, the n-tap ring and its n-well
   * - ``e``
     - emitter pad

The subcircuit is one kit device with its terminals in the kit's order, ``XQ0 c b e sky130_fd_pr__pnp_05v5_W0p68L0p68``, and the cell's ports follow the same order. Magic puts the collector of the device on the substrate node, which takes its name from the label on the p-tap ring, so netgen matches it to ``c``. In a block the collector is therefore the ground that every other substrate tap reaches too, and it must carry that ground's name.

The ring plan asks for the n-tap ring on ``b`` with the emitter diffusion in its hole, and for the p-tap ring on ``c`` around both. The emitter is on the diff layer and the rings are on tap, as in the arrays, so the ring check reads them as they are.

``benches/primitives/pnp.sp`` forces 1 uA from the supply into the emitter, with base and collector grounded, and prints ``vbe``. Row ``pnp_vbe`` holds it between 0.4 and 0.9 V. ``signoff run signoff/primitives.toml`` at commit 867710f gives 0.743 V at tt, 0.572 V at ss_hot and 0.850 V at ff_cold on the extracted netlist. ``tests/test_pnp.py`` runs the bench at tt and 27 C and compares it with a hand figure from the kit's model card. The plain nf Vt ln(I / Is) gives 0.738 V. Adding the base current, the qb of the 4.3 V reverse Early voltage and the emitter resistance gives 0.7426 V, within 0.1 mV of the bench, so the test holds the bench to 1 mV. The same hand calculation moves by 19.6 mV for twice the current and by 19.1 mV for half of it. A subcircuit with the emitter exchanged with the collector, or with the base, must read more than 10 mV off the hand figure. The first exchange was quoted here as reading 0.545 V, from a run that was not kept, and that figure has not been reproduced.

Resistors
---------

``res_xhigh_po`` in ``eisbufferlib.devices.resistor`` draws the kit's 2 kohm/sq poly resistor from layers. The kit has it in five widths only, 0.35, 0.69, 1.41, 2.85 and 5.73 um, and any other width raises ``DesignRuleError``. The body is poly under the poly.res marker (66/13), and its length is the marker's, from the inner edge of one licon slot to the inner edge of the other. That is the l that Magic extracts and that the kit's model takes. Each head is 2.08 um of poly past the marker with 0.19 x 2.0 um licon slots 0.51 um apart, one slot for 0.35 and 0.69 um and then 2, 4 and 8. li covers the whole head, and mcons under it reach a met1 pad. urpm encloses the poly by 0.2 um and is at least 1.27 um wide, psdm encloses it by 0.11 um and npc by 0.095 um. Magic extracts the device as ``sky130_fd_pr__res_xhigh_po_0p35`` (and so on for the other widths) with the drawn length.

The shortest length is 0.51 um, although the kit's generator takes 0.5 um. Magic reads the body as the marker less 0.08 um at each end and holds it to P+ poly.1a (0.35 um) in both directions, so a 0.5 um resistor fails Magic's DRC, the kit's own one too.

``plan_string`` and ``draw_string`` in ``eisbufferlib.primitives.resistor_string`` place segments of one width and length side by side, 0.48 um apart (poly.9), and join them end to end on met1. The first segment runs up from ``a``, the joints alternate between top and bottom, and ``b`` is at the free end of the last one. A p-tap ring 0.48 um from the poly ties the substrate, and psdm fills the ring's hole so that the resistor's implant and the ring's are one shape.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - ``a``, ``b``
     - the two ends of the string
   * - ``t1``, ``t2``, ...
     - the joints, ``t1`` between the first and the second segment
   * - ``vss``
     - the p-tap ring, which is the substrate terminal of every segment

Magic puts the third terminal of every segment on the substrate node, which takes the name of the ring's label, so the subcircuit gives each device ``vss``, as in ``XR0 a t1 vss sky130_fd_pr__res_xhigh_po_0p35 l=5``. signoff's lvs does not compare resistor bodies, but the ring still needs its port. The ring plan names only the p-tap ring on ``vss``, because the ring check knows device diffusion and n-tap rings as contents and a resistor is neither.

The design value of a string comes from ``design_resistance``. It reads the subcircuit ``sky130_fd_pr__res_xhigh_po`` from ``models_resistors.spice`` and the parameters of the typical section (``sky130.lib.spice`` with ``parameters_res_nom.spice``, ``parameters_fet_tt.spice`` and ``models_global.spice``) under ``$PDK_ROOT``, and sums head, body and head of every segment at zero bias with no mismatch. A 0.35 x 5 um segment has a body of 36443 ohm and two heads of 111.9 ohm, 36667 ohm in all. A missing file, statement or parameter raises ``KitModelError`` with the file and the name.

``benches/primitives/res.sp`` drives 1 uA from ``a`` to ``b`` of ``eis_res_string_4`` and of ``eis_ssf_rz``, the follower's Rz, and prints ``r_error`` for each, the measured resistance over the design value, minus 1. A deck cannot call Python, so ``resistor_string.build`` writes the design value beside each subcircuit (``build/spice/eis_ssf_rz.param``) from the same parameters as the layout, and the deck includes it. Row ``res_value`` holds ``r_error`` within 5 % at tt only. ``eis_res_string_4`` is four segments of 0.35 x 5 um, and ``eis_ssf_rz`` one segment of 0.35 um at the size table's length, 1.5 um since the size study (Super source follower, schematic level, section Size study). The size table first gave Rz a length of 0.5 um, which the generator refuses, as above.

MIM capacitors
--------------

``cap_mim_m3_1`` in ``eisbufferlib.devices.mim`` draws one kit MIM capacitor, and ``plan_mim_array`` and ``draw_mim_array`` in ``eisbufferlib.primitives.mim_array`` draw units of one size in rows and columns. Each unit is a capm (89/44) of w x l um, w along x, and Magic extracts it as ``sky130_fd_pr__cap_mim_m3_1`` with that w and l. A side runs from 2 to 30 um, the range of the kit's own generator, which is tighter than capm.1. A side outside that range or off the grid, a row or column count under one or an unknown kit raises ``DesignRuleError``.

All units sit on one met3 sheet, the bottom plate, 0.84 um apart (capm.2a). The sheet reaches 0.43 um past the outer capms, which is room for a via3 0.14 um from a capm (capm.5) with 0.09 um of met3 beyond it (via3.5). Each top plate is contacted by a met4 cross over one row and one column of via3 at a 0.4 um pitch, kept 0.14 um inside the capm (capm.4). The arms of neighbouring units are carried across the gap, so every top plate of the array is on one met4 net. We do not cover the capm with a met4 plate, because Magic counts met4 over met3 as coupling even with the capm in between. A full plate made the 2 x 2 array read about 5 % high after extraction in a run that was not kept, and that figure has not been reproduced.

With ``dummy_ring=True`` a ring of dummy units of the same size surrounds the array. Each dummy has its own cross, and the arm on its outer side runs out over one via3 in the margin, so both of its plates are on ``bottom``. The arrays have no tap ring.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - ``top``
     - the top plates on met4, pinned on the vertical arm of the lower left unit
   * - ``bottom``
     - the met3 sheet, pinned on a 0.3 um square in its lower left corner, clear of capm because Magic takes met3 under capm for the top plate

The subcircuit has one kit device per unit, top plate first, as in ``XC0 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10``, and then the dummies with both plates on ``bottom``. netgen matches the dummies as well.

The design value comes from ``design_capacitance``. It reads ``sw_cap_mim_ca`` and ``sw_cap_mim_dw`` from ``parameters_cap_nom.spice`` under ``$PDK_ROOT``, and checks that ``models_capacitors.spice`` still gives each unit ca (w + dw) (l + dw). The typical values are 2 fF/um2 and 0.15 um, so a unit has an area term of 2 fF/um2, a perimeter term of 0.15 fF for each um of edge and a corner term of 0.045 fF. A 10 x 10 um unit is 206.045 fF and the 2 x 2 array 824.18 fF. A missing file or value raises ``KitValueError`` with the file and the name.

``benches/primitives/mim.sp`` drives 1 V at 1 MHz into ``top`` of ``eis_mim_2x2`` and of ``eis_ssf_cc``, with ``bottom`` grounded, and prints ``cap_error``, the measured capacitance over the design value, minus 1, for each. A deck cannot call Python, so ``mim_array.build`` writes the design value beside each subcircuit (``build/spice/eis_mim_2x2.param``) from the same parameters as the layout, and the deck includes it. Row ``mim_value`` holds ``cap_error`` within 5 % at tt only. ``signoff run signoff/primitives.toml`` at commit 867710f gives +1.92 % for the array and +1.16 % for Cc at tt on the extracted netlists. In that run's extraction Magic adds 13.0 fF between the plates of the array, where met4 lies over met3, and 2.9 fF from the top plate to the substrate. ``signoff sim signoff/primitives.toml mim --corner tt,ss_hot,ff_cold -j 2`` at commit af13eb9 also measures the two cells at ss_hot and ff_cold, corners this row does not hold. With Cc at its earlier 17 x 17 um it gave +1.92 % and +1.09 % at tt, +15.5 % and +13.8 % at ss_hot and -10.7 % and -10.9 % at ff_cold, which is the spread of the kit's capacitor corners. Cc is now 22 x 5.3 um, and ``signoff run -j 2 signoff/primitives.toml`` at commit 855714b, which ended ``SIGNOFF OPEN`` with only the ``eis_guard_rings`` tool row open, gives +2.23 % for it at tt. The other corners were not run on the new size. ``tests/test_mim.py`` runs the bench on ideal capacitors 4.9 % and 5.1 % above and below the design value and must read each one back.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - size (um)
     - area (um2)
   * - ``eis_mim_2x2``
     - 2 x 2 units of 10 x 10 um, no dummies
     - 21.70 x 21.70
     - 470.89
   * - ``eis_ssf_cc``
     - the follower's Cc, one unit of the size table's 22 x 5.3 um
     - 22.86 x 6.16
     - 140.82

Sign-off
--------

``signoff/primitives.toml`` lists every cell of ``eisbufferlib/cells.py``. The kit's KLayout deck and Magic's full rules find no error in any of them, and netgen matches each device cell to its subcircuit. The ring cell holds no device, and signoff's lvs refuses such a schematic, so its row stays pending as a tool item. ``tests/test_connectivity.py`` stands in: it traces each tap through licon, li, mcon and met1 to its pin with ``klayout.db``, and fails on a short, an unlabelled tap or a label off metal.

More sizes
~~~~~~~~~~

``signoff/sizes.toml`` signs off every primitive at two more sizes, the smallest its generator takes and a large one. The Makefile's rule for ``sizes.stamp`` draws them with the command line (``python -m eisbufferlib mirror NAME ...``), and ``make check-rings`` checks their rings by name. The pnp gets one more size only, the 3.40 um emitter, because the kit models just two emitters and ``eis_pnp`` already has the 0.68 um one. Both polarities appear wherever a primitive takes both. Sizes are the drawn bounding boxes, and w/l is the size of one finger.

.. list-table::
   :header-rows: 1

   * - cell
     - primitive
     - parameters
     - size (um)
   * - ``eis_array_small``
     - array
     - ``nfet_01v8`` 0.42/0.15 um, 1 unit of 1 finger, no dummies
     - 2.56 x 3.78
   * - ``eis_array_large``
     - array
     - ``pfet_01v8_lvt`` 10/4 um, 4 units of 4 fingers, 1 dummy at each end
     - 80.64 x 17.34
   * - ``eis_mirror_small``
     - mirror
     - ``pfet_01v8`` 0.42/0.15 um, ratios 1:1, 1 unit of 2 fingers per step, 1 dummy
     - 6.43 x 5.76
   * - ``eis_mirror_large``
     - mirror
     - ``nfet_01v8`` 5/4 um, ratios 1:4:8, 1 unit of 2 fingers per step, 1 dummy
     - 121.86 x 9.16
   * - ``eis_diffpair_small``
     - diffpair
     - ``nfet_01v8`` 0.42/0.15 um, 2 units of 2 fingers per device, 1 dummy
     - 6.77 x 4.58
   * - ``eis_diffpair_large``
     - diffpair
     - ``pfet_01v8`` 5/2 um, 4 units of 4 fingers per device, 2 dummies
     - 85.68 x 10.74
   * - ``eis_matched_pair_small``
     - matched-pair
     - ``pfet_01v8`` 0.42/0.15 um, 1 unit of 2 fingers per device, 1 dummy
     - 6.43 x 6.16
   * - ``eis_matched_pair_large``
     - matched-pair
     - ``nfet_01v8`` 5/2 um, 4 units of 2 fingers per device, 2 dummies
     - 47.62 x 9.16
   * - ``eis_rings_small``
     - rings
     - opening 1.63 x 2.85 um, gap 0.31 um, one ``pfet_01v8`` finger of 0.42/0.15 um
     - 3.86 x 5.08
   * - ``eis_rings_large``
     - rings
     - opening 40 x 20 um, gap 2 um, ``pfet_01v8_lvt`` of 8 fingers of 5/1 um
     - 45.61 x 25.61
   * - ``eis_mim_small``
     - mim
     - 1 unit of 2 x 2 um
     - 2.86 x 2.86
   * - ``eis_mim_large``
     - mim
     - 4 x 4 units of 30 x 30 um in a ring of dummy units
     - 185.06 x 185.06
   * - ``eis_resistor_small``
     - resistor
     - 1 segment of 0.35 x 0.51 um
     - 2.24 x 6.56
   * - ``eis_resistor_large``
     - resistor
     - 6 segments of 5.73 x 10 um
     - 38.67 x 16.05
   * - ``eis_pnp_large``
     - pnp
     - emitter 3.40 x 3.40 um
     - 6.17 x 6.17

The configuration includes the locked limits, so the decks in ``benches/sizes/`` hold the large cells to the same rows as the cells above. The large mirror stands in for ``mirror_ratio`` and ``mirror_match``, the large matched pair for ``pair_offset``, and the large MIM array, string and pnp for ``mim_value``, ``res_value`` and ``pnp_vbe``. One row of our own holds the x4 output of the 1:4:8 mirror to the ``mirror_match`` limit. The other cells are held to drc, lvs and pex only. ``tests/test_sizes_config.py`` checks that the configuration lists exactly the cells that the Makefile builds and that each primitive is there at two sizes (the pnp at one), and runs each deck on a cell of known value.

``signoff run signoff/sizes.toml`` in ``.ci/run`` at commit 16228cd, on a clean clone with an empty HOME, ends SIGNOFF PASS with all 15 cells through drc, lvs and pex. The same run gives a ratio error under 2e-12 at tt, ss_hot and ff_cold and a spread (sigma/mean) of 0.83 % on the x8 output and 0.81 % on the x4 output for the large mirror, an offset sigma of 0.53 mV for the large matched pair, a cap_error of +0.64 % for the large MIM array and an r_error of -0.0019 % for the large string at tt, and a vbe of 0.680 V at tt, 0.490 V at ss_hot and 0.800 V at ff_cold for the 3.40 um emitter.

Ring check
----------

LVS cannot see a guard ring that is gone while the well or the substrate is tied some other way, and in a whole block every other tap ties the substrate. We check the rings in the layout itself instead. Each cell's plan lists its rings, each with its tap kind, its net and what it guards. The build writes the plan beside the GDS as ``NAME.rings.json``, and ``make check-rings`` reads every built GDS and looks for each ring of its plan. For a shipped cell that does not read the size table, the plan on file must also equal the cell's own plan (``cells.rings``), so an emptied plan file fails. A ring passes when:

- its tap is one closed loop with exactly one hole,
- the whole loop lies under the implant of its kind,
- an n-tap ring lies inside n-well, and a p-tap ring clear of it,
- no stretch of any bar longer than 1 um is without a licon, and every licon is under li,
- the hole holds every device diffusion of the cell, and for an outer ring the n-tap ring as well,
- a label of its net, on met1, met2 or met3, reaches it through licon, li, mcon and the vias.

In a block such as ``eis_ssf`` the plan also gives each primitive's ring the box of that primitive. Only a ring inside the box counts, and it must hold the diffusion inside the box, so the block's outer ring cannot stand in for a missing inner one. The check prints one line per ring, naming its owner in a block, and a missing or unreadable GDS, or a missing or garbled plan, is an error. CI runs it on every built cell and block.

Faults
------

Each fault is a patch that ``signoff run signoff/primitives.toml`` applies to a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - fault
     - planted
     - caught by
   * - ``guard_ring_removed``
     - M1's n-tap ring is dropped and its n-well kept
     - lvs, which finds the follower's body on a floating well net
   * - ``outer_ring_removed``
     - the tap of all four bars of M1's p-tap ring is deleted, while licons, li and implant stay
     - the ring check (no tap reaches ``vss``)
   * - ``ring_bar_removed``
     - the tap of the top bar of M2's n-tap ring is deleted
     - the ring check (no closed loop of tap on ``s``)

drc and lvs both pass on the copies of the last two faults, which is why the ring check exists.
