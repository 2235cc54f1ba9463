Delay line
==========

The delay line of the DLL is eight current-starved inverters, driven at ``vctrl`` by the super source follower. Below each inverter a starving NMOS has its gate on ``vctrl``, and above it a starving PMOS has its gate on ``vbp``. A replica NMOS on ``vctrl`` feeds a pfet_01v8_lvt diode that sets ``vbp``, so the starving PMOS carries the replica's current and rising and falling edges are starved alike. The plan of the line is given in eisbufferlib architecture, section Delay line, and what its review changed in Design review of the plan, section Delay line review (D1 to D5).

Circuit
-------

The line is the subcircuit ``eis_delay_line vdd vss in vctrl t1 t2 t3 t4 t5 t6 t7 t8``. Stages 1 to 8 run from ``in`` to ``t8``, and a ninth, dummy stage has its input on ``t8`` and its output on the internal net ``dummy``, so the last tap carries the same gate load as the others (D3).

================  ============================================================================================
pin               use
================  ============================================================================================
``vdd``, ``vss``  supply, 1.62 V to 1.98 V
``in``            input edge, driven through a replica stage in the benches
``vctrl``         control, 0.4 V (fast end) to 0.7 V (slow end) below ``vdd``, from the follower with its 2 pF
``t1`` to ``t8``  taps, each loaded with 10 fF in the benches
================  ============================================================================================

Each stage ``eis_dl_stage a y vctrl vbp vdd vss`` is a stack of four devices, each repeated once per finger.

==========  ======  =========  =======  =======
device      drain   gate       source   body
==========  ======  =========  =======  =======
starve_p    ``sp``  ``vbp``    ``vdd``  ``vdd``
inverter_p  ``y``   ``a``      ``sp``   ``vdd``
inverter_n  ``y``   ``a``      ``sn``   ``vss``
starve_n    ``sn``  ``vctrl``  ``vss``  ``vss``
==========  ======  =========  =======  =======

Every stage shares ``vbp``. The replica_n (drain ``vbp``, gate ``vctrl``) has the size of starve_n and pulls its current out of the diode_p (drain and gate ``vbp``, source ``vdd``), whose W/L starve_p repeats, so starve_p carries the replica's current. The diode and the starving PMOS are pfet_01v8_lvt, because the diode's lower Vsg keeps the replica saturated at the fast end (D2).

Sizing
------

Every size lives in ``eisbufferlib/sizing/delay_line_sizes.toml``. Widths are per finger.

===================  =============  ========  =======
device               kind           W/L (um)  fingers
===================  =============  ========  =======
starve_n, replica_n  nfet_01v8      1/2.5     1
starve_p, diode_p    pfet_01v8_lvt  2/0.5     1
inverter_n           nfet_01v8      1/0.15    1
inverter_p           pfet_01v8      4/0.15    1
===================  =============  ========  =======

The tuning row asks for a delay ratio of at least 1.5 between the window ends. The line's ratio is 1 + s (r - 1), where r is the ratio of the starving currents at the two ends and s is the share of the stage delay that the starving devices set. At ff_hot_high (ff, 125 C, 1.98 V) r is only about 1.7, so s must be at least 80 % there (D1), and we get that share by starving hard. The long starve_n keeps its current near 27 uA at the fast end at tt, raises r a little and matches well, which leaves room in ``stage_spread`` for the rise and fall imbalance. It was 2 um long until the crossings found the replica out of saturation at sf_cold_1v98, and 2.5 um is the length that brings it back without pushing the slow end at ss_cold past the delay bench's edge gap (section Attempts). The short, wide inverter devices add little delay of their own. inverter_p is a pfet_01v8, because with an lvt inverter the last tap stopped 10 to 15 mV short of a rail at ff_hot_high (no run is named for this), and its 4 um pass the starving current at ss_cold, where its threshold is highest. The diode and starve_p run at a low current density (W/L = 4, against 0.4 for the replica), so the diode's Vsg stays near its threshold and ``vbp`` sits high enough for the replica to stay saturated.

Delay model
^^^^^^^^^^^

The sizing code (``python -m eisbufferlib.sizing.delay_line``) takes a stage delay of

.. math::

   t = \frac{C V_{DD}}{2 I_s} + \frac{C V_{DD}}{2 I_{inv}}

The first term is the starved part, with I_s the harmonic mean of the starving NMOS current (at Vgs = ``vctrl``, Vds = VDD/2) and the mirrored PMOS current. The second is the intrinsic part, with I_inv the harmonic mean of the inverter devices' currents fully on at Vds = VDD/2. C is the tap load plus twice the gate capacitance (Cox W L, Cox = 8.3 fF/um²) of the next stage's inverter devices, the second copy standing for the stage's own drains. The replica sits where its current and the diode's agree, and its margin is ``vbp`` less its Vdsat.

