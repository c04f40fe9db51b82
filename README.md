# Edpal

Edpal is a SKY130 standard-cell library for pass-transistor and gate-diffusion-input (GDI) logic. Its cells sit in `edpal7t`, a seven-track row 2.38 um tall on a 0.46 um site, which is 12.5% shorter than the kit's `unithd` row. Each cell is generated from Python source on laygo2, checked by the machine's `signoff` command after Magic extraction, and characterised on that extracted netlist. A test macro of ring oscillators, delay chains and a 4 x 4 array will measure the logic style on a shuttle.

## Commands

On a fresh machine you need two commands:

```
make        # builds the library (layout, LEF, extracted netlists, Liberty, Verilog)
make test   # runs the unit tests, the build and one signoff run
```

`make` creates the Python virtual environment `.venv` on first use (`make setup`). Every Python package it installs comes as a wheel for this machine, so no compiler is needed. `.ci/run` installs make and git when they are missing. `make test` fails when any unit test fails, when the fine-step bench (`make fine-step`) finds a table entry that `signoff/pending` does not list further than 5% or 2 ps from its re-simulation, when the chain bench (`make chains-sta`) finds a case or a load limit that `signoff/pending` does not account for, when the front-end rule check (licon.9, npc.4 and n/psd.7 on each cell, the implant areas on rows of abutted cells) or the kit's front-end deck fails on a cell or a row, or when `signoff run signoff/edpal.toml` fails.

Other targets are not part of `make` or `make test`:

| target | what it does |
|---|---|
| `make views` | copies the built LEF, Liberty and Verilog to the committed `cells/` and `lib/`, runs the margin deck, the receiver sizing points, the ratio, sizing and speed decks, and writes `doc/characterisation.md`, judging every margin and ratio verdict again from its figures and refusing a summary whose verdict, margins or corners disagree |
| `make driver` | measures the stated driver edge again and writes `tech/driver_waveform.yaml` |
| `make fine-step` | re-simulates the Liberty table entries listed in `tests/cases/fine_step/cases.yaml` with a 0.2 ps step cap, as `make test` does, and writes `build/fine_step/fine_step.yaml` |
| `make chains-sta WRITE=1` | runs the chain bench as `make test` does and writes the load limits it derives to `tech/load_limits.yaml`; run `make lib` afterwards to write them into Liberty |
| `make chains-steps` | characterises once more with a straight ramp (`build/ramp/lib/`) and runs OpenSTA on the chain bench's rings under each modelling step (`build/chains/steps.yaml`) |
| `make margin` | runs the receiver margin deck of `edpal_gdif1_1` into `edpal_rinv_1` at the five corners named under Characterisation, on the schematics (`build/margin/margins.yaml`) and again with the receiver's extracted netlist, the source and driver staying on their schematics (`build/margin/extracted.yaml`) |
| `make ratio` | runs the ratio deck of `edpal_npmux2_1` at the five corners named under Characterisation, on its schematic (`build/ratio/ratio.yaml`) and on its extracted netlist (`build/ratio/extracted.yaml`) |
| `make receiver` | runs the fixed sizing points of `edpal_rinv_1` on the margin deck, five corners each, and checks that the drawn cell is the chosen point (`build/receiver/receiver.yaml`) |
| `make sizing` | runs the sizing sweep of `edpal_npmux2_1` on its schematic, confirms the chosen point on the extracted netlist and writes `build/sizing/` |
| `make speed` | compares the delay of every cell in `tech/kit_pairs.yaml` with its kit peer's, both extracted, and writes `build/speed/speed.yaml` |
| `make route-sample` | places and routes a small block of every cell with OpenROAD in `build/route_sample/` and reports pins without an access point (`ROUTE_LEF='build/lef/*.lef'` routes the built LEFs) |

