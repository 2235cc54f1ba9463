Delay line, datasheet
=====================

``eis_delay_line`` is eight current-starved inverters in a row that delay an edge from ``in`` to the taps ``t1`` to ``t8``, with a ninth, dummy stage that loads ``t8`` like every other tap. A starving NMOS with its gate on ``vctrl`` sits below each inverter and a starving PMOS mirrored from a replica sits above it, so both edges are starved alike and the delay falls as ``vctrl`` rises. In the DLL the super source follower drives ``vctrl`` from 0.4 V (fast end) to 0.7 V (slow end) below VDD, with 2 pF on its output. The circuit, its sizing and the rows of the specification are described in Delay line, and the figures here are the ones that a designer of the loop around the line needs besides those rows.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``in``
     - input
     - edge or clock into the first stage
   * - ``vctrl``
     - input
     - 0.4 V (fast) to 0.7 V (slow) below VDD, gates of the starving NMOS and the replica
   * - ``t1`` to ``t8``
     - output
     - taps, inverted at every stage, so ``t8`` follows ``in``

Operating conditions
--------------------

Every figure is of the line, its input stage and the follower extracted with wire resistance. ``in`` is driven through one ``eis_dl_stage`` biased from the line's own ``vbp``, and ``in`` and every tap carry 10 fF. The follower's servo sets ``vctrl`` at each window point before the transient runs. The figures are given at the corners below, which are those of ``signoff/delay_line.toml``: the specification's seven and four more where a crossing of process, supply and temperature gave a worse figure (Delay line, section Crossings).

.. generated corners begin
.. Written by python doc/delay_line_datasheet.py; edit the script, not this block.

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
   * - ``ff_hot_high``
     - ff
     - 1.98 V
     - 125 C
     - low
     - low
   * - ``sf_hot_1v98_rlow``
     - sf
     - 1.98 V
     - 125 C
     - low
     - low
   * - ``fs_hot_1v62_rhigh``
     - fs
     - 1.62 V
     - 125 C
     - high
     - high
   * - ``sf_cold_1v98_rlow``
     - sf
     - 1.98 V
     - -40 C
     - low
     - low

.. generated corners end

Delay and gain
--------------

Fast and slow are the delays from ``in`` to ``t8`` on a rising input edge with ``vctrl`` 0.4 V and 0.7 V below VDD, and the ratio is slow over fast, as the specification reads them. The gain is the change of that delay per volt of ``vctrl``, d(delay)/d(``vctrl``), in ns/V, where ``vctrl`` is the pin's voltage to ``vss``. It is negative, because a higher ``vctrl`` gives the starving devices more overdrive and so shortens the delay. Per volt of VDD less ``vctrl``, the axis of the tuning curve in Delay line, section Tuning curve, the gain has the same size and the opposite sign. For example, at tt a rise of 10 mV in ``vctrl`` at the fast end takes about 0.11 ns off the delay. The gain is given at both ends of the window and in its middle, 0.55 V below VDD.

.. generated delay begin
.. Written by python doc/delay_line_datasheet.py; edit the script, not this block.

Fast, slow and ratio from ``signoff run signoff/delay_line.toml --only spec`` at commit 60c7523, which ended SIGNOFF PARTIAL; the gains from ``signoff run signoff/delay_line_datasheet.toml`` at commit 60c7523, which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - corner
     - fast (ns)
     - slow (ns)
     - ratio
     - gain at 0.4 V (ns/V)
     - gain at 0.55 V (ns/V)
     - gain at 0.7 V (ns/V)
   * - ``tt``
     - 7.439
     - 13.99
     - 1.88
     - -10.9
     - -19.8
     - -41.4
   * - ``ss_hot``
     - 13.48
     - 29.97
     - 2.222
     - -23.9
     - -47.5
     - -120
   * - ``ss_cold``
     - 11.44
     - 36.75
     - 3.211
     - -26.9
     - -66.2
     - -230
   * - ``ff_cold``
     - 4.087
     - 6.621
     - 1.62
     - -4.43
     - -7.91
     - -14.8
   * - ``ff_hot_low``
     - 10.17
     - 21.83
     - 2.146
     - -17.5
     - -34
     - -81.9
   * - ``ss_hot_rlow``
     - 8.072
     - 12.48
     - 1.546
     - -8.83
     - -14
     - -23.8
   * - ``ff_cold_rhigh``
     - 4.087
     - 6.621
     - 1.62
     - -4.43
     - -7.91
     - -14.8
   * - ``ff_hot_high``
     - 6.41
     - 9.887
     - 1.542
     - -7.05
     - -11
     - -18.6
   * - ``sf_hot_1v98_rlow``
     - 6.859
     - 10.34
     - 1.508
     - -7
     - -11.1
     - -18.6
   * - ``fs_hot_1v62_rhigh``
     - 12.55
     - 28.64
     - 2.282
     - -22.8
     - -46
     - -119
   * - ``sf_cold_1v98_rlow``
     - 4.591
     - 7.195
     - 1.567
     - -4.4
     - -8.12
     - -15.3

