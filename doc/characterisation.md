# Characterisation

<!-- written by make views (edpal.views.report) from build/lib/*.char.yaml of the make lib run; do not edit -->

Every cell is characterised on the netlist that `signoff extract` writes, with the kit's models from `libs.tech/combined`, in one ngspice session per cell and corner. Delays run from the input's 50% point to the output's, slews from 20% to 80%, on a grid of 7 input slews by 7 loads.

## The stated driver

Every input edge has the shape of an `edpal_inv_1` output inside a chain of 7 at tt_025C_1v80, probed at stage 5 (`tech/driver_waveform.yaml`, written by `make driver`). There the 20% to 80% time is 34.92 ps rising and 27.8 ps falling. The committed shape is the mean of both edges, with time in units of the 20% to 80% interval, and it is stretched to each table slew. The same points are the Liberty `normalized_driver_waveform` and signoff's `[models] waveform`.

## Pin capacitance

A pin's capacitance is the charge into it up to its 50% point over half the swing, because that is the charge its driver has delivered when the delay is taken. It is never written below the full-swing charge over the swing divided by 1.35, the bound within which signoff compares it. The written value is the larger of the two, and `capacitance` is the larger of the rising and falling values.

| cell | pin | corner | rise, to 50% (fF) | rise, full swing (fF) | rise written (fF) | fall, to 50% (fF) | fall, full swing (fF) | fall written (fF) |
|---|---|---|---|---|---|---|---|---|
| `edpal_inv_1` | A | tt_025C_1v80 | 1.9885 | 2.1702 | 1.9885 | 1.8474 | 2.174 | 1.8474 |
| `edpal_tgmux2_1` | A0 | tt_025C_1v80 | 2.5242 | 3.1549 | 2.5242 | 2.1613 | 3.1474 | 2.3314 |
| `edpal_tgmux2_1` | A1 | tt_025C_1v80 | 2.4983 | 3.1371 | 2.4983 | 2.1654 | 3.1298 | 2.3184 |
| `edpal_tgmux2_1` | S | tt_025C_1v80 | 2.8886 | 3.5227 | 2.8886 | 2.8165 | 3.521 | 2.8165 |
| `edpal_inv_1` | A | ss_100C_1v60 | 1.9197 | 2.1371 | 1.9197 | 1.7905 | 2.1347 | 1.7905 |
| `edpal_tgmux2_1` | A0 | ss_100C_1v60 | 2.2327 | 3.262 | 2.4163 | 2.0409 | 3.2611 | 2.4156 |
| `edpal_tgmux2_1` | A1 | ss_100C_1v60 | 2.1764 | 3.2443 | 2.4032 | 2.041 | 3.2433 | 2.4025 |
| `edpal_tgmux2_1` | S | ss_100C_1v60 | 2.7481 | 3.4029 | 2.7481 | 2.6956 | 3.4015 | 2.6956 |

## Through-arcs

A pass input (A0 and A1 of `edpal_tgmux2_1`) drives diffusion, so its driver also charges whatever the pass device connects to it. The tables of such an arc are taken like every other arc, from an ideal source with the stated driver's edge at the pass input, so that they agree with signoff's re-simulation and hold no back-loading. A second bench puts a real `edpal_inv_1` in front of the pass input, with the stated edge at the inverter's input, and shows what the tables leave out.

The slew at the pass input grows with the load behind the pass device, because the inverter charges that load too. The table below is the first pass input's rising edge.

`edpal_tgmux2_1` at tt_025C_1v80, slew at the pass input (ps):

| slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|
| 20.0 | 39.1 | 96.7 | 1032.5 |
| 80.0 | 51.2 | 103.4 | 1016.4 |
| 300.0 | 93.5 | 143.2 | 992.7 |
| 1000.0 | 185.8 | 256.1 | 1064.2 |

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
| `edpal_tgmux2_1` | tt_025C_1v80 | A0 rise to X | 69.7 | 45.1 | 46.6 | -3.3% |
| `edpal_tgmux2_1` | tt_025C_1v80 | A0 fall to X | 61.6 | 53.8 | 50.3 | 6.9% |
| `edpal_tgmux2_1` | tt_025C_1v80 | A1 rise to X | 67.5 | 50.1 | 51.4 | -2.4% |
| `edpal_tgmux2_1` | tt_025C_1v80 | A1 fall to X | 66.8 | 51.6 | 48.6 | 6.0% |
| `edpal_tgmux2_1` | ss_100C_1v60 | A0 rise to X | 76.9 | 95.4 | 89.8 | 6.2% |
| `edpal_tgmux2_1` | ss_100C_1v60 | A0 fall to X | 69.2 | 97.4 | 85.8 | 13.5% |
| `edpal_tgmux2_1` | ss_100C_1v60 | A1 rise to X | 74.1 | 101.5 | 94.3 | 7.6% |
| `edpal_tgmux2_1` | ss_100C_1v60 | A1 fall to X | 74.0 | 93.1 | 82.8 | 12.5% |

Static timing adds the driver's arc into the pass pin's capacitance and the pass arc at the driver's output slew. It leaves out the driver's share of charging the load behind the pass device, so it reads short as the load grows. The Liberty `max_capacitance` of a pass output is the largest bench load at which that sum stays within 10% of the driven path (80 ps at the driver's input), at each corner.

| cell | corner | output | max_capacitance (fF) | worst error at that load | error at the next load |
|---|---|---|---|---|---|
| `edpal_tgmux2_1` | tt_025C_1v80 | X | 2.5 | -10.0% | -11.9% |
| `edpal_tgmux2_1` | ss_100C_1v60 | X | 3.0 | -9.1% | -12.3% |

## Run time

| cell | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| `edpal_inv_1` | 12.9 s | 17.0 s |
| `edpal_tapvpwrvgnd_1` | 9.4 s | 7.3 s |
| `edpal_tgmux2_1` | 59.8 s | 61.2 s |

Each time is one ngspice session, with the model load included.
