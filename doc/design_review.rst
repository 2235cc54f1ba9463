Design review
=============

The architecture was reviewed before design work began and at later stages, and it was changed as each fix says. No limit was eased for any finding. Unless a case says otherwise, its failing case is the review's own reasoning, and its figures are the reviewers' hand estimates and study runs, which are not kept in this repository. The last column names the run or test that covers the case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - high
     - A pfet_01v8 follower needs about 1.07 V of Vsg at tt and 1.22 V at ss_cold, so with the output 0.7 V below VDD the input would have to sit at 0.03 V and -0.30 V. The input level row fails at six of the seven corners.
     - M1 is a pfet_01v8_lvt of 2 um length. The sizing code checks the input level at every corner and both ends of the window.
     - ``eis_m1_follower`` is drawn from the size table as pfet_01v8_lvt 60/2 (12 fingers of 5/2 um) and passes drc and lvs in the run of the primitives configuration at commit 867710f. In the run of record of the follower at the same commit, ``spec:input_level`` on the schematic is 0.167 V at worst, at ss_cold, 0.7 V below VDD, 1.2 of the reference (Super source follower, schematic level, section Results). The sizing code predicts 0.163 V there, and ``tests/test_sizing.py`` probes its input-margin function on both sides of 0.1 V. Since the crossings M1 is 140/1.5 (20 fingers of 7/1.5 um), which passes drc and lvs in ``signoff run -j 2 signoff/primitives.toml`` on the tree of commit 7d8a469, and the input level is 0.165 V at worst, at sf_cold_1v62_rhigh (C2 below).
   * - F2
     - high
     - With M2 at 40/0.5, ``x`` rises to 0.68 to 0.71 V at ff_hot_low and ss_hot, leaving M1 0.21 to 0.24 V of drain room. The output resistance reached 120 to 212 ohm and the gain 0.89.
     - M2 is 12/0.5 (4 fingers of 3/0.5 um), and the sizing code checks Vsg2 against 0.7 V plus Vdsat1 and against VDD minus Vdsat3 at every corner. The fix also meant M2 to sit near its zero-temperature-coefficient point, which it does not. In the report of the sizing code Vsg2 falls by about 1.4 mV/K from ss_cold to ss_hot.
     - ``eis_m2_feedback`` is drawn at 12/0.5 and signed off. In the run of record at commit 867710f, ``spec:rout_corners`` on the schematic gives 76.6 ohm at ff_hot_low and 63.1 ohm at ss_hot, and ``spec:gain`` 0.981 and 0.987, all at 0.7 V below VDD. The follower's schematic document keeps only the worst row of that run (Super source follower, schematic level, section Results). The worst output resistance, 77.2 ohm at ff_hot_low_chigh, is within the 80 ohm budget since M1 was widened to 12 fingers. After the crossings and the resize it is 71.5 ohm on the extracted block, at fs_hot_1v62_rhigh (C1 below). The sizing code checks both inequalities at every point, and ``tests/test_sizing.py`` probes each on both sides of its limit. At commit af13eb9, ``python -m eisbufferlib.sizing.ssf`` leaves M1 0.194 V of saturation margin at worst (fs_hot_1v62_rhigh, 0.7 V below VDD, 0.8 of the reference) and the sink at ``x`` 0.090 V (sf_cold_1v62_rhigh, 0.4 V below VDD, 1.2 of the reference), after the temperature coefficient of Vsg2 (Super source follower, schematic level, section Budgets).
   * - F3
     - high
     - Mirror units of 2/1 at 5 uA spread the ratio by 3 to 4 % over 30 samples, against 1 % for ``mirror_match``.
     - The signed-off mirror uses 4/4 units or larger. The follower's own mirrors are sized for headroom and area.
     - ``spec:mirror_match`` at commit 7c31072: 0.62 % on out2 and 0.81 % on out1 with units of 4/6 um. The 4/4 um units of the fix gave 0.92 % and 1.07 % on the extracted netlist, so out1 failed and the units were lengthened. That run was made on an uncommitted tree and was not kept, and its figures have not been reproduced (Primitives, section Datasheet).
   * - F4
     - high
     - Magic extracts M2 as one device per finger in either diffusion order, so a probe that expects one PMOS on ``x`` fails, and one that takes the first match breaks only part of the loop.
     - The probe moves the gates of every PMOS with its gate on ``x`` and its diffusions on ``out`` and ``vdd``, and fails unless their widths add up to M2's within 1 %.
     - ``benches/ssf/probe.py`` moves every matching finger and checks the width sum. ``tests/test_probe.py`` covers four fingers in both orders and on a piece of ``x``, a missing finger, the width sum just inside and just outside 1 %, a stray PMOS and an NMOS on ``x`` that stay, no match, and garbled lines. In the run of record at commit 867710f, ``spec:pm`` on the schematic is 52.1 degrees at worst, at ff_cold_rhigh (Super source follower, schematic level, section Phase margin). On the extracted block, where Magic names the pieces of ``x`` by location, the probe found all four fingers (12 um) at every point of ``signoff run signoff/ssf.toml`` at commit 2c10903, and ``spec:pm`` is 51.7 degrees at worst, at ff_cold_rhigh (Super source follower, layout, section Results). ``tests/test_probe.py`` also covers Magic's naming of those pieces.
   * - F5
     - high
     - A start-up transient that begins at VDD = 0 cannot settle the input servo, and a servo slow enough for the AC benches takes milliseconds, so the row would time the servo.
     - The start-up deck solves the servo at the final VDD, then holds ``in`` from a fixed source while VDD ramps, and prints the final output too.
     - ``benches/ssf/startup.sp`` solves the servo at the final VDD and holds the input while VDD ramps. In the run of record at commit 867710f, ``spec:startup`` on the schematic is 0.10 us at worst. Since the second reading the reference reaches the block through a PMOS mirror from ``vdd``, so no current flows into the diode before the supply can carry it, and ``tests/test_startup.py`` checks that at tt.
   * - F6
     - medium
     - With gm1 near 0.12 mS, gm2 near 0.62 mS, 0.5 pF and 2 pF, the two-pole loop gives 50 to 52 degrees, not 60. Past r of about 2.4 the bandwidth at ss_hot with 0.8 of the reference drops under 20 MHz.
     - Cc keeps r between 1.5 and 2.2 at the worst corners, and the sizing code prints its predicted margin and bandwidth. The budget is 50 degrees.
     - The sizing code prints r, the predicted margin and bandwidth, and the Cc range. With M1 at 12 fingers it finds r of 0.69 to 1.11 and no Cc that keeps r within 1.5 to 2.2 at every point, so the rule of the fix does not hold (Super source follower, schematic level, section Findings). The margin is set with Rz instead, 1.5 um long after the size study (Super source follower, schematic level, section Size study). In the run of record at commit 867710f on the schematic, ``spec:pm`` is 52.1 degrees at worst, at ff_cold_rhigh, which meets the 50 degree budget, and ``spec:bw`` is 22.65 MHz at ff_hot_low_chigh. ``tests/test_ssf_prediction.py`` holds the predicted gain and output resistance to the simulation at tt. With M1 at 20 fingers of 7/1.5 um the sizing code at commit 7d8a469 finds r of 0.58 to 0.94, and the margin after extraction is 51.7 degrees at worst, at fs_cold_1v98_rhigh (C5 below).
   * - F7
     - medium
     - With the first sizes, a quarter-width M2 only halves gm2 and the output resistance stays at 25 to 80 ohm, so the fault is missed.
     - The sizing code predicts the faulty output resistance everywhere and the fault runs at schematic level as soon as the benches exist. A miss is listed with its numbers, never fixed by weakening the design.
     - ``[[fault]]`` quarter_feedback (``spec:rout``, caught at tt with 1.32 kohm) and quarter_feedback_corners (``spec:rout_corners``, over 100 ohm at 21 of 36 points on the schematic and no figure at one), both in the run of record at commit 867710f. The sizing code then predicted 19 of 36 and 3 points with no operating point. On the extracted block at commit 2c10903 both entries were caught again, ``spec:rout`` with 1551.5 ohm. After the resize the run of record catches them with 1161 ohm and at 35 of 48 points, with no figure at 2 more, where the sizing code predicts 28 of 48 and 5 (Super source follower, schematic level, section Quarter-width feedback device, and Super source follower, layout, section Rings and faults).
   * - F8
     - medium
     - Because the window follows VDD, the slowest fast-end delay over the fastest slow-end delay is 0.86 to 0.92, so both reach rows cannot hold at every corner. The tuning ceiling at ss_hot_rlow is near 1.72.
     - Reach stays a stretch pair, out of reach until a control path that does not follow VDD is proposed and passes its own design review. The starving devices set at least 70 % of each stage delay.
     - The delay line prints both reach rows. The slow end holds its row and the fast end misses it, as the case says. In ``signoff run -j 2 signoff/delay_line.toml`` at commit 2afe3cc the fast end is 16.16 ns at ss_hot and the slow end 8.12 ns at ff_cold, against 2 ns for each. Three attempts on that line, each made with ``benches/delay_line/study/attempt.sh`` on commit 2afe3cc at five corners, tried the taps on met4 (15.89 ns at ss_hot), two fingers of every stage device (9.47 ns) and both together (9.32 ns, the slow end 4.73 ns at ff_cold). Two fingers took the ripple to 7.57 mV, over its 5 mV row, and the quotient of the two ends stayed between 1.97 and 1.99 in each, so the case stands as the review put it. ``reach_fast_attempts`` carries the three records as ``out_of_reach``, and ``reach_fast`` stays on ``signoff/pending`` (``project:delay_line:reach_stretch``; Delay line, section Attempts). With both size changes, in ``signoff run -j 2 signoff/delay_line_mismatch.toml`` at commit 4558679, the fast end is 17.44 ns at ss_hot and the slow end 8.97 ns at ff_cold, as printed in a run that signoff voided, a quotient of 1.95. ``spec:tuning`` holds at every corner and crossing, 1.544 at worst, at sf_hot_1v98 at both passive corners, in the line's runs on the tree of commit 2afe3cc (Delay line, sections Results after extraction and Crossings). The starved share became at least 80 % after D1 below.
   * - F9
     - medium
     - A falling input step of more than about 70 mV cuts M2 off, so the overshoot shows slewing, not phase margin.
     - The overshoot cross-check of the probe steps the input by 10 mV or less.
     - ``benches/ssf/step.sp`` steps the input down by 10 mV. Since the resize of the follower the overshoot check of ``tests/test_probe.py`` fails and is kept as a listed miss, marked xfail (Listed misses, section "The probe's margin against the step overshoot at tt"). On the netlist of the run of record at commit 867710f, at tt, 0.55 V below VDD, the probe gives 56.7 degrees and the step overshoots by 0.22 %, which a two-pole loop would show at 73.2 degrees. The probe is held instead against an LC break of the same loop at M2's gates and against the loop gain read from the output impedance (R4 below, and Super source follower, schematic level, section Phase margin).

