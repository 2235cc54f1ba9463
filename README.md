# eisbufferlib

eisbufferlib is a Python library of SKY130 layout primitives and the analog blocks we build from them. Every layout is drawn by our own generators with `klayout.db`, because the kit's KLayout PCells do not load, and every subcircuit is written from the same parameters without reading the layout back. The first block is a super source follower that buffers the control node of a DLL, and the second is the eight-stage current-starved delay line it drives.

## Set-up

Two commands, run from the checkout:

| command | what it does |
|---|---|
| `make signoff` | creates `.venv`, builds every GDS and subcircuit into `build/`, and runs `signoff run` on each configuration in `signoff/` |
| `make test` | creates `.venv` and runs the tests with pytest |

`make SSF_SIZES=FILE` builds the follower from another size table, and `make DL_SIZES=FILE` the delay line and its stage. The table reaches M1, M2, Cc, Rz, the block's GDS and subcircuit, the schematic netlist and, through the copy `build/spice/eis_ssf.sizes.toml` written with the block, the loop probe. `make BUILD=DIR` builds into another folder.

### Verdicts of `make signoff` today

| configuration | verdict | why |
|---|---|---|
| `signoff/primitives.toml` | `SIGNOFF OPEN` | lvs of `eis_guard_rings` is a 'tool:' row on `signoff/pending`, because signoff's lvs refuses a schematic that holds no device |
| `signoff/ssf.toml` | `SIGNOFF PASS` | |
| `signoff/sizes.toml` | `SIGNOFF PASS` | |
| `signoff/delay_line.toml` | `SIGNOFF PASS` | every binding row is met after extraction; the two stretch rows it prints and misses (`reach_fast` and `stage_spread_corners`) carry three recorded attempts each and are the project's rows on `signoff/pending` |

The release notes (`doc/release_notes.rst`) give the verdicts of `signoff run --release` and what still holds the first release.

A set-up that is broken shows otherwise: `make` stops with an error, or a run ends `SIGNOFF FAIL` (a check failed that `signoff/pending` does not list) or `SIGNOFF ERROR` (a configuration that cannot be read). `make signoff` exits 1 when any configuration fails, so it exits 0 today only if every run ends PASS or OPEN.