.. generated delay end

The gain of the loop around the line is proportional to this gain, so it changes by the factor between the fast-end and slow-end columns as the lock point moves across the window, and by more between corners. The gain is greatest at the slow end of ss_cold and least at the fast end of the cold corners with a fast NMOS (ff_cold and sf_cold_1v98_rlow), about 50 times less in the table above. The loop capacitor must keep the loop stable at the greatest gain and let it settle fast enough at the least.

Tap edges
---------

Each figure is the 10 to 90 % rise time or the 90 to 10 % fall time of a tap on an isolated edge, the slowest of the eight taps. The line gets one rising and one falling input edge 60 ns apart with nothing else moving, as in the delay bench, so every tap swings once each way.

.. generated edges begin
.. Written by python doc/delay_line_datasheet.py; edit the script, not this block.

From ``signoff run signoff/delay_line_datasheet.toml`` at commit 60c7523, which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - corner
     - rise, fast end (ns)
     - fall, fast end (ns)
     - rise, slow end (ns)
     - fall, slow end (ns)
   * - ``tt``
     - 1.83
     - 1.78
     - 3.63
     - 3.35
   * - ``ss_hot``
     - 3.29
     - 3.28
     - 7.67
     - 7.32
   * - ``ss_cold``
     - 2.33
     - 2.02
     - 8.58
     - 7.09
   * - ``ff_cold``
     - 1.06
     - 1
     - 1.77
     - 1.61
   * - ``ff_hot_low``
     - 2.74
     - 2.75
     - 5.84
     - 5.88
   * - ``ss_hot_rlow``
     - 2.08
     - 2.17
     - 3.29
     - 3.26
   * - ``ff_cold_rhigh``
     - 1.06
     - 1
     - 1.77
     - 1.61
   * - ``ff_hot_high``
     - 1.82
     - 1.88
     - 2.8
     - 2.81
   * - ``sf_hot_1v98_rlow``
     - 1.86
     - 1.89
     - 2.84
     - 2.77
   * - ``fs_hot_1v62_rhigh``
     - 3.16
     - 3.25
     - 7.16
     - 7.62
   * - ``sf_cold_1v98_rlow``
     - 1.12
     - 1.03
     - 1.83
     - 1.63

.. generated edges end

Running at 100 MHz
------------------

With a 100 MHz square wave on ``in`` (through the input stage) and ``vctrl`` 0.4 V below VDD, the supply current is the average current from the line's own ``vdd`` over ten clock periods, after 100 ns have let the follower and the line settle. The input stage and the follower are on another supply and are not counted. The current is the replica's bias, which flows all the time, plus C V f of the eight taps. At the slow end the taps of the slowest corners take longer than half a period to switch (see Tap edges), so the line cannot pass a 100 MHz clock there. We give both figures at the fast end, where the replica's bias and so the current are greatest.

The capacitance at ``vctrl`` is measured in the same run. A 20 mV sine at 10 MHz is added to the follower's input, and the capacitance is the quadrature part of the current into ``vctrl`` over the sine on ``vctrl``, both over the same ten clock periods, which hold one period of the sine. We measure it on the running line rather than by an AC analysis about an operating point, because the starving NMOS move between triode and saturation as their stages switch, and the loop sees their average. The gates on ``vctrl`` are those of the nine starving NMOS, the dummy stage's included, and of the replica (Testing gives their sum by hand), and the extracted figure holds the wiring of ``vctrl`` along the line as well.

.. generated running begin
.. Written by python doc/delay_line_datasheet.py; edit the script, not this block.

