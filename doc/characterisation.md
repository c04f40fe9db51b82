# Characterisation

<!-- written by make views (edpal.views.report) from build/lib/*.char.yaml of the make lib run; do not edit -->

Every cell is characterised on the netlist that `signoff extract` writes, with the kit's models from `libs.tech/combined`, in one ngspice session per cell and corner. Delays run from the input's 50% point to the output's, slews from 20% to 80%, on a grid of 7 input slews by 7 loads. Where several side states sensitise an arc, its tables hold the slowest of them. An input that the output follows in some side states and inverts in others (S of `edpal_tgmux2_1`) gets one timing group for each sense, with a `when` condition on the side inputs, because a hold check must not take the slower sense's delay.

## The stated driver

Every input edge has the shape of an `edpal_inv_1` output inside a chain of 7 at tt_025C_1v80, probed at stage 5 (`tech/driver_waveform.yaml`, written by `make driver`). There the 20% to 80% time is 34.92 ps rising and 27.8 ps falling. The committed shape is the mean of both edges, with time in units of the 20% to 80% interval, and it is stretched to each table slew. The same points are the Liberty `normalized_driver_waveform` and signoff's `[models] waveform`.

## Pin capacitance

A pin's capacitance is the charge into it up to its 50% point over half the swing, because that is the charge its driver has delivered when the delay is taken. It is never written below the full-swing charge over the swing divided by 1.33, which keeps 1.5% inside the factor of 1.35 within which signoff compares it. Both charges are taken with the fastest table edge (10 ps) and the lightest load, as signoff takes its own. The written value is the larger of the two, and `capacitance` is the larger of the rising and falling values.

| cell | pin | corner | rise, to 50% (fF) | rise, full swing (fF) | rise written (fF) | fall, to 50% (fF) | fall, full swing (fF) | fall written (fF) |
|---|---|---|---|---|---|---|---|---|
| `edpal_gdif1_1` | A | tt_025C_1v80 | 1.6109 | 2.1672 | 1.6294 | 1.5611 | 2.1666 | 1.629 |
| `edpal_gdif1_1` | B | tt_025C_1v80 | 0.5936 | 2.612 | 1.9639 | 1.4363 | 2.1441 | 1.6121 |
| `edpal_inv_1` | A | tt_025C_1v80 | 1.6077 | 2.1692 | 1.6309 | 1.5593 | 2.1681 | 1.6302 |
| `edpal_npmux2_1` | A0 | tt_025C_1v80 | 1.3053 | 3.6542 | 2.7475 | 0.3883 | 8.7683 | 6.5927 |
| `edpal_npmux2_1` | A1 | tt_025C_1v80 | 1.321 | 3.6442 | 2.74 | 0.4346 | 8.6586 | 6.5102 |
| `edpal_npmux2_1` | S | tt_025C_1v80 | 1.7008 | 2.5165 | 1.8921 | 1.8901 | 2.5175 | 1.8929 |
| `edpal_rinv_1` | A | tt_025C_1v80 | 2.7272 | 5.2429 | 3.942 | 1.9217 | 3.9628 | 2.9796 |
| `edpal_tgmux2_1` | A0 | tt_025C_1v80 | 1.4278 | 3.1555 | 2.3726 | 1.0901 | 3.1556 | 2.3726 |
| `edpal_tgmux2_1` | A1 | tt_025C_1v80 | 1.4072 | 3.1377 | 2.3592 | 1.076 | 3.1381 | 2.3595 |
| `edpal_tgmux2_1` | S | tt_025C_1v80 | 2.0819 | 3.5221 | 2.6482 | 2.0848 | 3.5222 | 2.6483 |
| `edpal_gdif1_1` | A | ss_100C_1v60 | 1.5858 | 2.1338 | 1.6044 | 1.5241 | 2.1335 | 1.6041 |
| `edpal_gdif1_1` | B | ss_100C_1v60 | 0.6396 | 2.837 | 2.1331 | 1.3995 | 2.2437 | 1.687 |
| `edpal_inv_1` | A | ss_100C_1v60 | 1.583 | 2.1359 | 1.606 | 1.5226 | 2.135 | 1.6053 |
| `edpal_npmux2_1` | A0 | ss_100C_1v60 | 1.0627 | 3.5055 | 2.6357 | 0.4131 | 9.2234 | 6.9349 |
| `edpal_npmux2_1` | A1 | ss_100C_1v60 | 1.0803 | 3.4912 | 2.6249 | 0.4541 | 9.0918 | 6.8359 |
| `edpal_npmux2_1` | S | ss_100C_1v60 | 1.6558 | 2.4278 | 1.8254 | 1.8269 | 2.4232 | 1.8269 |
| `edpal_rinv_1` | A | ss_100C_1v60 | 2.5361 | 5.2299 | 3.9323 | 1.8751 | 3.921 | 2.9481 |
| `edpal_tgmux2_1` | A0 | ss_100C_1v60 | 1.1877 | 3.2626 | 2.4531 | 1.0672 | 3.263 | 2.4534 |
| `edpal_tgmux2_1` | A1 | ss_100C_1v60 | 1.1589 | 3.2447 | 2.4396 | 1.0426 | 3.2452 | 2.44 |
| `edpal_tgmux2_1` | S | ss_100C_1v60 | 2.0466 | 3.4032 | 2.5588 | 2.0255 | 3.4033 | 2.5589 |

## Through-arcs

A pass input (A0 and A1 of `edpal_tgmux2_1`, A0 and A1 of `edpal_npmux2_1`, and B of `edpal_gdif1_1`) drives diffusion, so its driver also charges whatever the pass device connects to it. The tables of such an arc are taken like every other arc, from an ideal source with the stated driver's edge at the pass input, so that they agree with signoff's re-simulation and hold no back-loading. A second bench puts a real `edpal_inv_1` in front of the pass input, with the stated edge at the inverter's input, and shows what the tables leave out.

The slew at the pass input grows with the load behind the pass device, because the inverter charges that load too. The driven input can also ring back across a threshold as the pass device opens, so each of its crossings is taken at the last time it passes, and a point whose input has not settled within 10% of its rail is refused. The table below is the first pass input's rising edge.

`edpal_gdif1_1` at tt_025C_1v80, slew at the pass input (ps):

| slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|
| 20.0 | 38.9 | 69.7 | 592.7 |
| 80.0 | 60.0 | 114.9 | 613.3 |
| 300.0 | 117.3 | 230.3 | 752.8 |
| 1000.0 | 229.0 | 449.1 | 1346.2 |

`edpal_npmux2_1` at tt_025C_1v80, slew at the pass input (ps):

| slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|
| 20.0 | 44.6 | 46.5 | 48.0 |
| 80.0 | 54.2 | 55.8 | 57.4 |
| 300.0 | 92.3 | 92.2 | 92.7 |
| 1000.0 | 174.9 | 180.3 | 184.5 |

`edpal_tgmux2_1` at tt_025C_1v80, slew at the pass input (ps):

| slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|
| 20.0 | 39.1 | 96.7 | 1032.5 |
| 80.0 | 51.2 | 103.4 | 1016.4 |
| 300.0 | 93.5 | 143.2 | 992.7 |
| 1000.0 | 185.8 | 256.1 | 1064.2 |

`edpal_gdif1_1` at ss_100C_1v60, slew at the pass input (ps):

| slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|
| 20.0 | 47.8 | 69.1 | 374.6 |
| 80.0 | 71.3 | 123.6 | 394.3 |
| 300.0 | 141.0 | 263.7 | 693.9 |
| 1000.0 | 283.9 | 548.8 | 1471.3 |

`edpal_npmux2_1` at ss_100C_1v60, slew at the pass input (ps):

| slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|
| 20.0 | 50.6 | 52.6 | 53.8 |
| 80.0 | 60.2 | 61.5 | 62.6 |
| 300.0 | 96.6 | 96.7 | 97.8 |
| 1000.0 | 187.8 | 195.4 | 205.7 |

`edpal_tgmux2_1` at ss_100C_1v60, slew at the pass input (ps):

| slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|
| 20.0 | 46.6 | 100.8 | 939.3 |
| 80.0 | 58.5 | 109.1 | 935.2 |
| 300.0 | 104.1 | 149.7 | 932.3 |
| 1000.0 | 219.4 | 272.6 | 1038.1 |

At one grid point (4 fF behind the pass device, 80 ps at the driver's input) the driven delay from the pass input's 50% point to the output's is compared with the table, read at the slew that the pass input showed.

| cell | corner | arc | slew at the pass input (ps) | driven (ps) | table (ps) | difference |
|---|---|---|---|---|---|---|
| `edpal_gdif1_1` | tt_025C_1v80 | B rise to Y | 85.4 | 79.1 | 76.8 | 2.9% |
| `edpal_gdif1_1` | tt_025C_1v80 | B fall to Y | 41.9 | 178.0 | 182.6 | -2.5% |
| `edpal_npmux2_1` | tt_025C_1v80 | A0 rise to Y | 55.0 | 313.4 | 318.1 | -1.5% |
| `edpal_npmux2_1` | tt_025C_1v80 | A0 fall to Y | 37.8 | 375.9 | 293.5 | 28.1% |
| `edpal_npmux2_1` | tt_025C_1v80 | A1 rise to Y | 51.6 | 332.3 | 336.9 | -1.4% |
| `edpal_npmux2_1` | tt_025C_1v80 | A1 fall to Y | 49.6 | 368.2 | 295.1 | 24.8% |
| `edpal_tgmux2_1` | tt_025C_1v80 | A0 rise to X | 69.7 | 45.1 | 46.6 | -3.3% |
| `edpal_tgmux2_1` | tt_025C_1v80 | A0 fall to X | 61.6 | 53.8 | 50.3 | 6.9% |
| `edpal_tgmux2_1` | tt_025C_1v80 | A1 rise to X | 67.5 | 50.1 | 51.4 | -2.4% |
| `edpal_tgmux2_1` | tt_025C_1v80 | A1 fall to X | 66.8 | 51.6 | 48.6 | 6.0% |
| `edpal_gdif1_1` | ss_100C_1v60 | B rise to Y | 94.3 | 109.8 | 99.0 | 11.0% |
| `edpal_gdif1_1` | ss_100C_1v60 | B fall to Y | 63.2 | 265.0 | 270.2 | -1.9% |
| `edpal_npmux2_1` | ss_100C_1v60 | A0 rise to Y | 60.9 | 1482.0 | 1484.3 | -0.2% |
| `edpal_npmux2_1` | ss_100C_1v60 | A0 fall to Y | 40.4 | 601.5 | 422.7 | 42.3% |
| `edpal_npmux2_1` | ss_100C_1v60 | A1 rise to Y | 57.8 | 1504.2 | 1506.2 | -0.1% |
| `edpal_npmux2_1` | ss_100C_1v60 | A1 fall to Y | 46.3 | 587.9 | 414.6 | 41.8% |
| `edpal_tgmux2_1` | ss_100C_1v60 | A0 rise to X | 76.9 | 95.4 | 89.8 | 6.2% |
| `edpal_tgmux2_1` | ss_100C_1v60 | A0 fall to X | 69.2 | 97.4 | 85.8 | 13.5% |
| `edpal_tgmux2_1` | ss_100C_1v60 | A1 rise to X | 74.1 | 101.5 | 94.3 | 7.6% |
| `edpal_tgmux2_1` | ss_100C_1v60 | A1 fall to X | 74.0 | 93.1 | 82.8 | 12.5% |

A falling pass input of `edpal_npmux2_1` must also sink the keeper's current until Y has risen, which the ideal source does without effort, so the driven fall is the slower one there.

Static timing adds the driver's arc into the pass pin's capacitance and the pass arc at the driver's output slew. It leaves out the driver's share of charging the load behind the pass device, so it reads short as the load grows. The Liberty `max_capacitance` of a pass output is the largest bench load at which that sum stays within 10% of the driven path (80 ps at the driver's input), at each corner. Where no load passes, the smallest table load is written. A reduced swing can cut the limit further (see Stated swing).

| cell | corner | output | bench limit (fF) | worst error at that load | worst error at the next load |
|---|---|---|---|---|---|
| `edpal_gdif1_1` | tt_025C_1v80 | Y | none | no load passes | 12.3% at 0.5 fF |
| `edpal_npmux2_1` | tt_025C_1v80 | Y | 150.0 | -8.6% | none beyond |
| `edpal_tgmux2_1` | tt_025C_1v80 | X | 2.0 | -9.4% | -11.6% at 2.5 fF |
| `edpal_gdif1_1` | ss_100C_1v60 | Y | none | no load passes | 11.4% at 0.5 fF |
| `edpal_npmux2_1` | ss_100C_1v60 | Y | 10.0 | -9.1% | -10.6% at 25.0 fF |
| `edpal_tgmux2_1` | ss_100C_1v60 | X | 3.0 | -8.7% | -11.9% at 4.0 fF |

## Stated swing

`edpal_gdif1_1` passes B to Y through its pfet when A is low, so a low B gives Y a weak low near the pfet's body-affected threshold, which keeps creeping down. The cell states its swing once, in `signoff/edpal.toml` (`levels` and `step_ns`), and the Liberty files carry it as an `output_voltage` group. The highest low must be reached within the settle time after the input edge ends. The falling B arc stops above 20% of the supply, so its table slew is that of the straight ramp through the edge's 80% and 50% points (twice their interval). The level reached at the settle time rises with the load, and the Liberty `max_capacitance` of Y is cut to the largest table load that still reaches the stated level.

| cell | output | corner | stated highest low (V) | settle time (ns) | level at the settle time by load | load limit (fF) |
|---|---|---|---|---|---|---|
| `edpal_gdif1_1` | Y | tt_025C_1v80 | 0.77 | 2.0 | 0.5 fF: 0.661 V, 1.5 fF: 0.685 V, 4.0 fF: 0.719 V, 10.0 fF: 0.761 V, 25.0 fF: 0.819 V, 60.0 fF: 0.906 V, 150.0 fF: 1.069 V | 10.0 |
| `edpal_gdif1_1` | Y | ss_100C_1v60 | 0.77 | 2.0 | 0.5 fF: 0.567 V, 1.5 fF: 0.595 V, 4.0 fF: 0.635 V, 10.0 fF: 0.687 V, 25.0 fF: 0.757 V, 60.0 fF: 0.856 V, 150.0 fF: 1.022 V | 25.0 |

A restored output can state its levels too (Y of `edpal_npmux2_1`, reached within 2.0 ns). They go into the Liberty `output_voltage` group, but a restored output needs no load limit.

## Receiver margin

`edpal_rinv_1` receives the weak low. Its switching point sits above the stated highest low, and its keeper pulls the input to VGND once Y has risen, which ends the static current. The margin deck (`make margin`) runs the two schematics at all five of the kit's corners. The weak low is taken 2 ns after B falls, with the keeper's gate held at VGND so that the keeper cannot pull the level down and hide it. The rising level is taken with the keeper held on, B driven by an `edpal_inv_1`, as the input must climb past the switching point against it. Each margin must be at least 0.1 V, and the measured weak low must reach the stated 0.77 V.

| corner | weak low (V) | switching point (V) | low margin (V) | rising level (V) | high margin (V) | result |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.689 | 0.873 | 0.103 | 1.225 | 0.352 | pass |
| ss_100C_1v60 | 0.587 | 0.881 | 0.111 | 1.253 | 0.373 | pass |
| ff_n40C_1v95 | 0.751 | 0.855 | 0.085 | 0.853 | -0.002 | miss low and high |
| sf_025C_1v80 | 0.775 | 0.721 | -0.049 | 0.934 | 0.214 | miss low and stated low |
| fs_025C_1v80 | 0.588 | 1.025 | 0.255 | 1.36 | 0.335 | pass |

The kit's sf section has the faster nfet and the slower pfet, which lowers the receiver's switching point and raises the weak low at once, and fs the reverse.

## Pass multiplexer ratio

`edpal_npmux2_1` passes A0 or A1 through an nfet to its inner node N, and an inverter (nfet fingers MNRA and MNRB, pfet MPR) restores N to Y. The nfet passes a high only to about a threshold below the supply, so the pfet keeper MPK, gated by Y, lifts N to VPWR once Y has fallen. The ratio deck (`make ratio`) runs the cell's schematic at all five of the kit's corners. The inner high must rise past the switching point of the restoring inverter. It is taken with the keeper held off, 2 ns after the pass input's edge, and the worse of the A0 and A1 paths counts. The pass nfet, behind an `edpal_inv_1` that holds its input low, must also pull N below that point against the keeper held on. This pulled-low level is read from the operating point, again on the worse of the two paths. The switching point is that of the restoring inverter inside the cell, found by sweeping A0 through the pass nfet with the keeper off, and `tests/test_ratio.py` requires it within 5 mV of a DC sweep of the restoring inverter alone at tt. Each margin must be at least 0.1 V at every corner. Y low and Y high are the cell's own output, with no load, 2 ns after an edge on A0.

| corner | inner high (V) | switching point (V) | high margin (V) | pulled-low level (V) | low margin (V) | Y low (V) | Y high (V) | result |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.07 | 0.72 | 0.35 | 0.183 | 0.537 | 0.0 | 1.8 | pass |
| ss_100C_1v60 | 0.852 | 0.693 | 0.158 | 0.219 | 0.474 | 0.0 | 1.6 | pass |
| ff_n40C_1v95 | 1.23 | 0.738 | 0.492 | 0.16 | 0.578 | 0.0 | 1.95 | pass |
| sf_025C_1v80 | 1.177 | 0.628 | 0.548 | 0.128 | 0.5 | 0.0 | 1.8 | pass |
| fs_025C_1v80 | 0.954 | 0.813 | 0.142 | 0.267 | 0.545 | 0.0 | 1.8 | pass |

The stated levels (those of Y in `signoff/edpal.toml`, the lowest high of N in `cells/edpal_npmux2_1/cell.yaml`) are judged only at the configured corners, tt_025C_1v80 and ss_100C_1v60.

## Run time

| cell | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| `edpal_gdif1_1` | 22.9 s | 23.2 s |
| `edpal_inv_1` | 16.4 s | 16.8 s |
| `edpal_npmux2_1` | 104.0 s | 122.2 s |
| `edpal_rinv_1` | 16.9 s | 16.9 s |
| `edpal_tapvpwrvgnd_1` | 8.6 s | 9.3 s |
| `edpal_tgmux2_1` | 75.9 s | 71.4 s |

Each time is one ngspice session, with the model load included.