The currents come from the gm table (``eisbufferlib/sizing/gm_table.csv``), which ``make gm-table`` also sweeps for the line's devices at the line's corners. Each sweep keeps only the currents that the code asks of it, with one point more on each side, and the generator stops unless the code's figures are the same with the whole sweeps. The diode's search needs gate voltages of 0.2 to 2.0 V and drain voltages of 0.3 to 1.6 V at sf_cold_1v98_rlow and fs_hot_1v62_rhigh, so the diode is swept that far. The starving and replica NMOS are swept to 0.16 V above the fast end of the window at 1.98 V, because with 2.5 um the replica's look-up at sf_cold_1v98_rlow falls between the sweeps at 0.6 and 0.8 V of drain, and the lower one reaches the replica's current only above the fast end.

The report of ``python -m eisbufferlib.sizing.delay_line`` at commit 6a5038d, with the 2.5 um starving NMOS, follows. I is the starving NMOS current, t the stage delay, share the starved part of it at the fast end, m the replica's saturation margin, and fast and slow are 8 stage delays.

=================  ===========  ===========  =====  ===========  ===========  =========  ======  ===========  ===========  =========  =========
corner             I fast (uA)  I slow (uA)  r      t fast (ps)  t slow (ps)  share (%)  tuning  m fast (mV)  m slow (mV)  fast (ns)  slow (ns)
=================  ===========  ===========  =====  ===========  ===========  =========  ======  ===========  ===========  =========  =========
tt                 27.04        12.07        2.239  788.6        1710.2       94.7       2.168   269          644          6.309      13.681
ss_hot             13.17        5.03         2.619  1434.0       3656.6       96.0       2.550   345          716          11.472     29.253
ss_cold            18.35        4.60         3.986  1051.3       4003.2       94.7       3.808   219          611          8.411      32.025
ff_cold            53.55        27.76        1.929  448.6        832.3        92.6       1.855   240          601          3.589      6.659
ff_hot_low         16.13        6.61         2.442  1163.3       2777.2       96.3       2.387   438          818          9.307      22.218
ss_hot_rlow        26.49        15.29        1.733  883.7        1495.7       94.6       1.692   304          633          7.070      11.966
ff_cold_rhigh      53.55        27.76        1.929  448.6        832.3        92.6       1.855   240          601          3.589      6.659
ff_hot_high        31.47        18.61        1.691  739.6        1224.9       95.0       1.656   389          726          5.916      9.799
sf_hot_1v98_rlow   30.73        18.34        1.675  763.4        1249.8       94.6       1.637   201          525          6.108      9.999
fs_hot_1v62_rhigh  13.33        4.94         2.698  1407.2       3705.1       96.4       2.633   545          941          11.258     29.641
sf_cold_1v98_rlow  52.49        27.53        1.906  468.4        846.4        91.9       1.807   36           385          3.748      6.771
=================  ===========  ===========  =====  ===========  ===========  =========  ======  ===========  ===========  =========  =========

With the 2 um starving NMOS the model's currents and margins agreed with the replica of the device-level study within 1.6 %. At tt the model's stage delay was 11 % above the simulated one at the fast end and 22 % above it at the slow end, because it underrates the intrinsic part. In the chain each inverter switches on a slow, starved input ramp, and the time that ramp needs to reach the inverter's threshold does not follow the starving current. The model's share is therefore an upper bound, and we hold the tuning row with the share measured in the device-level study. With 2 um the model put the replica's margin at sf_cold_1v98_rlow at 10 mV, where the replica bench found it 21 mV out of saturation after extraction. With 2.5 um the model gives 36 mV there and the bench 12 mV in the run of record, so the model reads about 25 to 30 mV high at that crossing. Its replica current at the fast end is within 0.9 % of the bench's at tt (27.04 against 26.80 uA) and within 4.9 % at sf_cold_1v98_rlow (52.49 against 50.03 uA).

Hand calculation at tt
^^^^^^^^^^^^^^^^^^^^^^

The figures of this section are from the device-level study below, with starve_n and the replica 2 um long. At tt with ``vctrl`` 0.4 V below 1.8 V, the study's replica carries 33.7 uA. The next stage's inverter gates are 1 x 0.15 + 4 x 0.15 = 0.75 um², or 6.2 fF, so C = 10 + 2 x 6.2 = 22.5 fF. The starved part is then 22.5 fF x 1.8 V / (2 x 33.7 uA) = 0.60 ns, against 0.58 ns for the mean simulated stage delay (4.634 ns over eight stages). At the slow end the replica carries 15.1 uA, so the starved part is 1.34 ns, against 1.13 ns simulated. The sizing code's stage delay must come within 35 % of the simulated chain at both ends at tt (``tests/test_delay_line_sizing.py``), which a model off by a factor of 2 either way misses.

Device-level study
^^^^^^^^^^^^^^^^^^

``benches/delay_line/study/chain.sp`` is a chain of the size table's stages with an ideal ``vctrl`` and with ``vbp`` from the replica and diode. The input edge passes through two replica stages, and ``in`` carries 10 fF like every tap. Each run sends one rising and one falling edge through the eight stages and the dummy. ``python -m benches.delay_line.study.study`` runs it at the corners of ``signoff/delay_line.toml`` of the time and at the skewed processes at the supply and temperature of ff_hot_high and of ss_cold. Its figures are from the uncommitted tree over commit 970d8d1 with the size table of section Sizing as it was then (starve_n and the replica 2 um long), and were not reproduced at a commit. I is the replica current, share is (ratio - 1) / (r - 1), margin is the replica's at the fast end, r/f is the mean rising stage delay over the mean falling one, and spread is ``stage_spread`` of the rising input edge without mismatch.

