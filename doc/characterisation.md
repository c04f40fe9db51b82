# Characterisation

<!-- written by make views (edpal.views.report) from build/lib/*.char.yaml of the make lib run; do not edit -->

Every cell is characterised on the netlist that `signoff extract` writes, with the kit's models from `libs.tech/combined`, in one ngspice session per cell and corner. Delays run from the input's 50% point to the output's, slews from 20% to 80%, on a grid of 7 input slews by 7 loads.

## The stated driver

Every input edge has the shape of an `edpal_inv_1` output inside a chain of 7 at tt_025C_1v80, probed at stage 5 (`tech/driver_waveform.yaml`, written by `make driver`). There the 20% to 80% time is 34.92 ps rising and 27.8 ps falling. The committed shape is the mean of both edges, with time in units of the 20% to 80% interval, and it is stretched to each table slew. The same points are the Liberty `normalized_driver_waveform` and signoff's `[models] waveform`.

## Pin capacitance

A pin's capacitance is the charge into it up to its 50% point over half the swing, because that is the charge its driver has delivered when the delay is taken. It is never written below the full-swing charge over the swing divided by 1.35, the bound within which signoff compares it. The written value is the larger of the two, and `capacitance` is the larger of the rising and falling values.

| cell | pin | corner | rise, to 50% (fF) | rise, full swing (fF) | rise written (fF) | fall, to 50% (fF) | fall, full swing (fF) | fall written (fF) |
|---|---|---|---|---|---|---|---|---|
| `edpal_inv_1` | A | tt_025C_1v80 | 1.9886 | 2.1752 | 1.9886 | 1.8351 | 2.1744 | 1.8351 |
| `edpal_inv_1` | A | ss_100C_1v60 | 1.9379 | 2.1415 | 1.9379 | 1.7856 | 2.1416 | 1.7856 |

## Run time

| cell | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| `edpal_inv_1` | 21.0 s | 20.7 s |
| `edpal_tapvpwrvgnd_1` | 6.4 s | 8.4 s |

Each time is one ngspice session, with the model load included.
