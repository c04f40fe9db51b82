# Characterisation

<!-- written by make views (edpal.views.report) from build/lib/*.char.yaml of the make lib run and build/chains/*.yaml of make chains-sta and make chains-steps; do not edit -->

Every cell is characterised on the netlist that `signoff extract` writes, with the kit's models from `libs.tech/combined`, in one ngspice session per cell and corner. Delays run from the input's 50% point to the output's, slews from 20% to 80%, on a grid of 7 input slews by 7 loads. Where several side states sensitise an arc, its tables hold the slowest of them. An input that the output follows in some side states and inverts in others (S of `edpal_tgmux2_1`) gets one timing group for each sense, with a `when` condition on the side inputs, because a hold check must not take the slower sense's delay.

## The stated driver

Every input edge has the shape of an `edpal_inv_1` output inside a chain of 7 at tt_025C_1v80, probed at stage 5 (`tech/driver_waveform.yaml`, written by `make driver`). There the 20% to 80% time is 34.92 ps rising and 27.8 ps falling. The committed shape is the mean of both edges, with time in units of the 20% to 80% interval, and it is stretched to each table slew. The same points are the Liberty `normalized_driver_waveform` and signoff's `[models] waveform`.

## Pin capacitance

A pin's capacitance is the charge into it over its full swing divided by the swing, for every pin and both edges. That is the charge that signoff's `arcs` check measures, and the check compares the written value with it within a factor of 1.35, so the value needs no clamp. The charge up to the 50% point over half the swing is listed beside it. It was the written value before, and it leaves OpenSTA reading the chain bench's rings short (see Modelling steps, step threshold). Both charges are taken with the fastest table edge (10 ps) and the lightest load, as signoff takes its own. `capacitance` is the larger of the rising and falling values.

| cell | pin | corner | rise, to 50% (fF) | rise, full swing (fF) | rise written (fF) | fall, to 50% (fF) | fall, full swing (fF) | fall written (fF) |
|---|---|---|---|---|---|---|---|---|
| `edpal_gdif1_1` | A | tt_025C_1v80 | 1.6109 | 2.1672 | 2.1672 | 1.5611 | 2.1666 | 2.1666 |
| `edpal_gdif1_1` | B | tt_025C_1v80 | 0.5936 | 2.612 | 2.612 | 1.4363 | 2.1441 | 2.1441 |
| `edpal_inv_1` | A | tt_025C_1v80 | 1.6077 | 2.1692 | 2.1692 | 1.5593 | 2.1681 | 2.1681 |
| `edpal_npmux2_1` | A0 | tt_025C_1v80 | 1.3236 | 3.1829 | 3.1829 | 0.3939 | 8.2021 | 8.2021 |
| `edpal_npmux2_1` | A1 | tt_025C_1v80 | 1.3513 | 3.2084 | 3.2084 | 0.4339 | 8.1628 | 8.1628 |
| `edpal_npmux2_1` | S | tt_025C_1v80 | 1.5827 | 2.4794 | 2.4794 | 1.8005 | 2.4802 | 2.4802 |
| `edpal_rinv_1` | A | tt_025C_1v80 | 2.7412 | 5.3845 | 5.3845 | 1.9347 | 3.9946 | 3.9946 |
| `edpal_tgmux2_1` | A0 | tt_025C_1v80 | 1.4258 | 3.1458 | 3.1458 | 1.0847 | 3.1459 | 3.1459 |
| `edpal_tgmux2_1` | A1 | tt_025C_1v80 | 1.4054 | 3.128 | 3.128 | 1.071 | 3.1283 | 3.1283 |
| `edpal_tgmux2_1` | S | tt_025C_1v80 | 2.0756 | 3.5116 | 3.5116 | 2.0797 | 3.5116 | 3.5116 |
| `edpal_gdif1_1` | A | ss_100C_1v60 | 1.5858 | 2.1338 | 2.1338 | 1.5241 | 2.1335 | 2.1335 |
| `edpal_gdif1_1` | B | ss_100C_1v60 | 0.6396 | 2.837 | 2.837 | 1.3995 | 2.2437 | 2.2437 |
| `edpal_inv_1` | A | ss_100C_1v60 | 1.583 | 2.1359 | 2.1359 | 1.5226 | 2.135 | 2.135 |
| `edpal_npmux2_1` | A0 | ss_100C_1v60 | 1.0781 | 3.0478 | 3.0478 | 0.416 | 8.5455 | 8.5455 |
| `edpal_npmux2_1` | A1 | ss_100C_1v60 | 1.1022 | 3.0765 | 3.0765 | 0.4517 | 8.491 | 8.491 |
| `edpal_npmux2_1` | S | ss_100C_1v60 | 1.5379 | 2.39 | 2.39 | 1.7302 | 2.3909 | 2.3909 |
| `edpal_rinv_1` | A | ss_100C_1v60 | 2.5552 | 5.3673 | 5.3673 | 1.8858 | 3.9498 | 3.9498 |
| `edpal_tgmux2_1` | A0 | ss_100C_1v60 | 1.1857 | 3.252 | 3.252 | 1.0618 | 3.2523 | 3.2523 |
| `edpal_tgmux2_1` | A1 | ss_100C_1v60 | 1.1572 | 3.234 | 3.234 | 1.0376 | 3.2345 | 3.2345 |
| `edpal_tgmux2_1` | S | ss_100C_1v60 | 2.0402 | 3.3923 | 3.3923 | 2.0201 | 3.3924 | 3.3924 |

## Through-arcs

A pass input (A0 and A1 of `edpal_tgmux2_1`, A0 and A1 of `edpal_npmux2_1`, and B of `edpal_gdif1_1`) drives diffusion, so its driver also charges whatever the pass device connects to it. The tables of such an arc are taken like every other arc, from an ideal source with the stated driver's edge at the pass input, so that they agree with signoff's re-simulation and hold no back-loading. A second bench puts a real `edpal_inv_1` in front of the pass input, with the stated edge at the inverter's input, and shows what the tables leave out.

The slew at the pass input grows with the load behind the pass device, because the inverter charges that load too. The driven input can also ring back across a threshold as the pass device opens, so each of its crossings is taken at the last time it passes, and a point whose input has not settled within 10% of its rail is refused. The table below gives both edges of the first pass input.

`edpal_gdif1_1` at tt_025C_1v80, slew at the pass input (ps):

| edge | slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|---|
| rise | 20.0 | 39.0 | 69.7 | 592.7 |
| rise | 80.0 | 60.0 | 114.9 | 613.1 |
| rise | 300.0 | 116.7 | 230.1 | 751.7 |
| rise | 1000.0 | 227.1 | 448.0 | 1343.4 |
| fall | 20.0 | 24.3 | 41.3 | 240.9 |
| fall | 80.0 | 33.4 | 53.7 | 245.0 |
| fall | 300.0 | 60.7 | 88.6 | 304.7 |
| fall | 1000.0 | 122.7 | 164.9 | 462.7 |

`edpal_npmux2_1` at tt_025C_1v80, slew at the pass input (ps):

| edge | slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|---|
| rise | 20.0 | 41.2 | 41.8 | 42.1 |
| rise | 80.0 | 50.6 | 51.1 | 51.3 |
| rise | 300.0 | 86.5 | 86.2 | 86.3 |
| rise | 1000.0 | 164.6 | 161.2 | 160.3 |
| fall | 20.0 | 18.1 | 18.1 | 18.1 |
| fall | 80.0 | 41.0 | 41.1 | 41.3 |
| fall | 300.0 | 154.2 | 154.2 | 154.1 |
| fall | 1000.0 | 391.4 | 390.8 | 389.4 |

`edpal_tgmux2_1` at tt_025C_1v80, slew at the pass input (ps):

| edge | slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|---|
| rise | 20.0 | 39.0 | 96.5 | 1029.5 |
| rise | 80.0 | 51.0 | 103.1 | 1013.8 |
| rise | 300.0 | 92.6 | 142.1 | 989.3 |
| rise | 1000.0 | 184.3 | 254.8 | 1058.1 |
| fall | 20.0 | 29.2 | 74.1 | 763.5 |
| fall | 80.0 | 42.5 | 93.6 | 778.7 |
| fall | 300.0 | 84.7 | 165.2 | 846.6 |
| fall | 1000.0 | 167.5 | 320.0 | 1152.8 |

`edpal_gdif1_1` at ss_100C_1v60, slew at the pass input (ps):

| edge | slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|---|
| rise | 20.0 | 47.8 | 69.1 | 374.7 |
| rise | 80.0 | 71.6 | 123.7 | 394.3 |
| rise | 300.0 | 140.8 | 263.3 | 693.1 |
| rise | 1000.0 | 282.2 | 547.9 | 1469.8 |
| fall | 20.0 | 39.3 | 75.4 | 547.6 |
| fall | 80.0 | 48.1 | 85.3 | 551.0 |
| fall | 300.0 | 79.6 | 121.2 | 580.3 |
| fall | 1000.0 | 156.0 | 210.5 | 709.8 |

`edpal_npmux2_1` at ss_100C_1v60, slew at the pass input (ps):

| edge | slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|---|
| rise | 20.0 | 47.7 | 48.5 | 48.8 |
| rise | 80.0 | 57.0 | 57.6 | 57.9 |
| rise | 300.0 | 92.8 | 93.0 | 93.1 |
| rise | 1000.0 | 179.5 | 179.4 | 179.5 |
| fall | 20.0 | 27.1 | 27.1 | 27.1 |
| fall | 80.0 | 40.8 | 40.9 | 40.9 |
| fall | 300.0 | 142.4 | 142.3 | 142.4 |
| fall | 1000.0 | 450.7 | 450.6 | 449.6 |

`edpal_tgmux2_1` at ss_100C_1v60, slew at the pass input (ps):

| edge | slew at the driver's input (ps) | load 0.5 fF | load 10.0 fF | load 150.0 fF |
|---|---|---|---|---|
| rise | 20.0 | 46.4 | 100.4 | 934.2 |
| rise | 80.0 | 58.2 | 108.7 | 930.0 |
| rise | 300.0 | 103.2 | 149.2 | 926.6 |
| rise | 1000.0 | 218.3 | 271.0 | 1031.4 |
| fall | 20.0 | 41.4 | 75.5 | 685.0 |
| fall | 80.0 | 53.0 | 94.5 | 695.8 |
| fall | 300.0 | 92.4 | 154.4 | 746.8 |
| fall | 1000.0 | 201.5 | 302.5 | 1051.3 |

At one grid point (4 fF behind the pass device, 80 ps at the driver's input) the driven delay from the pass input's 50% point to the output's is compared with the table, read at the slew that the pass input showed.

| cell | corner | arc | slew at the pass input (ps) | driven (ps) | table (ps) | difference |
|---|---|---|---|---|---|---|
| `edpal_gdif1_1` | tt_025C_1v80 | B rise to Y | 85.4 | 79.0 | 76.9 | 2.8% |
| `edpal_gdif1_1` | tt_025C_1v80 | B fall to Y | 41.8 | 178.1 | 182.6 | -2.5% |
| `edpal_npmux2_1` | tt_025C_1v80 | A0 rise to Y | 50.9 | 212.8 | 216.4 | -1.7% |
| `edpal_npmux2_1` | tt_025C_1v80 | A0 fall to Y | 41.0 | 374.3 | 305.2 | 22.7% |
| `edpal_npmux2_1` | tt_025C_1v80 | A1 rise to Y | 48.5 | 231.7 | 235.9 | -1.8% |
| `edpal_npmux2_1` | tt_025C_1v80 | A1 fall to Y | 55.6 | 369.2 | 310.2 | 19.0% |
| `edpal_tgmux2_1` | tt_025C_1v80 | A0 rise to X | 69.5 | 45.1 | 46.6 | -3.3% |
| `edpal_tgmux2_1` | tt_025C_1v80 | A0 fall to X | 61.6 | 53.9 | 50.4 | 6.9% |
| `edpal_tgmux2_1` | tt_025C_1v80 | A1 rise to X | 67.3 | 50.2 | 51.5 | -2.4% |
| `edpal_tgmux2_1` | tt_025C_1v80 | A1 fall to X | 66.8 | 51.7 | 48.8 | 6.0% |
| `edpal_gdif1_1` | ss_100C_1v60 | B rise to Y | 94.5 | 109.8 | 99.1 | 10.8% |
| `edpal_gdif1_1` | ss_100C_1v60 | B fall to Y | 63.1 | 265.1 | 270.2 | -1.9% |
| `edpal_npmux2_1` | ss_100C_1v60 | A0 rise to Y | 57.3 | 1034.8 | 1037.7 | -0.3% |
| `edpal_npmux2_1` | ss_100C_1v60 | A0 fall to Y | 40.8 | 577.6 | 425.2 | 35.8% |
| `edpal_npmux2_1` | ss_100C_1v60 | A1 rise to Y | 55.1 | 1064.6 | 1067.3 | -0.3% |
| `edpal_npmux2_1` | ss_100C_1v60 | A1 fall to Y | 48.5 | 568.9 | 421.8 | 34.9% |
| `edpal_tgmux2_1` | ss_100C_1v60 | A0 rise to X | 76.8 | 95.7 | 90.2 | 6.1% |
| `edpal_tgmux2_1` | ss_100C_1v60 | A0 fall to X | 68.8 | 97.7 | 85.8 | 13.8% |
| `edpal_tgmux2_1` | ss_100C_1v60 | A1 rise to X | 73.8 | 101.9 | 94.6 | 7.7% |
| `edpal_tgmux2_1` | ss_100C_1v60 | A1 fall to X | 73.6 | 93.4 | 82.8 | 12.7% |

A falling pass input of `edpal_npmux2_1` must also sink the keeper's current until Y has risen, which the ideal source does without effort, so the driven fall is the slower one there.

Static timing adds the driver's arc into the pass pin's capacitance and the pass arc at the driver's output slew. It leaves out the driver's share of charging the load behind the pass device, so it reads short as the load grows. The table below gives, at each corner, the largest bench load at which that sum stays within 10% of the driven path (80 ps at the driver's input). An error here is the sum less the driven path, over the driven path, so a positive error is pessimistic. The full-swing pin capacitance makes the sum read long at the lightest loads. These are path figures of one driver and one pass stage. They no longer set the Liberty `max_capacitance` of a pass output, which comes from the chain bench (see Chain bench).

| cell | corner | output | largest load with the path within 10% (fF) | worst error at that load | worst error at the next load |
|---|---|---|---|---|---|
| `edpal_gdif1_1` | tt_025C_1v80 | Y | none | no load passes | 22.9% at 0.5 fF |
| `edpal_npmux2_1` | tt_025C_1v80 | Y | 150.0 | -6.5% | none beyond |
| `edpal_tgmux2_1` | tt_025C_1v80 | X | none | no load passes | 15.7% at 0.5 fF |
| `edpal_gdif1_1` | ss_100C_1v60 | Y | none | no load passes | 22.5% at 0.5 fF |
| `edpal_npmux2_1` | ss_100C_1v60 | Y | 150.0 | -9.0% | none beyond |
| `edpal_tgmux2_1` | ss_100C_1v60 | X | none | no load passes | 16.7% at 0.5 fF |

## Chain bench

The chain bench (`make chains-sta`) checks the Liberty files on rings of extracted cells. Each ring is closed through an enabling `edpal_tgmux2_1` whose S is EN and whose A0 is on VGND, so the ring oscillates once EN rises. Every net of a ring carries the same lumped capacitance, in turn 0, 1, 3, and 6 fF. ngspice gives the period as the mean of 5 cycles after 2 start-up cycles. OpenSTA times 4 unrolled copies of each ring, with every net loaded as in the ring. The loop delay is the arrival at the first stage's input of copy 3 less that of copy 2, once for a rising and once for a falling start. The error is the period over the sum of the two loop delays, less one, so it is positive where OpenSTA reads short.

A case passes within 10% either way. Beyond that it reads short (OpenSTA optimistic) or long (pessimistic), and a ring that shows fewer than 5 cycles after start-up has stalled. The goal is 5%.

OpenSTA still merges the output slew of an arc from a pin held by case analysis. With B tied high this makes the gdif1_1_a ring read long by more than 10% at every load (step tied_arcs under Modelling steps), so the bench disables the arcs from every tied pin with `set_disable_timing`.

A listed ring shows a use of the cells. Its errors are reported, but it never sets a limit.

| ring | stages | made of | listed |
|---|---|---|---|
| inv_1 | 10 | the enabling `edpal_tgmux2_1`, then 9 `edpal_inv_1` | no |
| tgmux2_1 | 14 | 7 stages of edpal_inv_1 into A1 of edpal_tgmux2_1, the first of them the enabling one | no |
| gdif1_1_a | 10 | gdif1_1 through A with B on a supply-strength net (VPWR) | no |
| gdif1_1_a_held | 10 | gdif1_1 through A with each B from its own edpal_inv_1 held high, as a mapped design ties it | yes |
| npmux2_1 | 8 | 5 edpal_npmux2_1 through A0 (S and A1 low), each driving the next one's A0 | no |
| rinv_1 | 10 | the enabling `edpal_tgmux2_1`, then 8 `edpal_rinv_1` and 1 `edpal_inv_1` | no |

At tt_025C_1v80:

| ring | load (fF) | cycles | period (ns) | OpenSTA rise + fall (ns) | error | verdict | within the 5% goal |
|---|---|---|---|---|---|---|---|
| inv_1 | 0 | 5 | 0.7996 | 0.4301 + 0.4134 = 0.8436 | -5.21% | pass | no |
| inv_1 | 1 | 5 | 1.0258 | 0.5403 + 0.5191 = 1.0594 | -3.17% | pass | yes |
| inv_1 | 3 | 5 | 1.4755 | 0.7662 + 0.7340 = 1.5002 | -1.65% | pass | yes |
| inv_1 | 6 | 5 | 2.1478 | 1.0962 + 1.0525 = 2.1487 | -0.04% | pass | yes |
| tgmux2_1 | 0 | 5 | 1.3505 | 0.6721 + 0.6612 = 1.3333 | +1.29% | pass | yes |
| tgmux2_1 | 1 | 5 | 1.7635 | 0.8320 + 0.8189 = 1.6509 | +6.82% | pass | no |
| tgmux2_1 | 3 | 5 | 2.5880 | 1.1434 + 1.1256 = 2.2690 | +14.06% | short | no |
| tgmux2_1 | 6 | 5 | 3.8234 | 1.6109 + 1.5850 = 3.1959 | +19.64% | short | no |
| gdif1_1_a | 0 | 5 | 0.7970 | 0.4287 + 0.4120 = 0.8407 | -5.21% | pass | no |
| gdif1_1_a | 1 | 5 | 1.0225 | 0.5385 + 0.5172 = 1.0558 | -3.15% | pass | yes |
| gdif1_1_a | 3 | 5 | 1.4708 | 0.7636 + 0.7314 = 1.4951 | -1.62% | pass | yes |
| gdif1_1_a | 6 | 5 | 2.1410 | 1.0928 + 1.0490 = 2.1418 | -0.04% | pass | yes |
| gdif1_1_a_held | 0 | 5 | 1.0869 | 0.4287 + 0.4120 = 0.8407 | +29.28% | short | no |
| gdif1_1_a_held | 1 | 5 | 1.4008 | 0.5385 + 0.5172 = 1.0558 | +32.68% | short | no |
| gdif1_1_a_held | 3 | 5 | 2.0228 | 0.7636 + 0.7314 = 1.4951 | +35.30% | short | no |
| gdif1_1_a_held | 6 | 5 | 2.9506 | 1.0928 + 1.0490 = 2.1418 | +37.76% | short | no |
| npmux2_1 | 0 | 5 | 3.2515 | 1.9923 + 1.8277 = 3.8200 | -14.88% | long | no |
| npmux2_1 | 1 | 5 | 3.6301 | 2.1904 + 2.0032 = 4.1936 | -13.44% | long | no |
| npmux2_1 | 3 | 5 | 4.3600 | 2.5650 + 2.3241 = 4.8891 | -10.82% | long | no |
| npmux2_1 | 6 | 5 | 5.4124 | 3.1235 + 2.8061 = 5.9296 | -8.72% | pass | no |
| rinv_1 | 0 | 5 | 2.4441 | 0.9950 + 0.9654 = 1.9604 | +24.67% | short | no |
| rinv_1 | 1 | 5 | 2.7684 | 1.1083 + 1.0749 = 2.1832 | +26.80% | short | no |
| rinv_1 | 3 | 5 | 3.4176 | 1.3367 + 1.2951 = 2.6318 | +29.86% | short | no |
| rinv_1 | 6 | 5 | 4.3927 | 1.6942 + 1.6353 = 3.3295 | +31.93% | short | no |

At ss_100C_1v60:

| ring | load (fF) | cycles | period (ns) | OpenSTA rise + fall (ns) | error | verdict | within the 5% goal |
|---|---|---|---|---|---|---|---|
| inv_1 | 0 | 5 | 1.2439 | 0.6819 + 0.6406 = 1.3225 | -5.95% | pass | no |
| inv_1 | 1 | 5 | 1.5911 | 0.8610 + 0.8071 = 1.6681 | -4.62% | pass | yes |
| inv_1 | 3 | 5 | 2.2827 | 1.2086 + 1.1361 = 2.3447 | -2.65% | pass | yes |
| inv_1 | 6 | 5 | 3.3178 | 1.7325 + 1.6292 = 3.3616 | -1.31% | pass | yes |
| tgmux2_1 | 0 | 5 | 2.2839 | 1.2218 + 1.1859 = 2.4077 | -5.14% | pass | no |
| tgmux2_1 | 1 | 5 | 2.9620 | 1.5069 + 1.4610 = 2.9679 | -0.20% | pass | yes |
| tgmux2_1 | 3 | 5 | 4.3168 | 2.0494 + 1.9902 = 4.0396 | +6.86% | pass | no |
| tgmux2_1 | 6 | 5 | 6.3477 | 2.9095 + 2.8257 = 5.7351 | +10.68% | short | no |
| gdif1_1_a | 0 | 5 | 1.2407 | 0.6801 + 0.6388 = 1.3190 | -5.94% | pass | no |
| gdif1_1_a | 1 | 5 | 1.5870 | 0.8588 + 0.8049 = 1.6637 | -4.61% | pass | yes |
| gdif1_1_a | 3 | 5 | 2.2771 | 1.2058 + 1.1332 = 2.3389 | -2.64% | pass | yes |
| gdif1_1_a | 6 | 5 | 3.3098 | 1.7283 + 1.6248 = 3.3531 | -1.29% | pass | yes |
| gdif1_1_a_held | 0 | 5 | 1.6743 | 0.6801 + 0.6388 = 1.3190 | +26.94% | short | no |
| gdif1_1_a_held | 1 | 5 | 2.1466 | 0.8588 + 0.8049 = 1.6637 | +29.03% | short | no |
| gdif1_1_a_held | 3 | 5 | 3.0844 | 1.2058 + 1.1332 = 2.3389 | +31.87% | short | no |
| gdif1_1_a_held | 6 | 5 | 4.4847 | 1.7283 + 1.6248 = 3.3531 | +33.75% | short | no |
| npmux2_1 | 0 | 5 | 8.2855 | 5.7361 + 6.0197 = 11.7558 | -29.52% | long | no |
| npmux2_1 | 1 | 5 | 9.1533 | 6.1730 + 6.4682 = 12.6411 | -27.59% | long | no |
| npmux2_1 | 3 | 5 | 10.7716 | 6.9485 + 7.2539 = 14.2024 | -24.16% | long | no |
| npmux2_1 | 6 | 5 | 13.0265 | 8.0930 + 8.4032 = 16.4962 | -21.03% | long | no |
| rinv_1 | 0 | 5 | 4.0417 | 1.7052 + 1.6166 = 3.3218 | +21.67% | short | no |
| rinv_1 | 1 | 5 | 4.5882 | 1.9065 + 1.8061 = 3.7126 | +23.58% | short | no |
| rinv_1 | 3 | 5 | 5.6815 | 2.3160 + 2.1932 = 4.5092 | +26.00% | short | no |
| rinv_1 | 6 | 5 | 7.3217 | 2.9217 + 2.7568 = 5.6785 | +28.94% | short | no |

The load on a pass output (X of `edpal_tgmux2_1`, Y of `edpal_npmux2_1`, and Y of `edpal_gdif1_1`) is its net's capacitance plus the pin capacitance of the stage that reads it. Its chain limit is the largest such load, counted up from the lightest, below the first at which a ring that is not listed reads short or stalls. The case that cut it is named by its ring, its load on every net and its error. The limits are committed in `tech/load_limits.yaml` by `make chains-sta WRITE=1`. `make lib` writes the Liberty `max_capacitance` as the chain limit, raised to the floor, then cut by the stated-level limit (see Stated swing) and by the largest table load. The floor is the reader's pin capacitance plus 1 fF of wire. `edpal_inv_1` A reads X of `edpal_tgmux2_1` and Y of `edpal_npmux2_1`. `edpal_rinv_1` A reads Y of `edpal_gdif1_1`. Where the lightest load already cuts, there is no chain limit and the floor is written.

| output | corner | chain limit (fF) | cut by | floor (fF) | stated-level limit (fF) | written max_capacitance (fF) |
|---|---|---|---|---|---|---|
| `edpal_tgmux2_1` X | tt_025C_1v80 | 3.1692 | tgmux2_1 3 fF +14.1% | 3.1692 | none | 3.1692 |
| `edpal_tgmux2_1` X | ss_100C_1v60 | 5.1359 | rinv_1 0 fF +21.7% | 3.1359 | none | 5.1359 |
| `edpal_npmux2_1` Y | tt_025C_1v80 | 14.2021 | nothing | 3.1692 | 10.0000 | 10.0000 |
| `edpal_npmux2_1` Y | ss_100C_1v60 | 14.5455 | nothing | 3.1359 | 4.0000 | 4.0000 |
| `edpal_gdif1_1` Y | tt_025C_1v80 | 8.1692 | nothing | 6.3845 | 10.0000 | 8.1692 |
| `edpal_gdif1_1` Y | ss_100C_1v60 | 8.1359 | nothing | 6.3673 | 25.0000 | 8.1359 |

The chain bench ran for 273.6 s.

## Modelling steps

`make chains-steps` times the chain bench's rings again in OpenSTA under each modelling step, against the ngspice periods of `make chains-sta`. A step changes one thing in the Liberty files. The ramp step takes them from a second characterisation with a straight ramp as the input edge (`build/ramp/lib`). The error is that of the chain bench, in percent.

| step | description |
|---|---|
| full | full-swing charge on every pin (written) |
| threshold | charge to the 50% point, never below the full-swing charge over 1.33 (the previous definition) |
| pass_133 | full-swing charge, pass inputs at 1.33 times it, as a range with that upper end gives in max analysis |
| keeper_133 | full-swing charge, A of edpal_rinv_1 at 1.33 times it, because its keeper loads the driver |
| ramp | full-swing charge, tables characterised with a straight ramp in place of the edpal_inv_1 edge |
| tied_arcs | full-swing charge, with the arcs from tied pins left to OpenSTA's case analysis |

| ring | corner | load (fF) | full | threshold | pass_133 | keeper_133 | ramp | tied_arcs |
|---|---|---|---|---|---|---|---|---|
| inv_1 | tt_025C_1v80 | 0 | -5.21 | +10.23 | -7.64 | -5.21 | +6.41 | -5.65 |
| inv_1 | tt_025C_1v80 | 1 | -3.17 | +9.54 | -5.13 | -3.17 | +8.58 | -3.32 |
| inv_1 | tt_025C_1v80 | 3 | -1.65 | +7.10 | -3.14 | -1.65 | +10.63 | -1.65 |
| inv_1 | tt_025C_1v80 | 6 | -0.04 | +5.95 | -1.11 | -0.04 | +13.25 | -0.04 |
| tgmux2_1 | tt_025C_1v80 | 0 | +1.29 | +19.65 | -11.25 | +1.29 | +14.24 | +0.93 |
| tgmux2_1 | tt_025C_1v80 | 1 | +6.82 | +22.96 | -3.47 | +6.82 | +20.97 | +6.82 |
| tgmux2_1 | tt_025C_1v80 | 3 | +14.06 | +25.54 | +5.60 | +14.06 | +29.63 | +14.06 |
| tgmux2_1 | tt_025C_1v80 | 6 | +19.64 | +28.29 | +12.82 | +19.64 | +35.84 | +19.64 |
| gdif1_1_a | tt_025C_1v80 | 0 | -5.21 | +10.21 | -7.65 | -5.21 | +6.45 | -37.15 |
| gdif1_1_a | tt_025C_1v80 | 1 | -3.15 | +9.54 | -5.13 | -3.15 | +8.63 | -36.11 |
| gdif1_1_a | tt_025C_1v80 | 3 | -1.62 | +7.12 | -3.12 | -1.62 | +10.67 | -35.64 |
| gdif1_1_a | tt_025C_1v80 | 6 | -0.04 | +5.95 | -1.11 | -0.04 | +13.29 | -35.06 |
| gdif1_1_a_held | tt_025C_1v80 | 0 | +29.28 | +50.31 | +25.95 | +29.28 | +45.17 | -15.10 |
| gdif1_1_a_held | tt_025C_1v80 | 1 | +32.68 | +50.07 | +29.97 | +32.68 | +48.82 | -13.05 |
| gdif1_1_a_held | tt_025C_1v80 | 3 | +35.30 | +47.32 | +33.23 | +35.30 | +52.20 | -11.72 |
| gdif1_1_a_held | tt_025C_1v80 | 6 | +37.76 | +46.01 | +36.28 | +37.76 | +56.12 | -10.63 |
| npmux2_1 | tt_025C_1v80 | 0 | -14.88 | -4.56 | -24.31 | -14.88 | -6.61 | -14.89 |
| npmux2_1 | tt_025C_1v80 | 1 | -13.44 | -3.86 | -21.79 | -13.44 | -4.98 | -13.44 |
| npmux2_1 | tt_025C_1v80 | 3 | -10.82 | -3.12 | -18.24 | -10.82 | -2.04 | -10.82 |
| npmux2_1 | tt_025C_1v80 | 6 | -8.72 | -2.42 | -15.14 | -8.72 | +0.50 | -8.72 |
| rinv_1 | tt_025C_1v80 | 0 | +24.67 | +42.28 | +22.94 | +9.66 | +40.75 | +24.53 |
| rinv_1 | tt_025C_1v80 | 1 | +26.80 | +42.10 | +25.36 | +12.62 | +43.00 | +26.80 |
| rinv_1 | tt_025C_1v80 | 3 | +29.86 | +42.82 | +28.64 | +17.19 | +46.53 | +29.86 |
| rinv_1 | tt_025C_1v80 | 6 | +31.93 | +42.53 | +30.90 | +21.92 | +49.79 | +31.93 |
| inv_1 | ss_100C_1v60 | 0 | -5.95 | +9.41 | -8.63 | -5.94 | +7.75 | -6.13 |
| inv_1 | ss_100C_1v60 | 1 | -4.62 | +8.07 | -6.74 | -4.62 | +10.35 | -4.62 |
| inv_1 | ss_100C_1v60 | 3 | -2.65 | +5.39 | -4.25 | -2.64 | +13.47 | -2.65 |
| inv_1 | ss_100C_1v60 | 6 | -1.31 | +4.85 | -2.49 | -1.30 | +14.83 | -1.31 |
| tgmux2_1 | ss_100C_1v60 | 0 | -5.14 | +12.35 | -16.48 | -5.14 | +13.70 | -5.14 |
| tgmux2_1 | ss_100C_1v60 | 1 | -0.20 | +14.60 | -9.52 | -0.20 | +21.03 | -0.20 |
| tgmux2_1 | ss_100C_1v60 | 3 | +6.86 | +17.61 | -1.19 | +6.86 | +28.28 | +6.86 |
| tgmux2_1 | ss_100C_1v60 | 6 | +10.68 | +18.91 | +4.40 | +10.68 | +34.02 | +10.68 |
| gdif1_1_a | ss_100C_1v60 | 0 | -5.94 | +9.41 | -8.63 | -5.94 | +7.79 | -37.26 |
| gdif1_1_a | ss_100C_1v60 | 1 | -4.61 | +8.08 | -6.73 | -4.61 | +10.37 | -36.85 |
| gdif1_1_a | ss_100C_1v60 | 3 | -2.64 | +5.39 | -4.25 | -2.64 | +13.50 | -35.77 |
| gdif1_1_a | ss_100C_1v60 | 6 | -1.29 | +4.86 | -2.48 | -1.29 | +14.86 | -35.49 |
| gdif1_1_a_held | ss_100C_1v60 | 0 | +26.94 | +47.65 | +23.30 | +26.94 | +45.46 | -16.14 |
| gdif1_1_a_held | ss_100C_1v60 | 1 | +29.03 | +46.19 | +26.16 | +29.03 | +49.29 | -14.99 |
| gdif1_1_a_held | ss_100C_1v60 | 3 | +31.87 | +42.75 | +29.70 | +31.87 | +53.73 | -13.27 |
| gdif1_1_a_held | ss_100C_1v60 | 6 | +33.75 | +42.08 | +32.14 | +33.75 | +55.63 | -12.70 |
| npmux2_1 | ss_100C_1v60 | 0 | -29.52 | -21.81 | -36.53 | -29.52 | -24.67 | -29.52 |
| npmux2_1 | ss_100C_1v60 | 1 | -27.59 | -20.18 | -33.82 | -27.59 | -22.32 | -27.59 |
| npmux2_1 | ss_100C_1v60 | 3 | -24.16 | -18.32 | -29.92 | -24.16 | -18.21 | -24.16 |
| npmux2_1 | ss_100C_1v60 | 6 | -21.03 | -15.98 | -26.38 | -21.03 | -14.27 | -21.03 |
| rinv_1 | ss_100C_1v60 | 0 | +21.67 | +38.66 | +19.98 | +6.70 | +42.85 | +21.67 |
| rinv_1 | ss_100C_1v60 | 1 | +23.58 | +38.78 | +22.13 | +9.48 | +45.46 | +23.58 |
| rinv_1 | ss_100C_1v60 | 3 | +26.00 | +38.90 | +24.72 | +14.16 | +49.32 | +26.00 |
| rinv_1 | ss_100C_1v60 | 6 | +28.94 | +38.73 | +27.92 | +19.51 | +53.40 | +28.94 |

The full-swing charge is written for every pin, because it gives smaller errors than the charge to the 50% point on the inv_1, gdif1_1 and tgmux2_1 rings at both corners. The straight ramp moves the error of every ring towards short, where OpenSTA is optimistic, and gives larger errors than the `edpal_inv_1` edge on every ring but npmux2_1, so the edge stays. This settles the choice of the stated edge (see The stated driver). Pass inputs at 1.33 times their charge trade a pessimistic tgmux2_1 ring at light load for a higher limit, and are not written. With the arcs from tied pins left to OpenSTA's case analysis, the gdif1_1_a ring reads long by more than 10% at every load.

A capacitance range on the pass inputs was tried as well. A scratch run of `signoff run --only liberty,arcs` with `rise_capacitance_range` and `fall_capacitance_range` on A0 and A1 of `edpal_tgmux2_1`, the upper end at 1.3 and at 3 times the capacitance, passed both checks with items identical to the run without ranges, because signoff's arcs check compares only `capacitance`, `rise_capacitance` and `fall_capacitance`. OpenSTA 3.1.0 on this machine takes the upper end of a range in max analysis and the lower end in min analysis. A range end would therefore be a figure that signoff never checks, and none is written.

`tests/test_receiver_capacitance.py` shows that this machine's OpenSTA leaves the driver's delay unchanged when `receiver_capacitance` tables are added, under every delay calculator.

The modelling steps ran for 6.8 s, not counting the characterisation with the straight ramp.

## Stated swing

An output can state its swing in `signoff/edpal.toml` (`levels` and `step_ns`), as a highest low and a lowest high that it must reach within the settle time after the input edge ends. The Liberty files carry the levels as an `output_voltage` group. Every arc into such an output reads the output's level at the settle time, and at each load the highest level of the falling arcs and the lowest level of the rising arcs are kept over every side state and input slew. A heavier load settles more slowly, so every output that states levels (Y of `edpal_npmux2_1` within 2.0 ns and Y of `edpal_gdif1_1` within 2.0 ns) is limited to the loads at which it reaches them within its settle time. Its Liberty `max_capacitance` is the largest table load, counted up from the lightest, below the first load at which the low lies above the highest low or the high lies below the lowest high. Where the lightest load already misses, the lightest load is written.

`edpal_gdif1_1` passes B to Y through its pfet when A is low, so a low B gives Y a weak low near the pfet's body-affected threshold, which keeps creeping down. The falling B arc stops above 20% of the supply, so its table slew is that of the straight ramp through the edge's 80% and 50% points (twice their interval).

| cell | output | corner | stated highest low (V) | stated lowest high (V) | settle time (ns) | low at the settle time by load | high at the settle time by load | load limit (fF) |
|---|---|---|---|---|---|---|---|---|
| `edpal_gdif1_1` | Y | tt_025C_1v80 | 0.78 | 1.75 | 2.0 | 0.5 fF: 0.661 V, 1.5 fF: 0.685 V, 4.0 fF: 0.719 V, 10.0 fF: 0.761 V, 25.0 fF: 0.819 V, 60.0 fF: 0.906 V, 150.0 fF: 1.069 V | 0.5 fF: 1.8 V, 1.5 fF: 1.8 V, 4.0 fF: 1.8 V, 10.0 fF: 1.8 V, 25.0 fF: 1.8 V, 60.0 fF: 1.795 V, 150.0 fF: 1.503 V | 10.0 |
| `edpal_npmux2_1` | Y | tt_025C_1v80 | 0.05 | 1.75 | 2.0 | 0.5 fF: 0.0 V, 1.5 fF: 0.0 V, 4.0 fF: 0.0 V, 10.0 fF: 0.0 V, 25.0 fF: 0.0 V, 60.0 fF: 0.0 V, 150.0 fF: 0.795 V | 0.5 fF: 1.8 V, 1.5 fF: 1.8 V, 4.0 fF: 1.8 V, 10.0 fF: 1.8 V, 25.0 fF: 1.712 V, 60.0 fF: 1.036 V, 150.0 fF: 0.419 V | 10.0 |
| `edpal_gdif1_1` | Y | ss_100C_1v60 | 0.78 | 1.55 | 2.0 | 0.5 fF: 0.567 V, 1.5 fF: 0.595 V, 4.0 fF: 0.635 V, 10.0 fF: 0.687 V, 25.0 fF: 0.757 V, 60.0 fF: 0.856 V, 150.0 fF: 1.022 V | 0.5 fF: 1.6 V, 1.5 fF: 1.6 V, 4.0 fF: 1.6 V, 10.0 fF: 1.6 V, 25.0 fF: 1.6 V, 60.0 fF: 1.581 V, 150.0 fF: 1.17 V | 25.0 |
| `edpal_npmux2_1` | Y | ss_100C_1v60 | 0.05 | 1.55 | 2.0 | 0.5 fF: 0.0 V, 1.5 fF: 0.0 V, 4.0 fF: 0.0 V, 10.0 fF: 0.084 V, 25.0 fF: 0.928 V, 60.0 fF: 1.232 V, 150.0 fF: 1.427 V | 0.5 fF: 1.6 V, 1.5 fF: 1.6 V, 4.0 fF: 1.6 V, 10.0 fF: 1.595 V, 25.0 fF: 1.35 V, 60.0 fF: 0.665 V, 150.0 fF: 0.263 V | 4.0 |

## Receiver margin

`edpal_rinv_1` receives the weak low. Its switching point sits above the stated highest low, and its keeper pulls the input to VGND once Y has risen, which ends the static current. The margin deck (`make margin`) runs the schematics at all five of the kit's corners. The weak low is taken 2 ns after B's 50% point, with the keeper's gate held at VGND so that the keeper cannot pull the level down and hide it. The Liberty arcs read a stated level the settle time after the input edge ends, later than this, so the deck reads the weak low where it is still higher. `tests/test_margin.py` repeats the tt weak low on a second simulation of the gdif1_1 and rinv_1 devices alone. The rising level is taken with the keeper held on, B driven by an `edpal_inv_1`, as the input must climb past the switching point against it. Each margin must be at least 0.1 V, and the measured weak low must reach the stated 0.78 V.

| corner | weak low (V) | switching point (V) | low margin (V) | rising level (V) | high margin (V) | result |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.687 | 0.889 | 0.109 | 1.237 | 0.348 | pass |
| ss_100C_1v60 | 0.587 | 0.885 | 0.105 | 1.263 | 0.378 | pass |
| ff_n40C_1v95 | 0.753 | 0.883 | 0.103 | 0.870 | -0.013 | miss high |
| sf_025C_1v80 | 0.779 | 0.751 | -0.029 | 0.957 | 0.207 | miss low |
| fs_025C_1v80 | 0.588 | 1.029 | 0.249 | 1.368 | 0.340 | pass |

The kit's sf section has the faster nfet and the slower pfet, which lowers the receiver's switching point and raises the weak low at once, and fs the reverse.

The deck runs again with `edpal_rinv_1` read from the netlist that `signoff extract` writes, with its wire resistance and capacitance, and is judged in the same way. `edpal_gdif1_1` and `edpal_inv_1` stay on their schematics in that run.

| corner | weak low (V) | switching point (V) | low margin (V) | rising level (V) | high margin (V) | result |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.708 | 0.888 | 0.108 | 1.258 | 0.369 | pass |
| ss_100C_1v60 | 0.613 | 0.884 | 0.104 | 1.269 | 0.384 | pass |
| ff_n40C_1v95 | 0.772 | 0.882 | 0.102 | 0.952 | 0.071 | miss high |
| sf_025C_1v80 | 0.794 | 0.750 | -0.030 | 1.004 | 0.254 | miss low and stated low |
| fs_025C_1v80 | 0.605 | 1.028 | 0.248 | 1.381 | 0.353 | pass |

## Receiver sizing

The receiver sizing sweep (`make receiver`) runs a fixed list of `edpal_rinv_1` schematics through the margin deck at all five corners. Each point sets MN, the MP fingers and the length of the 0.42 um keeper MK, and its width in sites is that of the ndiff row from the template rules. A point can be chosen only if it fits the cell's 5 sites and meets both margins and the stated low at tt_025C_1v80 and ss_100C_1v60. Among those, the points whose weak low meets the stated low at all five corners come first, because a receiver that lifts the weak low over it makes the source's stated swing false. Then the greatest least margin over the five corners wins, then fewer sites. Points wider than 5 sites are never chosen, and are listed to show what more area would buy.

| point | sites | least low margin (V) | least high margin (V) | corners missed | chosen |
|---|---|---|---|---|---|
| MN 0.37/0.15, MP 1x0.94, MK 0.42/1 | 5 | -0.059 | -0.002 | tt_025C_1v80 (low), ff_n40C_1v95 (low and high), sf_025C_1v80 (low) | no |
| MN 0.37/0.15, MP 1x0.94, MK 0.42/1.025 | 5 | -0.059 | 0.027 | tt_025C_1v80 (low), ff_n40C_1v95 (low and high), sf_025C_1v80 (low) | no |
| MN 0.37/0.155, MP 1x0.94, MK 0.42/1.02 | 5 | -0.045 | 0.008 | tt_025C_1v80 (low), ff_n40C_1v95 (low and high), sf_025C_1v80 (low) | no |
| MN 0.37/0.16, MP 1x0.94, MK 0.42/1.015 | 5 | -0.030 | -0.011 | ff_n40C_1v95 (high), sf_025C_1v80 (low) | no |
| MN 0.37/0.165, MP 1x0.94, MK 0.42/1.01 | 5 | -0.015 | -0.029 | ff_n40C_1v95 (high), sf_025C_1v80 (low and stated low) | no |
| MN 0.37/0.17, MP 1x0.94, MK 0.42/1.005 | 5 | 0.001 | -0.046 | ff_n40C_1v95 (high), sf_025C_1v80 (low and stated low) | no |
| MN 0.37/0.18, MP 1x0.94, MK 0.42/0.995 | 5 | 0.029 | -0.075 | ff_n40C_1v95 (high), sf_025C_1v80 (low and stated low) | no |
| MN 0.36/0.155, MP 1x0.94, MK 0.42/1.02 | 5 | -0.045 | 0.006 | ff_n40C_1v95 (low and high), sf_025C_1v80 (low) | no |
| MN 0.36/0.16, MP 1x0.94, MK 0.42/1.015 | 5 | -0.029 | -0.013 | ff_n40C_1v95 (high), sf_025C_1v80 (low) | yes |
| MN 0.37/0.15, MP 2x0.6, MK 0.42/1.025 | 5 | -0.055 | 0.001 | ff_n40C_1v95 (high), sf_025C_1v80 (low and stated low) | no |
| MN 0.37/0.16, MP 2x0.6, MK 0.42/1.015 | 5 | -0.027 | -0.035 | ff_n40C_1v95 (high), sf_025C_1v80 (low and stated low) | no |
| MN 0.37/0.15, MP 2x0.94, MK 0.42/1.025 | 5 | -0.008 | -0.035 | ff_n40C_1v95 (high), sf_025C_1v80 (low and stated low) | no |
| MN 0.37/0.18, MP 1x0.94, MK 0.42/1.455 | 6 | 0.029 | 0.412 | sf_025C_1v80 (low and stated low) | no |
| MN 0.37/0.18, MP 2x0.94, MK 0.42/1.455 | 6 | 0.073 | 0.358 | sf_025C_1v80 (low and stated low) | no |
| MN 0.37/0.18, MP 3x0.94, MK 0.42/1.455 | 6 | 0.098 | 0.327 | sf_025C_1v80 (low and stated low) | no |
| MN 0.42/0.5, MP 2x0.94, MK 0.42/1.64 | 7 | 0.114 | 0.403 | sf_025C_1v80 (stated low) | no |

## Pass multiplexer ratio

`edpal_npmux2_1` passes A0 or A1 through an nfet to its inner node N, and an inverter (nfet fingers MNRA, MNRB and MNRC, pfet MPR) restores N to Y. The nfet passes a high only to about a threshold below the supply, so the pfet keeper MPK, gated by Y, lifts N to VPWR once Y has fallen. The ratio deck (`make ratio`) runs the cell at all five of the kit's corners, once on its schematic and once on the netlist from `signoff extract`. The inner high must rise past the switching point of the restoring inverter. It is taken with the keeper held off, 2 ns after the pass input's edge, and the worse of the A0 and A1 paths counts. The pass nfet, behind an `edpal_inv_1` that holds its input low, must also pull N below that point against the keeper held on. This pulled-low level is read from the operating point, again on the worse of the two paths. The switching point is that of the restoring inverter inside the cell, found by sweeping A0 through the pass nfet with the keeper off, and `tests/test_ratio.py` requires it within 5 mV of a DC sweep of the restoring inverter alone at tt. Each margin must be at least 0.1 V at every corner. Y low and Y high are the cell's own output 2 ns after an edge on A0, with Y's Liberty `max_capacitance` on it. A corner with no Liberty file takes the greatest limit written.

The stated levels (those of Y in `signoff/edpal.toml`, the lowest high of N in `cells/edpal_npmux2_1/cell.yaml`) are judged at every corner.

On the schematic:

| corner | inner high (V) | switching point (V) | high margin (V) | pulled-low level (V) | low margin (V) | Y load (fF) | Y low (V) | Y high (V) | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.078 | 0.720 | 0.358 | 0.179 | 0.541 | 10 | 0.000 | 1.800 | pass |
| ss_100C_1v60 | 0.869 | 0.698 | 0.172 | 0.211 | 0.486 | 4 | 0.000 | 1.600 | pass |
| ff_n40C_1v95 | 1.230 | 0.733 | 0.497 | 0.157 | 0.576 | 10 | 0.000 | 1.950 | pass |
| sf_025C_1v80 | 1.177 | 0.615 | 0.561 | 0.125 | 0.490 | 10 | 0.000 | 1.800 | pass |
| fs_025C_1v80 | 0.969 | 0.823 | 0.146 | 0.259 | 0.565 | 10 | 0.000 | 1.800 | miss stated N high |

On the extracted netlist:

| corner | inner high (V) | switching point (V) | high margin (V) | pulled-low level (V) | low margin (V) | Y load (fF) | Y low (V) | Y high (V) | result |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.059 | 0.720 | 0.339 | 0.188 | 0.531 | 10 | 0.000 | 1.799 | pass |
| ss_100C_1v60 | 0.831 | 0.697 | 0.133 | 0.216 | 0.482 | 4 | 0.000 | 1.600 | pass |
| ff_n40C_1v95 | 1.216 | 0.733 | 0.483 | 0.171 | 0.562 | 10 | 0.000 | 1.950 | pass |
| sf_025C_1v80 | 1.159 | 0.615 | 0.544 | 0.134 | 0.481 | 10 | 0.000 | 1.798 | pass |
| fs_025C_1v80 | 0.936 | 0.823 | 0.112 | 0.267 | 0.556 | 10 | 0.000 | 1.800 | miss stated N high |

## Pass multiplexer sizing

The sizing sweep (`make sizing`) runs a fixed list of points on `edpal_npmux2_1`'s schematic. Each point sets the pass nfets, the restoring nfet fingers, MPR and the keeper MPK. It prints A0 to Y for both edges of Y at tt_025C_1v80 and ss_100C_1v60 (A1 and S low, the stated driver edge at 50 ps from 20% to 80%, 10 fF on Y, 50% to 50%), and the least high and low margin of the ratio deck over the five corners. Every run is one ngspice session with one thread. The kit's `sky130_fd_sc_hd__mux2i_1`, extracted by `signoff extract signoff/kit.toml`, runs the same deck: 121.0 ps and 244.4 ps at tt, 178.7 ps and 339.2 ps at ss, for a falling and a rising Y.

A point holds when both margins are at least 0.1 V at every corner and it fits the cell's sites. The holding points are ranked by how many of the four delays exceed 2 times the kit's, then by the slowest delay as a multiple of the kit's, then by sites, and the table below is in that order. The ranking is run again on the extracted netlist of the drawn cell, three points at a time, and the first point that still holds there is chosen. For a point other than the drawn one, every device of the extracted netlist is set to that point's sizes, and fingers that the drawn cell lacks are met by widening the drawn ones, so the wiring stays that of the drawn cell. On the extracted netlist Y carries its Liberty `max_capacitance`, and on the schematic it carries the deck's 10 fF. The stated levels with Y's limit on it are judged in the ratio section.

The chosen point is pass 1x0.44, restore 3x0.44, MPR 0.42/0.25, MPK 0.42/0.3, which is the drawn cell. Across the holding points the falling Y at ss changes little, because it is set by how slowly the pass nfet lifts N past the restoring nfets' threshold, while MPR trades the rising Y against the high margin at fs. Points with four restoring fingers need a tenth site, over the area goal, and are listed to show what it would buy.

| point | sites | A0 to Y fall, tt (ps) | rise, tt (ps) | fall, ss (ps) | rise, ss (ps) | delays over 2 times the kit | worst against the kit | least high margin (V) | least low margin (V) | holds | stated levels missed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pass 1x0.44, restore 3x0.44, MPR 0.42/0.25, MPK 0.42/0.3 | 9 | 232.7 | 384.2 | 1080.2 | 522.3 | 1 | 6.044 | 0.146 | 0.486 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.42/0.2, MPK 0.42/0.3 | 9 | 229.8 | 310.3 | 1081.0 | 433.7 | 1 | 6.048 | 0.118 | 0.502 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.42/0.3, MPK 0.42/0.3 | 9 | 235.9 | 428.4 | 1081.6 | 589.4 | 1 | 6.051 | 0.158 | 0.475 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.42/0.25, MPK 0.42/0.4 | 9 | 233.9 | 383.6 | 1095.6 | 516.6 | 1 | 6.13 | 0.146 | 0.518 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.42/0.3, MPK 0.42/0.4 | 9 | 237.1 | 427.5 | 1096.1 | 582.5 | 1 | 6.133 | 0.158 | 0.51 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.42/0.2, MPK 0.42/0.4 | 9 | 231.0 | 310.0 | 1097.9 | 429.3 | 1 | 6.142 | 0.118 | 0.535 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.55/0.3, MPK 0.42/0.3 | 9 | 244.7 | 380.7 | 1124.9 | 502.4 | 2 | 6.294 | 0.156 | 0.479 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.55/0.3, MPK 0.42/0.4 | 9 | 245.8 | 379.4 | 1139.2 | 495.6 | 2 | 6.374 | 0.156 | 0.516 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.64/0.35, MPK 0.42/0.3 | 9 | 256.9 | 384.0 | 1170.1 | 522.1 | 2 | 6.547 | 0.162 | 0.471 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.64/0.35, MPK 0.42/0.4 | 9 | 258.0 | 382.0 | 1183.7 | 514.0 | 2 | 6.623 | 0.162 | 0.513 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.84/0.4, MPK 0.42/0.3 | 9 | 280.2 | 361.1 | 1261.0 | 505.8 | 2 | 7.055 | 0.16 | 0.467 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.84/0.4, MPK 0.42/0.4 | 9 | 281.3 | 358.4 | 1274.0 | 496.5 | 2 | 7.128 | 0.16 | 0.515 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.84/0.5, MPK 0.42/0.3 | 9 | 296.5 | 429.1 | 1321.6 | 606.5 | 2 | 7.394 | 0.17 | 0.456 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.84/0.5, MPK 0.42/0.4 | 9 | 297.6 | 425.6 | 1334.0 | 594.7 | 2 | 7.464 | 0.17 | 0.505 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.42/0.25, MPK 0.42/0.3 | 10 | 212.6 | 398.5 | 999.2 | 544.4 | 1 | 5.591 | 0.15 | 0.475 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.42/0.3, MPK 0.42/0.3 | 10 | 215.5 | 443.9 | 1000.4 | 613.4 | 1 | 5.597 | 0.162 | 0.464 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.42/0.2, MPK 0.42/0.3 | 10 | 210.0 | 322.6 | 1000.6 | 453.3 | 1 | 5.598 | 0.123 | 0.49 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.42/0.25, MPK 0.42/0.4 | 10 | 213.5 | 397.4 | 1011.2 | 537.7 | 1 | 5.658 | 0.15 | 0.506 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.42/0.3, MPK 0.42/0.4 | 10 | 216.4 | 442.4 | 1011.8 | 605.4 | 1 | 5.661 | 0.162 | 0.499 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.42/0.2, MPK 0.42/0.4 | 10 | 210.9 | 321.9 | 1013.6 | 448.0 | 1 | 5.671 | 0.123 | 0.522 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.55/0.3, MPK 0.42/0.3 | 10 | 223.2 | 394.6 | 1037.2 | 523.6 | 1 | 5.803 | 0.16 | 0.468 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.55/0.3, MPK 0.42/0.4 | 10 | 224.1 | 392.9 | 1048.6 | 515.9 | 1 | 5.867 | 0.16 | 0.504 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.64/0.35, MPK 0.42/0.3 | 10 | 234.1 | 397.9 | 1076.0 | 543.6 | 1 | 6.021 | 0.165 | 0.461 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.64/0.35, MPK 0.42/0.4 | 10 | 235.0 | 395.5 | 1086.9 | 534.6 | 1 | 6.081 | 0.165 | 0.502 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.84/0.4, MPK 0.42/0.3 | 10 | 254.8 | 374.0 | 1154.6 | 526.3 | 2 | 6.46 | 0.163 | 0.457 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.84/0.4, MPK 0.42/0.4 | 10 | 255.8 | 370.9 | 1165.0 | 516.1 | 2 | 6.518 | 0.163 | 0.504 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.84/0.5, MPK 0.42/0.3 | 10 | 269.6 | 443.5 | 1207.5 | 629.4 | 2 | 6.756 | 0.173 | 0.446 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 4x0.44, MPR 0.84/0.5, MPK 0.42/0.4 | 10 | 270.5 | 439.4 | 1217.4 | 616.5 | 2 | 6.811 | 0.173 | 0.494 | no | stated N high at fs_025C_1v80 |

On the extracted netlist, the chosen point and the two after it in the ranking:

| point | sites | A0 to Y fall, tt (ps) | rise, tt (ps) | fall, ss (ps) | rise, ss (ps) | delays over 2 times the kit | worst against the kit | least high margin (V) | least low margin (V) | holds | stated levels missed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pass 1x0.44, restore 3x0.44, MPR 0.42/0.25, MPK 0.42/0.3 | 9 | 308.1 | 471.1 | 1427.8 | 642.2 | 2 | 7.989 | 0.112 | 0.481 | yes | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.42/0.2, MPK 0.42/0.3 | 9 | 305.5 | 383.6 | 1441.7 | 537.8 | 2 | 8.066 | 0.079 | 0.498 | no | stated N high at fs_025C_1v80 |
| pass 1x0.44, restore 3x0.44, MPR 0.42/0.3, MPK 0.42/0.3 | 9 | 311.5 | 523.6 | 1421.8 | 721.1 | 4 | 7.955 | 0.127 | 0.47 | yes | stated N high at fs_025C_1v80 |

The gate that drives A0 or A1 sees the pass nfet's diffusion and, through it, N. A0's Liberty capacitance is 8.2021 fF at tt_025C_1v80 (before, 6.5927 fF) and 8.5455 fF at ss_100C_1v60 (before, 6.9349 fF). The pass nfet widened from 0.42 to 0.44 um, while the gate area on N fell from 0.47 to 0.30 um2 with the shorter and narrower MPR.

## Delay against the kit

`make speed` runs every pair of `tech/kit_pairs.yaml` on the extracted netlists of both cells, the kit's from `signoff extract signoff/kit.toml`. Each input gets the stated driver edge from an ideal source, 50 ps from 20% to 80%, with 10 fF on the output, and the delay runs from 50% to 50%.

| cell | arc | corner | output edge | Edpal (ps) | kit (ps) | Edpal over kit |
|---|---|---|---|---|---|---|
| `edpal_inv_1` | A to Y | tt_025C_1v80 | Y fall | 94.8 | 69.6 | 1.36 |
| `edpal_inv_1` | A to Y | tt_025C_1v80 | Y rise | 108.4 | 132.9 | 0.82 |
| `edpal_inv_1` | A to Y | ss_100C_1v60 | Y fall | 144.1 | 97.4 | 1.48 |
| `edpal_inv_1` | A to Y | ss_100C_1v60 | Y rise | 132.2 | 174.0 | 0.76 |
| `edpal_tgmux2_1` | A0 to X (A1=0, S=0) | tt_025C_1v80 | X fall | 78.8 | 335.9 | 0.23 |
| `edpal_tgmux2_1` | A0 to X (A1=0, S=0) | tt_025C_1v80 | X rise | 81.2 | 206.4 | 0.39 |
| `edpal_tgmux2_1` | A0 to X (A1=0, S=0) | ss_100C_1v60 | X fall | 130.6 | 558.1 | 0.23 |
| `edpal_tgmux2_1` | A0 to X (A1=0, S=0) | ss_100C_1v60 | X rise | 146.9 | 317.2 | 0.46 |
| `edpal_npmux2_1` | A0 to Y (A1=0, S=0) | tt_025C_1v80 | Y fall | 308.1 | 121.0 | 2.55 |
| `edpal_npmux2_1` | A0 to Y (A1=0, S=0) | tt_025C_1v80 | Y rise | 471.1 | 244.4 | 1.93 |
| `edpal_npmux2_1` | A0 to Y (A1=0, S=0) | ss_100C_1v60 | Y fall | 1427.8 | 178.7 | 7.99 |
| `edpal_npmux2_1` | A0 to Y (A1=0, S=0) | ss_100C_1v60 | Y rise | 642.2 | 339.2 | 1.89 |

## Run time

| cell | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| `edpal_gdif1_1` | 39.3 s | 31.7 s |
| `edpal_inv_1` | 22.7 s | 16.6 s |
| `edpal_npmux2_1` | 412.1 s | 422.6 s |
| `edpal_rinv_1` | 22.3 s | 17.6 s |
| `edpal_tapvpwrvgnd_1` | 9.7 s | 9.0 s |
| `edpal_tgmux2_1` | 134.2 s | 124.5 s |

Each time is one ngspice session, with the model load included.
