# Listed misses

Cases of our own that fail today. Each stays in the suite, marked xfail, so CI reports it without failing.

## The probe's margin against the loop read from the output impedance

`tests/test_probe.py::test_probe_agrees_with_the_loop_read_from_the_output_impedance` reads the loop gain from the output impedance that `benches/ssf/zpeak.sp` sweeps, as 1 - s cout Zout, and holds its margin within 2 degrees and its crossing within 15 % of the probe's. It held on the block with Cc from ``comp`` to ``out`` alone. With Cc split into Cc and Cc_vdd, the netlist extracted at commit ae7764b gives 61.82 degrees at 43.02 MHz by the probe and 56.95 degrees at 48.53 MHz from the output at tt, 0.55 V below VDD, and 57.79 against 52.65 degrees at fs_cold_1v98_rhigh, 0.7 V below VDD and 1.2 of the reference (`.venv/bin/python -m pytest -q tests/test_probe.py`, on the uncommitted tree over commit 90da3a7). The LC break of the same loop still agrees with the probe, and so, since the split, does the step overshoot. We think the reading misses because Cc in series with Cc_vdd now joins ``out`` to ``vdd`` through ``comp``, so the open-loop output is no longer a plain capacitance cout, but this is reasoned, not shown by a run. If the output view is right, the lowest margin at fs_hot_1v62_rlow, 51.8 degrees by the probe, would lie under the 50 degree budget, though above the 45 degree row. The case stays in.

## The probe's margin against the step overshoot at tt (met since the split)

`tests/test_probe.py::test_probe_margin_agrees_with_the_step_overshoot_at_tt` holds the probe's phase margin within 6 degrees of the margin that the overshoot of a 10 mV falling input step implies for a two-pole loop (design review F9). It missed with Rz at 1.5 um and Cc from ``comp`` to ``out`` alone: the schematic at tt, 0.55 V below VDD, gave 56.7 degrees by the probe and an overshoot of 0.22 %, which a two-pole loop would show at 73.2 degrees. Since Cc was split it passes on the extracted block, so its mark as a listed miss was taken off.

## The probe's margin against the closed-loop peaking at tt

`tests/test_probe.py::test_probe_margin_agrees_with_the_peaking_read_from_the_output_at_tt` reads the closed loop T / (1 + T) from the output impedance that `benches/ssf/zpeak.sp` sweeps, as 1 - s cout Zout, and takes the margin of the two-pole loop that peaks as much, from Mp = 1 / (2 zeta sqrt(1 - zeta^2)). It must lie within 2 degrees of the probe's. On the schematic at tt, 0.55 V below VDD, the closed loop peaks by 1.240, a damping of 0.45 and so 47.8 degrees, against 56.7 degrees by the probe. At ff_cold_rhigh, 0.7 V below VDD and 1.2 of the reference, it gives 50.1 against 52.1 degrees. Both come from `.venv/bin/python -m pytest -q -rA tests/test_probe.py` in the uncommitted tree over commit 16228cd. The loop gain read from the same sweep without the two-pole assumption agrees with the probe within 0.8 degree at tt, so the sweep itself is sound. We think the zero of Rz and Cc, about 28 MHz at tt and below the 52 MHz crossing, gives the loop a shape that no two-pole loop has, as for the step overshoot above. At ff_cold_rhigh the crossing lies further above the zero, which would explain the closer figure there. This is reasoned, not shown by a run. The case stays in.

The diode joint of a row whose gate net is also a diffusion net, an earlier listed case, is drawn since the current mirror came in, and `tests/test_rows.py::test_diode_connected_row_joins_its_tracks` passes.
