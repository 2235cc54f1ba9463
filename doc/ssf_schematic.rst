Super source follower, schematic level
======================================

The follower buffers the DLL's control node. A PMOS follower M1 (pfet_01v8_lvt, gate ``in``, source and n-well at ``out``) drives the node ``x`` at its drain, and M2 (pfet_01v8, gate ``x``, source at ``vdd``) closes a local loop back onto ``out``. An NMOS mirror from the ``ibias`` diode sinks I1 = 2 Iref at ``x`` and I3 = 10 Iref at ``out``, so M1 carries I1 and M2 carries I1 + I3. Rz and Cc in series from ``x`` to ``out`` split the two loop poles, and Cc_vdd from the node ``comp`` between them to ``vdd`` lets the supply carry ``x`` along, for supply rejection.

The output works 0.4 to 0.7 V below VDD (the window ends), with the 5 uA reference scaled by 0.8 to 1.2. Each corner thus has four points, written as corner, window end and reference level (fs_hot_1v62_rhigh, 0.7 V, 0.8).

Sizes
-----

Every size lives in ``eisbufferlib/sizing/ssf_sizes.toml``, written by ``python -m eisbufferlib.sizing.ssf --write``. ``xschem/make_eis_ssf.py`` draws ``xschem/eis_ssf.sch`` from it, one instance per finger or mirror unit, and ``make`` netlists it into ``build/schematic/eis_ssf.spice``. A test fails when the schematic or the netlist differs from the table.

==========  =================  ===============================
device      kind               size
==========  =================  ===============================
M1          pfet_01v8_lvt      20 fingers of 7/1.5 um
M2          pfet_01v8          4 fingers of 3/0.5 um
M5, M3, M4  nfet_01v8          1, 2 and 10 units of 4/2 um
Cc          cap_mim_m3_1       22 x 5.3 um, ``comp`` to ``out``
Cc_vdd      cap_mim_m3_1       22 x 11 um, ``comp`` to ``vdd``
Rz          res_xhigh_po_0p35  1.5 um long, 10.85 kohm typical
==========  =================  ===============================