=============  ===========  ===========  =====  =========  =========  =====  =========  ===========  ========  ========  ===============  ===============
point          I fast (uA)  I slow (uA)  r      fast (ns)  slow (ns)  ratio  share (%)  margin (mV)  r/f fast  r/f slow  spread fast (%)  spread slow (%)
=============  ===========  ===========  =====  =========  =========  =====  =========  ===========  ========  ========  ===============  ===============
tt             33.66        15.13        2.224  4.634      9.061      1.955  78.0       236          1.029     1.054     2.4              3.7
ss_hot         16.52        6.32         2.612  8.463      19.478     2.302  80.8       311          0.857     0.846     8.1              8.7
ss_cold        23.14        5.71         4.056  6.930      23.366     3.372  77.6       193          1.281     1.359     12.5             15.8
ff_cold        66.94        35.34        1.894  2.515      4.247      1.688  77.0       209          1.110     1.142     6.6              8.1
ff_hot_low     20.41        8.38         2.436  6.494      14.325     2.206  83.9       400          0.699     0.662     18.2             20.8
ss_hot_rlow    33.21        19.27        1.724  5.096      8.101      1.590  81.5       262          0.849     0.852     8.7              8.5
ff_cold_rhigh  66.94        35.34        1.894  2.515      4.247      1.688  77.0       209          1.110     1.142     6.6              8.1
ff_hot_high    39.79        23.59        1.687  4.101      6.482      1.581  84.5       344          0.717     0.704     17.2             18.0
sf_hot_high    38.32        23.11        1.658  4.345      6.729      1.549  83.3       160          0.955     0.947     3.0              3.4
fs_hot_high    34.35        19.64        1.749  4.834      7.780      1.609  81.4       444          0.654     0.645     21.4             22.1
sf_cold_low    28.54        8.44         3.384  5.487      15.688     2.859  78.0       77           1.498     1.584     20.8             24.3
fs_cold_low    23.39        5.46         4.285  6.354      22.223     3.498  76.0       407          1.022     1.045     1.3              2.7
=============  ===========  ===========  =====  =========  =========  =====  =========  ===========  ========  ========  ===============  ===============

The ratio stays at 1.549 or more, and the replica keeps at least 77 mV. The rising and falling stage delays are close at tt but drift apart with temperature, the rising edge 30 % faster than the falling one at 125 C and up to 58 % slower at -40 C. The delay bench times a rising input edge, so its stage delays alternate fall and rise, and the imbalance alone sets ``stage_spread`` between 15.8 % and 20.8 % at ss_cold, ff_hot_high and ff_hot_low, above the row's 15 %. At tt it is under 6 % and leaves most of the 15 % to mismatch. With the kit's mismatch models (section tt_mm, seeds 1 to 30, ``python -m benches.delay_line.study.study --samples 30`` on the same tree, also not reproduced) the worst ``stage_spread`` at tt was 9.2 % at the fast end and 9.5 % at the slow end. Eighteen other sets of sizes (lvt and regular inverter PMOS, starving NMOS of 0.5 to 2 um length, several PMOS mirror sizes) were run at tt, ff_hot_high and ss_cold. Each moved the rise over fall ratio at both temperatures together, and none brought its difference between ff_hot_high and ss_cold below 0.28.

Benches
-------

Every locked row reads one deck, ``benches/delay_line/delay.sp``. The follower drives ``vctrl`` (its ``out``) from its extracted layout, with its 2 pF load and the reference of ``benches/ssf/reference.inc``, and its servo (``benches/ssf/servo.inc``) sets ``vctrl`` first 0.4 V and then 0.7 V below VDD. An ideal pulse drives ``in`` through a bench ``eis_dl_stage`` biased from the line's own ``vbp`` (``xdut.vbp``), and ``in`` carries the same ``{tap_load}`` as every tap, so the first stage sees the same edge as the others (D3). ``benches/delay_line/line.inc`` holds the circuit, and ``benches/delay_line/window.inc`` does the work at each end.

At each end the line gets one rising and one falling input edge, ``edge_gap`` (60 ns) apart, paired by count (D4). Every tap and ``in`` must cross mid-rail exactly twice and be within 5 % of VDD of its rail at the start, before the falling edge and at the end, or the deck names the tap and prints no figure, so every row fails. At ss_cold the slow end takes 44.6 ns from ``in`` to ``t8`` after extraction, which leaves the last tap about 16 ns to settle. Delays are taken between mid-rail crossings on the rising input edge, as the specification reads them, so the stages alternate between falling and rising outputs. Then the pulse becomes a 500 MHz clock for 60 ns, and the ripple is the peak-to-peak of ``vctrl`` from 40 to 60 ns. A mismatch sample skips the clock and prints no ripple, because only ``stage_spread`` reads the samples and the ripple row is judged at the corners. The deck knows a sample by the kit's ``MC_MM_SWITCH``, which is 1 in the mismatch sections.

