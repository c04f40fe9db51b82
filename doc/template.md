# The edpal7t template

Every Edpal cell sits on one row of the `edpal7t` site, 0.46 um wide and 2.38 um tall (seven 0.34 um tracks). Cells are whole numbers of sites wide, flip about the x axis from row to row and share the rails with the row above and below. All numbers below live in `edpal/tech/edpal7t.yaml` and nowhere else. They are in um, with y measured from the VGND rail centre.

## Rails and tracks

| item | value | rule or reason |
|---|---|---|
| row height | 2.38 | 7 tracks of 0.34 |
| site | 0.46 | one contacted poly pitch (0.15 gate, 2 x 0.055 licon.11, 0.17 licon) fits in 0.43 |
| VGND and VPWR rails | met1, 0.48 wide, centred on y = 0 and y = 2.38 | leaves tracks 1 to 5 free for met1 and via1 landings |
| rail li1 strip | 0.17 wide under each rail, one mcon per site at the site centre | ct.2 (0.19) between mcons 0.29 apart |
| li1 vertical tracks | x = 0.23 + 0.46 i | site centres |
| li1 and met1 horizontal tracks | y = 0.17 + 0.34 j, j = 0 to 6 | tracks 0 and 6 lie under the rails |
| signal pins | li1, each covering the full 0.17 mcon square at two or more track crossings | the router drops an mcon on a crossing |

## Wells and implants

| item | value | rule or reason |
|---|---|---|
| n-well | y = 1.02 to 2.57, 0.19 past both sides | ndiff to n-well 0.34 (difftap.9) from ndiff at 0.68, n-well over pdiff 0.18 (difftap.8) from pdiff at 1.205, n-well width 0.84 (nwell.1) in the 1-site tap |
| nsdm in logic cells | y = -0.19 to 1.075 | encloses ndiff by 0.125 (nsdm.5a) and keeps 0.13 from pdiff (n/psd.7) |
| psdm in logic cells | y = 1.075 to 2.57 | encloses pdiff by 0.13 (n/psd.7, which also covers psdm.5a), and stays 0.11 from a poly licon at 0.965 (licon.9) |
| row-edge implants | every cell, the tap included, has nsdm from 0.19 below to 0.19 above its bottom edge and psdm from 0.19 below to 0.19 above its top edge | where four cells meet at a corner, the same implant lies on both sides of the row edge, so no two implants of one kind touch at a point. The strips merge with a neighbour's, so the implant areas (n/psd.10a, n/psd.10b) and implant holes (n/psd.11) are judged on rows of abutted cells, not on a cell alone |

## Device zones

| item | value | rule or reason |
|---|---|---|
| ndiff zone | y = 0.235 to 0.68 under a gate, 0.135 for diffusion with no gate | the 0.13 poly end cap (poly.8) keeps 0.105 to the edge, so flipped rows keep poly.2 (0.21). Diffusion keeps 0.135 to the edge for difftap.3 (0.27) |
| pdiff zone | y = 1.205 to 2.145 under a gate, 2.245 for diffusion with no gate | 0.13 above the nsdm (n/psd.7) and, at the top, as above |
| gate contact channel | y = 0.68 to 1.205 | |
| gate licon | y = 0.795 to 0.965 | 0.19 above ndiff at 0.605 (licon.14), 0.24 below pdiff at 1.205 (licon.9 with psdm.5a asks 0.235) |
| ndiff under a licon in the channel | top at 0.605 or lower | licon.14 |
| npc | a full-width strip from y = 0.695 to 1.065 in every cell with a gate contact, lifted over each nfet gate that ends above 0.605 | encloses the licon by 0.1 (licon.15) and merges with the neighbour's strip, so npc.2 (0.27) never applies across a side. The lift keeps 0.09 from the gate (npc.4) |
| nfet width | 0.36 minimum, nfets under 0.42 are `sky130_fd_pr__special_nfet_01v8` | difftap.2 under `areaid.standardc` |
| pfet width | 0.42 minimum, 0.94 at most under a gate | difftap.2 |
| nfet width under a lifted npc | 0.445 at most | the ndiff zone |
| gate length | 0.15 | |
| side keep-out | no diffusion within 0.135, no poly within 0.105 and no li1 within 0.085 of a side | every pair and flip of cells must abut |