M1 is an lvt device to keep the input above ground (section Input level and M1's threshold). Rz comes from the first size study, and M1 from the crossings study (section Size study). The crossings study set Cc at 17 x 17 um to ``out`` and the sink units at 3/2 um. Cc was then split into Cc and Cc_vdd, and the sink units widened to 4/2 um, to meet the supply rejection row (Super source follower, layout, section Supply rejection). The two capacitors take 358.6 um2 of plate, over the 250 um2 that the architecture gave Cc.

Budgets
-------

Each binding row has a budget inside its limit, to leave the layout room. The architecture set the budgets from a schematic study of the first sizes at the seven corners of the locked table, with ideal passives and no wiring (eisbufferlib architecture, section Budgets). The study's figures are quoted from there, and no run kept in this repository repeats them. The first design review lowered the margin budget from 60 to 50 degrees (F6), and the second asked for 22 MHz at ff_hot_low_chigh too (R2), as Design review, section First review and section Second review, describes. The budgets are ``[[goal]]`` rows of ``signoff/ssf.toml``, held at every corner, so a change that eats the margin fails CI before a limit does. The input level's budget was raised from 0.1 to 0.15 V.

============================  ================  ========  ==========================================  ===============================
figure                        limit             budget    goal                                        first study, worst of 28 points
============================  ================  ========  ==========================================  ===============================
supply current                at most 100 uA    90 uA     ``spec.idd_corners``, ``spec.idd_ff_cold``  89 uA at ss_cold, 1.2
gain                          at least 0.85     0.97      ``spec.gain``                               0.984
output resistance at 100 kHz  at most 100 ohm   80 ohm    ``spec.rout_corners``                       65 ohm at ff_hot_low, 0.7 V
phase margin                  at least 45 deg   50 deg    ``spec.pm``                                 57 deg at ss_hot_rlow
bandwidth                     at least 20 MHz   22 MHz    ``spec.bw``                                 26 MHz at ff_hot_low, 0.8
input level                   at least 0.1 V    0.15 V    ``spec.input_level``                        0.125 V at ss_cold
area                          at most 2500 um2  2000 um2  ``spec.area``                               not simulated
psrr at 1 MHz (stretch)       at least 30 dB    none      none                                        25 dB
============================  ================  ========  ==========================================  ===============================

Three inequalities keep the output window open. ``python -m eisbufferlib.sizing.ssf`` checks them at every point, and at commit af13eb9 it prints the same worst margins as at commit 7d8a469.

=============================  ===========================  ============  ==============================
condition                      keeps                        worst margin  where
=============================  ===========================  ============  ==============================
VDD - V(out) - Vsg1 >= 0.1 V   the input level              0.063 V       sf_cold_1v62_rhigh, 0.7 V, 1.2
Vsg2 >= VDD - V(out) + Vdsat1  M1 saturated                 0.19 V        fs_hot_1v62_rhigh, 0.7 V, 0.8
Vsg2 <= VDD - Vdsat3           the sink at ``x`` saturated  0.090 V       sf_cold_1v62_rhigh, 0.4 V, 1.2
=============================  ===========================  ============  ==============================

M2 was meant to sit near its zero-temperature-coefficient point, but it does not. Vsg2 (VDD less the report's ``x`` column) falls from 1.31 to 1.08 V between ss_cold and ss_hot (both 1.62 V, 0.4 V, 0.8) and from 1.36 to 1.15 V at 1.2, -1.30 to -1.41 mV/K at either window end. It is lowest where M1 needs it high (hot) and highest where the sink at ``x`` needs it low (cold), and the margins above are what is left.

Input level and M1's threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the low end of the window the input sits at VDD - 0.7 V - Vsg1, so M1's threshold sets the input level. ``benches/ssf/study/m1_threshold.sh`` runs ``benches/ssf/study/m1_threshold.sp`` on M1 alone (source and well at VDD - 0.7 V, drain at 0.25 V as ``x`` is at the cold 1.62 V corners) at -40 C and 1.62 V in each process section, as pfet_01v8_lvt and as pfet_01v8, and reads the input level where M1 carries the 12 uA of its sink at 1.2 of the reference. Its figures are from the uncommitted tree over commit 7d8a469 and were not reproduced at a commit. The crossings column is from the crossings run after the resize (Super source follower, layout, section Crossings), where both passive corners agree.

=======  =========  ==========  ======================  ===============  ================
process  Vsg1, lvt  input, lvt  crossings run           Vsg1, pfet_01v8  input, pfet_01v8
=======  =========  ==========  ======================  ===============  ================
tt       0.619 V    0.301 V     0.303 V (tt_cold_1v62)  1.147 V          -0.227 V
ss       0.703 V    0.217 V     0.219 V (ss_cold)       1.159 V          -0.239 V
ff       0.535 V    0.385 V     0.386 V (ff_cold_1v62)  1.136 V          -0.216 V
sf       0.758 V    0.162 V     0.165 V (sf_cold_1v62)  1.188 V          -0.268 V
fs       0.476 V    0.444 V     0.445 V (fs_cold_1v62)  1.106 V          -0.186 V
=======  =========  ==========  ======================  ===============  ================

M1 alone comes within 3 mV of the whole follower. The kit's sf section has the slowest PMOS, 55 mV above ss, so sf_cold_1v62 has the lowest input level. A pfet_01v8 would put the input 0.19 to 0.27 V below ground, which is why M1 is an lvt device (review finding F1). The lvt device also spreads more with process (0.28 V from fs to sf, against 0.08 V), so the slow-PMOS crossings must be run. The resize for the crossings lowered Vsg1 at sf by about 50 mV, and the input level rose by as much, to 15 mV over the goal:

======================  ==========  ================================  ===========================  ===========================================
M1                      Vsg1 at sf  run                               input level at sf_cold_1v62  run
======================  ==========  ================================  ===========================  ===========================================
12 fingers of 5/2 um    0.810 V     single-device run, deck not kept  0.115 V                      crossings run at commit f7805f4
20 fingers of 7/1.5 um  0.758 V     the table above                   0.165 V                      crossings run on the tree of commit 7d8a469
======================  ==========  ================================  ===========================  ===========================================

Testbenches
-----------

The benches in ``benches/ssf/`` are ngspice decks that read ``{vdd}``, ``{below_vdd}``, ``{cload}`` and ``{ibias_scale}`` and print ``name = value``. The reference is drawn from ``vdd``, so the supply current counts it once, and its 5 uA is set only as ``iref`` in ``benches/ssf/reference.inc``.

===========  ==============================================================  ===============================================================================================================================================================================================================
bench        prints                                                          method
===========  ==============================================================  ===============================================================================================================================================================================================================
``op``       ``idd``, ``vin``                                                operating point at the window point
``ac``       ``gain``, ``bw``                                                AC from ``in``, gain at 100 kHz, -3 dB point relative to it
``zout``     ``rout``                                                        AC current into ``out`` with ``in`` held, magnitude at 100 kHz
``psrr``     ``psrr``                                                        AC on ``vdd`` with ``in`` held, attenuation to ``out`` at 1 MHz in dB
``loop``     ``pm``, ``ugf``                                                 Tian probe between ``x`` and the gates of M2, with ``in`` held
``zpeak``    ``zpeak``, ``cout``, ``closed_peak``, ``margin``, ``crossing``  AC current into ``out`` with ``in`` held, 10 kHz to 10 GHz, and the loop gain read from it (section Phase margin), run by ``tests/test_probe.py`` and by no row
``startup``  ``settle``, ``final``                                           servo at the final VDD, then ``in`` held at that level while VDD ramps from 0 in ``ramp`` (1 us), and the time from 0.9 ``ramp`` until ``out`` stays within 1 % of its final value (0 when it is already there)
===========  ==============================================================  ===============================================================================================================================================================================================================

Every deck sets the input with ``benches/ssf/servo.inc``, a secant search on its DC level, one operating point a step, until ``out`` sits ``below_vdd`` under VDD within 2 uV. The servo is therefore open in every AC run, and a deck that misses the window by more than 0.1 mV prints no figure, so its row fails. The usual VCVS behind an inductor found a false operating point in an exploratory run (ff, 125 C, 1.62 V, input near -130 V), whose deck was not kept and which has not been reproduced.

The loop bench, ``benches/ssf/probe.py``, moves the gate of every PMOS with its gate on ``x`` (or on a piece such as ``x__1``) and its diffusions on ``out`` and ``vdd`` onto a new net ``loop_probe``. Magic writes one device per finger, so the script stops unless the moved widths add up to M2's within 1 %. ``benches/ssf/tian.inc`` breaks the loop between the two nets with a voltage and a current injection (Tian's method) and prints ``pm`` and ``ugf`` from the loop gain (Tv Ti - 1) / (2 + Tv + Ti).

The start-up deck feeds ``ibias`` through a 1:1 mirror of kit pfet_01v8 devices (2/4 um) from ``vdd``, because only a transistor from ``vdd`` stops the current when the supply is too low to carry it. The mirror's input is a sink whose current falls to zero near ground (the tanh of its voltage over 50 mV), so nothing flows before the supply does. signoff notes the two PMOS as kit devices in no layout, as expected for bench devices. ``tests/test_startup.py`` runs the deck at tt on the schematic with 1.2 of the reference and checks that ``ibias`` is at 0 V while VDD is 0 V and that a 10 us ramp reads under 1 us. The deck took this form through these runs:

.. list-table::
   :header-rows: 1

   * - run
     - deck
     - result
   * - ``tests/test_startup.py``, run once against the old deck, not kept
     - ideal reference source, settling counted from a fixed 0.9 us
     - fails both checks, with ``ibias`` at 0.78 V at the first time point and 7.2 us for the 10 us ramp
   * - one-off run at tt, 1.2 of the reference, not kept
     - the mirror
     - 5.97 uA for 6 uA at the final VDD
   * - ``signoff sim signoff/ssf.toml startup`` on the extracted block, uncommitted tree over commit 16228cd, not reproduced
     - the mirror
     - 0.10 us at worst, at ff_hot_low_chigh, 0.55 V, 0.8, the same worst as with the ideal source. ss_cold moved from 0.05 to 0.10 us and ss_hot from 0.10 to 0.06 us

Results
-------

The present block, with Cc split, was run on the schematic by ``benches/ssf/study/psrr/attempt.sh`` at commit 682bc48, and its figures stand beside the extracted ones in Super source follower, layout, section Results. The rest of this section is of the block before the split. Variant F of the size study (section Crossings study), run from commit 3c8eb52, gives the schematic figures of those sizes for the loop, zout, ac and op benches (``signoff sim signoff/ssf.toml BENCH -j 2 --schematic --samples 0``) at all 12 corners. The psrr, start-up and mismatch rows were not run on this schematic, and the run of record holds them after extraction (Super source follower, layout, section Results). Every binding row and goal that these benches measure is met.

============  ===============  ======  ======================  =====================================
row           limit            goal    worst on the schematic  where
============  ===============  ======  ======================  =====================================
gain          at least 0.85    0.97    0.9821                  fs_hot_1v62_rhigh, 0.7 V, 0.8
rout_corners  at most 100 ohm  80 ohm  70.6 ohm                fs_hot_1v62_rhigh, 0.7 V, 0.8
pm            at least 45 deg  50 deg  51.6 deg                fs_cold_1v98_rhigh, 0.7 V, 1.2
bw            at least 20 MHz  22 MHz  24.0 MHz                fs_hot_1v62_rhigh, 0.4 V, 0.8
idd_corners   at most 100 uA   90 uA   81.1 uA                 ff_cold and ff_cold_rhigh, 0.4 V, 1.2
input_level   at least 0.1 V   0.15 V  0.166 V                 sf_cold_1v62_rhigh, 0.7 V, 1.2
============  ===============  ======  ======================  =====================================

By corner:

==================  =====  ========  ==========  ========  =========
corner              gain   bw (MHz)  rout (ohm)  idd (uA)  input (V)
==================  =====  ========  ==========  ========  =========
tt                  0.987  30.6      47.6        80.0      0.608
ss_hot              0.986  24.4      61.6        79.2      0.519
ss_cold             0.987  37.0      48.8        79.1      0.219
ff_cold             0.987  38.5      39.2        81.1      0.745
ff_hot_low          0.984  27.4      63.7        79.4      0.687
ss_hot_rlow         0.986  27.8      56.3        80.3      0.878
ff_cold_rhigh       0.987  39.6      39.5        81.1      0.745
ff_hot_low_chigh    0.984  24.4      64.2        79.4      0.687
ss_cold_high        0.987  39.4      41.6        80.8      0.577
fs_hot_1v62_rhigh   0.982  24.0      70.6        79.2      0.745
sf_cold_1v62_rhigh  0.987  37.3      55.1        79.2      0.166
fs_cold_1v98_rhigh  0.988  38.6      39.5        80.8      0.803
==================  =====  ========  ==========  ========  =========

A locked row with samples runs its mismatch at tt alone, so ``signoff/ssf.toml`` adds ``rout_corners`` and ``idd_corners`` at every corner and ``idd_ss_cold_high`` with mismatch at ss_cold_high.

Before the crossings the run of record was ``signoff run signoff/ssf.toml`` at commit 867710f, on the schematic because the block had no layout yet, at the nine corners of the time and with the sizes of commit 6040e1b (M1 12 x 5/2 um, sink units 2/2 um, Cc 16 x 16 um). It met every binding row but area and missed the stretch row psrr:

============================  =========================================
row                           worst on the schematic at commit 867710f
============================  =========================================
gain                          0.981 at ff_hot_low_chigh, 0.7 V, 0.8
rout, 30 samples at tt        39.6 ohm at tt, 0.7 V, 0.8
rout_corners                  77.2 ohm at ff_hot_low_chigh, 0.7 V, 0.8
pm                            52.1 deg at ff_cold_rhigh, 0.7 V, 1.2
bw                            22.65 MHz at ff_hot_low_chigh, 0.4 V, 0.8
idd, 30 samples at tt         81.6 uA at tt, 0.4 V, 1.2
idd_corners                   80.5 uA at ff_cold, 0.4 V, 1.2
idd_ss_cold_high, 30 samples  82.6 uA at ss_cold_high, 0.4 V, 1.2
input_level                   0.167 V at ss_cold, 0.7 V, 1.2
startup                       0.10 us at ff_hot_low_chigh, 0.55 V, 0.8
psrr (stretch)                25.5 dB at ff_hot_low_chigh, 0.7 V, 0.8
============================  =========================================

Phase margin
------------

Variant F's worst margin, 51.6 degrees at fs_cold_1v98_rhigh, 0.7 V, 1.2, meets the row and the goal. By corner, over its four points:

==================  ==================
corner              phase margin (deg)
==================  ==================
tt                  54.8 to 59.3
ss_hot              54.2 to 59.2
ss_cold             54.5 to 60.6
ff_cold             55.0 to 58.7
ff_hot_low          52.9 to 54.7
ss_hot_rlow         52.8 to 54.7
ff_cold_rhigh       52.0 to 59.4
ff_hot_low_chigh    53.6 to 58.9
ss_cold_high        52.9 to 59.9
fs_hot_1v62_rhigh   53.3 to 58.5
sf_cold_1v62_rhigh  55.4 to 61.1
fs_cold_1v98_rhigh  51.6 to 59.1
==================  ==================

The margin is lowest cold with high passives, with ss_hot_rlow and ff_hot_low about 1.2 degrees above, and the bandwidth is lowest hot with high passives. With the 0.5 um Rz before the first study the low passives were lowest. Over the passive corners Cc moves by about 12 % and Rz by about 15 % either way (0.518 to 0.663 pF and 9.19 to 12.46 kohm at the corners' temperatures, ``eisbufferlib/sizing/passives.csv`` at commit 7d8a469).

Three checks in ``tests/test_probe.py`` hold the probe:

- The Tian analysis must match a two-stage loop of resistors, capacitors and transconductors, whose loop gain the test calculates, within 0.5 degree and 1 % of the crossing.
- An LC break of the follower's loop at M2's gates (a large inductor closes it at DC for the servo, a large capacitor drives it) must match within 2 degrees and 5 %. A replica of M2 on ``x``, its drain on a unity VCVS copy of ``out``, keeps the load and the Cgd swing that the break takes from ``x``, while its current stays out of ``out``.
- The output view of ``benches/ssf/zpeak.sp`` must match within 2 degrees and 15 %. It reads the loop gain from the output impedance by Blackman's formula, T = Yout / (s cout) - 1, with ``cout`` the largest capacitance at ``out`` above 500 MHz, where the loop no longer acts. Near the crossing the open-loop capacitance is some 5 % above ``cout``, so this view reads the crossing about 5 % high.

The tests run at tt, 0.55 V, and at fs_cold_1v98_rhigh, 0.7 V, 1.2, the lowest margin after extraction. The margin hardly moves with the loop's gain but the crossing does, so the LC break also prints the crossings of its loop doubled and halved, and both must fall outside each tolerance. A swapped sense moves the margin by 180 degrees. The figures are from ``.venv/bin/python -m pytest -q -rA tests/test_probe.py`` on the schematic netlist, on the uncommitted tree over commit 7d8a469 (with the test's point moved for fs_cold_1v98_rhigh), and were not reproduced at a commit.

=====================================  =============================  ==============================
view                                   tt, 0.55 V below VDD           fs_cold_1v98_rhigh, 0.7 V, 1.2
=====================================  =============================  ==============================
Tian probe                             57.14 deg at 54.62 MHz         51.63 deg at 82.49 MHz
LC break with the replica              57.12 deg at 54.63 MHz         51.59 deg at 82.47 MHz
LC break, loop doubled and halved      crossing at 97.9 and 30.3 MHz  crossing at 139.7 and 45.6 MHz
output impedance                       57.32 deg at 57.50 MHz         51.40 deg at 86.43 MHz
peak of the output impedance           1214 ohm                       834 ohm
closed-loop peaking, read as two-pole  1.222, so 48.58 deg            1.201, so 49.54 deg
=====================================  =============================  ==============================

Read as a two-pole loop, the same sweep disagrees. T / (1 + T) = 1 - s cout Zout peaks by 1.222 at tt, which a two-pole loop (Mp = 1 / (2 zeta sqrt(1 - zeta^2))) reaches at a damping of 0.46, or 48.6 degrees, 8.6 degrees under the probe. The case stays as a listed miss, marked xfail (Listed misses, section "The probe's margin against the closed-loop peaking at tt").

Two checks stood in an earlier form (table below). The check against the overshoot of a 10 mV falling input step (``step`` bench) no longer holds and stays as a listed miss, marked xfail. It prints no figure when it fails, so no overshoot was read at the present sizes. We think the zero of Rz and Cc, now below the crossing, keeps the loop from overshooting as a two-pole loop would, but no run has shown this. A larger step is not used, because beyond about 70 mV a falling step cuts M2 off and shows slewing.

.. list-table::
   :header-rows: 1

   * - check
     - run
     - result
   * - LC break without the replica of M2
     - the break as it stood at commit 16228cd, repeated in a scratch run that was not kept
     - 61.6 degrees at tt, 4.9 degrees above the probe
   * - overshoot of a 10 mV falling step
     - ``tests/test_probe.py``, sizes before the crossings, uncommitted tree over commit 16228cd, not reproduced
     - 0.22 % at tt, 0.55 V, which a two-pole loop would show at 73.2 degrees, 16.5 degrees above the probe and outside the 6 degrees the test allows

Sizing code
-----------

``python -m eisbufferlib.sizing.ssf`` solves the operating point at every point from ``eisbufferlib/sizing/gm_table.csv``, with the corners of ``signoff/ssf.toml``, the reference of ``benches/ssf/reference.inc``, and the window, reference scales, load and the limits of ``rout`` and ``input_level`` from the locked limits file, whose rows must agree. A missing or garbled value stops it with the file and row named. It evaluates equations (5) and (8) of the super source follower analysis (Design and Analysis of Super Source Follower, section "Analysis of super source follower"), the same with the sinks' output conductance kept, the three inequalities of section Budgets, and r = gm2 Cc / (gm1 CL) against the code's own window of 1.5 to 2.2 from finding F6 (Design review, section First review). Its margin and bandwidth come from a two-pole loop without Rz and are trends only.

The paper assumes ideal sinks, but at tt the sink at ``x`` loads M1's drain about as much as M1's own output conductance. With the sizes before the crossings equation (8) alone gave 16 and 19 ohm at tt at the two window ends, about half the simulated figure (no run is named for these two), so we use the figures with the sinks kept. ``tests/test_ssf_prediction.py`` holds them to simulation within 0.02 of gain, 30 % of output resistance and 10 mV of input level, at tt and the three skewed corners (both window ends, nominal reference, nominal passives, which these figures barely feel) and at the two worst points of the crossings run. The test computes its predictions from the code's functions, and no command prints them. These runs compare the code with simulation:

.. list-table::
   :header-rows: 1

   * - run
     - sizes and points
     - predicted against simulated
   * - ``signoff sim signoff/ssf.toml ac zout --corner tt --schematic --at below_vdd=0.4,0.7 --at ibias_scale=1 --samples 0``, uncommitted tree over commit 16228cd, not reproduced
     - before the crossings, tt, nominal reference
     - gain 0.9918 and 0.9931 at 0.7 and 0.4 V, predicted and simulated alike, rout 33.0 against 33.7 ohm and 30.3 against 31.1 ohm. An earlier run of the two decks, not kept, gave 34.1 and 31.5 ohm
   * - ``signoff sim signoff/ssf.toml zout ac op --corner fs_hot_1v62_rhigh,sf_cold_1v62_rhigh,fs_cold_1v98_rhigh --schematic --samples 0 -j 2`` and ``python -m eisbufferlib.sizing.ssf``, uncommitted tree over commit f7805f4, not reproduced
     - before the crossings, the 12 points of the skewed corners with their own passives
     - gain within 0.0006, rout within 9.4 % and input level within 4.3 mV, always predicted lower. At the worst points 100.4 against 100.2 ohm (fs_hot_1v62_rhigh, 0.7 V, 0.8) and 0.111 against 0.115 V (sf_cold_1v62_rhigh, 0.7 V, 1.2). Two-pole estimates 34.7 deg at ss_hot_rlow, against 52.1 deg at commit 867710f, and 29.4 against 22.2 MHz at fs_hot_1v62_rhigh
   * - ``python -m eisbufferlib.sizing.ssf`` at commit af13eb9, against variant F
     - present sizes, worst points
     - gain 0.9817 against 0.9821 and rout 69.6 against 70.6 ohm at fs_hot_1v62_rhigh, 0.7 V, 0.8, input level 0.163 against 0.166 V at sf_cold_1v62_rhigh, 0.7 V, 1.2. Two-pole estimates 30.1 deg at ss_hot_rlow and 33.5 MHz at fs_hot_1v62_rhigh, against 51.6 deg and 24.0 MHz

The code reads Cc_vdd from the size table but leaves it out of its equations. Its two-pole estimates therefore see only the Cc from ``comp`` to ``out``, and with Cc split they are no guide to the margin or to supply rejection. ``make gm-table`` remade both tables for the split sizes (the 4/2 um sink units and the smaller Cc) in 5 min 15 s, committed at 104961f, and ``tests/test_sizing.py`` and ``tests/test_ssf_prediction.py`` pass on the new tables. The predictions were not compared with the split block's schematic beyond those tests.

The prediction is furthest off where the sink at ``x`` nears triode. With the sizes before the crossings it kept 0.059 to 0.065 V at sf_cold_1v62_rhigh, 1.2, where the output resistance rose with the reference current, and the code overstated it by 8.1 and 9.4 % (73.9 against 68.4 ohm at 0.4 V, 67.4 against 61.6 ohm at 0.7 V, second run above). How much of that the grid's gds error explains, no run has shown.

``make gm-table`` writes the gm table and ``passives.csv`` in about 3 minutes, outside CI, from the size table, ``signoff/ssf.toml`` and the limits file, and we commit both with any change to those. The table holds ngspice gate sweeps, 20 mV apart, of each finger size at every process and temperature of the corners. It keeps only the gate points around the currents that the code asks of each device, one more on either side, and the drain voltages that it reads (0.4 to 0.7 V for M2, 0.05 to 1.6 V for M1 and the sinks, 50 mV apart up to 1 V and 0.2 V above), each equal to its row in a full sweep. At commit 7d8a469 that left 2104 rows and 183 kB, where the earlier corners had taken 241 kB without the cut in drain voltage. ``tests/test_sizing.py`` holds the table under 300 kB and fails on one that lacks a device, current or corner.

``python -m eisbufferlib.sizing.gm_table --grid-error`` compares the interpolation with ngspice half way between rows. On the uncommitted tree over commit f7805f4, with the sizes before the crossings, it found over 1364 points at worst 2.0 % in gm, 6.4 % in gds, 4.3 mV in Vgs and 3.2 mV in Vdsat, all for the sink at ``x`` with 0.175 V across it, and was not reproduced at a commit. It reaches the 0.22 V that sf_cold_1v62_rhigh puts on ``x`` but not the quarter-width fault, whose ``x`` sits at 0.06 to 0.09 V, deep in triode where the drain rows are coarse, so those predictions are rougher.

Size study
----------

``benches/ssf/study/variants.sh NAME SECTION.KEY=VALUE ...`` copies the project at its commit into a scratch folder, patches the size table with the changes of one variant (for example ``m1.fingers=16 rz.l=1.5``), draws and netlists the schematic and runs ``signoff sim CONFIG BENCH --schematic --samples 0`` for the loop, zout, ac and op benches at every point of the corners of ``STUDY_CONFIG`` (``signoff/ssf.toml`` unless set) or of ``STUDY_CORNERS``. It prints each worst figure with its point.

First study
~~~~~~~~~~~

The first study chose M1 and Rz at the nine corners of the time with the script of then (``benches/ssf/study/variants.sh NAME FINGERS RZ CC``, loop, zout and ac only), from commit 388f9f9, where M1 had 8 fingers, Rz was 0.5 um long and Cc was 16 x 16 um. Every variant but the first printed exactly the same figures again on the uncommitted tree over commit 16228cd, a repeat that is not a run of record. The first cannot be repeated, because the size table now refuses an Rz under 0.51 um.

==========  =======  ============  ========  ==========  ========  ======  ========================
M1 fingers  Rz (um)  Cc side (um)  pm (deg)  rout (ohm)  bw (MHz)  gain    note
==========  =======  ============  ========  ==========  ========  ======  ========================
8           0.5      16            47.86     94.96       21.61     0.9762  sizes before the study
8           1.5      16            55.45     95.01       20.55     0.9762
12          1.0      16            50.13     77.16       21.89     0.9813
12          1.25     16            51.86     77.17       22.04     0.9813
12          1.5      16            52.09     77.18       22.65     0.9813  chosen
12          1.75     16            48.10     77.19       23.90     0.9813
12          2.0      16            43.97     77.20       26.14     0.9813  misses the 45 degree row
14          1.5      16            50.83     72.50       23.30     0.9826
16          1.5      16            49.75     69.12       23.75     0.9835
12          1.5      17            52.88     77.53       19.98     0.9813  misses the 20 MHz row
==========  =======  ============  ========  ==========  ========  ======  ========================

Each figure is the worst over the 36 points, in every variant at ff_hot_low_chigh, 0.7 V, 0.8 for the output resistance and gain and at ff_hot_low_chigh, 0.4 V, 0.8 for the bandwidth.

More M1 width raises gm1 and lowers M1's share of the output conductance at ``x``, and Rz barely moves the output resistance. A longer Rz moves the zero of Rz and Cc down and raises the margin until the zero nears the crossing. At 12 fingers the worst point moves from ss_hot_rlow to ff_cold_rhigh between 1.25 and 1.5 um, and the margin falls again beyond. We took 12 fingers, the fewest that hold the 80 ohm budget, and 1.5 um, the best margin at that width. The 0.5 um Rz was also under the 0.51 um that Magic's DRC accepts, so its cell could not have been drawn (Primitives, section Resistors).

Crossings study
~~~~~~~~~~~~~~~

The crossings run before the resize missed the output resistance row at fs_hot_1v62_rhigh and left the input level under its 0.15 V budget at sf_cold_1v62_rhigh (Super source follower, layout, section Crossings). Both call for more M1, since width raises gm1 and lowers Vsg1. Each variant below changes the size table of that time (M1 12 fingers of 5/2 um, sink units of 2/2 um, Cc 16 x 16 um, Rz 1.5 um) and ran with ``STUDY_JOBS=2``. The first ten ran at seven corners (``STUDY_CORNERS=fs_hot_1v62_rhigh,sf_cold_1v62_rhigh,fs_cold_1v98_rhigh,ff_hot_low,ss_cold,ff_cold_rhigh,ff_hot_low_chigh``), base and m1f16 taking them from ``signoff/ssf_crossings.toml`` and the rest from ``signoff/ssf.toml``, and the others at all 12 corners of ``signoff/ssf.toml``. Variant F, for example, is ``STUDY_CONFIG=signoff/ssf.toml STUDY_JOBS=2 benches/ssf/study/variants.sh F m1.fingers=20 m1.w=7.0 m1.l=1.5 cc.w=17.0 cc.l=17.0 mirror.w=3.0``.

============  =======  ========================================  =======  ===================  ==========  ========  ======  =========
variant       commit   change                                    corners  pm (deg)             rout (ohm)  bw (MHz)  gain    input (V)
============  =======  ========================================  =======  ===================  ==========  ========  ======  =========
base          f7805f4  none                                      7        51.53                100.2       22.00     0.9740  0.115
m1f16         f7805f4  M1 16 fingers                             7        49.08                86.5        23.13     0.9780  0.134
m1f20         f7805f4  M1 20 fingers                             7        47.26                78.9        23.68     0.9802  0.147
m1f16rz2      f7805f4  M1 16 fingers, Rz 2.0 um                  7        40.66                86.5        27.29     0.9780  0.134
m1f16l15      f7805f4  M1 16 x 5/1.5 um                          7        53.89                87.2        24.95     0.9773  0.143
m1f20l15      f7805f4  M1 20 x 5/1.5 um                          7        52.30                81.9        25.48     0.9787  0.155
m1f24l15      f7805f4  M1 24 x 5/1.5 um                          7        50.99                78.7        25.65     0.9796  0.166
m1f20rz1      f7805f4  M1 20 fingers, Rz 1.0 um                  7        45.05 (ff_hot_low)   78.9        22.33     0.9802  0.147
m1f24l15cc17  f7805f4  M1 24 x 5/1.5 um, Cc 17 um                7        51.69                79.0        23.13     0.9796  0.166
m1f28l15      f7805f4  M1 28 x 5/1.5 um                          7        49.57 (ff_hot_low)   76.5        25.59     0.9802  0.174
m1f24l15all   f7805f4  M1 24 x 5/1.5 um                          12       50.94 (ss_hot_rlow)  78.7        25.65     0.9796  0.166
f28l125       3c8eb52  M1 28 x 5/1.25 um, Cc 17 um               12       53.00                89.2        24.30     0.9759  0.188
f28l15        3c8eb52  M1 28 x 5/1.5 um, Cc 17 um                12       50.61                76.8        23.18     0.9802  0.174
f32l125       3c8eb52  M1 32 x 5/1.25 um, Cc 17 um               12       52.15                88.1        24.18     0.9762  0.195
f24mw3        3c8eb52  M1 24 x 5/1.5 um, Cc 17 um, units 3/2 um  12       51.76                79.0        23.13     0.9796  0.165
f24mw4        3c8eb52  M1 24 x 5/1.5 um, Cc 17 um, units 4/2 um  12       51.86                79.7        23.10     0.9797  0.165
A             3c8eb52  M1 28 x 5/1.5 um, Cc 17 um, units 3/2 um  12       50.72                76.8        23.17     0.9802  0.174
B             3c8eb52  A with Rz 1.3 um                          12       51.72 (ss_hot_rlow)  76.8        22.16     0.9802  0.174
D             3c8eb52  A with Cc 17.5 um                         12       51.00                77.0        22.04     0.9802  0.174
E             3c8eb52  A with Rz 1.4 um                          12       51.91 (ss_hot_rlow)  76.8        22.60     0.9802  0.174
F             3c8eb52  M1 20 x 7/1.5 um, Cc 17 um, units 3/2 um  12       51.63                70.6        24.00     0.9821  0.166
============  =======  ========================================  =======  ===================  ==========  ========  ======  =========

Each figure is the worst over the corners run. In every variant the output resistance and gain are worst at fs_hot_1v62_rhigh, 0.7 V, 0.8, the bandwidth at fs_hot_1v62_rhigh, 0.4 V, 0.8, the input level at sf_cold_1v62_rhigh, 0.7 V, 1.2, and the margin at fs_cold_1v98_rhigh, 0.7 V, 1.2 unless another corner is named.

At 2 um length, 20 fingers meet the 80 ohm budget but reach only 0.147 V and 47.3 degrees, and Rz does not give the margin back. A 1.5 um M1 needs less Vsg and costs less margin, while 1.25 um takes the output resistance back to 88 or 89 ohm. Cc of 17 x 17 um buys the wider M1 0.7 degree for 2.5 MHz, which it can spare. Sign-off runs on the layouts of two variants set the rest:

.. list-table::
   :header-rows: 1

   * - layout
     - run
     - result
   * - m1f24l15cc17 (M1 24 x 5/1.5 um, Cc 17 um, units 2/2 um)
     - ``signoff run signoff/ssf.toml``, uncommitted tree over commit 3c8eb52, not reproduced
     - misses the output resistance goal with 80.68 ohm at sf_cold_1v62_rhigh, 0.4 V, 1.2, where the schematic gives 68.6 ohm
   * - A
     - ``signoff run signoff/ssf.toml`` on the same tree, not reproduced
     - 2033 um2 of area, over the 2000 um2 goal
   * - F
     - the run of record (Super source follower, layout, section Results)
     - 1755.2 um2, every goal met

At that point of m1f24l15cc17 the sink at ``x`` is near triode (0.059 V of margin in the sizing code). Sink units of 3/2 um take the schematic figure there to 53.7 ohm (f24mw3), and 4/2 um to 49.6 ohm but raise the worst output resistance and the supply current. Variant F keeps A's 140 um of M1 in 20 fingers of 7 um, which shortens the M1 row, and has the lowest output resistance of all, so F was chosen, with its input level 8 mV under A's.

Findings
--------

Before the split the phase margin and the bandwidth were the closest to their goals, on the schematic (section Results) and after extraction, and the goal on ``spec.bw`` held 22 MHz at ff_hot_low_chigh as the second review asked. With Cc split the bandwidth has 9.7 MHz to spare, and the area (20.9 um2 under its goal) and the phase margin (1.8 degrees over) are the closest, after extraction (Super source follower, layout, section Results). The output resistance is 73.0 ohm after extraction against the 80 ohm goal. ``project:ssf:rout_budget``, ``project:ssf:pm_budget`` and ``project:review:ff_hot_low_chigh_bw`` left ``signoff/pending`` with the earlier resize at commit 6040e1b.

The rule for Cc from review finding F6 (Design review, section First review) does not hold. With the wider M1, gm1 is higher than the rule assumed, and the sizing code at commit af13eb9, as at 7d8a469, finds r of 0.58 to 0.94 with the 0.588 pF Cc. r would reach 1.5 at every point only from 1.522 pF typical and stay under 2.2 only below 1.371 pF, so no Cc meets the rule. We set the margin with Rz and raised Cc only for the margin of the wider M1.

The stretch row psrr was 26.3 dB at worst after extraction (fs_hot_1v62_rhigh, 0.7 V, 0.8) against 30 dB with these sizes. The split of Cc brought it to 30.1 dB, and ``project:ssf:psrr_stretch`` left ``signoff/pending``. Super source follower, layout, section Supply rejection, gives what sets it and the attempts on it.

Quarter-width feedback device
-----------------------------

The fault ``quarter_feedback`` (``tests/faults/quarter_feedback.patch``) cuts M2 to a quarter of its width in the size table, and ``make all`` draws the schematic, the M2 cell and the netlist again. The sizing code at commit af13eb9, as at 7d8a469, predicts over 100 ohm at 28 of the 48 points and no operating point at 5 more, where M2 would need more Vsg than VDD. The highest prediction is 2.2 kohm at sf_cold_1v62_rhigh, 0.4 V, 0.8, with ``x`` at 0.060 V.

The run of record caught the fault on the extracted block (Super source follower, layout, sections Results and Rings and faults), against ``rout`` (30 samples at tt) with 1161 ohm at worst and all 120 values over the limit, and against ``rout_corners`` at every corner, over 100 ohm at 35 of the 48 points. At ss_cold and sf_cold_1v62_rhigh, both 0.4 V, 1.2, the servo could not reach the window, so those points printed no figure. The output resistance in ohm, from the ``zout`` logs of that run:

==================  ==========  ==========  ==========  ==========
corner              0.4 V, 0.8  0.4 V, 1.2  0.7 V, 0.8  0.7 V, 1.2
==================  ==========  ==========  ==========  ==========
tt                  143         900         108         150
ss_hot              580         4824        195         1545
ss_cold             1713        no figure   867         7019
ff_cold             96          104         84          70
ff_hot_low          204         2188        131         455
ss_hot_rlow         162         366         111         105
ff_cold_rhigh       96          104         84          70
ff_hot_low_chigh    205         2188        132         455
ss_cold_high        115         161         94          84
fs_hot_1v62_rhigh   199         2110        129         337
sf_cold_1v62_rhigh  2587        no figure   1596        64573
fs_cold_1v98_rhigh  99.6        107         85          71
==================  ==========  ==========  ==========  ==========
