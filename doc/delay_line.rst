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
inverter_n           nfet_01v8      2/0.15    1
inverter_p           pfet_01v8      4/0.15    1
===================  =============  ========  =======

The tuning row asks for a delay ratio of at least 1.5 between the window ends. The line's ratio is 1 + s (r - 1), where r is the ratio of the starving currents at the two ends and s is the share of the stage delay that the starving devices set. At ff_hot_high (ff, 125 C, 1.98 V) r is only about 1.7, so s must be at least 80 % there (D1), and we get that share by starving hard. The long starve_n keeps its current near 27 uA at the fast end at tt, raises r a little and matches well, which leaves room in ``stage_spread`` for the rise and fall imbalance. The short, wide inverter devices add little delay of their own. inverter_p is a pfet_01v8, because with an lvt inverter the last tap stopped 10 to 15 mV short of a rail at ff_hot_high (no run is named for this), and its 4 um pass the starving current at ss_cold, where its threshold is highest. The diode and starve_p run at a low current density (W/L = 4, against 0.4 for the replica), so the diode's Vsg stays near its threshold and ``vbp`` sits high enough for the replica to stay saturated.

The line in the size table is at its first sizes again. After the sections below were written, ``signoff run -j 2 --release signoff/delay_line.toml`` at commit ba6e74a, with inverter_n 2 um, the follower's Cc split and the delay bench's ``.nodeset`` on ``x``, ended ``SIGNOFF FAIL``: the locked ``stage_spread`` reached 0.1717 at tt in sample 12, 3 of its 60 values over 0.15, and ngspice erred in the follower's Rz at ff_hot_high in sample 1. The split follower adds devices, so the line draws other mismatch samples than in run C, and the 0.015 of room that inverter_n 2 um left on the spread was not enough. The size table, the configuration ``signoff/delay_line.toml`` and the delay bench went back to those that ``signoff run -j 2 signoff/delay_line.toml`` at commit 6658d2a signed off with the split follower (``SIGNOFF PASS``). The tuning row with mismatch where it has least room, the replica and the crossings are open on ``signoff/pending``. The rest of this document describes the attempts and runs as they were made.

One size changed after the first sign-off. inverter_n was 1 um wide until the mismatch samples at sf_hot_1v98_rlow fell under the tuning limit. At 2 um the intrinsic part shrinks, which raises the ratio there (1.536 in run C), and the stronger pull-down also evens the rise and fall of a stage when hot. A second change, starve_n and the replica 2.5 um long in place of 2 um, brought the replica back into saturation at sf_cold_1v98 when run alone. The two changes were made and run apart, each with the other device at its first size, and met in the size table at commit 03b4ffb. Together they push the slow end at ss_cold past the delay bench's 60 ns edge gap (run G), so the lengths went back to 2 um at commit f201eba, and the table as it stands is the one of runs C and D (sections Results after extraction, Mismatch where the rows have least room and Attempts). We call the sizes before both changes the first sizes.

Delay model
^^^^^^^^^^^

The sizing code (``python -m eisbufferlib.sizing.delay_line``) takes a stage delay of

.. math::

   t = \frac{C V_{DD}}{2 I_s} + \frac{C V_{DD}}{2 I_{inv}}

The first term is the starved part, with I_s the harmonic mean of the starving NMOS current (at Vgs = ``vctrl``, Vds = VDD/2) and the mirrored PMOS current. The second is the intrinsic part, with I_inv the harmonic mean of the inverter devices' currents fully on at Vds = VDD/2. C is the tap load plus twice the gate capacitance (Cox W L, Cox = 8.3 fF/um²) of the next stage's inverter devices, the second copy standing for the stage's own drains. The replica sits where its current and the diode's agree, and its margin is ``vbp`` less its Vdsat.

The currents come from the gm table (``eisbufferlib/sizing/gm_table.csv``), which ``make gm-table`` also sweeps for the line's devices at the line's corners. Each sweep keeps only the currents that the code asks of it, with one point more on each side, and the generator stops unless the code's figures are the same with the whole sweeps. The diode's search needs gate voltages of 0.2 to 2.0 V and drain voltages of 0.3 to 1.6 V at sf_cold_1v98_rlow and fs_hot_1v62_rhigh, so the diode is swept that far. The starving and replica NMOS are swept to 0.16 V above the fast end of the window at 1.98 V, because with 2.5 um the replica's look-up at sf_cold_1v98_rlow falls between the sweeps at 0.6 and 0.8 V of drain, and the lower one reaches the replica's current only above the fast end.

The report of ``python -m eisbufferlib.sizing.delay_line`` on the tree of commit ba6e74a, the size table as it stands (inverter_n 2 um, the starving NMOS and the replica 2 um long), follows. I is the starving NMOS current, t the stage delay, share the starved part of it at the fast end, m the replica's saturation margin, and fast and slow are 8 stage delays.

=================  ===========  ===========  =====  ===========  ===========  =========  ======  ===========  ===========  =========  =========
corner             I fast (uA)  I slow (uA)  r      t fast (ps)  t slow (ps)  share (%)  tuning  m fast (mV)  m slow (mV)  fast (ns)  slow (ns)
=================  ===========  ===========  =====  ===========  ===========  =========  ======  ===========  ===========  =========  =========
tt                 33.68        15.01        2.243  700.0        1523.2       95.3       2.176   236          617          5.600      12.186
ss_hot             16.43        6.26         2.626  1269.4       3254.3       96.7       2.564   311          692          10.155     26.034
ss_cold            23.42        5.70         4.110  913.2        3587.6       95.1       3.928   193          599          7.306      28.701
ff_cold            67.34        35.22        1.912  395.1        726.9        93.2       1.840   210          569          3.161      5.815
ff_hot_low         20.16        8.25         2.444  1029.2       2464.2       96.8       2.394   399          787          8.234      19.713
ss_hot_rlow        33.01        19.10        1.729  782.0        1324.0       95.5       1.693   262          597          6.256      10.592
ff_cold_rhigh      67.34        35.22        1.912  395.1        726.9        93.2       1.840   210          569          3.161      5.815
ff_hot_high        39.26        23.29        1.686  655.2        1083.8       95.6       1.654   344          683          5.242      8.670
sf_hot_1v98_rlow   38.33        22.96        1.669  678.1        1105.8       95.2       1.631   161          487          5.425      8.846
fs_hot_1v62_rhigh  16.61        6.14         2.707  1244.9       3300.6       97.1       2.651   508          913          9.959      26.405
sf_cold_1v98_rlow  66.29        35.11        1.888  415.4        737.0        92.4       1.774   10           355          3.323      5.896
=================  ===========  ===========  =====  ===========  ===========  =========  ======  ===========  ===========  =========  =========