Second review
-------------

This review read the architecture against the specification and found three corners that the locked table does not run. Those corners are now part of the project's own configurations. Each case was reasoned from the architecture and the specification. Neither block existed then, so each premise was also run at device level (section Device-level runs below).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The tuning ratio is lowest where the starving NMOS has the most overdrive. At ff, 125 C and 1.98 V its threshold is about 0.1 V lower than at ss_hot_rlow, and a 70 % starved share then gives a ratio near 1.44 against the 1.5 row.
     - Corner ``ff_hot_high`` (ff, 1.98 V, 125 C) is added to ``signoff/delay_line.toml``, and the starved share is to be sized there instead of at ss_hot_rlow.
     - ``tuning_ff_hot_high`` of ``signoff/delay_line.toml``: 1.577 after extraction in ``signoff run -j 2 signoff/delay_line.toml`` at commit 2afe3cc, with the starving NMOS 2.5 um long and inverter_n 1 um wide, against 1.580 at ss_hot_rlow (Delay line, section Results after extraction). The crossings later found the lowest ratio at sf_hot_1v98_rlow, 1.544 in that run, which is now a corner as well.
   * - R2
     - high
     - Bandwidth is worst with fast, hot transistors at 1.62 V, but that corner only runs with low passives. High capacitance raises Cc by about 22 % and cuts the bandwidth by about 15 %, so 22 MHz at ff_hot_low becomes about 18.5 MHz.
     - Corner ``ff_hot_low_chigh`` (ff, 1.62 V, 125 C, high passives) is added to ``signoff/ssf.toml``, and the 22 MHz budget is to be held there.
     - ``spec:bw`` at ff_hot_low_chigh: 22.2 MHz on the extracted block in ``signoff run signoff/ssf.toml`` at commit 2c10903, which holds the 22 MHz budget. In the run of record after the resize it is 24.0 MHz there, and the goal on ``spec.bw`` holds 22 MHz at every corner (Super source follower, layout, section Results).
   * - R3
     - high
     - The supply current is only run slow and cold at 1.62 V. At 1.98 V both mirror drains rise by 0.36 V, and an extra 7 % in M4 adds about 5 uA to the study's 89 uA, which leaves the 90 uA budget with mismatch still to come.
     - Corner ``ss_cold_high`` (ss, 1.98 V, -40 C) is added to ``signoff/ssf.toml``, and the current budget is to be closed there at 1.2 of the reference with mismatch.
     - ``idd_ss_cold_high`` of ``signoff/ssf.toml``, 1.2 of the reference with 30 mismatch samples: 83.8 uA on the extracted block in the run at commit 2c10903, within the 100 uA row and the 90 uA budget (Super source follower, layout, section Results, and Super source follower, schematic level, section Budgets).
   * - R4
     - medium
     - The probe and the LC break of its test agreed only within 6 degrees, while the lowest margin is 6.7 degrees above the 45 degree row. The LC break left the load of M2's gates off ``x``, and no view from the output stood behind either.
     - The LC break puts a replica of M2's fingers on ``x``, with its drain on a copy of ``out``, and is held to the probe within 2 degrees and 5 % of the crossing. ``benches/ssf/zpeak.sp`` reads the loop gain from the output impedance, held within 2 degrees and 15 %. Both are held at tt, 0.55 V below VDD, and at the point of the lowest margin after extraction, 0.7 V below VDD and 1.2 of the reference: ff_cold_rhigh until the resize for the crossings, fs_cold_1v98_rhigh since.
     - ``tests/test_probe.py`` holds both views at tt and at fs_cold_1v98_rhigh. At commit af13eb9, ``.venv/bin/python -m pytest -q -rA tests/test_probe.py`` gives 57.14, 57.12 and 57.32 degrees for the probe, the LC break and the output view at tt and 51.63, 51.59 and 51.40 degrees at fs_cold_1v98_rhigh on the schematic. With ``SSF_NETLIST`` on the extracted netlist of ``signoff run -j 2 signoff/ssf.toml`` at commit 788a1b6, the same test at that commit gives 56.91, 56.82 and 58.57 degrees and 51.66, 51.52 and 52.84 degrees (Super source follower, schematic level, section Phase margin, and Super source follower, layout, section Results). Earlier runs on uncommitted trees have not been reproduced. Before the resize, over commit 16228cd, the schematic gave 56.70, 56.68 and 57.46 degrees at tt and 52.07, 52.03 and 52.23 degrees at ff_cold_rhigh, and the extracted block 56.14, 56.04 and 57.77 degrees and 51.72, 51.55 and 52.67 degrees. After it, over commit 7d8a469, ff_cold_rhigh gave 51.99, 51.95 and 51.73 degrees on the schematic and 52.02, 51.87 and 53.16 degrees extracted. The two-pole reading of the closed-loop peaking at tt, 48.58 degrees on the schematic at commit af13eb9 (47.8 degrees before the resize, not reproduced), is a listed miss (Listed misses, section "The probe's margin against the closed-loop peaking at tt").
   * - R5
     - medium
     - ``idd_ss_cold_high`` holds the supply current with mismatch at ss_cold_high, on the premise of R3 that the mirror outputs carry the most current there. The corner table of the run at commit 2c10903 puts ff_cold and ff_cold_rhigh higher (80.7 against 80.4 uA at 0.4 V below VDD and 1.2 of the reference). The supply sets the peak, and the passives do not move the DC figures.
     - Row ``idd_ff_cold`` of ``signoff/ssf.toml`` holds the supply current with 30 mismatch samples at ff_cold, both window ends and 1.2 of the reference. ``idd_ss_cold_high`` stays, with its reason corrected.
     - ``idd_ff_cold`` in the ``signoff run signoff/ssf.toml`` of ``.ci/run`` at commit 76e18dd: 84.2 uA at ff_cold, 0.4 V below VDD (sample 3), against 83.8 uA for ``idd_ss_cold_high`` in the same run. ``idd_corners`` of that run gives 80.66 uA at ff_cold and ff_cold_rhigh and 80.39 uA at ss_cold_high.

