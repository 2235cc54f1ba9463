# Listed misses

Cases of our own that fail today. Each stays in the suite, marked xfail, so CI reports it without failing.

| case | what fails | why |
|---|---|---|
| `tests/test_rows.py::test_diode_connected_row_joins_its_tracks` | a row whose gate net is also a diffusion net gets a gate track below and a diffusion track above, and nothing joins them | the joint needs met2 past the ends of the other tracks; the current mirror, the first cell with a diode, is not built yet |
