Release notes
=============

Version 0.1.0
-------------

The first release holds the super source follower ``eis_ssf`` and the eight-stage current-starved delay line ``eis_delay_line`` that it drives, with the library of primitives both are drawn from. Every binding row of the specification holds for both blocks on the extracted netlist with wire resistance, at every corner of their configurations. The follower holds each with mismatch samples where it has least room, and the line does not yet for its tuning row. Two stretch rows of the delay line stay unmet after three recorded attempts each, and the release cannot be cut yet, because ``signoff/pending`` still holds rows that are not out of reach (section What holds the release).

What is signed off
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - configuration
     - cells
     - views
   * - ``signoff/ssf.toml``
     - ``eis_ssf``
     - GDS, subcircuit, xschem schematic, LEF, Verilog-A model, datasheet (Super source follower, datasheet)
   * - ``signoff/delay_line.toml``
     - ``eis_delay_line``, its input stage ``eis_dl_stage`` and ``eis_ssf`` driving ``vctrl``
     - GDS, subcircuit, xschem schematic, datasheet (Delay line, datasheet)
   * - ``signoff/primitives.toml``
     - the 16 cells of the README's table of signed-off cells
     - GDS, subcircuit
   * - ``signoff/sizes.toml``
     - every primitive generator at its smallest and a large size
     - GDS, subcircuit

Verdicts
~~~~~~~~

``signoff run`` is the verdict of CI, and ``signoff run --release`` adds the release bars, under which nothing may be open.

.. list-table::
   :header-rows: 1

   * - configuration
     - ``signoff run``
     - ``signoff run --release``
   * - ``signoff/primitives.toml``
     - ``SIGNOFF OPEN``, lvs of ``eis_guard_rings`` on the 'tool:' row
     - ``SIGNOFF FAIL primitives (not signed off): 5 passed; failed: lvs; not applicable: lef, rebuilt, goals``, at commit 4558679
   * - ``signoff/ssf.toml``
     - ``SIGNOFF PASS``
     - ``SIGNOFF PASS ssf: 9 passed``, at commit 4558679, whose follower is the one released
   * - ``signoff/delay_line.toml``
     - ``SIGNOFF PASS``
     - ``SIGNOFF FAIL delay_line (not signed off): 5 passed; failed: spec; not applicable: lef, rebuilt, goals`` at commit ba6e74a, with inverter_n 2 um, which is why the line went back to its first sizes; not run on the line as it stands
   * - ``signoff/sizes.toml``
     - ``SIGNOFF PASS``
     - ``SIGNOFF PASS sizes: 5 passed; not applicable: lef, rebuilt, goals, faults``, at commit 4558679

The ``signoff run`` column is that of ``.ci/run`` on a clean clone of the commit that adds these notes. The run of record of each block is named in its layout document: ``signoff run -j 1 signoff/ssf.toml`` at commit ae7764b for the follower (Super source follower, layout, section Results), and for the line at its first sizes ``signoff run -j 2 signoff/delay_line.toml`` at commit 6658d2a, which ended ``SIGNOFF PASS`` with the split follower (Delay line, section Sizing).

Rows out of reach
~~~~~~~~~~~~~~~~~

Each row below is a stretch row of the delay line, measured at every corner and unmet. Three design attempts are recorded for each in Delay line, section Attempts. Their ``out_of_reach`` records left ``signoff/delay_line.toml`` when the line went back to its first sizes and have not been put back. Their analysis is on ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - best figure
     - why it is out of reach
   * - ``reach_fast`` (at most 2 ns), recorded as ``reach_fast_attempts``
     - 13.5 ns at ss_hot at the first sizes (14.5 ns with inverter_n 2 um); 9.32 ns in the best attempt, which broke the 5 mV ripple row
     - The window follows VDD, so the quotient of the two ends stays near 2.0 whatever the stage delay, while ``reach_fast`` and ``reach_slow`` both need at most 1 (first review, finding F8). ``reach_slow`` holds.
   * - ``stage_spread_corners`` (at most 0.15 without mismatch at every corner)
     - 0.359 at fs_hot_1v62_rhigh at the first sizes (0.259 with inverter_n 2 um); 0.202 at ss_cold in the best attempt, which left too little of the spread at tt for mismatch
     - Hot, a stage with a falling output is slower than one with a rising output, and cold it is faster. Over the crossings the ratio spans 2.6 where 0.15 allows 1.83, and every change of the inverters moved all corners the same way. The locked ``stage_spread`` row, at tt with mismatch, holds.
   * - ``replica_fast`` (saturation margin of the replica at least 0)
     - -21 mV at sf_cold_1v98 at the first sizes; +12 mV with the starving NMOS and the replica 2.5 um long
     - The 2.5 um length met the row alone, but beside the 2 um inverter NMOS that the tuning row with mismatch needs, the slow end at ss_cold outlasts the delay bench's 60 ns edge gap. The tuning ratio there holds.

When the DLL is closed, the odd taps carry the opposite edge, so the spread at the corners moves every odd tap's phase. The next release must take this into account.

Rows met in this release
~~~~~~~~~~~~~~~~~~~~~~~~

- ``psrr`` of the follower, at least 30 dB at 1 MHz, is met with the input driven from a low-impedance source: 30.1 dB after extraction at fs_hot_1v62_rhigh. Cc is split into Cc to ``out`` (22 x 5.3 um) and Cc_vdd to ``vdd`` (22 x 11 um), so that ``x`` follows the supply. The attempts are in Super source follower, layout, section Attempts.
- Every binding row of the follower is held with 30 mismatch samples where it has least room. The line's tuning row is not: 3 of 30 samples at sf_hot_1v98_rlow fall under 1.5, and its mend (the inverter NMOS 2 um wide) cost the locked spread its room with the split follower, so it is open on ``signoff/pending``.

What holds the release
~~~~~~~~~~~~~~~~~~~~~~

The release is not cut. ``signoff/pending`` holds rows other than the three that are out of reach:

- ``project:delay_line:tuning_mismatch``: the tuning row with mismatch where it has least room, above.
- ``project:delay_line:ripple``: the stretch row ``ripple`` fails, because the line does not run at 500 MHz (Delay line, section Benches).

- ``primitives:lvs:eis_guard_rings`` is a 'tool:' row. signoff's lvs refuses a cell whose schematic holds no device, and ``eis_guard_rings`` is two rings and no device. Its drc and pex pass, and ``tests/test_connectivity.py`` traces each ring to its own pin in its place. This row holds the release until signoff can judge a cell without devices, and ``signoff run --release signoff/primitives.toml`` fails on it.
- ``project:delay_line:crossings_split``: the crossings outside CI have not been run whole on the line as it stands. The split follower first gave an ngspice error in its Rz at three crossings, which the delay bench's ``.nodeset`` on ``x`` now avoids there.
- ``project:delay_line:datasheet``: the tables of Delay line, datasheet were run before the inverter NMOS was widened and the follower's Cc was split.
- The rows of the next release's blocks, each marked not built yet.

What the next release adds
~~~~~~~~~~~~~~~~~~~~~~~~~~

The next release closes a DLL around the two blocks (eisbufferlib architecture, section DLL). It adds the MOS stack primitive and the gate cells (inverter, NAND2, NOR2, tri-state inverter and a D flip-flop with reset), the phase-frequency detector ``eis_pfd``, the charge pump ``eis_cp`` with its loop capacitor, the line's non-inverting stages and its coarse band ``band[2:0]``, the loop ``eis_dll`` closed at schematic level and after extraction, and the phase interpolator ``eis_pi``. Each of these has its row on ``signoff/pending`` until it is built and signed off.