Device-level runs
~~~~~~~~~~~~~~~~~

``make review`` runs the decks in ``benches/review/`` with the kit's combined model library, outside CI. They test the premise of each case on kit devices, because the blocks did not exist at the time. The figures below come from ``make review`` at commit af13eb9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - run
     - result
     - reading
   * - R1
     - ``starve.sp``: nfet_01v8 1/0.5 with its drain at VDD/2 and its gate at VDD - 0.4 V and VDD - 0.7 V, 125 C, 1.98 V
     - current ratio 1.79 at ss, 1.74 at ff, so a 70 % starved share gives 1.55 and 1.52
     - ff_hot_high is the tighter corner, as the case says, by less than it estimates
   * - R2
     - ``mim.sp``: cap_mim_m3_1 16 x 16 um at 1 MHz
     - 0.459 pF low, 0.522 pF typical, 0.588 pF high
     - high over low is 1.28, more than the 22 % the case assumes, so the bandwidth loss can be larger
   * - R3
     - ``mirror.sp``: a 2/2 diode at 6 uA, ten 2/2 units at ``out`` (0.4 V and 0.7 V below VDD) and two at ``x`` (1.38 V below VDD), ss, -40 C
     - the sinks and the reference draw 78.6 uA at 1.62 V and 80.3 uA at 1.98 V
     - the current does rise with the supply, by about 2 % rather than 7 %, and these devices do not reach the 89 uA of the study

