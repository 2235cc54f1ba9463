# Listed misses

Cases of our own that fail today. Each stays in the suite, marked xfail, so CI reports it without failing.

## The probe's margin against the step overshoot at tt

`tests/test_probe.py::test_probe_margin_agrees_with_the_step_overshoot_at_tt` holds the probe's phase margin within 6 degrees of the margin that the overshoot of a 10 mV falling input step implies for a two-pole loop (design review F9). With the sizes of the size study (M1 at 12 fingers, Rz at 1.5 um), the schematic at tt, 0.55 V below VDD, gives 56.7 degrees by the probe and an overshoot of 0.22 %, which a two-pole loop would show at 73.2 degrees. The larger Rz puts the zero of Cc and Rz at about 28 MHz (1 / 2 pi Rz Cc with the typical 10.85 kohm and 0.522 pF), below the 52 MHz crossing, and a loop with such a zero does not overshoot as a two-pole loop does; this is reasoned, not shown by a run. The case stays in. The probe is now held instead against a second simulation of the same loop, broken by an LC pair (`test_probe_agrees_with_an_lc_break_of_the_loop`), which passes at tt and at the point of the lowest margin.

## The probe's margin against the closed-loop peaking at tt

`tests/test_probe.py::test_probe_margin_agrees_with_the_peaking_read_from_the_output_at_tt` reads the closed loop T / (1 + T) from the output impedance that `benches/ssf/zpeak.sp` sweeps, as 1 - s cout Zout, and takes the margin of the two-pole loop that peaks as much, from Mp = 1 / (2 zeta sqrt(1 - zeta^2)). It must lie within 2 degrees of the probe's. On the schematic at tt, 0.55 V below VDD, the closed loop peaks by 1.240, a damping of 0.45 and so 47.8 degrees, against 56.7 degrees by the probe. At ff_cold_rhigh, 0.7 V below VDD and 1.2 of the reference, it gives 50.1 against 52.1 degrees. Both come from `.venv/bin/python -m pytest -q -rA tests/test_probe.py` in the uncommitted tree over commit 16228cd. The loop gain read from the same sweep without the two-pole assumption agrees with the probe within 0.8 degree at tt, so the sweep itself is sound. We think the zero of Rz and Cc, about 28 MHz at tt and below the 52 MHz crossing, gives the loop a shape that no two-pole loop has, as for the step overshoot above. At ff_cold_rhigh the crossing lies further above the zero, which would explain the closer figure there. This is reasoned, not shown by a run. The case stays in.

The diode joint of a row whose gate net is also a diffusion net, an earlier listed case, is drawn since the current mirror came in, and `tests/test_rows.py::test_diode_connected_row_joins_its_tracks` passes.