The project needs these tools where the chip machine has them: Magic, Netgen, KLayout, ngspice, Yosys, Icarus Verilog, OpenROAD, OpenSTA, Python 3.11 and `signoff`, with the sky130A process kit under `$PDK_ROOT` and a Python with the `klayout` module named by `$PYTHON_EXE`. A missing tool stops the build with its name. `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints and which holds every part of the plan not built yet. No release is cut while that list holds a row.

## Cells

| cell | function | sites | area (um2) | kit cell and its area (um2) |
|---|---|---|---|---|
| `edpal_inv_1` | Y = !A | 3 | 3.2844 | `sky130_fd_sc_hd__inv_1`, 3.7536 |
| `edpal_tgmux2_1` | X = S ? A1 : A0, two transmission gates and a select inverter, no output buffer | 9 | 9.8532 | `sky130_fd_sc_hd__mux2_1`, 11.2608 |
| `edpal_npmux2_1` | Y = !(S ? A1 : A0), two nfet pass devices, a restoring inverter and a pfet keeper | 9 | 9.8532 | `sky130_fd_sc_hd__mux2i_1`, 10.0096 |
| `edpal_gdif1_1` | Y = !A & B, modified GDI F1 (pfet source on B), weak low | 3 | 3.2844 | `sky130_fd_sc_hd__nor2b_1`, 6.256 |
| `edpal_rinv_1` | Y = !A, the receiver of a weak low (high switching point, nfet keeper from Y to A) | 5 | 5.474 | `sky130_fd_sc_hd__inv_1`, 3.7536 |
| `edpal_tapvpwrvgnd_1` | ties the n-well to VPWR and the substrate to VGND | 1 | 1.0948 | `sky130_fd_sc_hd__tapvpwrvgnd_1`, 1.2512 |

The areas are the `area_um2` figures of `signoff run signoff/edpal.toml`. X of `edpal_tgmux2_1` is driven from A0 or A1 through a transmission gate, not from the rails, so its Liberty `max_capacitance` is small (3.17 fF at tt and 5.14 fF at ss, which at tt is the pin capacitance of `edpal_inv_1` A plus 1 fF of wire). Beyond that load, static timing of a chain through A0 or A1 reads more than 10% short, because the gate driving A0 or A1 also charges X through the transmission gate, and the tools must buffer X. `doc/characterisation.md` gives the figures. Logic cells have no taps, so you must place `edpal_tapvpwrvgnd_1` in every row within the kit's tap distance. The schematics list the inputs, then the outputs, then VGND VNB VPB VPWR. This is not the kit's order, which puts the supplies before the outputs (`A0 A1 S VGND VNB VPB VPWR X`), so the signoff configuration states each cell's port order. `tests/test_ports.py` (`edpal.check.ports`) compares the schematic, `cell.yaml` and the signoff configuration for every cell. The LEF abstracts carry only VGND and VPWR of the four supplies. Every piece of li1 or met1 that an mcon joins to a pin is written under that pin in the LEF, never as an obstruction, so the router can reach Y of `edpal_rinv_1` on its met1 strap.

## GDI cells

`edpal_gdif1_1` pulls Y low through its pfet from B, so Y only falls to about 0.7 V and keeps creeping down. Its stated swing is a highest low of 0.78 V and a lowest high of VDD - 0.05 V, reached within 2 ns, and only `edpal_rinv_1` may read it. Both cells are `dont_use` in the Liberty files, so a mapper never picks them. To place them, you map the OR-NOT gates of your design onto the pair before technology mapping, and then check the netlist:

Driven through A with B high, `edpal_gdif1_1` is a full-swing inverter, but every rising Y draws its current from B through the pfet, while static timing takes B as a constant. Tie B of such a stage to a supply-strength net, never to a cell output. On the chain bench (`make chains-sta`, 2026-12-21) a ring of these stages with B on VPWR reads within 5.9% of OpenSTA at tt and ss, and the same ring with each B driven by its own `edpal_inv_1` held high runs 29% to 38% (tt) and 27% to 34% (ss) slower than OpenSTA reads. Note that OpenSTA still merges the output slew of the B arcs into Y when B is held by `set_case_analysis`, which makes the ring with B on VPWR read 35% to 37% long (`make chains-steps`, step tied_arcs). To avoid that, disable the arcs from every tied pin, for example `set_disable_timing -from B -to Y` on these stages, as the chain bench does.

The chain bench has no ring through B, and static timing of a path from B of `edpal_gdif1_1` through `edpal_rinv_1` reads far more than 10% short, because no NLDM table shows the weak low's slow tail or the keeper's fight against the B driver, so `max_capacitance` does not bound that error, and no bench of this repository measures it.

```
yosys -p "...; techmap -map lib/edpal_gdi_map.v; ...; write_json out.json"
.venv/bin/python -m edpal.check.gdi out.json
```

The check refuses any gdif1_1 whose Y reaches anything but one `edpal_rinv_1` input. The margin deck, `make margin`, prints the receiver's margins at the five corners named under Characterisation, on its schematic and on the netlist from `signoff extract`. Within its 5 sites the receiver holds 0.1 V on both sides at tt, ss and fs only. At ff the input held against the keeper stays just under the switching point, and at sf the switching point lies under the weak low, so the pair must not be used where those corners matter. `make receiver` runs the sizing points behind that choice, and `signoff/pending` lists both corners with their figures.

## The pass multiplexer

`edpal_npmux2_1` passes A0 or A1 through an nfet to an inner node N, which a restoring inverter reads to drive Y. An nfet passes a high only to VDD less its body-affected threshold, so a pfet keeper gated by Y lifts N to VPWR once Y has fallen. Two limits size the cell. The passed high must clear the switching point that the restoring pfet MPR sets against three nfet fingers, and the pass nfet behind an `edpal_inv_1` must pull N below that point against the keeper MPK. The ratio deck, `make ratio`, prints both margins at the five corners named under Characterisation, on the schematic and on the netlist from `signoff extract`, and the tests require 0.1 V at each. Y is restored, and its stated levels (`levels` and `step_ns` in `signoff/edpal.toml`) are carried by an `output_voltage` group. The ratio deck judges them at every corner with Y's Liberty `max_capacitance` on it. The stated lowest high of N with the keeper held off is in `cell.yaml` (`inner`), because signoff's `levels` names ports only.

| device | role | W / L (um) |
|---|---|---|
| MN0, MN1 | pass nfets from A0 and A1 to N | 0.44 / 0.15 |
| MNRA, MNRB, MNRC | restoring nfet fingers | 0.44 / 0.15 each |
| MPR | restoring pfet | 0.42 / 0.25 |
| MPK | keeper from VPWR to N, gated by Y | 0.42 / 0.3 |
| MNI, MPI | select inverter | 0.37 / 0.15, 0.42 / 0.15 |

The sizes come from `make sizing`, which runs a fixed list of points on the schematic and prints A0 to Y for both edges of Y at tt and ss beside the least margins over five corners. It ranks the points that hold both margins in 9 sites, fewest delays over twice the kit's `sky130_fd_sc_hd__mux2i_1` first, and takes the first that still holds on the extracted netlist. `doc/characterisation.md` lists every point and the reason for the choice. The layout takes MPR's width and length and MPK's length from constants at the top of `cells/edpal_npmux2_1/edpal_npmux2_1.py`, which must agree with the schematic, and it stays DRC and LVS clean for MPR from 0.42 to 0.84 um wide and 0.2 to 0.5 um long and for MPK from 0.2 to 0.4 um long. Keepers shorter than 0.3 um are left out of the sweep, because a falling pass input must sink the keeper's current and, with a 0.2 um keeper, static timing through an `edpal_inv_1` read 9.7% short at ss at the smallest load.

The cell is slow on a falling Y. Y falls only as fast as the restoring nfets can pull it with N near the switching point, until the keeper has lifted N, and that is worst at ss, where N stalls near 0.78 V. `make speed` gives A0 to Y on both extracted netlists (50 ps stated edge, 10 fF) as 308 ps for a falling Y and 471 ps for a rising Y at tt, against 121 ps and 244 ps for the kit's mux2i_1, and 1428 ps and 642 ps at ss, against 179 ps and 339 ps. Both rises are within twice the kit's delay. Both falls are not, and stand in `signoff/pending`. Y's `max_capacitance` is 10 fF at tt and 4 fF at ss, the largest table loads at which Y still reaches its stated levels within 2 ns.

## Where each view lies

| view | path | source |
|---|---|---|
| schematic (CDL) | `cells/CELL/CELL.cdl` | written from the circuit, never derived from the layout |
| layout source | `cells/CELL/CELL.py` | laygo2 objects on the templates of `edpal/tech` |
| cell description | `cells/CELL/cell.yaml` | pin directions and the kit peer |
| GDS | `build/gds/CELL.gds` | `make gds` |
| LEF abstract | `cells/CELL/CELL.lef`, site in `tech/edpal7t.lef` | `make lef` writes `build/lef/`, and `make views` copies it to `cells/` |
| extracted netlist | `build/extracted/CELL.spice` | `make extract`, by `signoff extract`; the kit peers of `tech/kit_pairs.yaml` are extracted there too, by `signoff extract signoff/kit.toml` |
| Liberty | `lib/edpal__tt_025C_1v80.lib`, `lib/edpal__ss_100C_1v60.lib` | `make lib` writes `build/lib/` from the extracted netlists |
| Verilog | `cells/CELL/CELL.v` | `make verilog`, with the body from `cell.yaml` and the `specify` delays from the tt Liberty |
| driver edge | `tech/driver_waveform.yaml` | `make driver` |
| characterisation report | `doc/characterisation.md` | `make views` |
| Liberty characteriser | `edpal/char/` | deck writing, ngspice sessions, measurement, the driver edge and Liberty |
| cell studies | `edpal/study/` | the margin, receiver, ratio, sizing and speed decks (`make margin`, `make receiver`, `make ratio`, `make sizing`, `make speed`) |
| template constants | `edpal/tech/edpal7t.yaml` | see `doc/template.md` |

laygo2 builds every cell as laygo2 objects. Its own GDS writer (through gdspy, which the project does not install) writes pin labels on layer 0, where Magic cannot read them as ports, so the project writes the same objects with gdstk (`edpal/tech/gds.py`).

## Characterisation

The cells are checked at five corners only: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, sf_025C_1v80 and fs_025C_1v80. At -40 C with 1.60 V, `edpal_npmux2_1` fails at ss and fs, where a falling Y stalls between the rails, and the `edpal_gdif1_1` and `edpal_rinv_1` pair with B driven by a cell sticks with the receiver's Y high at tt, ss and sf (at sf also with 1.95 V). No bench of this repository runs those corners, so `make test` does not show these failures.

`make lib` characterises every cell at the two corners of the configuration, tt_025C_1v80 (1.80 V, 25 C) and ss_100C_1v60 (1.60 V, 100 C). It runs one ngspice session for each cell and corner, with one thread, in its own folder under `build/char/`, and prints the time each took. The sessions run side by side on every core, and `doc/characterisation.md` lists the time of each session in the run that wrote the committed Liberty files. The tables have 7 input slews (0.01 to 1.5 ns) by 7 loads (0.5 to 150 fF for a drive of 1). Delays are taken at 50% and slews from 20% to 80%. Each transient first caps its time step at a fiftieth of the input edge, and never above 5 ps, because N of `edpal_npmux2_1` moves under its keeper long after the edges. Where that cap is coarser than a twenty-fifth of twice the output's 50% to 80% time, the point runs again with that finer cap, because a slow input edge can drive a fast output edge. S of `edpal_tgmux2_1` has one timing group for each sense, with a `when` condition on A0 and A1, because X follows S when A1 is high and A0 low and inverts it in the opposite case. Every input edge has the shape of an `edpal_inv_1` output inside a chain, which the Liberty files carry as `normalized_driver_waveform` and the signoff configuration as `[models] waveform`. A pin's capacitance is its full-swing charge over the swing, which `doc/characterisation.md` lists beside the charge up to the 50% point. A cell whose input drives diffusion also gets a second bench, with a real `edpal_inv_1` in front of that input, whose path figures the report lists. The `max_capacitance` of such a cell's output comes from the chain bench (`make chains-sta`, which `make test` runs). It simulates rings of extracted cells with 0, 1, 3 and 6 fF on every net at both corners and compares each period with OpenSTA's loop delay on four unrolled copies of the ring. An output's limit is the largest load at which no ring of the chain bench through it reads more than 10% short in OpenSTA, never less than the pin capacitance of its reader (`edpal_rinv_1` A for `edpal_gdif1_1` Y, `edpal_inv_1` A for the others) plus 1 fF of wire. The limits are committed in `tech/load_limits.yaml`, and the bench fails when it derives others. Every ring that misses the 5% goal stands in `signoff/pending` with its figures. An output that states its levels in `signoff/edpal.toml` is also limited to the loads at which it reaches them within its settle time. Every arc into such an output reads its level the settle time after the input edge ends. Counting up from the lightest table load, the `max_capacitance` of the output is the last load before one at which a falling arc stays above the highest low or a rising arc stays below the lowest high, and never less than the lightest load.

## Checks

`make pytest` runs the unit tests alone. `tests/test_cdl.py` reads every committed CDL and refuses an nfet under 0.42 um that is not `sky130_fd_pr__special_nfet_01v8`, or one of 0.42 um or more that is not `sky130_fd_pr__nfet_01v8`. You can run the same rule on your own schematic with `.venv/bin/python -m edpal.check.cdl FILE`.

`make feol-rules`, which `make test` runs after the build, checks six front-end rules of the SkyWater SKY130 PDK documentation (section Periphery Rules) that neither deck run by signoff codes. Three are spacings, checked on every cell GDS in `build/gds`:

| rule | least spacing | between |
|---|---|---|
| licon.9 | 0.11 um, and no overlap | a licon over poly and psdm |
| npc.4 | 0.09 um, and no overlap | npc and a gate (poly over diff) |
| n/psd.7 | 0.13 um | nsdm or psdm and diff or tap of the other type |

The kit's `sky130A_mr.drc` leaves all six out. Magic ignores drawn npc, uses the implants only to type diffusion, and checks licon.9 only together with psdm.5a, as 0.235 um from a poly contact to p diffusion. In a row a neighbour's psdm, npc band and implants of both types reach the shared side, so the spacing check treats the left and right sides of the cell's prBoundary as carrying all of them over the full cell height. The template fixes no implant height at a side (a logic cell's psdm starts at y = 1.075 um, the tap cell's at 0.19 um), so no shorter span holds for every neighbour.

The other three are least areas of the implants, and they are judged on rows of abutted cells only, because a cell's implant strips at its sides and at the row edges are cut off where a neighbour's carry on:

| rule | least area | of | source of the figure |
|---|---|---|---|
| n/psd.10a | 0.265 um2 | an nsdm polygon | Periphery Rules, and the kit's `sky130A.lydrc` (n/psdm.10a) |
| n/psd.10b | 0.265 um2 | a psdm polygon | the kit's `sky130A.lydrc` (n/psdm.10b), taken over the 0.255 um2 of the Periphery Rules because the kit's deck must pass too |
| n/psd.11 | 0.265 um2 | a hole in nsdm, or a hole in psdm | Periphery Rules, not coded in the kit's deck |

An area exactly at the limit passes, as in the kit's deck. Each implant's holes are judged on their own, so a region under neither implant counts as a psdm hole only where psdm closes round it. The rows are built from the cell GDS, abutted on prBoundary. They hold every ordered pair of cells side by side (a cell beside itself and the tap included) and the tap cell between every ordered pair of logic cells, with each cell as drawn or mirrored about the vertical axis (MY), as a placer flips it within a row. A row is named by its cells from left to right, with `:MY` after a mirrored one, for example `edpal_inv_1+edpal_tapvpwrvgnd_1:MY+edpal_npmux2_1`, and places are given in um from the left side of its first cell. The six cells give 344 rows, and every row passes (make feol-rules, 2026-12-20):

| rule | least area in a row | where |
|---|---|---|
| n/psd.10a | 0.3381 um2 | the tap's nsdm between its two psdm strips, beside a logic cell |
| n/psd.10b | 0.3496 um2 | the top psdm strips of two tap cells side by side |
| n/psd.11 | 0.3381 um2 | the psdm round that nsdm, with a logic cell on each side of the tap |

The check is `scripts/feol_rules.py`, and `--rows` (with `--tap` naming the tap cell) adds the row rules. It runs on the Python named by `PYTHON_EXE` because it needs the `klayout` module. For each spacing rule and cell it prints PASS, FAIL or N/A with the least spacing, to a drawn shape or to a side, and the least spacing to a side. For each area rule and row it prints PASS or FAIL with the least area and its place, and every polygon or hole under the limit. A rule that fails is printed as MISS and leaves the run at `FEOL OPEN` when `signoff/pending` holds a row `rule:RULE/CELL` or `rule:RULE/ROW` (for example `rule:npc.4/edpal_inv_1` or `rule:n/psd.11/edpal_inv_1+edpal_tapvpwrvgnd_1+edpal_inv_1`), whose reason opens with the figure against the limit. A pending row under which nothing fails (or whose cell or row is not checked), a pending row that cannot be read and a missing pending list fail the run. The check also fails on a GDS that is missing, unreadable, without a top cell or without exactly one rectangular prBoundary, on a cell without a layer that a rule reads (every cell in a row needs nsdm and psdm), on cells of different heights in one row, and on diff or tap under neither or both implants. A butted junction is refused, because its butting edge is exempt from n/psd.7 and the check does not separate it. The tap cell has no poly, so licon.9 and npc.4 are reported as not applicable for it (`--no-poly`). You can check one rule alone with `--rule`.

`make feol-rules` and `make test` also run the kit's own deck, `$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc`, with its front-end section switched on (`scripts/kit_feol.py`, reports in `build/kit_feol/`). It runs once on each cell GDS alone and once more on the same 344 rows, which are laid out well apart in one top cell of `build/kit_feol/edpal_rows.gds`. Each item of the rows report is given to the row whose prBoundary it lies within, give or take 1 um, and an item outside every row fails the run. Any item fails, with one exception. n/psdm.10a and n/psdm.10b (least nsdm and psdm area) are allowed on the tap cell alone, because its implant strips at the row edge are too small alone and merge with a neighbour's in a row, as those of the kit's own `sky130_fd_sc_hd__tapvpwrvgnd_1` do. Nothing is allowed in a row. An item in a row is a listed miss, and leaves the run at `KIT FEOL OPEN`, when `signoff/pending` holds `kit:CATEGORY/ROW` (for example `kit:n/psdm.10b/edpal_tapvpwrvgnd_1+edpal_tapvpwrvgnd_1`). A `kit:` row under which the deck no longer reports that category fails the run. No row had an item (make feol-rules, 2026-12-20). The kit's deck codes npc.4 as a spacing, so npc drawn over a gate passes it and only the project's check finds that. It leaves licon.9 and n/psd.11 out and measures n/psdm.7 between diffusions of the two types, not from an implant edge, so for those rules the project's check is the only source.

`doc/design_review.rst` lists the faults found in the plan and the test or run that covers each.