From ``signoff run signoff/delay_line_datasheet.toml`` at commit 60c7523, which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - corner
     - supply current (uA)
     - capacitance at vctrl (fF)
   * - ``tt``
     - 81.6
     - 178
   * - ``ss_hot``
     - 58.9
     - 179
   * - ``ss_cold``
     - 62.9
     - 186
   * - ``ff_cold``
     - 118
     - 179
   * - ``ff_hot_low``
     - 70.2
     - 183
   * - ``ss_hot_rlow``
     - 92.1
     - 183
   * - ``ff_cold_rhigh``
     - 118
     - 179
   * - ``ff_hot_high``
     - 107
     - 184
   * - ``sf_hot_1v98_rlow``
     - 99.1
     - 180
   * - ``fs_hot_1v62_rhigh``
     - 62.5
     - 181
   * - ``sf_cold_1v98_rlow``
     - 113
     - 185

.. generated running end

Runs
----

.. generated run begin
.. Written by python doc/delay_line_datasheet.py; edit the script, not this block.

The tables were written by ``python doc/delay_line_datasheet.py`` from the ``spec/values.csv`` of two runs: ``signoff run signoff/delay_line.toml --only spec`` at commit 60c7523, which ended SIGNOFF PARTIAL, and ``signoff run signoff/delay_line_datasheet.toml`` at commit 60c7523, which ended SIGNOFF PASS.

.. generated run end

Both blocks have changed since these runs. The inverter NMOS of every stage is now 2 um wide (Delay line, section Attempts) and the follower's Cc is split into Cc and Cc_vdd (Super source follower, layout, section Supply rejection). The tables have not been run again on the line as it stands, and ``signoff/pending`` lists them until they are.

Testing
-------

The benches are ``benches/delay_line/gain.sp``, ``benches/delay_line/edges.sp`` and ``benches/delay_line/supply.sp``, with the circuit of the delay bench. ``signoff/delay_line_datasheet.toml`` runs them outside CI, at the corners of ``signoff/delay_line.toml``, together with the delay bench that the locked rows it includes read. Its own rows only print the figures. Their bounds state no more than a figure's sign, because the specification sets no limit on them. ``tests/test_delay_line_datasheet.py`` checks each kind of figure against a hand calculation or a second simulation:

- Gain. The ideal line of ``tests/cases/delay_line_ideal.spice`` has a delay that is linear in VDD less ``vctrl``, so its gain at every point must equal the slope between the delay bench's fast and slow figures, with the sign of ``vctrl``, within 2 %.
- Edges. On an ideal line whose falling outputs pull with half the conductance of its rising ones, each tap must rise in ln 9 x 1 ns = 2.20 ns and fall in twice that at the fast end, within 1 %. With one tap 1.3 times slower and another 0.8 times, in both orders, the bench must give the slow one. On the schematic at tt the third tap's edges must equal a direct read of its waveform within 0.5 %.
- Supply current. On the schematic at tt, 20 fF more on every tap must add 8 x 20 fF x 1.8 V x 100 MHz = 28.8 uA within 5 %. The current must lie between the replica's bias plus C V f of the taps and the next stage's gates, 58.8 uA by hand, and 1.3 times that, because the drains and the Miller charge come on top.
- Capacitance. The ideal line with 200 fF on ``vctrl`` must read 200 fF within 2 %. The schematic at tt must come within 15 % of the starving gates by hand, ten of W L = 2 um² at 8.3 fF/um², or 166 fF.

A tap that never switches ends the edge and supply runs with no figure. The supply bench takes 21 crossings of ``t8`` in its window as well as 20, because a crossing that falls within one time step before the window's start is counted there and again at the end. No test places a crossing there. The generator is tested on cut-down runs in ``tests/cases/``, and a run with a missing figure or a garbled value must stop it.

Regenerating this datasheet
---------------------------

After ``signoff run signoff/delay_line.toml`` (``--only spec`` is enough) and ``signoff run signoff/delay_line_datasheet.toml`` have run on committed trees, ``python doc/delay_line_datasheet.py --commit REV --delay-commit REV`` rewrites the tables and the run sentences of this page, naming the two commits. A report does not name its commit, so the script holds each named commit to the hashes of the committed files that the report lists as read (the benches), which leaves the built GDS and netlists unchecked. It stops when the spec check of either run did not pass, when a figure is missing at a corner, when a gain is not negative, and when the datasheet run's delays at the window ends, from the gain bench or the delay bench, are more than 1 % from the line's run.