With both changes (the report on the tree of commit 4558679) the starving currents fell by a fifth and the fast end at tt rose to 6.898 ns. Each change alone gave the same currents and margins as the table for its own length. With the starving NMOS at 2.5 um and inverter_n at 1 um (the report at commit 6a5038d) the shares were 91.9 to 96.4 % and the ratio 1.637 at sf_hot_1v98_rlow and 1.656 at ff_hot_high. With inverter_n at 2 um and the starving NMOS at 2 um (the report on the tree of commit 377adeb) the currents and margins were those of the 2 um length (33.68 uA at the fast end at tt, and 10 mV of margin at sf_cold_1v98_rlow), the shares 92.4 to 97.1 % and the ratio 1.631 and 1.654. The longer NMOS lowers the current, so the starved part grows, and the wider inverter_n shrinks the intrinsic part, so both raise the share, and together they give 93.8 to 97.6 % and 1.647 and 1.666.

With the first sizes the model's currents and margins agreed with the replica of the device-level study within 1.6 %. At tt the model's stage delay was 11 % above the simulated one at the fast end and 22 % above it at the slow end, because it underrates the intrinsic part. In the chain each inverter switches on a slow, starved input ramp, and the time that ramp needs to reach the inverter's threshold does not follow the starving current. The model's share is therefore an upper bound, and we hold the tuning row with the share measured in the device-level study. With the 2 um starving NMOS the model put the replica's margin at sf_cold_1v98_rlow at 10 mV, where the replica bench found it 21 mV out of saturation after extraction. With 2.5 um the model gives 36 mV there and the bench 12 mV in run E (section Results after extraction), so the model reads about 25 to 30 mV high at that crossing. Its replica current at the fast end is within 0.9 % of the bench's at tt (27.04 against 26.80 uA) and within 4.9 % at sf_cold_1v98_rlow (52.49 against 50.03 uA), both in run E.

Hand calculation at tt
^^^^^^^^^^^^^^^^^^^^^^

The figures of this section are from the device-level study below, with the first sizes. At tt with ``vctrl`` 0.4 V below 1.8 V, the study's replica carries 33.7 uA. The next stage's inverter gates are 1 x 0.15 + 4 x 0.15 = 0.75 um², or 6.2 fF, so C = 10 + 2 x 6.2 = 22.5 fF. The starved part is then 22.5 fF x 1.8 V / (2 x 33.7 uA) = 0.60 ns, against 0.58 ns for the mean simulated stage delay (4.634 ns over eight stages). At the slow end the replica carries 15.1 uA, so the starved part is 1.34 ns, against 1.13 ns simulated. The sizing code's stage delay must come within 35 % of the simulated chain at both ends at tt (``tests/test_delay_line_sizing.py``), which a model off by a factor of 2 either way misses.

Device-level study
^^^^^^^^^^^^^^^^^^

``benches/delay_line/study/chain.sp`` is a chain of the size table's stages with an ideal ``vctrl`` and with ``vbp`` from the replica and diode. The input edge passes through two replica stages, and ``in`` carries 10 fF like every tap. Each run sends one rising and one falling edge through the eight stages and the dummy. ``python -m benches.delay_line.study.study`` runs it at the corners of ``signoff/delay_line.toml`` of the time and at the skewed processes at the supply and temperature of ff_hot_high and of ss_cold. Its figures are from the uncommitted tree over commit 970d8d1 with the first sizes (starve_n and the replica 2 um long, inverter_n 1 um wide), and were not reproduced at a commit. I is the replica current, share is (ratio - 1) / (r - 1), margin is the replica's at the fast end, r/f is the mean rising stage delay over the mean falling one, and spread is ``stage_spread`` of the rising input edge without mismatch.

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

At each end the line gets one rising and one falling input edge, ``edge_gap`` (60 ns) apart, paired by count (D4). Every tap and ``in`` must cross mid-rail exactly twice and be within 5 % of VDD of its rail at the start, before the falling edge and at the end, or the deck names the tap and prints no figure, so every row fails. At ss_cold the slow end took 44.6 ns from ``in`` to ``t8`` after extraction in run E, which left the last tap about 16 ns to settle. With both size changes the last tap no longer settles there (section Results after extraction). Delays are taken between mid-rail crossings on the rising input edge, as the specification reads them, so the stages alternate between falling and rising outputs. Then the pulse becomes a 500 MHz clock for 60 ns, and the ripple is the peak-to-peak of ``vctrl`` from 40 to 60 ns. The line does not carry a 500 MHz clock to ``t8`` at any corner, because its tap edges are as slow as the clock's 1 ns half period or slower, so the clock dies within the first stages and the ripple figures below are taken with only those stages switching. The stretch row ``ripple``, which asks for the line running at 500 MHz, is failing. A mismatch sample skips the clock and prints no ripple, because only ``stage_spread`` reads the samples and the ripple row is judged at the corners. The deck knows a sample by the kit's ``MC_MM_SWITCH``, which is 1 in the mismatch sections.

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

Before the line was laid out, its run of record was ``signoff run -j 2 signoff/delay_line.toml`` on the uncommitted tree over commit 970d8d1, with the first sizes, the line on its schematic (``build/spice/eis_delay_line.spice``) and the follower on its extracted layout, at 8 corners and with 30 mismatch samples at tt, in 5 min 10 s on two processes. It was not reproduced at a commit. It ended ``SIGNOFF OPEN``, because every row of the line stood on ``signoff/pending`` until the line had its layout, and met every binding row. Its worst figures follow, and its current ratios and shares equal those of the device-level study within 0.001 and 0.1 point.

===========================================================  =============  ======================  =======================
row                                                          limit          worst on the schematic  where
===========================================================  =============  ======================  =======================
tuning                                                       at least 1.5   1.581                   ff_hot_high
stage_spread, 30 samples                                     at most 0.15   0.109                   tt, sample 2, slow end
stage_spread_nominal                                         at most 0.15   0.038                   tt, slow end
ripple (stretch), failing, the line does not run at 500 MHz  at most 5 mV   2.67 mV                 ff_cold_rhigh, fast end
reach_fast (stretch)                                         at most 2 ns   8.47 ns                 ss_hot
reach_slow (stretch)                                         at least 2 ns  4.24 ns                 ff_cold
===========================================================  =============  ======================  =======================

Over the 30 samples at tt the ratio stayed between 1.928 and 1.999.

Layout
------