The specification names no end, and the lock point can lie anywhere in the window, so ``stage_spread`` and ``ripple`` are printed at both ends under the same name and signoff judges every value. On the schematic the slow end, with less overdrive on the starving devices, gave the larger spread at every corner but ss_hot_rlow, and with mismatch too (0.109 against 0.064 over the 30 samples at tt).

======================================================================  ==============================================================================================
printed                                                                 meaning
======================================================================  ==============================================================================================
``fast``, ``slow``                                                      delay from ``in`` to ``t8`` on the rising input edge, with ``vctrl`` 0.4 V and 0.7 V below VDD
``ratio``                                                               ``slow`` over ``fast``
``stage_spread``                                                        largest deviation of a stage delay from the mean stage delay, over the mean, once for each end
``ripple``                                                              peak-to-peak of ``vctrl`` with the 500 MHz clock, once for each end
``fast_stage1`` to ``fast_stage8``, ``slow_stage1`` to ``slow_stage8``  stage delays, from tap to tap
``fast_rise``, ``fast_fall``, ``slow_rise``, ``slow_fall``              mean stage delay with a rising and with a falling output (D2)
``fast_spread``, ``slow_spread``, ``fast_ripple``, ``slow_ripple``      the same figures under the name of their end
======================================================================  ==============================================================================================

The replica bench, ``benches/delay_line/replica.py``, runs for each corner on the line's netlist. It finds every NMOS of ``eis_delay_line`` with its drain on ``vbp``, its gate on ``vctrl`` and its source on ``vss`` (with the follower's probe reader, which also takes pieces such as ``vbp__3``), and fails if there is none. It solves the operating point at each end of the window and prints ``fast_margin`` and ``slow_margin`` (Vds less Vdsat of each finger) and ``fast_current`` and ``slow_current`` (their total). The stretch rows ``replica_fast`` and ``replica_slow`` judge the least margin.

``signoff/delay_line.toml`` signs off the line, its driving stage and the follower on their layouts, all extracted with wire resistance. Besides the locked rows, ``tuning_ff_hot_high`` judges the corner where the share was sized, ``stage_spread_nominal`` the spread at tt without mismatch, and the stretch row ``stage_spread_corners`` the spread without mismatch at every corner.

``tests/test_delay_line_benches.py`` runs the deck at tt on an ideal line (``tests/cases/delay_line_ideal.spice``) whose stage takes ln 2 x 100 fF / 100 uS = 0.693 ns at the fast end and 1.75 times that at the slow end, and holds ``fast``, ``slow``, ``ratio`` and the first stage to it. It checks ``stage_spread`` with one slow and one fast stage in both orders, and requires no figure from a tap held at 0.8 of VDD, a tap that never switches, edges too close to settle or a line without its stage. The replica script is tested on its finger search, on netlists without a replica or with a garbled device line, and on the schematic at tt. The ideal line runs with a 10 ps step limit, because its stages switch as a step, which a 100 ps step places late.

The bench's settings rest on the runs below. The last two had the follower extracted with capacitance only and the edges 40 ns apart, as the configuration then had them.

.. list-table::
   :header-rows: 1

   * - setting
     - run
     - result
   * - ``in`` loaded like every tap
     - the chain of the device-level study at tt, fast end (no commit recorded)
     - without the load the first stage came out 18 % faster than the others
   * - ``edge_gap`` of 60 ns, 40 ns on the schematic
     - the first run on the extracted line (no commit recorded)
     - stopped at the settling check at ss_cold, with ``t8`` short of its rail before the falling edge. The slow end there took 23.4 ns on the schematic
   * - ripple read from 40 ns on
     - one-off run at tt with the first sizes, not kept
     - the peak-to-peak over 20 ns windows from 40 ns on agreed within 0.3 %, so the follower has settled
   * - no ripple in a mismatch sample
     - one-off run at tt on the extracted netlists, not kept
     - 51 s for the deck against 25 s without the ripple run
   * - follower with its wire resistance, once the line was laid out
     - run at tt with the first sizes, line on its schematic (no commit recorded)
     - 75 s against 17 s with capacitance only, for the same delays to five digits and 9 % more ripple (0.389 against 0.357 mV)
   * - KLU, which the configuration selects
     - run of the delay bench at tt on the extracted line with a 100 ps step limit, not kept
     - 40 s against 205 s with ngspice's default solver, for the same figures to four digits
   * - 100 ps step limit on the edge runs, 10 ps on the schematic
     - one-off runs at tt on the extracted netlists, not kept
     - delays within 0.11 % of those with a 10 ps limit, the ratio within 0.08 % and the spread within 0.6 %, in a fifth of the time

Results on the schematic
------------------------

