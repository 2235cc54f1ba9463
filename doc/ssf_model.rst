Super source follower, Verilog-A model
======================================

``models/ssf.va`` is a behavioural model of ``eis_ssf`` for system simulation at tt (1.8 V, 27 C). It has the block's pins, ``vdd vss in out ibias``, and gives what a system around the follower needs: the gain and its -3 dB bandwidth, the output resistance, the level shift from ``in`` to ``out``, the supply current, the input capacitance, the bias pin, the levels where the output clips and the output with no reference current. ``make`` compiles it with OpenVAF into ``build/models/ssf.osdi``, which is not committed. ``models/eis_ssf.spice`` wraps the compiled device in a subcircuit ``eis_ssf``, so a deck written for the transistor follower runs on the model unchanged.

Operation
---------

The model reads the reference current from the voltage on ``ibias`` and scales its figures with it. The output follows the input on a straight line through the two input levels that the sign-off run found at the window ends, so the gain is the slope between them and the level shift holds at both ends. That line passes through one pole, set to the signed-off bandwidth, and then through the output resistance. Between the signed-off points the figures are interpolated, the bandwidth and the output resistance as a power of the reference and the input levels and the supply current linearly. Beyond the window the figures are held at the nearer window end.

The output is linear well beyond its 0.4 to 0.7 V window, as the block is. The extracted follower at tt reaches 0.597 V with its input at 0 V and 1.746 V, 54 mV below VDD, with its input at VDD. The model clips softly to fit, at 0.592 V above ``vss`` with a knee of 50 mV and at 0.057 V below ``vdd`` with a knee of 22 mV. Current sourced into a load is drawn from ``vdd`` and sunk current goes to ``vss``, so the supply current follows a resistive load.

The ``ibias`` pin behaves as the diode-connected NMOS it is in the block: 0.727 V at 5 uA, 0.673 V at 2.5 uA and 0.80 V at 10 uA. A reference that is driven from a mirror therefore sees about the headroom it would see in the real block.

The input is a capacitor of 17.8 fF to ``vss``, the mean of the four tt figures of the sign-off row ``cin`` (Super source follower, datasheet, section Input admittance).

With no reference current the block stops buffering. Its output rises to about 0.42 V below VDD at tt whatever the input, because M1 is then fully on and ties M2's gate to ``out``, so M2 runs as a diode that carries only leakage. The model does the same. Below about 0.01 of the reference it turns off smoothly, moving its output toward 0.419 V below ``vdd`` through 1 Gohm and its supply current to zero. The turn-off has no division by the reference and no step, so ngspice converges with the reference at zero and on a sweep through it. The pole and the output resistance are taken at a reference softly floored at 0.05 of the nominal, which equals the true reference above 0.1 of it, so the pole never reaches zero frequency. Between zero and 0.8 of the reference the model is not fitted. A dc sweep of the reference on the netlist extracted at commit af13eb9, not kept as a deck, shows the block following down to about 0.01 of the reference with a smaller level shift, whereas the model extrapolates its level shift from the signed-off points, so well below 0.8 of the reference the model's output stands above the block's.

Parameters
----------

Every window figure below is a tt row of ``signoff run -j 2 signoff/ssf.toml`` at commit 0e0d2ab (``spec/values.csv``, extracted netlist with wire resistance, 2 pF load), the block with Cc split into Cc and Cc_vdd. The output resistance is the nominal row ``rout_corners``, because the ``rout`` row at tt carries mismatch samples.

.. list-table::
   :header-rows: 1

   * - figure
     - 0.4 V below VDD, 0.8 of the reference
     - 0.4 V below VDD, 1.2 of the reference
     - 0.7 V below VDD, 0.8 of the reference
     - 0.7 V below VDD, 1.2 of the reference
   * - input level (V)
     - 0.935936
     - 0.911564
     - 0.632157
     - 0.608016
   * - -3 dB bandwidth (MHz)
     - 40.716
     - 64.891
     - 41.466
     - 67.119
   * - output resistance at 100 kHz (ohm)
     - 48.525
     - 38.525
     - 50.363
     - 38.987
   * - supply current, reference included (uA)
     - 54.06
     - 80.56
     - 53.26
     - 79.52

The gain follows from the input levels, 0.9876 at 0.8 of the reference and 0.9883 at 1.2, within 0.06 % of the signed-off ``gain`` rows. The ``ibias`` curve, the clip levels and the level with no reference are fitted to dc runs of the extracted netlist at tt. Each parameter can be set on the ``.model`` line in ``models/eis_ssf.spice``.

Use
---

ngspice loads the compiled model before it reads the circuit, either from the deck's ``.control`` section or with an ``osdi`` line in ``.spiceinit``. The model uses no kit device, so the deck needs no ``.lib`` line.