Crossings
---------

The third reading ran the follower at every crossing of its specification's ranges (Super source follower, layout, section Crossings). Each case below comes from a run, and its figures are the run's own. The run of record is ``signoff run -j 5 signoff/ssf.toml`` on the tree of commit 7d8a469, made just before the commit with the same design files, and the crossings run after the resize is ``signoff run -j 4 signoff/ssf_crossings.toml`` on the same tree.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - ``rout_corners`` reached 100.5 ohm after extraction at fs_hot_1v62_rhigh (fast PMOS, slow NMOS, 125 C, 1.62 V, high passives), with the output 0.7 V below VDD and 0.8 of the reference, and 100.02 ohm with low passives. The nine corners of the time had given 78.0 ohm at worst. M2's Vsg is lowest there, which leaves M1 the least drain room.
     - The resize of C5, and fs_hot_1v62_rhigh a corner of ``signoff/ssf.toml``.
     - ``signoff run -j 4 signoff/ssf_crossings.toml`` on the tree of commit f7805f4 ended ``SIGNOFF FAIL`` on this row, and ``quarter_feedback_corners`` could not be judged. After the resize, ``rout_corners`` is 71.5 ohm at the same point in the run of record, and that is the worst over all 43 corners of the crossings run, which ended ``SIGNOFF PASS`` with its faults. The goal on ``spec.rout_corners`` holds 80 ohm.
   * - C2
     - high
     - The input level reached 0.115 V at sf_cold_1v62 (slow PMOS, -40 C, 1.62 V), with the output 0.7 V below VDD and 1.2 of the reference. That is 15 mV over the 0.1 V row, against the 50 mV that the project asks. The kit's sf section has the slowest PMOS, so M1 needs the most Vsg there.
     - The resize of C5, a goal of 0.15 V on ``spec.input_level``, and sf_cold_1v62_rhigh a corner of ``signoff/ssf.toml``.
     - 0.165 V at sf_cold_1v62_rhigh in the run of record, the lowest of all crossings in the crossings run. ``benches/ssf/study/m1_threshold.sh`` at commit af13eb9 reads M1 alone within 3 mV of the crossings at each process, -40 C and 1.62 V, and puts the input 0.19 to 0.27 V below ground with a pfet_01v8 M1 (Super source follower, schematic level, section Input level and M1's threshold).
   * - C3
     - medium
     - With M1 at 24 fingers of 5/1.5 um, Cc of 17 x 17 um and sink units of 2/2 um, the output resistance after extraction reached 80.68 ohm at sf_cold_1v62_rhigh, 0.4 V below VDD and 1.2 of the reference, over the 80 ohm goal. The schematic gave 68.6 ohm there. The sizing code left the sink at ``x`` 0.059 V of saturation margin at that point, so it is close to triode.
     - Sink units of 3/2 um.
     - Size study variant f24mw3 gives 53.7 ohm there on the schematic (Super source follower, schematic level, section Crossings study). With the present sizes the sizing code at commit 7d8a469 leaves the sink 0.090 V, and the run of record gives 62.3 ohm at that point after extraction.
   * - C4
     - medium
     - Variant A (28 fingers of 5/1.5 um, Cc of 17 x 17 um, sink units of 3/2 um) held every goal on the schematic, but ``signoff run signoff/ssf.toml`` on its layout gave 2033 um2, over the 2000 um2 area goal.
     - M1 as 20 fingers of 7/1.5 um, the same total width in a shorter row (variant F).
     - ``spec.area`` is 1755.2 um2 in the run of record, and the goal on ``spec.area`` holds 2000 um2.
   * - C5
     - high
     - C1 and C2 both call for a wider M1, which costs phase margin and area, and C3 and C4 ruled out the first choices.
     - M1 20 fingers of 7/1.5 um, sink units of 3/2 um, Cc of 17 x 17 um, with M2 and Rz kept, chosen from 21 variants of the size study on the schematic and signed off on the extracted block at commit 7d8a469.
     - The run of record ended ``SIGNOFF PASS`` with 7 checks and 8 of 8 goals passed, and the worst margin is 51.7 degrees at fs_cold_1v98_rhigh. ``signoff run -j 2 signoff/primitives.toml`` on the same tree ends ``SIGNOFF OPEN`` with only the ``eis_guard_rings`` tool row pending. The sizing code at commit 7d8a469 predicts 69.6 ohm and 0.163 V at the worst points, against 70.6 ohm and 0.166 V for variant F on the schematic (Super source follower, schematic level, section Sizing code).
   * - C6
     - medium
     - The budgets of the size study lived only in the documents, so a change that ate a margin passed CI until it broke a limit. The crossings run found the bandwidth at 21.6 MHz at fs_hot_1v62_rhigh, under the 22 MHz budget, and no check failed.
     - Eight ``[[goal]]`` rows in ``signoff/ssf.toml``: ``rout_corners`` 80 ohm, ``pm`` 50 deg, ``bw`` 22 MHz, ``idd_ff_cold`` and ``idd_corners`` 90 uA, ``gain`` 0.97, ``input_level`` 0.15 V and ``area`` 2000 um2.
     - 8 of 8 goals in the run of record and in the crossings run after the resize. The sign-off runs of C3 and C4 failed on ``spec.rout_corners`` (80.678 ohm) and ``spec.area`` (2033 um2) while every row passed, so the goals do catch a change that eats a budget.
   * - C7
     - low
     - The stretch row psrr was 24.6 dB at fs_hot_1v62_rhigh in the crossings run, against 30 dB, and nothing said which path set it.
     - A bench that opens each supply path on its own, a hand figure, and one recorded attempt that keeps every binding row.
     - ``benches/ssf/study/psrr/paths.py`` at commit 788a1b6: every path gives 26.31 dB after extraction at fs_hot_1v62_rhigh, M2's source alone 24.25 dB and its n-well 37.80 dB, and M1's well is on ``out``. gm1/(ωCc) reads 23 % high there. Before the resize the same bench gave 24.57 dB and 22.50 dB, and the attempt, Cc to ``vdd``, reached 29.2 dB on the schematic but took the margin to 35.0 degrees at ff_hot_low, so it was not adopted. Those runs, on the uncommitted tree over commit f7805f4, have not been reproduced (Super source follower, layout, section Supply rejection). A second attempt split Cc into Cc of 22 x 5.3 um to ``out`` and Cc_vdd of 22 x 11 um to ``vdd``, with sink units of 4/2 um. ``signoff run -j 2 signoff/ssf.toml`` at commit 0e0d2ab ended ``SIGNOFF PASS`` with psrr at 30.1 dB at fs_hot_1v62_rhigh and every goal met, so the split was adopted and ``project:ssf:psrr_stretch`` left ``signoff/pending`` (Super source follower, layout, section Attempts). The line's runs with the split follower meet an ngspice error in Rz while the servo finds the operating point, at three crossings at commit 0e0d2ab and, with the line's merged sizes, at tt, ff_cold and ff_cold_rhigh in ``signoff run -j 2 signoff/delay_line_mismatch.toml`` at commit 4558679, where signoff takes no value (``project:delay_line:crossings_split``).

Layout faults that drc and lvs miss
-----------------------------------

Faults were planted in copies of the first built cells and judged with ``signoff run signoff/primitives.toml --only drc,lvs``. Each of these passed both checks. No PMOS device of these cells has its body on ``vss``, and a well tied by three bars is still tied, so the netlist does not change.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - case
     - severity
     - planted in a copy
     - covered by
   * - L1
     - high
     - the tap of every bar of the outer p-tap ring of ``eis_m1_follower`` and of ``eis_m2_feedback`` deleted, with licons, li and implant left
     - the ring check (``make check-rings``), the fault ``outer_ring_removed`` on M1, and both cells in ``tests/test_rings.py``
   * - L2
     - high
     - the right bar of the p-tap ring of ``eis_m1_follower`` deleted
     - the ring check, in ``tests/test_rings.py``
   * - L3
     - high
     - the top bar of the n-tap ring of ``eis_m2_feedback`` deleted
     - the ring check and the fault ``ring_bar_removed``

Findings not yet reached by any review are the sizing of ``pair_offset`` and how the zout and psrr benches hold ``in`` in AC. The delay line's first stage and its PMOS mirror are reached by D3 and D2 in the delay line review below.

Delay line review
-----------------

Before the delay line was designed, its part of the plan was read again against the specification by one reviewer who had taken no part in it. The cases were worked out by hand and with single-device ngspice runs on the kit's models, so their whole-stage figures are estimates. Each fix changed the plan, and no limit was eased.

The line is laid out and extracted, and it was signed off with each of its two size changes alone. With both together it did not sign off, so the starving NMOS and the replica went back to 2 um at commit f201eba. The line as it stands has inverter_n 2 um wide, the size table of ``signoff run -j 2 signoff/delay_line_mismatch.toml`` and ``signoff run -j 2 signoff/delay_line_crossings.toml`` at commit bdf2ef9 (runs C and D of Delay line), which ended ``SIGNOFF PASS``: tuning 1.536 at sf_hot_1v98_rlow and at least 1.516 over its 30 mismatch samples, 1.575 at ff_hot_high, ``stage_spread`` 0.135 over 30 samples and 0.050 without mismatch at tt, and the dummy-stage fault caught at 0.196. Those runs had the follower before its Cc was split. The last column gives its figures after extraction from ``signoff run -j 2 signoff/delay_line.toml`` on the tree of commit 2afe3cc, with the starving NMOS and the replica 2.5 um long and inverter_n still 1 um wide (Delay line, section Results after extraction), or, where it says so, from ``signoff sim signoff/delay_line.toml delay --corner tt,ss_cold,ff_hot_high --samples 0 -j 2`` at commit 788a1b6, with the first sizes (2 um), whose delays equalled the run of record of that time at those corners to four digits. The size table as it stands, with both changes and the follower with its Cc split, was first run as ``signoff run -j 2 signoff/delay_line_mismatch.toml`` at commit 4558679, which ended ``SIGNOFF FAIL``: at ss_cold the slow end outlasts the delay bench's 60 ns edge gap, and at tt, ff_cold and ff_cold_rhigh ngspice printed an error in the follower's Rz, so signoff took no value there (Delay line, section Results after extraction). Its figures are given below where a case reads them, read from its run logs unless signoff recorded them. The run at commit 2afe3cc and the attempts named below each ran one change of the size table alone, with the follower before its Cc was split, so their figures are not those of the line as it now stands. The schematic figures in parentheses come from the run that first covered the cases, ``signoff run -j 2 signoff/delay_line.toml`` on the uncommitted tree over commit 970d8d1 with the line on its schematic, which has not been reproduced (Delay line, section Results on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - high
     - At ff, 125 C and 1.98 V a starving nfet_01v8 gives a current ratio r of 1.62 to 1.74 between the window ends (1/0.15 to 1/0.5). The line's ratio is 1 + s (r - 1), so a starved share s of 70 % gives 1.43 to 1.52, and the share falls by about 4 points from tt to that corner. The plan's tightest corner, ss_hot_rlow, gives 1.81 for 1/0.5 and is not the tightest.
     - The starved share is at least 80 % at the fast end of ff_hot_high, where the tuning row is checked first.
     - ``tuning_ff_hot_high`` and ``tuning``: in the run at commit 2afe3cc, 1.577 at ff_hot_high, the lowest of the eight locked and added corners, and 1.580 at ss_hot_rlow (1.581 and 1.590 on the schematic, with the first sizes). The crossings found the lowest ratio at sf_hot_1v98_rlow, 1.544 in that run, which is now a corner as well. With both size changes, in ``signoff run -j 2 signoff/delay_line_mismatch.toml`` at commit 4558679, ``tuning_ff_hot_high`` is 1.607, and the ratio at sf_hot_1v98_rlow 1.569 and at least 1.556 over the 27 of 30 mismatch samples that gave a value, but the locked row has no value at four corners. The device-level study puts the share there at 84.5 % (Delay line, section Device-level study), and the sizing code's share and ratio are compared with it in the same document.
   * - D2
     - high
     - A pfet_01v8 diode for ``vbp`` needs about 1.23 V of Vsg at ss_cold, so the replica NMOS on ``vctrl`` runs in triode at the fast end, at 0.76 to 0.88 of its saturated current. The rising half of the line then tunes less, and rise and fall delays drift 5 to 14 % apart between the window ends.
     - The diode and the starving PMOS are pfet_01v8_lvt, which gives 0.94 to 0.97 of saturation in the same case.
     - ``replica_fast`` (``benches/delay_line/replica.py``): with the first sizes Vds exceeded Vdsat by 181 mV at ff_cold, 183 mV at ss_cold and 326 mV at ff_hot_high after extraction (189 and 338 mV on the schematic), and the crossings found the replica 21 mV short at sf_cold_1v98. Three attempts are recorded. The diode and the starving PMOS 3 and 4 um wide (``signoff sim`` of the replica and delay benches in scratch copies of commit e514265) gave +74 and +136 mV there but took the spread at tt to 0.094 and 0.119, too little room for mismatch. The starving NMOS and the replica 3 um long gave +42 mV, but the slow end at ss_cold outlasted the bench's edge gap, so ``signoff run -j 2 signoff/delay_line.toml`` at commit b0745fe ended ``SIGNOFF FAIL``. At 2.5 um long the row is met, and that length was adopted. In ``signoff run -j 2 signoff/delay_line.toml`` at commit 2afe3cc the margin is 12 mV at sf_cold_1v98_rlow, 211 mV at ss_cold and 374 mV at ff_hot_high, and ``signoff run -j 2 signoff/delay_line_crossings.toml`` at the same commit holds it at every crossing, 12 mV at worst (Delay line, sections Results after extraction and Attempts). ``project:delay_line:replica_margin`` left ``signoff/pending``. With both size changes, in ``signoff run -j 2 signoff/delay_line_mismatch.toml`` at commit 4558679, signoff records 12 mV at sf_cold_1v98_rlow and the row met at every corner. In the ``signoff sim`` run the rise over fall ratio goes from 1.16 at the fast end to 1.22 at the slow end at ss_cold (1.28 to 1.36) and from 0.630 to 0.617 at ff_hot_high, so it moves by 5 % and 2 % across the window. Hot, the ratio itself is far from 1, and that sets the spread at the corners (D3).
   * - D3
     - high
     - The eighth tap carries only its 10 fF while taps 1 to 7 also carry the next stage's input, so the last stage is 10 to 20 % faster before any mismatch, and the first stage sees the bench's ideal edge. ``stage_spread`` allows 15 %.
     - A dummy ninth stage loads ``t8`` inside the line, and every bench drives ``in`` through a replica stage.
     - ``stage_spread_nominal``: 0.062 at tt, at the fast end, in the run at commit 2afe3cc (0.038, at the slow end, on the schematic with the first sizes). In that run stage 8 is within 0.5 % of stage 6 at both ends at tt (1.3 % on the schematic). ``stage_spread`` over its 30 samples: 0.110 at worst (0.109). The fault ``dummy_stage_removed`` fails ``stage_spread_nominal`` with 0.258. Without mismatch the stretch row ``stage_spread_corners`` reaches 0.297 at ff_hot_low (0.207) and 0.374 at fs_hot_1v62_rhigh in that run, from the imbalance of rise and fall. Three attempts on the inverters were run with ``signoff sim`` of the delay bench at six corners on the tree of commit 2d3e982, with the starving NMOS still 2 um long. inverter_n 2 um wide gave 0.259 at fs_hot_1v62_rhigh and was adopted, because it also mended the tuning row with 30 mismatch samples, but the row stays unmet. inverter_p 0.3 um long gave 0.052 there but 0.251 at ss_cold and a tuning ratio of 1.441, and inverter_n 3 um wide gave 0.202 at ss_cold and 0.096 at tt, over the room that mismatch needs. Hot, a stage with a falling output is the slow one, and cold the fast one. In ``signoff run -j 2 signoff/delay_line_crossings.toml`` at commit bdf2ef9, with inverter_n 2 um wide, the fall over rise ratio spans 0.632 at sf_cold_1v62 to 1.641 at fs_hot_1v62, where 0.15 allows 0.74 to 1.35, and each change moved every corner the same way. ``stage_spread_corners`` carries the three records as ``out_of_reach`` and stays on ``signoff/pending`` (``project:delay_line:spread_corners``; Delay line, section Attempts). With both size changes, in ``signoff run -j 2 signoff/delay_line_mismatch.toml`` at commit 4558679, the spread without mismatch is 0.274 at fs_hot_1v62_rhigh and 0.203 at sf_cold_1v98_rlow, and ``stage_spread_nominal`` has no value at tt, where signoff voided the run. The DLL's line answers the spread with two inverters a stage (P4 below).
   * - D4
     - medium
     - Starved delay scales as VDD over the starving current, so ss_cold at the slow end is about 6 times slower than ff_cold. A line with a 2 ns slow end at ff_cold has tap ramps near 2.2 ns at ss_cold, against the 1 ns half period of a 500 MHz clock, so the taps never reach the rails and the measured crossings follow the clock.
     - The delay rows use isolated edges, or a clock whose half period exceeds the slowest tap ramp, with edges paired by count, and every tap must swing rail to rail. 500 MHz drives the ripple row only.
     - ``benches/delay_line/delay.sp`` times one rising and one falling edge 60 ns apart at each end, and prints no figure unless every tap crosses mid-rail exactly twice and reaches its rail before each edge and at the end. At ss_cold, slow end, the line takes 44.57 ns in the run at commit 2afe3cc (23.4 ns on the schematic with the first sizes), against 8.12 ns at ff_cold (4.24 ns). With the starving NMOS 3 um long it outlasted the 60 ns, and that attempt was not adopted (Delay line, section Attempts). With the starving NMOS 2.5 um long and inverter_n 2 um wide together it outlasts them too: in ``signoff run -j 2 signoff/delay_line_mismatch.toml`` at commit 4558679 ``t8`` is at 1.360 V of 1.62 V when the falling edge comes, so the deck prints no figure at ss_cold, and the case is open again (``project:delay_line:ss_cold_edge_gap``). The edges were 40 ns apart until the first run on the extracted line stopped at this check at ss_cold. ``tests/test_delay_line_benches.py`` checks that a tap short of its rail, a tap that never switches and edges too close to settle each leave the run with no figure.
   * - D5
     - medium
     - At 500 MHz the follower's loop no longer holds ``vctrl`` (its bandwidth is 22 to 39 MHz), so only its 2 pF load does. Each starving gate moves about 1 fC between idle and switching, about 0.6 mV per event with the 2 pF but 11 to 22 mV on the line's own 0.05 to 0.1 pF.
     - The follower's 2 pF load stays on ``vctrl`` in every bench.
     - ``ripple`` at every corner and both window ends: 3.24 mV at worst, at ff_cold, in the run at commit 2afe3cc (2.67 mV, at ff_cold_rhigh, on the schematic with the first sizes), against the 5 mV stretch row, failing, the line does not run at 500 MHz. A stage with two fingers of every device, tried for the reach rows, took it to 7.57 mV (Delay line, section Attempts). With both size changes, in ``signoff run -j 2 signoff/delay_line_mismatch.toml`` at commit 4558679, it is 2.56 mV at worst, at ff_hot_high, over the seven corners that gave a value.

The reviewer also found two premises that hold. The starving NMOS stays saturated from VDD to VDD/2, and mismatch of 1/0.5 starving devices alone stays well inside 15 %.

DLL review
----------

Before the DLL was designed, its plan (eisbufferlib architecture, section DLL) was read against the statement of work and the figures of the follower and the line after extraction, by one reviewer who had taken no part in it. The cases were worked out by hand and with two small interpolator decks at tt on the kit's models, and those decks are not kept here. Each fix changed the plan, and no limit was eased. None of the new blocks exists yet, so every case is open until the work in its last column is signed off. T is the 10 ns period of the 100 MHz reference, and ``lf`` is the loop filter node that feeds the follower's input.

.. list-table::
   :header-rows: 1
   :widths: 5 7 26 24 20 18

   * - case
     - severity
     - failing case
     - fix
     - covered by
     - open until
   * - P1
     - high
     - The plan took the detector's reference from ``ref``, ahead of the input stage, and that stage inverts. The loop can then settle only where 9/8 of the line delay plus T/2 is a whole number of periods. From the line's fast end at tt (7.44 ns after extraction) the nearest such point is a line delay of 13.33 ns, which puts the taps T/6 apart, a third of T/8 from their places. At a band code whose slow end is under 13.33 ns the loop never locks.
     - The detector's reference is ``in``, through a buffer matched to the one on ``t8``. Both inputs then have the same sense, and the input stage lies outside the loop.
     - The loop's lock row (delay from ``in`` to ``t8`` within 1 % of T for 50 periods) at tt.
     - the detector is laid out and signed off (step 13) and the loop is closed after extraction (step 16)
   * - P2
     - high
     - A tri-state detector keeps the pairing that its first edge sets. Released with the line idle at tt, the detector sets ``up`` on the first ``ref`` edge and ``fb`` clears it 7.44 ns later, so every period adds 74 fC to ``lf`` (37 mV on 2 pF) and the line is driven toward zero delay. With the line running, a quarter of the release phases (26 %) end the same way.
     - A start flip-flop, clocked by ``fb`` and cleared by ``rst``, holds the reference flip-flop in reset until the first ``fb`` edge, so the first pulse is on ``dn`` whatever the release phase.
     - The detector's first-pulse row over eight release phases, and the fault that leaves the start flip-flop out.
     - the detector is laid out and signed off (step 13) and the loop is closed after extraction (step 16)
   * - P3
     - high
     - Charge that the pump puts on ``lf`` at zero phase error must be taken back by a static phase error of Q / I_cp. The 5 fC per cycle of the plan gives 500 ps at 10 uA, or 625 ps with the pump 20 % low, against the loop's 50 ps row.
     - The pump's rows are set from the loop's: at most 0.4 fC per cycle with mismatch, up against down mismatch within 2 %, and a unity-gain buffer that holds the switched-off current devices at the level of ``lf``.
     - The pump's charge-per-cycle and mismatch rows, and then the loop's static phase error row.
     - the pump and its loop capacitor are laid out and signed off (step 14)
   * - P4
     - high
     - With one inverter a stage, the odd taps are timed by falling outputs only. After extraction at fs_hot_1v62_rhigh a stage with a falling output takes 4.77 ns and one with a rising output 2.37 ns (Delay line, section Crossings), so at lock each odd tap sits 0.42 ns, a third of T/8, from its place, against the 10 % row. None of the 18 size sets tried for the first release brought the two edges together both hot and cold.
     - Each of the eight stages of the DLL's line is two starved inverters on the same bias, so every tap is timed by one falling and one rising transition and has the sense of ``in``. The line's area and supply current about double.
     - The line's rows at every band code, and the loop's tap-spacing row at every corner of the line.
     - the non-inverting stages are signed off (step 15) and the loop's tap-spacing row runs after extraction (step 16)
   * - P5
     - high
     - The plan drove the interpolator's units from the taps through inverters. The mixing node then switches in 38 ps and follows the earlier input alone. A deck at tt with 2.5 ns tap ramps 1.25 ns apart gave output delays of 269, 279, 294, 320, 381, 1426, 1487 and 1501 ps for codes 0 to 7, a DNL of 5.7 LSB of T/64.
     - Each input reaches the units through a slew stage, a copy of the line's stage on the line's own ``vctrl`` and ``vbp``. Its ramp tracks T/8 at every corner, and it loads every tap alike.
     - The interpolator's DNL and INL rows, through the slew stages on the extracted taps, at every corner.
     - the interpolator is laid out and signed off on the extracted taps (step 17)

The review also checked four parts of the plan and found that they close. The band rule fits the measured ends of the line: at least four codes are needed, in narrow windows, with the slowest about 1.7 times slower than the first release's line, and the plan uses eight. At lock the pump leaves the follower's input near or above 0.2 V. The loop gain at lock is at most about 0.3 with 2 pF, and the loop locks in under 200 periods even with 5 pF. The review also found CI short of time. The loop's bench from reset needs about 35 more minutes on two cores at every corner of the line, beside the 42 minutes that CI takes now, so the plan makes room first (eisbufferlib architecture, section CI budget).