The package runs from the checkout, so `.venv` holds only its requirements (klayout, matplotlib and pytest). `.ci/run` does both, runs `make check-rings` (every planned guard ring of every built cell, read back from its GDS) and prints the pending list. On a clean clone with an empty HOME, `.ci/run` took 42 min 35 s with its processes held to two cores (`taskset -c 0,1`, at commit 56c9d18, with nothing else running). Of that, the tests took 9 min 16 s and the delay line's sign-off 26 min, of which 14 min 32 s were its faults, the dummy-stage fault running its 30 mismatch samples. `make review` runs the device-level decks behind the second design review, outside CI.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the kit's DRC, LVS and extraction and holds the benches to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`.
- The sky130A kit under `$PDK_ROOT`, with KLayout, Magic, Netgen and ngspice, which `signoff` calls, and xschem, which netlists the follower's schematic with the kit's xschemrc.
- OpenVAF, which compiles the follower's Verilog-A model, and OpenROAD, which a test uses to place the follower from its LEF.
- Python 3.11 or newer and GNU make.

numpy is left out of the requirements until the sizing code imports it.

## Command line

`python -m eisbufferlib` builds the signed-off cells into `build/gds` and `build/spice`, and draws any primitive at any size with a sub-command. Every size is in micrometres, and an error is printed on one line (`error: CELL: ...`).

```
python -m eisbufferlib --list
python -m eisbufferlib eis_nfet_min eis_pnp --gds out/gds --spice out/spice
python -m eisbufferlib mirror my_mirror --kind nfet_01v8 --w 2 --l 4 --ratios 1,4
python -m eisbufferlib rings my_rings --width 3 --height 4 --gap 0.5 --device pfet_01v8,1,0.5,2
python -m eisbufferlib.checks.rings --gds build/gds my_mirror my_rings
```

The sub-commands are `array`, `mirror`, `diffpair`, `matched-pair`, `rings`, `mim`, `resistor` and `pnp`, and `python -m eisbufferlib KIND --help` lists the options of each with its default. A cell name must begin with a letter and contain only letters, digits and underscores, at most 25 characters, and any other name is refused before anything is written. The datasheet in `doc/` (Primitives, section Python API and command line) has an example of each and the Python calls behind them.

## Signed-off cells

| cell | contents | ports |
|---|---|---|
| `eis_m1_follower` | follower M1, pfet_01v8_lvt 20 x 7/1.5 um with a dummy at each end, n-well and n-tap ring on its source, p-tap ring outside | d g s vss |
| `eis_m2_feedback` | feedback M2, pfet_01v8 4 x 3/0.5 um, built the same way | d g s vss |
| `eis_nfet_array_1x4` | four nfet_01v8 units of 2 x 2/1 um on a common source, a dummy at each end, p-tap ring | d1..d4 g1..g4 s vss |
| `eis_nmirror_1_2_10` | NMOS mirror 1:2:10, 13 units of two nfet_01v8 fingers of 2/6 um, interdigitated B B A B B B R B B B A B B, dummies, p-tap ring | ref out1 out2 s vss |
| `eis_pmirror_1_1` | PMOS mirror 1:1, two units a side of two pfet_01v8 fingers of 2/8 um, R O O R, dummies, n-tap ring on s, p-tap ring outside | ref out1 s vss |
| `eis_nfet_diffpair` | NMOS pair in common centroid A B B A, each device two units of two nfet_01v8 fingers of 4/1 um, dummies, p-tap ring | ga gb da db tail vss |
| `eis_pfet_matched_pair` | PMOS pair interdigitated A B A B, each device two units of two pfet_01v8 fingers of 4/2 um, dummies, shared n-well with its n-tap ring on s, p-tap ring outside | ga gb da db s vss |
| `eis_nfet_min` | two nfet_01v8 units of two fingers at the smallest size, 0.42/0.15 um, on a common source, a dummy at each end, p-tap ring | d1 d2 g1 g2 s vss |
| `eis_pfet_min` | one pfet_01v8 unit of three fingers at the smallest size, 0.42/0.15 um, two dummies at each end, n-tap ring on s, p-tap ring outside | d g s vss |
| `eis_pfet_lvt_min` | one pfet_01v8_lvt finger at the smallest size, 0.42/0.35 um, without dummies, n-tap ring on s, p-tap ring outside | d g s vss |
| `eis_guard_rings` | an n-tap ring in its n-well inside a p-tap ring | vdd vss |
| `eis_pnp` | vertical pnp_05v5 drawn from layers, emitter 0.68 x 0.68 um, base n-well with its n-tap ring, collector p-tap ring | c b e |
| `eis_mim_2x2` | 2 x 2 cap_mim_m3_1 units of 10 x 10 um, bottom plates joined on met3, top plates on met4 | top bottom |
| `eis_ssf_cc` | the follower's Cc, one cap_mim_m3_1 unit at the size table's 22 x 5.3 um | top bottom |
| `eis_res_string_4` | four res_xhigh_po segments of 0.35 x 5 um joined end to end on met1, p-tap ring | a b t1 t2 t3 vss |
| `eis_ssf_rz` | the follower's Rz, one res_xhigh_po segment of 0.35 um at the size table's length, p-tap ring | a b vss |

The cells are listed in `eisbufferlib/cells.py` and signed off by `signoff/primitives.toml`. M1 and M2 take their sizes from the follower's size table. Primitives, the datasheet in `doc/`, describes how they are drawn and how their rings are checked.

## Super source follower

`eis_ssf` is laid out whole from the primitives by `eisbufferlib/blocks/ssf.py` and signed off by `signoff/ssf.toml` on its extracted netlist, with wire resistance, at every corner of its specification. Its size table is `eisbufferlib/sizing/ssf_sizes.toml`, which the layout, the subcircuit `build/spice/eis_ssf.spice` and the xschem schematic all read. `make` netlists the schematic into `build/schematic/eis_ssf.spice`, and a test holds its devices equal to the subcircuit's. The benches are in `benches/ssf/`, and the loop bench `benches/ssf/probe.py` breaks the loop at every finger of M2 with a Tian probe. `python -m eisbufferlib.sizing.ssf` prints the predicted figures at every corner, and `make gm-table` remakes the device table it reads (a few minutes, outside CI).

M1 is 20 fingers of pfet_01v8_lvt 7/1.5 um and M2 4 fingers of pfet_01v8 3/0.5 um. The sinks are nfet_01v8 units of 4/2 um in the ratio 1:2:10, and Rz is a 1.5 um res_xhigh_po. The compensation is split between Cc, one 22 x 5.3 um MIM unit from Rz to `out`, and Cc_vdd, one 22 x 11 um unit from the same node to `vdd`, which lifts the supply rejection to 30 dB with the input driven from a low-impedance source. The block measures 78.17 x 25.32 um, 1979.1 um2.

| pin | direction | |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | supply | ground and substrate |
| `in` | input | high impedance |
| `out` | output | 0.4 to 0.7 V below VDD, into 2 pF |
| `ibias` | input | 5 uA reference current |

In `signoff run -j 5 signoff/ssf.toml` on the tree of commit 7d8a469 the worst figures after extraction are 71.5 ohm of output resistance, 51.7 degrees of phase margin, 23.6 MHz of bandwidth, an input level of 0.165 V and 83.5 uA of supply current with mismatch. That run took 3 min 51 s on five processes. The last run held to two cores (`taskset -c 0,1`, at commit 2c10903) took 4 min 17 s, with nine corners where there are now 12, mismatch samples and faults included. In `doc/`, Super source follower, schematic level gives the schematic-level design, the budgets and the size study, and Super source follower, layout gives the floorplan and the results after extraction. `python doc/ssf_floorplan.py` draws the floorplan picture from the built GDS into `build/doc/ssf_floorplan.png`, with the checkout's commit printed on it.

### Views

| view | file | made and checked by |
|---|---|---|
| symbol | `xschem/eis_ssf.sym` | the schematic and the testbench use it |
| schematic | `xschem/eis_ssf.sch` | `xschem/make_eis_ssf.py` from the size table; a test holds its devices to the subcircuit's |
| testbench schematic | `xschem/tb_eis_ssf.sch` | `make` netlists it, and a test simulates it at tt |
| layout | `build/gds/eis_ssf.gds` | `make`; signed off by `signoff/ssf.toml` |
| LEF | `lef/eis_ssf.lef` | Magic (`make lef`); signoff's lef and rebuilt checks, and an OpenROAD placement in a test |
| Verilog-A model | `models/ssf.va` | OpenVAF (`make model`); a test holds it to the extracted block at tt, input capacitance included and with no reference current (Super source follower, Verilog-A model) |
| datasheet | `doc/ssf_datasheet.rst` | `doc/ssf_datasheet.py --commit COMMIT` from the figures of a sign-off run made at COMMIT |

## Delay line

`eis_delay_line` is laid out whole from the primitives by `eisbufferlib/blocks/delay_line.py`: a bias column with the replica NMOS and the `vbp` diode, then nine stage columns (the ninth a dummy that loads `t8` like every other tap), each of four device arrays with dummies in their own rings, all inside the block's p-tap ring. Its size table is `eisbufferlib/sizing/delay_line_sizes.toml`, which the layout, the subcircuits and the xschem schematics read. The stage that drives `in` in the benches is `eis_dl_stage`, one stage column laid out alone. `signoff/delay_line.toml` signs off both and the follower that drives `vctrl`, each extracted with wire resistance, at the specification's corners and ff_hot_high, with 30 mismatch samples for `stage_spread`. The line measures 123.6 x 30.5 um, 3767 um2, and the stage 652.1 um2.

| pin | direction | |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `in` | input | edge into the first stage, on met3 at the left edge |
| `vctrl` | input | 0.4 V (fast) to 0.7 V (slow) below VDD, from the follower; met1 at the left edge |
| `t1` to `t8` | output | taps, on met3 at the top edge, left to right |

The results after extraction, beside the schematic figures, the floorplan and the tuning curve are in `doc/delay_line.rst` (Delay line, sections Layout and Results after extraction). `python doc/delay_line_floorplan.py` draws the floorplan picture from the built GDS, and `python doc/delay_line_curve.py` runs and plots the delay against `vctrl` at tt and at the extreme corners (outside CI). `python tools/crossings.py delay_line` writes `signoff/delay_line_crossings.toml`, the line at every crossing of its specification's ranges, which is run once outside CI. The datasheet, `doc/delay_line_datasheet.rst`, gives the gain against `vctrl`, the tap edge times, the supply current at 100 MHz and the capacitance at `vctrl` at every corner, written by `python doc/delay_line_datasheet.py` from runs of `signoff/delay_line.toml` and `signoff/delay_line_datasheet.toml`.

## Repository

| folder | contents |
|---|---|
| `eisbufferlib/` | `tech.py` (layers and rules), `views.py` (each primitive drawn from its parameters, and a cell's views written together), `devices/` (MOS rows, taps, the pnp device, MIM, poly resistor), `primitives/` (guard rings, device arrays, mirrors and pairs, MIM arrays, resistor strings, the pnp cell), `blocks/` (the follower, the delay line and its stage), `checks/` (the ring check and the hand estimate of wiring capacitance), `sizing/` (the size tables and sizing code of both blocks, and the device tables), the netlist writer and the command line |
| `xschem/` | the schematics of the follower, the delay line and its stage, their generators and their symbols |
| `models/` | the follower's Verilog-A model for system simulation and the `eis_ssf` subcircuit around it, compiled by OpenVAF into `build/models/ssf.osdi` (`make model`) |
| `lef/` | the follower's LEF, written by Magic from its GDS (`make lef`) and held equal to a fresh one by signoff |
| `benches/` | `ssf/` (the follower's testbenches and its size study), `delay_line/` (the line's delay, replica and tuning-curve benches, its device-level study and the script and patch of its design attempts), `primitives/` (the primitives' benches), `review/` (device-level runs of the second review) |
| `signoff/` | the four configurations that CI runs, the crossings and tuning-curve configurations run outside it, the locked specifications they include, and `pending` |
| `doc/` | the primitives' datasheet, the follower's schematic and layout notes, the delay line's document and datasheet, the floorplans and plots with their generators, and the design review table |
| `tests/` | pytest; `tests/cases/` holds our own inputs, `tests/faults/` the planted faults |
| `tools/` | small helpers of the build |