Before the line was laid out, its run of record was ``signoff run -j 2 signoff/delay_line.toml`` on the uncommitted tree over commit 970d8d1, with the size table of section Sizing as it was then (starve_n and the replica 2 um long), the line on its schematic (``build/spice/eis_delay_line.spice``) and the follower on its extracted layout, at 8 corners and with 30 mismatch samples at tt, in 5 min 10 s on two processes. It was not reproduced at a commit. It ended ``SIGNOFF OPEN``, because every row of the line stood on ``signoff/pending`` until the line had its layout, and met every binding row. Its figures by corner are given beside the extracted ones in section Results after extraction, and its current ratios and shares equal those of the device-level study within 0.001 and 0.1 point.

========================  =============  ======================  =======================
row                       limit          worst on the schematic  where
========================  =============  ======================  =======================
tuning                    at least 1.5   1.581                   ff_hot_high
stage_spread, 30 samples  at most 0.15   0.109                   tt, sample 2, slow end
stage_spread_nominal      at most 0.15   0.038                   tt, slow end
ripple (stretch)          at most 5 mV   2.67 mV                 ff_cold_rhigh, fast end
reach_fast (stretch)      at most 2 ns   8.47 ns                 ss_hot
reach_slow (stretch)      at least 2 ns  4.24 ns                 ff_cold
========================  =============  ======================  =======================

Over the 30 samples at tt the ratio stayed between 1.928 and 1.999.

Layout
------