A gate contact either sits in the channel above its gate, where the ndiff below must stop at 0.605, or beside the diffusion in the channel band. `edpal_inv_1` uses the second form, so its nfet keeps the full 0.42 um.

## npc over the nfet gates

npc must keep 0.09 from every gate (npc.4), and the strip starts at y = 0.695, 0.1 below the gate licons (licon.15). An nfet gate that ends above 0.605 is therefore too close. Three ways were open, and the table gives the largest single-finger devices and the sites that the central cells need with each. The first two rows are worked from the template numbers, and no cell was drawn that way.

| way | largest nfet | largest pfet | sites |
|---|---|---|---|
| lower the ndiff zone's top under a gate to 0.605 | 0.37 (`special_nfet_01v8`) | 0.94 | inv_1 and gdif1_1 keep 3 sites with 0.37 nfets instead of 0.42, and the keeper of rinv_1 drops to 0.37. npmux2_1 keeps 9 sites with 0.37 pass and restoring nfets, or needs a tenth site for a fourth restoring finger to keep its 1.32 um of pull-down |
| raise the gate contact band so npc starts at 0.77 | 0.445 | 0.865 | The licon moves to 0.87 to 1.04, psdm to 1.15 (licon.9) and pdiff to 1.28. inv_1, gdif1_1 and rinv_1 keep their sites with pfets of 0.865 instead of 0.94. The split-poly pfet would run from 1.28 to 1.675, 0.395 um, under the 0.42 minimum, so tgmux2_1 no longer fits its template |
| lift the npc strip locally over each gate that ends above 0.605 | 0.445 | 0.94 | every cell keeps its sites and its devices |

Whichever way is taken, the pdiff zone starts at 1.205 so that p diffusion keeps 0.13 from the nsdm (n/psd.7), and the pfets of `edpal_tgmux2_1` shrink from 0.475 to 0.47.

The third way is taken. When a cell is written, every nfet gate that ends within 0.09 below an npc shape lifts that shape to 0.09 above the gate top, over the gate's length and 0.09 to either side. Lifts closer than 0.27 merge, and a lift within 0.27 of a side reaches the side, so no npc tooth is left narrower than npc.1. A 0.42 nfet lifts the strip to 0.745 and a 0.44 nfet to 0.765, which still encloses a licon at 0.87 by 0.1. At a side the strip keeps 0.695 to 1.065 unless a lift reaches it, and a lifted strip still overlaps a neighbour's by 0.295 or more, so the two merge.

## Split poly

A transmission gate has an nfet and a pfet in one column with different gate nets. A licon in the channel above the nfet gate leaves no room for the pfet's end cap (the pad would need 0.21 to the pfet poly), so neither gate can be contacted in its own column. The `tgate` template therefore uses these numbers, which also hold for every device that shares the cell with it:

| item | value | rule or reason |
|---|---|---|
| ndiff top | 0.605 | a channel licon fits anywhere above it |
| pdiff top | 1.675 | leaves room for a poly band and for a licon above the pfet |
| nfet gate run | y = 0.68 to 0.83 | 0.075 above ndiff (poly.4); the nfet gate leaves its column on this track |
| pfet gate end | y = 1.07 | 0.13 below pdiff, 0.24 above the nfet run |
| poly band over the pfets | y = 1.75 to 1.90 | 0.075 above pdiff |
| licon above a pfet | y = 1.91 to 2.08 | 0.235 above pdiff (licon.9 with psdm.5a) and 0.11 below the row-edge psdm |
| psdm | y = 1.075 to 1.80, then the row-edge strip from 2.19 | 0.125 above pdiff, 0.11 below the licon, 0.39 between the two pieces (psdm.1) |

The nfet of a transmission gate is 0.37 um wide (`sky130_fd_pr__special_nfet_01v8`) and the pfet 0.47 um, which is all that fits between the pdiff zone's bottom at 1.205 and 1.675.

## Cells that leave the template