.. code-block:: spice

   * follower model into 2 pF
   .control
   pre_osdi build/models/ssf.osdi
   .endc
   .include models/eis_ssf.spice
   Vdd vdd 0 1.8
   Iref vdd ibias 5u
   Xbuffer vdd 0 in out ibias eis_ssf
   Cload out 0 2p
   Vin in 0 dc 0.77 ac 1

Relative paths in ``pre_osdi`` and ``.include`` are taken from the folder ngspice runs in.

Comparison with the extracted follower
--------------------------------------

``tests/test_model.py`` runs ``signoff extract signoff/ssf.toml eis_ssf`` and puts the extracted netlist and the model through the same ``op``, ``ac``, ``zout`` and ``cin`` decks of ``benches/ssf/`` at tt, at both window ends and at 0.8, 1.0 and 1.2 of the reference. The test extracts the netlist itself because CI runs the tests before ``signoff run``, so the sign-off run's netlist is not there yet. The model's decks differ only in their header, which loads the model in place of the kit's ``.lib``. Gain, bandwidth, output resistance, level shift, supply current and input capacitance must agree within 5 %. At the four signed-off points the output resistance, the level shift and the supply current agree to the printed digits, the bandwidth within 0.1 %, the gain within 0.05 % and the input capacitance within 2.0 %. The points at the nominal reference are interpolated, and there the largest differences are the following.

.. list-table::
   :header-rows: 1

   * - figure
     - 0.4 V below VDD, model
     - 0.4 V below VDD, extracted
     - 0.7 V below VDD, model
     - 0.7 V below VDD, extracted
   * - gain
     - 0.98793
     - 0.98818
     - 0.98790
     - 0.98756
   * - -3 dB bandwidth (MHz)
     - 52.59
     - 52.55
     - 54.01
     - 53.91
   * - output resistance (ohm)
     - 42.74
     - 42.41
     - 43.74
     - 43.48
   * - level shift (V)
     - 0.4763
     - 0.4773
     - 0.4799
     - 0.4810
   * - supply current (uA)
     - 67.31
     - 67.33
     - 66.39
     - 66.40
   * - input capacitance at 1 MHz (fF)
     - 18.31
     - 18.15
     - 18.31
     - 18.47

The deck ``tests/cases/ssf_dc.sp`` sweeps the input from 0 to 1.8 V and the reference from 0.4 to 2.2 of its value. The test holds the output at 0, 0.15, 1.25 and 1.8 V of input and the ``ibias`` voltage at half, once and twice the reference within 10 mV of the extracted follower. The largest difference is 2.1 mV, at the top clip.

The deck ``tests/cases/ssf_zero_reference.sp`` runs both with no reference current and sweeps the input over 0.6 to 0.95 V, the input levels of the window. Each output must move by less than 0.1 of the input, the two outputs must lie within 10 mV of each other at both ends of the sweep, and neither may draw more than 0.1 uA from ``vdd``. The extracted follower gives 1.3793 V at both ends and 20 pA, and the model 1.381 V at both ends and no current. A copy of the model with the reference floored at 0.05 of its value and never turned off, as the model was before, must fail this comparison, and it does: its output follows the input from 1.024 to 1.369 V and it draws 4.2 uA.

The figures in this section come from ``.venv/bin/python -m pytest -q -rA tests/test_model.py`` at commit 8aad09c, on the follower with Cc split.

The test also compiles copies of the model with the pole, the output resistance or the input capacitance off by a factor of 2, and each must miss in exactly that figure at every point. A model that is missing, that does not compile or that is older than its source fails, and so does a deck that cannot load it.

What the model leaves out
-------------------------

The model holds at tt only, with no process, temperature or mismatch spread. The worst figures over the corners are in the specification table of the sign-off run. Supply rejection is not modelled, so the output does not move with ``vdd`` inside the window, whereas the block rejects 32.3 to 33.7 dB at 1 MHz at tt after extraction (``signoff run -j 2 signoff/ssf.toml`` at commit 0e0d2ab). The input draws no dc current, and its admittance is the capacitor alone. The block's negative input conductance at 1 MHz (Super source follower, datasheet, section Input admittance) is not modelled, nor is the coupling through M1's gate with no reference, where the block passes about 0.32 of the input to a 2 pF load at 100 kHz and the model passes none (an ac run of the netlist extracted at commit af13eb9, not kept as a deck). The output current is not limited. One pole matches the gain up to the bandwidth. Above it the block does not follow a single pole. An ac sweep of the extracted netlist at tt with the input at 0.77 V, not kept as a deck, fell faster than one pole above the bandwidth, had a notch near 160 MHz and passed about 0.18 of the input through above that. Noise and start-up are not modelled either.