``eisbufferlib/blocks/delay_line.py`` draws ``eis_delay_line`` from the library's device arrays and guard rings and the schematic's size table. Each stage is a column of four arrays in their own rings, each a row of one device with a dummy finger at each end, from the bottom the starving NMOS, the inverter's NMOS, the inverter's PMOS and the starving PMOS. A bias column at the left holds the replica and the diode in the places of the starving NMOS and PMOS, so each must be the same device as its neighbour, as the 1:1 mirror requires. The nine columns are one drawing placed nine times, and a test compares them shape by shape (the dummy's column on every layer but met3, which carries no tap).

.. figure:: delay_line_floorplan.png

   ``eis_delay_line``, 123.6 x 30.5 um, drawn by ``doc/delay_line_floorplan.py`` from the built GDS (see the commit printed on the picture). From the left: the vdd strap, the bias column, stages 1 to 9, the vss strap.

Nets along the line are met1 rails through the same track or tie strip of every column, joined by a met2 strap at each end. Each output crosses to the next input on met3 between the inverter rows, and each tap runs up on met3 to its pin on the top edge. ``in`` and ``vctrl`` enter at the left edge, ``vdd`` at the top left and ``vss`` on the bottom bar of the block's p-tap ring. ``vbp`` carries a label but no pin, so the benches reach ``xdut.vbp`` by name in the extracted netlist.

The benches' driving stage is the cell ``eis_dl_stage``, one stage column in a ring of its own. Its subcircuit, like the line's, holds the dummy fingers that the layout draws, and both are held to the xschem schematic without them. The extracted line has about 13,000 resistors, 12,240 of them on ``vss`` in the mesh of the rings' taps, which is why the configuration selects KLU and the edge runs take steps of up to 100 ps (section Benches).

Results after extraction
------------------------

The run of record is ``signoff run -j 2 signoff/delay_line.toml`` on the tree of commit 2afe3cc, run in a worktree rather than a clean clone, with the line, its stage and the follower extracted with wire resistance. It ended ``SIGNOFF PASS`` in 18 min 24 s on two processes, with drc, lvs and pex of the three cells, every binding row at 11 corners, 30 mismatch samples at tt for ``stage_spread``, 10 at sf_hot_1v98_rlow for ``tuning_mismatch``, and both faults (section Faults). The last column is from the crossings run of section Crossings.

==============================  =============  ================  ===========================  ==============================
row                             limit          after extraction  where                        in the crossings
==============================  =============  ================  ===========================  ==============================
tuning                          at least 1.5   1.544             sf_hot_1v98_rlow             1.544 at sf_hot_1v98
tuning_mismatch, 10 samples     at least 1.5   1.532             sf_hot_1v98_rlow, sample 9
stage_spread, 30 samples        at most 0.15   0.110             tt, sample 24
stage_spread_nominal            at most 0.15   0.062             tt, fast end
ripple (stretch)                at most 5 mV   3.24 mV           ff_cold, fast end            3.24 mV at ff_cold
reach_fast (stretch)            at most 2 ns   16.16 ns          ss_hot                       16.16 ns at ss_hot
reach_slow (stretch)            at least 2 ns  8.12 ns           ff_cold                      8.12 ns at ff_cold
stage_spread_corners (stretch)  at most 0.15   0.374             fs_hot_1v62_rhigh, slow end  0.374 at fs_hot_1v62_rhigh
replica_fast (stretch)          at least 0     12 mV             sf_cold_1v98_rlow            12 mV at sf_cold_1v98
==============================  =============  ================  ===========================  ==============================

By corner, without mismatch, the line with the 2 um starving NMOS (the runs on the tree of commit 499708c, the last three corners from its crossings run) and the run of record side by side (2 um / 2.5 um). The spread and the ripple are the worse of the two window ends, and the margin is the replica's at the fast end.

=================  ===============  ===============  =============  =============  ===========  ===========
corner             fast (ns)        slow (ns)        ratio          spread         ripple (mV)  margin (mV)
=================  ===============  ===============  =============  =============  ===========  ===========
tt                 7.439 / 8.852    13.988 / 16.969  1.880 / 1.917  0.065 / 0.062  2.03 / 2.22  222 / 258
ss_hot             13.485 / 16.155  29.970 / 36.714  2.222 / 2.273  0.178 / 0.181  1.20 / 1.26  304 / 340
ss_cold            11.444 / 13.973  36.753 / 44.570  3.211 / 3.190  0.099 / 0.110  1.25 / 1.35  183 / 211
ff_cold            4.087 / 4.871    6.621 / 8.119    1.620 / 1.667  0.023 / 0.033  1.57 / 3.24  181 / 217
ff_hot_low         10.171 / 12.213  21.826 / 26.870  2.146 / 2.200  0.286 / 0.297  1.45 / 1.54  391 / 432
ss_hot_rlow        8.072 / 9.657    12.483 / 15.260  1.546 / 1.580  0.177 / 0.177  2.16 / 2.25  247 / 291
ff_cold_rhigh      4.087 / 4.871    6.621 / 8.120    1.620 / 1.667  0.023 / 0.033  1.49 / 3.15  181 / 217
ff_hot_high        6.410 / 7.685    9.887 / 12.122   1.542 / 1.577  0.250 / 0.259  2.45 / 2.71  326 / 374
sf_hot_1v98_rlow   6.859 / 8.221    10.343 / 12.693  1.508 / 1.544  0.117 / 0.117  1.99 / 2.67  143 / 187
fs_hot_1v62_rhigh  12.550 / 14.985  28.640 / 34.886  2.282 / 2.328  0.359 / 0.374  1.21 / 1.26  503 / 544
sf_cold_1v98_rlow  4.591 / 5.463    7.195 / 8.849    1.567 / 1.620  0.131 / 0.143  1.97 / 2.24  -21 / 12
=================  ===============  ===============  =============  =============  ===========  ===========

The longer starving NMOS carries about a fifth less current, so the line is 1.19 times slower at tt and the starving devices set more of each stage delay. The ratio rose at every corner but ss_cold, by 0.036 at sf_hot_1v98_rlow, where the tuning row has least room. The slow end at ss_cold takes 44.6 ns, which leaves the last tap 16 ns to settle before the falling edge. The replica's margin at sf_cold_1v98_rlow is 12 mV, which is small, and the row is judged without mismatch. The ripple rose most at ff_cold, from 1.57 to 3.24 mV at the fast end. The attempt that took the taps up on met4 kept these starving devices and gave 1.93 mV there, so the figure moves by more than the longer gates alone explain, and we have not found why. It stays under the 5 mV of its row.

Extraction made the line with the 2 um starving NMOS about 1.6 times slower than its schematic at every corner, mostly through the 7.7 fF of extracted wiring on each tap (``t1``, ``t4`` and ``t8`` alike). A run of the schematic at tt with 17.7 fF on every tap (``signoff sim signoff/delay_line.toml delay --corner tt --schematic --samples 0 --at tap_load=17.7f`` on the tree of commit e514265) gave 7.187 ns at the fast end against 7.439 ns extracted, so the tap wiring accounted for 91 % of the added delay. We put the rest down to the drain junctions, which the schematic lacks, and to the 2 to 3 fF of wiring on each stage's ``sn`` and ``sp``, by reasoning and not by a run. In the extracted netlist of the run of record each tap carries 7.9 fF of wiring, 4.13 fF of it to ``vss``, 1.57 fF to ``vdd`` and 0.77 fF to the stage's own ``sp``. Taking the tap up to its pin on met4 at its least width removed only 0.5 fF (section Attempts), so most of it lies elsewhere. We take that to be the drain and gate tracks beside the rings of each array and the jumpers between the inverter rows, by reasoning and not by a run.

The nominal spread at tt is 0.062. In the run of record at tt the stages with a falling output take 1.138 ns at the fast end, those with a rising one 1.071 ns, and stage 1 1.176 ns, because ``in`` carries the driving stage's own tap line as well as its 10 fF. Without mismatch the spread is lower cold and higher hot, where the rise and fall imbalance of section Device-level study sets it. At fs_hot_1v62_rhigh a stage with a falling output takes 5.85 ns at the slow end against 2.84 ns for one with a rising output. The locked row judges tt only and holds there, and the spread at the corners stays a listed stretch miss (``project:delay_line:spread_corners``).

The two reach rows cannot both hold (first review, F8). The slow end holds its row at every corner, 8.12 ns at its fastest (ff_cold), and the fast end misses its row at every corner, 16.16 ns at its slowest (ss_hot). Their quotient, 1.99, does not change with the stage delay, and the two rows together need it at 1 or less. The attempts on the fast end are recorded in section Attempts.

Tuning curve
------------

.. figure:: delay_line_curve.png

   Delay from ``in`` to ``t8`` against VDD less ``vctrl``, after extraction, at tt and at the extreme corners, drawn by ``doc/delay_line_curve.py`` (see the commit printed on the plot).

``python doc/delay_line_curve.py`` runs ``benches/delay_line/curve.sp`` (the delay bench's circuit and servo, rising edge only) through ``signoff sim signoff/delay_line_curve.toml curve`` on the extracted line, stage and follower at seven points from 0.40 to 0.70 V below VDD, at tt, ss_cold, ff_cold and ff_hot_high. The plot is from ``python doc/delay_line_curve.py --jobs 1`` on the tree of commit 610c256, which took 4 min 10 s. Its end points equal ``fast`` and ``slow`` of the run of record at the four corners to four digits. The delay rises faster than linearly toward the slow end, most at ss_cold, where the starving NMOS nears its threshold and the last 0.05 V of the window adds 10.8 ns against 1.9 ns for the first. ``tests/test_delay_line_benches.py`` holds every point of the deck on the ideal line within 2 % of 8 x ln 2 x 100 fF / 100 uS x (VDD - ``vctrl``) / 0.4 V.

Faults
------

Two planted faults are entries of ``signoff/delay_line.toml``, each a patch of ``eisbufferlib/blocks/delay_line.py`` that CI applies to a copy.

- ``line_ring_removed`` draws the block's p-tap ring into a cell that is never placed. Every array keeps its own rings, so drc and lvs pass, and the entry's command, ``make check-rings``, must print ``FAIL eis_delay_line p-tap ring (vss) of the block``. In the run of record it did.
- ``dummy_stage_removed`` leaves out the ninth stage, in the layout and in the subcircuit alike, so drc and lvs pass. The eighth stage then drives only its tap, and ``spec:stage_spread_nominal`` must fail, which takes one run at tt where the 30 samples of ``stage_spread`` took many. In the run of record it failed with 0.251 and 0.258 at the two window ends against 0.15.

Crossings
---------

``signoff/delay_line_crossings.toml``, written by ``python tools/crossings.py delay_line``, holds the line at every crossing of its specification's ranges (five processes, -40 and 125 C, 1.62 and 1.98 V and both passive corners, with sf and fs at 1.8 V and 27 C), 43 points with the corners of ``signoff/delay_line.toml``. Its run of record, outside CI, is ``signoff run -j 2 signoff/delay_line_crossings.toml`` on the tree of commit 2afe3cc. It ended ``SIGNOFF PASS`` in 32 min 16 s on two processes, its mismatch samples (30 at tt, 10 at sf_hot_1v98_rlow) and both faults included, and every binding row holds at every crossing. ``python tools/crossings_table.py --block delay_line`` writes the table below from that run. The first crossings run, on the tree of commit 499708c with the starving NMOS 2 um long, found the three crossings below.

.. include:: delay_line_crossings.rst

Three crossings set a new worst figure, and each became a corner of ``signoff/delay_line.toml``:

- sf_hot_1v98_rlow (slow PMOS, fast NMOS, hot, 1.98 V) has the lowest tuning ratio, now 1.544 at both passive corners (1.508 with 2 um), below ff_hot_high's 1.577.
- fs_hot_1v62_rhigh has the largest spread without mismatch, now 0.374 (0.359), where a stage with a falling output takes 5.85 ns at the slow end against 2.84 ns for a rising one. The spread is over 0.15 at 19 of the 43 crossings, all at 125 C but fs_typical and sf_cold_1v62 at both passive corners.
- sf_cold_1v98, at both passive corners, gives the replica the least margin at the fast end. Its diode is a slow PMOS there, so ``vbp`` sits low, while the fast NMOS wants a large drain voltage to stay saturated. With 2 um it was 21 mV out of saturation there. At 2.5 um it keeps 12 mV, and the next crossing, sf_cold_1v62_rhigh, keeps 94 mV. The tuning ratio there is 1.620.

Attempts
--------

A stretch row that stays unmet gets design attempts, each a change of sizes or topology run at the crossing where the row is worst, with the binding rows at the corners where they have least room. An attempt is kept only if every binding row still holds with its budget. Since the first attempt below, ``benches/delay_line/study/attempt.sh`` makes each one in a scratch copy of the tree, from changes to the size table and an optional study patch, and runs the delay and replica benches after extraction. Figures in parentheses are those of the line as it stood before the attempt.

.. list-table::
   :header-rows: 1
   :widths: 10 16 18 30 16 10

   * - Row
     - Change
     - Reason
     - Figures
     - Run
     - Adopted
   * - replica_fast
     - diode_p and starve_p 3 um and 4 um wide, from 2 um
     - A wider diode needs less Vsg for the same current, so ``vbp`` sits higher.
     - Margin at sf_cold_1v98_rlow +74 and +136 mV (-21 mV). Tuning at sf_hot_1v98_rlow 1.528 and 1.540 (1.508). Spread at tt without mismatch 0.094 and 0.119 (0.065), at ff_hot_high 0.298 and 0.337 (0.250).
     - ``signoff sim`` of the replica and delay benches at sf_cold_1v98_rlow, sf_hot_1v98_rlow, ff_hot_high and tt, the size table patched in scratch copies of the tree of commit e514265
     - No. The wider starving PMOS speeds the rising outputs, and at 3 um the nominal spread at tt leaves 0.056 under 0.15 for mismatch, which took 0.057 at 2 um.
   * - replica_fast
     - starve_n and replica_n 3 um long, from 2 um
     - With less current at the same ``vctrl`` the diode's Vsg falls by more than the longer replica's Vdsat rises.
     - Margin at sf_cold_1v98_rlow +42 mV (-21 mV). Tuning 1.573 at sf_hot_1v98_rlow (1.508), at least 1.564 over 10 samples there. Spread at tt 0.058 (0.065), at most 0.119 over 30 samples (0.122). Ripple at most 2.83 mV. The fast end at tt 10.24 ns (7.44 ns). At ss_cold the slow end outlasts the bench's 60 ns edge gap, and ``t8`` is at 1.03 V when the falling edge comes, so that corner gives no figure.
     - ``signoff run -j 2 signoff/delay_line.toml`` at commit b0745fe, ``SIGNOFF FAIL`` in 17 min 2 s (no tuning figure at ss_cold). Before it, ``attempt.sh replica_l3`` on commit 6112761 gave the same figures at the four corners it ran.
     - No. Every row fails at ss_cold. A longer edge gap, about 90 ns, would serve, but by our estimate each edge run in CI would take half as long again, and the DLL would get a line 1.4 times slower.
   * - replica_fast
     - starve_n and replica_n 2.5 um long, from 2 um
     - The same as the last, with the slow end at ss_cold inside the edge gap
     - Margin at sf_cold_1v98_rlow +12 mV (-21 mV). Tuning 1.544 at sf_hot_1v98_rlow, at least 1.532 over 10 samples there. Spread at tt 0.062, at most 0.110 over 30 samples. Ripple at most 3.24 mV. The fast end at tt 8.85 ns, the slow end at ss_cold 44.6 ns. In the crossings the margin is at least 12 mV, at sf_cold_1v98 at both passive corners, and 94 mV at the next crossing.
     - ``attempt.sh replica_l2v5`` on commit b0745fe with the lengths set to 2.5 um, then the run of record (section Results after extraction) and the crossings run (section Crossings)
     - Yes, at commit 2afe3cc
   * - reach_fast
     - Each tap rises to its pin on met4 at its least width (0.3 um), in place of 0.5 um of met3 (``benches/delay_line/study/tap_met4.patch``)
     - Extraction put 7.9 fF of wiring on each tap, which the schematic lacks.
     - The tap wiring 7.4 fF (7.9 fF). The fast end at ss_hot 15.89 ns (16.16 ns), the slow end at ff_cold 7.98 ns (8.12 ns). Tuning 1.544 at sf_hot_1v98_rlow, 1.577 at ff_hot_high. Spread at tt 0.062. Ripple at most 2.73 mV.
     - ``STUDY_PATCH=benches/delay_line/study/tap_met4.patch attempt.sh reach_met4`` on commit 2afe3cc, at ss_hot, ff_cold, sf_hot_1v98_rlow, ff_hot_high and tt, without mismatch samples
     - No. The fast end is 7.9 times over its row.
   * - reach_fast
     - Every stage device, the replica and the diode two fingers, from one
     - Twice the starving current drives the same tap load, so each stage is faster.
     - The fast end at ss_hot 9.47 ns (16.16 ns), the slow end at ff_cold 4.80 ns (8.12 ns). Tuning 1.543 at sf_hot_1v98_rlow, 1.577 at ff_hot_high. Spread at tt 0.063. Ripple 7.57 mV at ff_cold and 5.20 mV at ff_hot_high, over the 5 mV of its row, which we put down to twice the starving gate area on ``vctrl``.
     - ``attempt.sh reach_drive2`` with every ``fingers`` set to 2, on commit 2afe3cc, at the same five corners, without mismatch samples
     - No. The fast end is 4.7 times over its row, and the ripple row fails.
   * - reach_fast
     - Both of the last two: two fingers and the tap on met4
     - The most speed the two changes give together
     - The fast end at ss_hot 9.32 ns (16.16 ns), the slow end at ff_cold 4.73 ns (8.12 ns), their quotient 1.97. Tuning 1.542 at sf_hot_1v98_rlow. Spread at tt 0.062. Ripple 7.62 mV at ff_cold.
     - ``STUDY_PATCH=benches/delay_line/study/tap_met4.patch attempt.sh reach_both`` with every ``fingers`` set to 2, on commit 2afe3cc, at the same five corners, without mismatch samples
     - No. The fast end is 4.7 times over its row, and the ripple row fails.

The reach attempts drew no mismatch samples, because each missed its row by more than four times and none could be adopted. The slow end held its row in each of them. Scaling the run of record's figures, the fast end at ss_hot needs a stage about eight times faster to come under 2 ns, and the slow end at ff_cold would then fall to about 1 ns, under the 2 ns of ``reach_slow``. The quotient of the two ends, 1.97 to 1.99 in every attempt, is set by the window following VDD (first review, F8), and no size of the stage changes it. A row of the locked file cannot take the records, so ``reach_fast_attempts`` in ``signoff/delay_line.toml`` repeats ``reach_fast`` and carries them as ``out_of_reach``, and the row stays on ``signoff/pending``.