``eisbufferlib/blocks/delay_line.py`` draws ``eis_delay_line`` from the library's device arrays and guard rings and the schematic's size table. Each stage is a column of four arrays in their own rings, each a row of one device with a dummy finger at each end, from the bottom the starving NMOS, the inverter's NMOS, the inverter's PMOS and the starving PMOS. A bias column at the left holds the replica and the diode in the places of the starving NMOS and PMOS, so each must be the same device as its neighbour, as the 1:1 mirror requires. The nine columns are one drawing placed nine times, and a test compares them shape by shape (the dummy's column on every layer but met3, which carries no tap).

.. figure:: delay_line_floorplan.png

   ``eis_delay_line``, 123.6 x 31.5 um, drawn by ``python doc/delay_line_floorplan.py build/gds/eis_delay_line.gds doc/delay_line_floorplan.png --commit 4558679`` from the GDS built at commit 4558679 (the commit is printed on the picture). From the left: the vdd strap, the bias column, stages 1 to 9, the vss strap.

Nets along the line are met1 rails through the same track or tie strip of every column, joined by a met2 strap at each end. Each output crosses to the next input on met3 between the inverter rows, and each tap runs up on met3 to its pin on the top edge. ``in`` and ``vctrl`` enter at the left edge, ``vdd`` at the top left and ``vss`` on the bottom bar of the block's p-tap ring. ``vbp`` carries a label but no pin, so the benches reach ``xdut.vbp`` by name in the extracted netlist.

The benches' driving stage is the cell ``eis_dl_stage``, one stage column in a ring of its own. Its subcircuit, like the line's, holds the dummy fingers that the layout draws, and both are held to the xschem schematic without them. The extracted line has about 13,000 resistors, 12,240 of them on ``vss`` in the mesh of the rings' taps, which is why the configuration selects KLU and the edge runs take steps of up to 100 ps (section Benches).

Results after extraction
------------------------

The size table with both changes and the follower with its Cc split was run at commit 4558679, in three runs made at the same time on the same machine: run G, ``signoff run -j 2 signoff/delay_line_mismatch.toml`` (which holds every row of ``signoff/delay_line.toml`` as well), run H, ``signoff run -j 2 signoff/delay_line_crossings.toml`` (section Crossings), and ``.ci/run`` on a clean clone. Run G ended ``SIGNOFF FAIL`` in 41 min 44 s, with drc, lvs and pex of the three cells passed, 3 of its 9 spec items passed and one of its two faults judged. Run H was stopped before its verdict (section Crossings). The CI run failed one test, ``tests/test_delay_line_datasheet.py::test_supply_current_against_c_v_f_of_the_taps``, whose hand figure for the supply current came to 52.3 uA against the 57 uA it expects within 3 %, because the longer replica carries less current. It went on to sign-off and was stopped after 43 min 42 s while ``signoff/delay_line.toml`` ran, so it gives no verdict on the line.

The line with both changes does not sign off, for two reasons, and the size table went back to the sizes of runs C and D at commit f201eba.

- At ss_cold the slow end outlasts the delay bench's 60 ns edge gap. ``t8`` stands at 1.360 V of 1.62 V when the falling edge comes, where the bench asks for 5 % of VDD, so the deck prints no figure and every row of the line fails at that corner. Each change alone stayed inside the gap (44.6 ns at ss_cold in run E, 39.8 ns in run C), and together they slow the line by both. The same happens at ss_cold_1v62_rlow in run H.
- At tt, ff_cold and ff_cold_rhigh ngspice printed ``out of range`` in the body of the follower's Rz while the servo searched for the operating point, as it did at three crossings after the Cc split (``project:delay_line:crossings_split``). ngspice recovered by gmin stepping and the deck printed its figures, but signoff takes no value from a run with an ngspice error, so every row fails at these corners as well, and so do the mismatch samples that met the same error (14 of the 30 at tt, 3 of the 30 at sf_hot_1v98_rlow and 5 of the 30 at ff_hot_high). The cause and its cure are in section Crossings: a cold op throws ``x`` far enough for the kit's model of Rz to overflow, and the delay bench now starts ``x`` near its bias with a ``.nodeset`` (commit 40b40a0).

Neither was seen in the runs of one change alone. signoff records a row's figures only when every run of the row gave one, so ``spec/values.csv`` of run G holds only ``tuning_ff_hot_high`` (1.607), ``tuning_mismatch`` (1.5635 at worst, sample 2) and the two replica rows (12 mV at worst, at sf_cold_1v98_rlow). The other figures below were read from the deck's printed lines in the run logs of run G, at the corners and samples that signoff did not void, and a corner or sample without a value is named. The worst figure of each row:

===========================================================  =============  ===============================  ===============================================
row                                                          limit          run G                            no value at
===========================================================  =============  ===============================  ===============================================
tuning                                                       at least 1.5   1.569, sf_hot_1v98_rlow          tt, ss_cold, ff_cold, ff_cold_rhigh
tuning_ff_hot_high                                           at least 1.5   1.607, ff_hot_high
tuning_mismatch, 10 samples                                  at least 1.5   1.5635, sample 2
tuning_mismatch_30                                           at least 1.5   1.5562, sample 24                samples 12, 21 and 25
tuning_ff_hot_high_mismatch                                  at least 1.5   1.6016, sample 2                 samples 1, 3 and 8
tuning_ff_hot_high_mismatch_30                               at least 1.5   1.5876, sample 21                samples 1, 3, 8, 12 and 18
stage_spread, 30 samples                                     at most 0.15   0.129, tt, sample 7              14 samples (1, 4 to 6, 10 to 13, 17, 18, 20, 25, 27, 29)
stage_spread_nominal                                         at most 0.15   no value                         tt
ripple (stretch), failing, the line does not run at 500 MHz  at most 5 mV   2.56 mV, ff_hot_high             tt, ss_cold, ff_cold, ff_cold_rhigh
reach_fast (stretch)                                         at most 2 ns   17.44 ns, ss_hot                 tt, ss_cold, ff_cold, ff_cold_rhigh
reach_slow (stretch)                                         at least 2 ns  9.72 ns, sf_cold_1v98_rlow       tt, ss_cold, ff_cold, ff_cold_rhigh
stage_spread_corners (stretch)                               at most 0.15   0.274, fs_hot_1v62_rhigh         tt, ss_cold, ff_cold, ff_cold_rhigh
replica_fast (stretch)                                       at least 0     12 mV, sf_cold_1v98_rlow
===========================================================  =============  ===============================  ===============================================

By corner, without mismatch. The spread and the ripple are the worse of the two window ends, and the margin is the replica's at the fast end.

=================  =========  =========  ========  ========  ======================================================  ===========
corner             fast (ns)  slow (ns)  ratio     spread    ripple (mV), failing, the line does not run at 500 MHz  margin (mV)
=================  =========  =========  ========  ========  ======================================================  ===========
tt                 no value   no value   no value  no value  no value                                                258
ss_hot             17.444     40.815     2.340     0.091     1.21                                                    340
ss_cold            no value   no value   no value  no value  no value                                                211
ff_cold            no value   no value   no value  no value  no value                                                217
ff_hot_low         13.330     30.207     2.266     0.206     1.44                                                    432
ss_hot_rlow        10.513     16.945     1.612     0.077     2.16                                                    291
ff_cold_rhigh      no value   no value   no value  no value  no value                                                217
ff_hot_high        8.457      13.594     1.607     0.169     2.56                                                    374
sf_hot_1v98_rlow   9.018      14.150     1.569     0.032     2.52                                                    187
fs_hot_1v62_rhigh  16.204     39.092     2.412     0.274     1.19                                                    544
sf_cold_1v98_rlow  5.904      9.721      1.647     0.203     2.50                                                    12
=================  =========  =========  ========  ========  ======================================================  ===========

Where signoff voided a run for the ngspice error, the deck still printed its figures. At tt they were 9.557 ns and 18.730 ns, a ratio of 1.960 and a spread of 0.056, and at ff_cold 5.281 ns and 8.965 ns, a ratio of 1.698 and a spread of 0.099, with every binding row inside its limit. We quote them only to show where the line stands. They are not sign-off figures.

Against each change alone, the merged line is slower than either (9.557 ns at the fast end at tt against 7.988 ns in run C and 8.852 ns in run E) and has the highest tuning ratio where that row has least room, 1.569 at sf_hot_1v98_rlow against 1.536 and 1.544. The replica's margins are those of run E to the millivolt, since the inverters do not load it. The spread moved as the wider inverter_n moved it in run C: 0.274 at fs_hot_1v62_rhigh against 0.259 in run C and 0.374 in run E.

The line was first signed off with the first sizes. Its run of record was ``signoff run signoff/delay_line.toml`` as ``.ci/run`` runs it, on a clean clone of commit 499708c with an empty HOME, which ended ``SIGNOFF PASS``. The runs since are listed below, each made on two processes with other sessions sharing the machine, and each with the line, its stage and the follower extracted with wire resistance.

===  ======================================================  =======  ===============  =========================  ===========
run  command                                                 commit   sizes            verdict                    wall time
===  ======================================================  =======  ===============  =========================  ===========
A    ``signoff run -j 2 signoff/delay_line.toml``            ec2a4ce  first            ``SIGNOFF PASS``           16 min 35 s
B    ``signoff run -j 2 signoff/delay_line_mismatch.toml``   f5676f1  first            ``SIGNOFF FAIL``, one row  30 min 10 s
C    ``signoff run -j 2 signoff/delay_line_mismatch.toml``   bdf2ef9  inverter_n 2 um  ``SIGNOFF PASS``           32 min 8 s
D    ``signoff run -j 2 signoff/delay_line_crossings.toml``  bdf2ef9  inverter_n 2 um  ``SIGNOFF PASS``           42 min 17 s
E    ``signoff run -j 2 signoff/delay_line.toml``            2afe3cc  starve_n 2.5 um  ``SIGNOFF PASS``           18 min 24 s
F    ``signoff run -j 2 signoff/delay_line_crossings.toml``  2afe3cc  starve_n 2.5 um  ``SIGNOFF PASS``           32 min 16 s
G    ``signoff run -j 2 signoff/delay_line_mismatch.toml``   4558679  both             ``SIGNOFF FAIL``           41 min 44 s
H    ``signoff run -j 2 signoff/delay_line_crossings.toml``  4558679  both             stopped, no verdict        43 min 32 s
===  ======================================================  =======  ===============  =========================  ===========

Runs C to F each ran one of the two changes alone, with the other device at its first size and with the follower before its Cc was split, and so did every attempt of section Attempts. Their figures, here and in the sections below, are those of that line and not of the size table, which holds both changes and the split follower. Only run G and the crossings run H at the same commit ran the size table as it stands.

Runs B to F hold every row of ``signoff/delay_line.toml`` as well. Run A had no ``tuning_ff_hot_high_mismatch`` yet, and run E had no ``tuning_ff_hot_high_mismatch`` and drew 10 samples for ``tuning_mismatch``. Runs D and F are the crossings runs of section Crossings. The worst figure of each row follows, by the sizes of each run (B stands in for A on the rows that A lacked).

===========================================================  =============  ==========================  ==========================  ==========================
row                                                          limit          first (A, B)                inverter_n 2 um (C)         starve_n 2.5 um (E)
===========================================================  =============  ==========================  ==========================  ==========================
tuning                                                       at least 1.5   1.508, sf_hot_1v98_rlow     1.536, sf_hot_1v98_rlow     1.544, sf_hot_1v98_rlow
tuning_ff_hot_high                                           at least 1.5   1.542                       1.575                       1.577
tuning_mismatch, 10 samples                                  at least 1.5   1.5009                      1.5300                      1.532, sample 9
stage_spread, 30 samples                                     at most 0.15   0.122, tt, sample 11        0.135, tt, sample 11        0.110, tt, sample 24
stage_spread_nominal                                         at most 0.15   0.065, tt, fast end         0.050, tt, fast end         0.062, tt, fast end
ripple (stretch), failing, the line does not run at 500 MHz  at most 5 mV   2.45 mV, ff_hot_high        2.50 mV, ff_hot_high        3.24 mV, ff_cold
reach_fast (stretch)                                         at most 2 ns   13.49 ns, ss_hot            14.47 ns, ss_hot            16.16 ns, ss_hot
reach_slow (stretch)                                         at least 2 ns  6.62 ns, ff_cold            7.28 ns, ff_cold            8.12 ns, ff_cold
stage_spread_corners (stretch)                               at most 0.15   0.359, fs_hot_1v62_rhigh    0.259, fs_hot_1v62_rhigh    0.374, fs_hot_1v62_rhigh
replica_fast (stretch)                                       at least 0     -21 mV, sf_cold_1v98_rlow   -21 mV, sf_cold_1v98_rlow   12 mV, sf_cold_1v98_rlow
===========================================================  =============  ==========================  ==========================  ==========================

By corner, without mismatch, runs A, C and E side by side (first / inverter_n 2 um / starve_n 2.5 um). The spread and the ripple are the worse of the two window ends, and the margin is the replica's at the fast end.

=================  ========================  ========================  =====================  =====================  ======================================================  ===============
corner             fast (ns)                 slow (ns)                 ratio                  spread                 ripple (mV), failing, the line does not run at 500 MHz  margin (mV)
=================  ========================  ========================  =====================  =====================  ======================================================  ===============
tt                 7.439 / 7.988 / 8.852     13.988 / 15.381 / 16.969  1.880 / 1.926 / 1.917  0.065 / 0.050 / 0.062  2.03 / 2.07 / 2.22                                      222 / 222 / 258
ss_hot             13.485 / 14.473 / 16.155  29.970 / 33.168 / 36.714  2.222 / 2.292 / 2.273  0.178 / 0.087 / 0.181  1.20 / 1.20 / 1.26                                      304 / 304 / 340
ss_cold            11.444 / 12.179 / 13.973  36.753 / 39.822 / 44.570  3.211 / 3.270 / 3.190  0.099 / 0.166 / 0.110  1.25 / 1.25 / 1.35                                      183 / 183 / 211
ff_cold            4.087 / 4.408 / 4.871     6.621 / 7.281 / 8.119     1.620 / 1.652 / 1.667  0.023 / 0.093 / 0.033  1.57 / 2.29 / 3.24                                      181 / 181 / 217
ff_hot_low         10.171 / 11.033 / 12.213  21.826 / 24.422 / 26.870  2.146 / 2.213 / 2.200  0.286 / 0.194 / 0.297  1.45 / 1.45 / 1.54                                      391 / 391 / 432
ss_hot_rlow        8.072 / 8.725 / 9.657     12.483 / 13.788 / 15.260  1.546 / 1.580 / 1.580  0.177 / 0.074 / 0.177  2.16 / 2.17 / 2.25                                      247 / 247 / 291
ff_cold_rhigh      4.087 / 4.408 / 4.871     6.621 / 7.281 / 8.120     1.620 / 1.652 / 1.667  0.023 / 0.093 / 0.033  1.49 / 2.28 / 3.15                                      181 / 181 / 217
ff_hot_high        6.410 / 7.007 / 7.685     9.887 / 11.033 / 12.122   1.542 / 1.575 / 1.577  0.250 / 0.157 / 0.259  2.45 / 2.50 / 2.71                                      326 / 326 / 374
sf_hot_1v98_rlow   6.859 / 7.474 / 8.221     10.343 / 11.478 / 12.693  1.508 / 1.536 / 1.544  0.117 / 0.029 / 0.117  1.99 / 2.31 / 2.67                                      143 / 143 / 187
fs_hot_1v62_rhigh  12.550 / 13.485 / 14.985  28.640 / 31.931 / 34.886  2.282 / 2.368 / 2.328  0.359 / 0.259 / 0.374  1.21 / 1.19 / 1.26                                      503 / 503 / 544
sf_cold_1v98_rlow  4.591 / 4.932 / 5.463     7.195 / 7.872 / 8.849     1.567 / 1.596 / 1.620  0.131 / 0.195 / 0.143  1.97 / 2.22 / 2.24                                      -21 / -21 / 12
=================  ========================  ========================  =====================  =====================  ======================================================  ===============

The wider inverter_n adds 1.2 fF of gate (1 x 0.15 um more) and some drain junction to each tap, so the line of run C is 7 to 11 % slower than the first. Its stronger pull-down shortens the intrinsic part of the falling stages, so the starved share grows and the ratio rises at every corner. The replica does not see the inverters, and its margins are unchanged.

The longer starving NMOS carries about a fifth less current, so the line of run E is 1.19 times slower than the first at tt and the starving devices set more of each stage delay. The ratio rose at every corner but ss_cold, by 0.036 at sf_hot_1v98_rlow, where the tuning row has least room. The slow end at ss_cold takes 44.6 ns, which leaves the last tap 16 ns to settle before the falling edge. The replica's margin at sf_cold_1v98_rlow is 12 mV, which is small, and the row is judged without mismatch. The ripple rose most at ff_cold, from 1.57 to 3.24 mV at the fast end. The attempt that took the taps up on met4 kept these starving devices and gave 1.93 mV there, so the figure moves by more than the longer gates alone explain, and we have not found why. It stays under the 5 mV of its row.

With the first sizes, extraction made the line about 1.6 times slower than its schematic at every corner, mostly through the 7.7 fF of extracted wiring on each tap (``t1``, ``t4`` and ``t8`` alike). A run of the schematic at tt with 17.7 fF on every tap (``signoff sim signoff/delay_line.toml delay --corner tt --schematic --samples 0 --at tap_load=17.7f`` on the tree of commit e514265) gave 7.187 ns at the fast end against 7.439 ns extracted, so the tap wiring accounted for 91 % of the added delay. We put the rest, and the fall of the ratio from 1.932 in that run to 1.880, down to the drain junctions, which the schematic lacks, and to the 2 to 3 fF of wiring on each stage's ``sn`` and ``sp``, by reasoning and not by a run. In the extracted netlist of run E each tap carries 7.9 fF of wiring, 4.13 fF of it to ``vss``, 1.57 fF to ``vdd`` and 0.77 fF to the stage's own ``sp``. Taking the tap up to its pin on met4 at its least width removed only 0.5 fF (section Attempts), so most of it lies elsewhere. We take that to be the drain and gate tracks beside the rings of each array and the jumpers between the inverter rows, by reasoning and not by a run.

With the first sizes the nominal spread at tt rose from 0.038 on the schematic to 0.065. In the extracted run at tt the stages with a falling output take 0.959 ns at the fast end, those with a rising one 0.890 ns, and stage 1 0.990 ns, because ``in`` carries the driving stage's own tap line as well as its 10 fF (1.138, 1.071 and 1.176 ns in run E). Without mismatch the spread was lower cold and higher hot than on the schematic, where the rise and fall imbalance of section Device-level study sets it. It was over 0.15 at ff_hot_high, ff_hot_low, ss_hot and ss_hot_rlow and at 19 of the 43 crossings, all at 125 C but fs_typical and sf_cold_1v62 at both passive corners. The longer starving NMOS left this much as it was (0.374 at fs_hot_1v62_rhigh in run E, over 0.15 at 19 crossings in run F). With the wider inverter_n the falling outputs are faster, so the spread falls hot and rises cold. In run C it is over 0.15 at ff_hot_high, ff_hot_low, fs_hot_1v62_rhigh, ss_cold and sf_cold_1v98_rlow, and in run D at 14 of the 43 crossings (section Crossings). The locked row judges tt only and holds there. The spread at the corners stays a stretch miss, out of reach after three attempts (section Attempts, ``project:delay_line:spread_corners``).

The two reach rows cannot both hold (first review, F8). The fast end is over 2 ns at every corner and the slow end holds its row at every corner, in each of runs A, C and E. Their quotient, the slowest fast end over the fastest slow end, is 2.04 with the first sizes and 1.99 in runs C and E (14.47 over 7.28 ns, and 16.16 over 8.12 ns). It does not change with the stage delay, and the two rows together need it at 1 or less. reach_slow holds, and reach_fast is out of reach after three attempts (section Attempts, ``project:delay_line:reach_stretch``).

Tuning curve
------------

.. figure:: delay_line_curve.png

   Delay from ``in`` to ``t8`` against VDD less ``vctrl``, after extraction, at tt and at the extreme corners, drawn by ``doc/delay_line_curve.py`` (see the commit printed on the plot).

``python doc/delay_line_curve.py`` runs ``benches/delay_line/curve.sp`` (the delay bench's circuit and servo, rising edge only) through ``signoff sim signoff/delay_line_curve.toml curve`` on the extracted line, stage and follower at seven points from 0.40 to 0.70 V below VDD, at tt, ss_cold, ff_cold and ff_hot_high. The plot is from ``python doc/delay_line_curve.py --jobs 1`` on the tree of commit 610c256, with the starving NMOS 2.5 um long and inverter_n 1 um wide, which took 4 min 10 s. It was not drawn again for the size table. Its end points equal ``fast`` and ``slow`` of run E at the four corners to four digits. The delay rises faster than linearly toward the slow end, most at ss_cold, where the starving NMOS nears its threshold and the last 0.05 V of the window adds 10.8 ns against 1.9 ns for the first. ``tests/test_delay_line_benches.py`` holds every point of the deck on the ideal line within 2 % of 8 x ln 2 x 100 fF / 100 uS x (VDD - ``vctrl``) / 0.4 V.

Faults
------

Two planted faults are entries of ``signoff/delay_line.toml``, each a patch of ``eisbufferlib/blocks/delay_line.py`` that CI applies to a copy.

- ``line_ring_removed`` draws the block's p-tap ring into a cell that is never placed. Every array keeps its own rings, so drc and lvs pass, and the entry's command, ``make check-rings``, must print ``FAIL eis_delay_line p-tap ring (vss) of the block``. It did in the first run of record and in runs A, C, E and G.
- ``dummy_stage_removed`` leaves out the ninth stage, in the layout and in the subcircuit alike, so drc and lvs pass. The eighth stage then drives only its tap, and ``spec:stage_spread_nominal`` must fail. In the first run of record every one of the 30 samples failed ``stage_spread``, with spreads from 0.225 to 0.317 against 0.15. The missing load moves every sample alike, so the entry now judges the one nominal run at tt, which saves the 14.5 min that the 30 samples took in CI. It failed with 0.261 and 0.253 at the two window ends in run A, where both faults together took 75 s, with 0.196 and 0.182 in run C, where they took 62 s, and with 0.251 and 0.258 in run E. In run G the fault could not be judged, because ``stage_spread_nominal`` has no value at tt without the fault either (the ngspice error of section Results after extraction), and signoff lists it as pending.

Crossings
---------

``signoff/delay_line_crossings.toml``, written by ``python tools/crossings.py delay_line``, holds the line at every crossing of its specification's ranges (five processes, -40 and 125 C, 1.62 and 1.98 V and both passive corners, with sf and fs at 1.8 V and 27 C), 43 points with the corners of ``signoff/delay_line.toml``. It is run outside CI. With the first sizes it was run as ``signoff run -j 4 signoff/delay_line_crossings.toml`` on the tree of commit 499708c, which ended ``SIGNOFF PASS`` in 28 min on four processes. Runs D and F ran it again on each change alone, and both ended ``SIGNOFF PASS`` with the mismatch rows of CI and both faults, with every binding row held at every crossing.

Run H ran it on the size table with both changes, at commit 4558679. It was stopped after 43 min 32 s in its spec check, before it gave a verdict or wrote any values, with all 43 crossings run, 30 mismatch samples at tt and 9 of the 10 at sf_hot_1v98_rlow, and none at ff_hot_high or of the faults. Its figures below are read from its run logs. Of the 43 crossings, 13 give no value. At ss_cold and ss_cold_1v62_rlow the slow end outlasts the edge gap, as in run G. At ff_cold, ff_cold_rhigh, ff_hot_1v98_rhigh, fs_cold_1v62_rhigh, fs_hot_1v98_rlow, fs_typical, ss_hot_1v98_rhigh, tt, tt_cold_1v62_rhigh, tt_cold_1v98_rhigh and tt_cold_1v98_rlow ngspice printed ``out of range`` in the follower's Rz, an error that voids the run for signoff (``project:delay_line:crossings_split``). At the other 30 crossings every binding row holds, as read from the run logs: the lowest tuning ratio is 1.569, at sf_hot_1v98 at both passive corners, the replica keeps 12 mV at sf_cold_1v98, and the spread without mismatch is over 0.15 at 10 of them, 0.274 at worst at fs_hot_1v62_rhigh. The figures that the deck printed in the voided runs hold every binding row too (a tuning ratio of 1.607 at least over the 11 that printed them), but they are not sign-off figures. The samples at tt printed the same figures as in run G to five digits, but a different set met the error (9 of 30 in run H, 14 of 30 in run G, with 7 in common), so the error does not follow the sample's mismatch alone.

``python tools/crossings_table.py --block delay_line`` stops at a crossing without a value, and run H left no values, so no table was written from it. The table below is still the one it wrote from run D, with inverter_n 2 um wide and the starving NMOS 2 um long.

After run H the starving NMOS and the replica went back to 2 um, so the size table is again that of run D, and the table below is of the line as it stands but with the follower before its Cc was split. The errors in the follower's Rz come from the servo's cold operating points. ngspice starts every ``op`` from its default node voltages, and from there Newton can throw ``x``, the gate of M2, far off the rails. Once more than about 30 V lies across Rz, the kit's res_xhigh_po model loses its resistance and its expression overflows. A sweep of cold ``op`` over the input at fs_hot_1v98_rlow on the extracted cells, outside signoff, gave the error at 4 of 41 points before the split as well as after it. The split only moved where the failing iteration wanders. The delay bench therefore sets ``.nodeset v(xssf.x)={vdd-1.2}`` in ``benches/delay_line/line.inc``, which starts ``x`` near its bias and changes no element. With it, ``signoff sim signoff/delay_line_crossings.toml delay`` at the three crossings that had failed gave no error (tuning 1.567, 1.567 and 1.508), and at tt, ss_cold and ff_cold the fast and slow delays and the ratio moved by less than 1.1e-5 of their values and the spread by at most 0.0003 (the runs named in commit 40b40a0, on the first sizes). ss_cold now needs gmin stepping at 13 of its ops, against none before, with no error. The whole crossings configuration has not been run with the nodeset, and it is listed on ``signoff/pending`` (``project:delay_line:crossings_split``).

.. include:: delay_line_crossings.rst

With the first sizes three crossings set a new worst figure, and each became a corner of ``signoff/delay_line.toml``:

- sf_hot_1v98_rlow (slow PMOS, fast NMOS, hot, 1.98 V) has the lowest tuning ratio, 1.508, below ff_hot_high's 1.542.
- fs_hot_1v62_rhigh has the largest spread without mismatch, 0.359, where a stage with a falling output takes 4.77 ns at the slow end against 2.37 ns for a rising one.
- sf_cold_1v98, at both passive corners, puts the replica 21 mV out of saturation at the fast end. Its diode is a slow PMOS there, so ``vbp`` sits low, while the fast NMOS wants a large drain voltage to stay saturated. The tuning ratio there is 1.567 and holds.

In run D, with inverter_n 2 um wide, sf_hot_1v98 still has the lowest tuning ratio, 1.536 at both passive corners, and sf_cold_1v98 the replica's least margin, -21 mV. The largest spread without mismatch is 0.259 at fs_hot_1v62, and the cold side now follows with 0.231 at sf_cold_1v62 (section Attempts).

In run F, with the starving NMOS 2.5 um long, sf_hot_1v98 has the lowest tuning ratio, 1.544 at both passive corners, below ff_hot_high's 1.577. The largest spread without mismatch is 0.374 at fs_hot_1v62_rhigh, where a stage with a falling output takes 5.85 ns at the slow end against 2.84 ns for a rising one, and the spread is over 0.15 at 19 of the 43 crossings. The replica keeps 12 mV at sf_cold_1v98 at both passive corners, where the tuning ratio is 1.620, and 94 mV at the next crossing, sf_cold_1v62_rhigh.

Mismatch where the rows have least room
---------------------------------------

The locked tuning row is judged without mismatch, and the crossings put its least room at sf_hot_1v98_rlow (1.508 against 1.5 with the first sizes). We hold it with mismatch samples there, and ``tuning_ff_hot_high`` with samples at its one corner, ff_hot_high. A sample of the extracted line takes 26 to 31 s on one process, so ``signoff/delay_line.toml`` draws 10 samples at each corner in CI, and ``signoff/delay_line_mismatch.toml``, which includes it, draws 30 outside CI. The seeds are fixed, so the first 10 of the 30 are the samples of CI. The locked ``stage_spread`` row has its 30 samples at tt, the one corner where it and ``stage_spread_nominal`` are judged, so no row is added for these two.

The first sizes have inverter_n 1 um wide. Runs B and C (section Results after extraction) drew the 30 samples, with the first sizes and with inverter_n 2 um wide.

==============================  =======  ================  ================  ===================  =================  ============
row                             samples  corner            first sizes (B)   inverter_n 2 um (C)  mean (sigma) in C  limit
==============================  =======  ================  ================  ===================  =================  ============
tuning_mismatch                 10       sf_hot_1v98_rlow  1.5009 to 1.5251  1.5300 to 1.5463     1.5376 (0.0066)    at least 1.5
tuning_ff_hot_high_mismatch     10       ff_hot_high       1.5358 to 1.5562  1.5692 to 1.5849     1.5763 (0.0061)    at least 1.5
tuning_mismatch_30              30       sf_hot_1v98_rlow  1.4895 to 1.5251  1.5164 to 1.5496     1.5359 (0.0080)    at least 1.5
tuning_ff_hot_high_mismatch_30  30       ff_hot_high       1.5239 to 1.5562  1.5566 to 1.5865     1.5748 (0.0072)    at least 1.5
stage_spread (locked)           30       tt                0.0327 to 0.1225  0.0389 to 0.1354                        at most 0.15
==============================  =======  ================  ================  ===================  =================  ============

With the first sizes three of the 30 samples at sf_hot_1v98_rlow fell under 1.5, the lowest 1.4895 in sample 11, while all 10 of CI held. The nominal ratio there left 0.008, and the samples scattered 0.019 below their mean. The wider inverter_n of attempt 1 (section Attempts) raised the nominal ratio there to 1.536, and the 30 samples now hold with 0.016 to spare. The same change took 0.013 of the room of ``stage_spread`` at tt: its worst sample, again sample 11, rose from 0.122 to 0.135, although the nominal spread fell from 0.065 to 0.050. The rising outputs are now the slower ones at tt, and sample 11 has a slow rising stage (stage 2 at the slow end, 2.24 ns against a mean of 1.98 ns).

Run E, with the starving NMOS 2.5 um long, drew only the 10 samples of CI at sf_hot_1v98_rlow, the least 1.532 in sample 9, and its 30 samples at tt for ``stage_spread`` reached 0.110 in sample 24.

Run G drew the samples with both changes. At sf_hot_1v98_rlow the 27 samples with a value lie between 1.5562 and 1.5840 (mean 1.5699, sigma 0.0059), 0.056 or more above the limit, and the 10 of CI between 1.5635 and 1.5770, so ``tuning_mismatch`` passed. At ff_hot_high the 25 samples with a value lie between 1.5876 and 1.6209 (mean 1.6075, sigma 0.0071). At tt ``stage_spread`` reached 0.129 in sample 7 over the 16 samples with a value. The other four rows with samples (``tuning_mismatch_30``, ``tuning_ff_hot_high_mismatch`` with 10 and with 30 samples, and ``stage_spread``) still fail in run G, because signoff has no value from the samples where ngspice printed ``out of range`` in the follower's Rz: 3 of 30 at sf_hot_1v98_rlow, 5 of 30 at ff_hot_high (3 of the 10 of CI) and 14 of 30 at tt (section Results after extraction). The figures of this paragraph were read from the run logs of run G.

Attempts
--------

Each attempt changes sizes or topology to meet a stretch row, and is run at the crossing where the row is worst, together with the binding rows at the corners where they have least room. It is kept only if every binding row still holds with its budget. The attempts on ``replica_fast`` and ``reach_fast`` were made on the line with inverter_n 1 um wide, and those on ``stage_spread_corners`` on the line with the starving NMOS 2 um long, so each row's figures are those of the run it names and not of the size table. Figures in parentheses are those of the line as it stood before the attempt.

Since the second replica attempt, ``benches/delay_line/study/attempt.sh`` makes each one in a scratch copy of the tree, from changes to the size table and an optional study patch, and runs the delay and replica benches after extraction. The attempts on ``stage_spread_corners`` were built with ``make BUILD=build/aN DL_SIZES=TABLE all`` from the tables in ``benches/delay_line/study/attempts/``, and ``python benches/delay_line/study/attempt.py build/aN --out CONFIG`` wrote ``signoff/delay_line.toml`` with its cells taken from that build. Each ran ``signoff sim -j 2 CONFIG delay --corner fs_hot_1v62_rhigh,ff_hot_low,ss_cold,tt,sf_hot_1v98_rlow,ff_hot_high --samples 0`` on the extracted line, stage and follower, on the tree of commit 2d3e982. The budget of ``stage_spread`` at tt is the nominal spread plus the 0.057 that mismatch added at the first sizes (0.122 against 0.065), so the nominal spread at tt must stay under 0.093. This budget is a guide and not a bound: with inverter_n 2 um wide, the 30 samples at tt added 0.085 to its nominal 0.050 (run C).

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
     - ``attempt.sh replica_l2v5`` on commit b0745fe with the lengths set to 2.5 um, then run E and the crossings run F (section Results after extraction). Beside inverter_n 2 um, run G at commit 4558679.
     - Adopted at commit 2afe3cc and taken back at f201eba. Beside inverter_n 2 um, which the tuning row with mismatch needs, the slow end at ss_cold outlasts the 60 ns edge gap (run G).
   * - stage_spread_corners
     - inverter_n 2 um wide, against 1 um
     - hot, a stage with a falling output is up to 2.0 times slower than one with a rising output, and a stronger pull-down speeds the falling output
     - spread 0.259 at fs_hot_1v62_rhigh, 0.194 at ff_hot_low, 0.166 at ss_cold, 0.050 at tt; tuning 1.536 at sf_hot_1v98_rlow, 1.575 at ff_hot_high
     - attempt 1 on the tree of commit 2d3e982, ``spread_1_inverter_n_2um.toml``, 203 s of simulation
     - yes, as the mend of ``tuning_mismatch_30`` (run C holds every binding row with it), but the row stays unmet
   * - stage_spread_corners
     - inverter_p 0.3 um long, against 0.15 um
     - a weaker pull-up slows the rising output, the other way to even the two
     - spread 0.052 at fs_hot_1v62_rhigh, 0.095 at ff_hot_low, 0.251 at ss_cold, 0.189 at tt; tuning 1.441 at sf_hot_1v98_rlow, 1.457 at ff_hot_high
     - attempt 2 on the tree of commit 2d3e982, ``spread_2_inverter_p_0p3um_long.toml``, 218 s of simulation
     - no, tuning and ``stage_spread_nominal`` fail
   * - stage_spread_corners
     - inverter_n 3 um wide, against 1 um
     - attempt 1 went half way at fs_hot_1v62_rhigh and the device-level study put the balance of fs_hot_1v62_rhigh and ss_cold between 2 and 3 um
     - spread 0.199 at fs_hot_1v62_rhigh, 0.138 at ff_hot_low, 0.202 at ss_cold, 0.096 at tt; tuning 1.546 at sf_hot_1v98_rlow, 1.588 at ff_hot_high
     - attempt 3 on the tree of commit 2d3e982, ``spread_3_inverter_n_3um.toml``, 187 s of simulation
     - no, the row is still missed, and the spread at tt leaves less than the budget for mismatch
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

The reach attempts drew no mismatch samples, because each missed its row by more than four times and none could be adopted. The slow end held its row in each of them. Scaling the figures of run E, the fast end at ss_hot needs a stage about eight times faster to come under 2 ns, and the slow end at ff_cold would then fall to about 1 ns, under the 2 ns of ``reach_slow``. The quotient of the two ends, 1.97 to 1.99 in every attempt, is set by the window following VDD (first review, F8), and no size of the stage changes it. A row of the locked file cannot take the records, so ``reach_fast_attempts`` in ``signoff/delay_line.toml`` repeats ``reach_fast`` and carries them as ``out_of_reach``, and the row stays on ``signoff/pending``.

The device-level study of the attempts ran ``python -m benches.delay_line.study.study --sizes TABLE`` at fs_hot_1v62_rhigh, sf_hot_1v98_rlow, tt and ss_cold on the tree of commit ec2a4ce, with scratch tables that were not kept. It put the spread at fs_hot_1v62_rhigh and ss_cold at 21.9 % and 19.7 % with inverter_n at 2 um, and at 19.1 % and 21.1 % at 3 um. At tt the extracted line went the other way from that study, because the spread there fell with the wider NMOS where the study had it rise.

The stages alternate between a falling and a rising output, so the spread is about (f - r) / (f + r), where f and r are the mean falling and rising stage delays. A spread of 0.15 allows f / r between 0.74 and 1.35, a range of 1.83. The table gives f / r at the slow end, where the spread is larger, from the same runs. The attempts did not run the cold crossings with the slow PMOS, where f / r is lowest. Over the 43 crossings of run D (section Crossings) the sizes of attempt 1 give f / r from 0.632 at sf_cold_1v62 to 1.641 at fs_hot_1v62, a range of 2.60, and at sf_cold_1v98_rlow it fell from 0.778 with the first sizes to 0.686 (runs A and C).

===================  =============  =========  =========  =========
corner               first (run A)  attempt 1  attempt 2  attempt 3
===================  =============  =========  =========  =========
fs_hot_1v62_rhigh    2.011          1.641      1.070      1.457
ff_hot_low           1.728          1.444      0.867      1.294
ff_hot_high          1.622          1.354      0.893      1.215
sf_hot_1v98_rlow     1.195          1.024      0.765      0.930
tt                   1.061          0.915      0.688      0.840
ss_cold              0.819          0.717      0.598      0.667
greatest over least  2.46           2.29       1.79       2.18
===================  =============  =========  =========  =========

Each of the three changes moved f / r at all six corners the same way. We read this as the inverter's switching point moving with temperature: hot, the falling output is the slow one, and cold it is the fast one. The wider NMOS narrows the range at these six corners only a little (2.29 and 2.18), with inverter_n at 2 um the line still spans 2.60 over the crossings of run D, and the range stays well over 1.83, so no width of inverter_n puts every corner under 0.15. The longer PMOS narrows it to 1.79, but it moves every corner down together, costs 0.067 of tuning ratio at sf_hot_1v98_rlow (1.441, under the limit) and leaves the spread at tt at 0.189. Centring its f / r would need a weaker pull-down, which costs more tuning ratio still. Reasoning, not a run, suggests a starving split that gives the pull-down more current than the pull-up, so that the switching point follows the starving currents. The layout ties the replica and the diode to the starving devices, so this is a change of the bias column and was not tried.

Attempt 1 holds every binding row at the six corners with room, raises the tuning ratio where it has least room, and lowers the nominal spread at tt, so inverter_n became 2 um wide in the size table (section Mismatch where the rows have least room). Run C then held every binding row with it, the 30 tuning samples at sf_hot_1v98_rlow included, and run D held them at every crossing. Together with the 2.5 um starving NMOS it raises the ratio at sf_hot_1v98_rlow to 1.569 in run G, but the two changes together fail at ss_cold (section Results after extraction). ``stage_spread_corners`` stays out of reach. Its best figure is 0.202 at ss_cold in attempt 3, which fails the budget at tt, and 0.259 at fs_hot_1v62_rhigh in run C. It is listed on ``signoff/pending`` (``project:delay_line:spread_corners``) with ``out_of_reach`` in ``signoff/delay_line.toml``.

The third replica attempt met ``replica_fast`` with every binding row held, in run E and at every crossing in run F, so the starving NMOS and the replica became 2.5 um long in the size table. Its margin is small, 12 mV at sf_cold_1v98, and the row is judged without mismatch. With inverter_n 2 um wide as well, run G records the same 12 mV, but the slow end at ss_cold then outlasts the bench's edge gap, which neither change did alone (section Results after extraction). The tuning row with mismatch is binding and ``replica_fast`` is a stretch row, so the lengths went back to 2 um at commit f201eba. ``replica_fast`` is out of reach with its three attempts recorded in ``signoff/delay_line.toml`` and stays on ``signoff/pending`` (``project:delay_line:replica_margin``), -21 mV at sf_cold_1v98 in run D. A longer edge gap would let the 2.5 um length stand, at more CI time and a slower line.