`edpal_rinv_1` holds three devices whose gates all need contacts. Its psdm covers only the pfet (to x = 0.94 um), so the keeper's poly licon above the channel keeps 0.11 from it (licon.9). The input nfet is a `sky130_fd_pr__special_nfet_01v8` of 0.36 by 0.16 um. The keeper is a 1.015 um long `sky130_fd_pr__nfet_01v8` of 0.42 um, on a step of the shared diffusion that starts 0.075 past the input gate's poly and 0.25 before the keeper gate (poly.4 and poly.7), and its A contact ends the diffusion at the side keep-out, so a longer keeper needs a sixth site. The keeper's diffusion reaches y = 0.655, so the template lifts the npc strip to 0.745 over the keeper. It stays at 0.695 over the input contact and for 0.31 um at the right side, where it merges with the neighbour's strip. Its output joins the keeper gate on a short met1 strip along track 4, which the LEF carries as an obstruction.

`edpal_npmux2_1` has four poly licons in its channel, so its psdm covers only the pfets, 0.125 around each and up to the row-edge strip, and every poly licon keeps 0.11 from it (licon.9). Over the first 0.5 um at the left side the psdm also comes down to y = 1.075, so that it merges with any neighbour's psdm along at least 0.38 (psdm.1, psdm.2). MPR and the keeper MPK share one VPWR contact column between their gates. The column keeps 0.075 from both gates' end caps (poly.4) and reaches down to y = 1.45, so that a narrow MPR still has two source licons. The keeper gate licon sits 0.235 past the column, so it moves with MPR's length. The inner node N leaves the pass strip on met1, which the LEF carries as an obstruction, and the two Y drain columns of the restoring fingers join on a met1 strip along track 1 that the LEF writes under the Y pin.

## Tap cell

`edpal_tapvpwrvgnd_1` is one site wide. Its ptap runs from y = 0.32 to 0.73 and its ntap from 1.65 to 2.06, both 0.19 wide, so each keeps 0.13 from the row-edge strip of the other implant (n/psd.7). Each is 0.0779 um2, above the 0.07011 um2 that Magic's tap-area rule asks of a tap (its `sky130A.tech` labels the rule nsd.10b and psd.10b, but it is not the implant-area rule n/psd.10a or n/psd.10b of the Periphery Rules), and each licon has 0.12 of tap above and below it (licon.7). Between the row-edge strips, the tap's psdm runs from y = 0.19 to 1.455 and its nsdm from 1.455 to 2.19. The psdm overlaps the psdm of a logic cell beside it from 1.075 to 1.455, so the two merge, and the nsdm starts 0.38 above a logic cell's nsdm (nsdm.1). The nsdm between the two psdm strips stands alone beside a logic cell, and with a logic cell on both sides the psdm closes round it as a hole. Both are 0.46 x 0.735 (0.3381 um2), above the least area of n/psd.10a and of n/psd.11. The tap's row-edge strips are under the least implant area alone and pass only with a neighbour's.

## Departures from the starting values

The plan gave starting values for a few numbers. The values below were set from the rule deck before the first layout was drawn, and the first `signoff run` of `edpal_inv_1` and the tap passed drc, abutment, lvs and lef with them. Adding `edpal_tgmux2_1` to the abutment check then showed nsdm and psdm touching at a point where a tap and a logic cell met diagonally across a row edge, which the row-edge implants above fixed.

| item | starting value | drawn | reason |
|---|---|---|---|
| nsdm and psdm edge | y = 1.02 | y = 1.075 | the gate licon at 0.965 needs 0.11 to psdm (licon.9) |
| ndiff bottom under a gate | 0.135 | 0.235 | poly end cap across a flipped neighbour (poly.2) |
| pdiff top under a gate | 2.245 | 2.145 | as above |
| tap diffusion | 0.17 x 0.47 | 0.19 x 0.41 | licon.7 needs 0.41 of height, and 0.19 of width keeps the area above Magic's tap-area rule |
| implant at the row edges | not stated | nsdm and psdm 0.19 either side of the edge in every cell | the abutment check with the tap diagonal to a logic cell |
