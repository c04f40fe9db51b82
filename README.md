# Edpal

Edpal is a SKY130 standard-cell library for pass-transistor and gate-diffusion-input (GDI) logic. Its cells sit in `edpal7t`, a seven-track row 2.38 um tall on a 0.46 um site, which is 12.5% shorter than the kit's `unithd` row. Each cell is generated from Python source on laygo2, checked by the machine's `signoff` command after Magic extraction, and characterised on that extracted netlist. A test macro of ring oscillators, delay chains and a 4 x 4 array will measure the logic style on a shuttle.

## Commands

On a fresh machine you need two commands:

```
make        # builds the library (layout, LEF, extracted netlists)
make test   # runs the unit tests, the build and one signoff run
```

`make` creates the Python virtual environment `.venv` on first use (`make setup`). `make test` fails when any unit test fails or when `signoff run signoff/edpal.toml` fails.

The project needs these tools where the chip machine has them: Magic, Netgen, KLayout, ngspice, Python 3.11 and `signoff`, with the sky130A process kit under `$PDK_ROOT`. A missing tool stops the build with its name. `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints and which holds every part of the plan not built yet. No release is cut while that list holds a row.

## Cells

| cell | function | sites | area (um2) | kit cell and its area (um2) |
|---|---|---|---|---|
| `edpal_inv_1` | Y = !A | 3 | 3.2844 | `sky130_fd_sc_hd__inv_1`, 3.7536 |
| `edpal_tapvpwrvgnd_1` | ties the n-well to VPWR and the substrate to VGND | 1 | 1.0948 | `sky130_fd_sc_hd__tapvpwrvgnd_1`, 1.2512 |

The areas are the `area_um2` figures of `signoff run signoff/edpal.toml`. Logic cells have no taps, so you must place `edpal_tapvpwrvgnd_1` in every row within the kit's tap distance. Ports follow the kit's order, with inputs first, then outputs, then VGND VNB VPB VPWR. The LEF abstracts carry only VGND and VPWR of the four supplies, and the signoff configuration states each cell's port order.

## Where each view lies

| view | path | source |
|---|---|---|
| schematic (CDL) | `cells/CELL/CELL.cdl` | written by hand, never from the layout |
| layout source | `cells/CELL/CELL.py` | laygo2 objects on the templates of `edpal/tech` |
| cell description | `cells/CELL/cell.yaml` | pin directions and the kit peer |
| GDS | `build/gds/CELL.gds` | `make gds` |
| LEF abstract | `cells/CELL/CELL.lef`, site in `tech/edpal7t.lef` | `make lef` writes `build/lef/`, and `make views` copies it to `cells/` |
| Verilog | `cells/CELL/CELL.v` | functional model |
| extracted netlist | `build/extracted/CELL.spice` | `make extract`, by `signoff extract` |
| template constants | `edpal/tech/edpal7t.yaml` | see `doc/template.md` |

laygo2 builds every cell as laygo2 objects. Its own GDS writer (through gdspy) writes pin labels on layer 0, where Magic cannot read them as ports, so the project writes the same objects with gdstk (`edpal/tech/gds.py`).

## Checks

`make pytest` runs the unit tests alone. `tests/test_cdl.py` reads every committed CDL and refuses an nfet under 0.42 um that is not `sky130_fd_pr__special_nfet_01v8`, or one of 0.42 um or more that is not `sky130_fd_pr__nfet_01v8`. You can run the same rule on your own schematic with `.venv/bin/python -m edpal.check.cdl FILE`.

`doc/design_review.rst` lists the faults found in the plan and the test or run that covers each.
