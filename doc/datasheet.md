# Twindle cell library

Twindle's cells sit on a six-track row 2.04 um high with 0.46 um sites (`twindle_6t`), 25% lower than the kit's high-density row. Every cell is drawn by the `twindle` Magic package from nfet_01v8 and pfet_01v8 devices at L = 0.25 um (the pull-ups of nand2_1 at 0.28 um), and no row cell carries hvtp. The devices were chosen so that every cell works at a lower supply than the kit's cell of the same function at every locked corner, and holds its levels and its hysteresis in each of the specification's 30 mismatch samples. The sizing study in `doc/design_review.rst` gives the candidates and the reasons.

The figures below come from `signoff run signoff/twindle.toml` (inside `make test`) on commit f1e103b, read from the spec table it leaves in `build/signoff/twindle/spec/values.csv`, and from the committed Liberty files of that commit. Every figure is taken on the extracted netlist.

## Cells

| Cell | Function | Sites | Area (um2) | Kit's high-density cell (um2) |
|---|---|---|---|---|
| twindle__inv_1 | Y = !A | 3 | 2.8152 | 3.7536 |
| twindle__buf_1 | X = A | 4 | 3.7536 | 3.7536 |
| twindle__nand2_1 | Y = !(A & B) | 4 | 3.7536 | 3.7536 |
| twindle__nor2_1 | Y = !(A \| B) | 4 | 3.7536 | 3.7536 |
| twindle__schmittinv_1 | Y = !A with hysteresis | 7 | 6.5688 | none |
| twindle__schmittbuf_1 | X = A with hysteresis | 10 | 9.3840 | none |
| twindle__tiehi_1 | HI = 1 | 3 | 2.8152 | 3.7536 (conb_1) |
| twindle__tielo_1 | LO = 0 | 3 | 2.8152 | 3.7536 (conb_1) |
| twindle__tap_1 | ties VPB to VPWR and VNB to VGND | 2 | 1.8768 | 1.2512 |
| twindle__fill_1 | none | 1 | 0.9384 | 1.2512 |

The tap takes two sites because its ptap and ntap, each in an island of the other implant, do not fit between the rail strips on one site of this row (see `doc/design_review.rst`). It is the only cell above the kit's area.

## Lowest working supply

The lowest supply, in 5 mV steps, at which a chain of four cells holds every stage within 10% of its rail at both input levels (a tie: its output, loaded by an inv_1 input). The ties hold down to 20 mV, the bottom of the search.

| Cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | tt_025C_0v40 | ss_025C_0v40 |
|---|---|---|---|---|---|
| inv_1 | 80 mV | 115 mV | 110 mV | 80 mV | 85 mV |
| buf_1 | 80 mV | 115 mV | 110 mV | 80 mV | 85 mV |
| nand2_1 | 105 mV | 135 mV | 155 mV | 105 mV | 105 mV |
| nor2_1 | 115 mV | 120 mV | 150 mV | 115 mV | 120 mV |
| schmittinv_1 | 90 mV | 125 mV | 100 mV | 90 mV | 90 mV |
| schmittbuf_1 | 85 mV | 125 mV | 115 mV | 85 mV | 90 mV |

The limit is 250 mV at every corner. The extracted cells agree with their schematics within 5 mV (schmittinv_1 at ff_n40C_1v95) and exactly everywhere else. With gmin lowered from 1e-15 to 1e-16 S no 0.4 V figure moves by a 5 mV step. The fast corner is also the library's cold subthreshold test, because its models run at -40 C.

The supply is taken down a staircase in one transient, 50 mV a level to 0.5 V and 5 mV below, and each level is read once it has settled. A chain that fails even at the corner's supply gets no figure, so its row fails. The test suite compares the staircase with a reference that solves every level afresh, at ss_025C_0v40 and ss_100C_1v60, on every landing.

## Schmitt triggers

Static hysteresis as a share of the corner's supply, from quasi-static ramps of the input up and down with an inv_1 load. The extracted cells are ramped in one circuit and the schematics in another, so a mismatch sample simulates only the extracted cells. The figures are from the bench at commit b68a653.

| Cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | tt_025C_0v40 | ss_025C_0v40 |
|---|---|---|---|---|---|
| schmittinv_1 | 37.53% | 35.41% | 39.04% | 25.86% | 25.74% |
| schmittbuf_1 | 37.53% | 35.41% | 39.02% | 25.90% | 25.75% |

The limit is 15%. The extracted hysteresis is within 0.4% of the schematic's at every corner, and it moves by less than 1% of VDD when gmin is lowered to 1e-16 S.

A threshold is read within the ramp's 0.5 mV step, and where it lands in that step depends on the other cells in the same circuit, because they share its time points. Splitting the circuit moved the thresholds by up to 0.28 mV and the comparison with the schematic by up to 0.22%.

## Local mismatch

The specification samples the kit's local mismatch 30 times, with fixed seeds, at tt_025C_0v40, and every sample must hold. Every cell holds in all 30.

| Row | Limit | Samples outside | Worst | Median | Best |
|---|---|---|---|---|---|
| inv_1 lowest supply | 250 mV | 0 | 135 mV | 105 mV | 70 mV |
| buf_1 lowest supply | 250 mV | 0 | 170 mV | 110 mV | 90 mV |
| nand2_1 lowest supply | 250 mV | 0 | 155 mV | 130 mV | 105 mV |
| nor2_1 lowest supply | 250 mV | 0 | 180 mV | 145 mV | 100 mV |
| schmittinv_1 lowest supply | 250 mV | 0 | 165 mV | 122.5 mV | 100 mV |
| schmittbuf_1 lowest supply | 250 mV | 0 | 155 mV | 120 mV | 85 mV |
| schmittinv_1 hysteresis | 15% | 0 | 20.34% | 26.48% | 30.15% |
| schmittbuf_1 hysteresis | 15% | 0 | 18.98% | 25.73% | 29.25% |

The hysteresis rows are from commit b68a653. The kit draws each device's mismatch in netlist order, and at that commit the sampled circuit lost the schematics, so schmittbuf_1 now takes the draws that the schematic schmittinv_1 took before. Its lowest sample went from 21.30% to 18.98%. schmittinv_1 comes first in both circuits and keeps its draws.

The first sample is simulated again by a deck of the test suite's own, with the kit's mismatch section and the same seed, and must give the bench's inv_1 figure exactly.

## Against the kit's cells

Each cell and the kit's high-density cell of the same function, both extracted, driven by an inv_1 of their own family and loaded by four of them. Delay is the mean of the rising and falling output, energy is what the cell's own supply gives over one cycle, and the supply is the lowest working supply above. Negative means that ours is faster, uses less energy or works at a lower supply.

| Cell | Corner | Delay | Energy | Lowest supply |
|---|---|---|---|---|
| inv_1 | tt_025C_1v80 | +102.2% | -17.9% | -55 mV |
| inv_1 | ss_100C_1v60 | +96.5% | -17.8% | -30 mV |
| inv_1 | ff_n40C_1v95 | +105.9% | -17.7% | -100 mV |
| inv_1 | tt_025C_0v40 | -58.1% | -12.0% | -55 mV |
| inv_1 | ss_025C_0v40 | -90.2% | -20.5% | -85 mV |
| buf_1 | tt_025C_1v80 | +81.8% | -13.0% | -30 mV |
| buf_1 | ss_100C_1v60 | +73.4% | -12.9% | -35 mV |
| buf_1 | ff_n40C_1v95 | +91.1% | -13.2% | -65 mV |
| buf_1 | tt_025C_0v40 | -60.6% | +4.7% | -30 mV |
| buf_1 | ss_025C_0v40 | -91.5% | -14.8% | -50 mV |
| nand2_1 | tt_025C_1v80 | +108.4% | -18.8% | -30 mV |
| nand2_1 | ss_100C_1v60 | +103.6% | -18.8% | -15 mV |
| nand2_1 | ff_n40C_1v95 | +107.0% | -18.7% | -55 mV |
| nand2_1 | tt_025C_0v40 | -54.6% | -14.8% | -30 mV |
| nand2_1 | ss_025C_0v40 | -88.3% | -22.5% | -65 mV |
| nor2_1 | tt_025C_1v80 | +134.2% | -20.0% | -65 mV |
| nor2_1 | ss_100C_1v60 | +111.7% | -19.6% | -50 mV |
| nor2_1 | ff_n40C_1v95 | +142.9% | -20.0% | -100 mV |
| nor2_1 | tt_025C_0v40 | -73.3% | -7.3% | -65 mV |
| nor2_1 | ss_025C_0v40 | -93.8% | -18.5% | -90 mV |

Every cell now works at a lower supply than the kit's at every corner, by 15 to 100 mV, and the closest is nand2_1 at ss_100C_1v60 (135 against 150 mV). Below threshold our cells are 2.2 to 16 times faster than the kit's. Above threshold they are 1.7 to 2.4 times slower, because every device is 0.25 um long and the pull-ups are 0.42 um wide, where the kit's are 0.15 um long and wider. They take 7 to 23% less energy, except buf_1 at tt_025C_0v40, which takes 4.7% more. Before the cells were redrawn (commit a09b315) they were within 22% of the kit's delay above threshold, but needed 55 to 60 mV more than the kit's cells at ss_100C_1v60.

## Routing

`make benchmark` places and routes the block's netlist at 70% utilization on our row and again on the kit's high-density cells, with the same tracks, taps, power grid and router settings on one thread. The first column is from commit b1dbebe, with the earlier input pins (the gate contact's li1, 0.17 x 0.33 um, which holds an mcon on one met1 track). The second is from commit a09b315, where every input holds an mcon on two met1 tracks and every pin crosses a met2 column. The third is from commit f1e103b, with the cells redrawn to the sizing study's devices, and the kit's column is from the same run.

| Figure | Twindle, earlier pins | Twindle, wider pins | Twindle, this release | Kit (sky130_fd_sc_hd) |
|---|---|---|---|---|
| Effective utilization | 0.706 | 0.706 | 0.745 | 0.719 |
| Detailed router iterations | 11 | 4 | 4 | 4 |
| Violations after the first iteration | 196 | 63 | 70 | 6 |
| Violations left | 0 | 0 | 0 | 0 |
| Valid access points | 147 | 166 | 139 | 162 |
| Route time (s) | 353.1 | 36.2 | 32.3 | 10.7 |

The router finishes in as many iterations as on the kit's cells. It still starts from about ten times the kit's violations after its first iteration, more than the factor of two we aim for, and that figure stays in `signoff/pending`. The wider nand2_1, nor2_1 and Schmitt cells raise the effective utilization of the same netlist from 0.706 to 0.745. Route times come from runs on a shared machine and carry some noise (the kit's own took 16.0 s in the a09b315 run).

## Timing

The Liberty files `lib/twindle__CORNER.lib` are named after their corners and use the kit's units (ns, pF). They hold 7 x 7 tables of input slew and load for every arc, with the slew index of each corner scaled to that corner's own speed. One point for inv_1, at the fourth slew and a load of 0.005 pF:

| Corner | Input slew | Rise delay | Fall delay |
|---|---|---|---|
| tt_025C_1v80 | 150 ps | 222 ps | 93 ps |
| ss_100C_1v60 | 221 ps | 301 ps | 154 ps |
| ff_n40C_1v95 | 114 ps | 182 ps | 62 ps |
| tt_025C_0v40 | 2.54 us | 4.69 us | 2.23 us |
| ss_025C_0v40 | 6.52 us | 10.4 us | 6.10 us |

Against the Liberty files of commit ba7ebe4, the last before the redraw, the inverter is 1.6 times slower to rise at tt_025C_1v80 (136 ps then) and 3.5 times faster at tt_025C_0v40 (16.2 us then). Note that the slew index follows the cell's own speed at each corner, so the two points are not at the same input slew.

## Standby current

The largest leakage over the input states in each corner's Liberty file, as a current from VPWR and VPB together.

| Cell | tt_025C_0v40 | tt_025C_1v80 |
|---|---|---|
| inv_1 | 79 fA | 2.9 pA |
| buf_1 | 122 fA | 3.2 pA |
| nand2_1 | 79 fA | 4.7 pA |
| nor2_1 | 158 fA | 2.9 pA |
| schmittinv_1 | 211 fA | 2.9 pA |
| schmittbuf_1 | 291 fA | 5.9 pA |

The pfet_01v8 pull-ups leak 13 to 20 times as much as the earlier pfet_01v8_hvt ones at 0.4 V (6 to 17 fA in the Liberty files of commit ba7ebe4, the last before the redraw), and 1.7 to 2.2 times as much at 1.8 V. That is the price of the lower working supply at ss_100C_1v60.

## Flip-flop

twindle__dff_1 is a positive-edge D flip-flop, in which Q takes the level of D at each rising edge of CLK. It is a master and a slave latch, each with a transmission gate and clocked feedback, built from 24 devices of W 0.42 um and L 0.25 um (the Design review, section Flip-flop, lists its stages).

| Cell | Function | Sites | Area (um2) | Kit's high-density cell (um2) |
|---|---|---|---|---|
| twindle__dff_1 | Q = D at the rising edge of CLK | 21 | 19.706 | 20.0192 (dfxtp_1, 16 sites) |

It takes five sites more than the kit's dfxtp_1 and is still 1.6% smaller, because our row is 2.04 um high and the kit's 2.72 um.

### Lowest working supply

Four flip-flops form a shift register, with data and clock each through an inv_1 of the same family, and the clock period is 100 delays of that inv_1, measured at the same supply in the same run. The register must shift 1, 0, 1, 1, 0, 0, 1, 0, 1 through every stage and then hold for ten periods with the clock stopped high and ten with it stopped low, with every Q within 10% of its rail. The figure is the lowest supply at which it does, in 5 mV steps. The kit's register is the same deck with the kit's dfxtp_1 and inv_1, taken from the kit's own netlist, which has no wiring parasitics. Negative means that ours works at a lower supply.

| Corner | dff_1 | dfxtp_1 | Difference |
|---|---|---|---|
| tt_025C_1v80 | 90 mV | 155 mV | -65 mV |
| ss_100C_1v60 | 130 mV | 140 mV | -10 mV |
| ff_n40C_1v95 | 125 mV | 525 mV | -400 mV |
| tt_025C_0v40 | 90 mV | 155 mV | -65 mV |
| ss_025C_0v40 | 95 mV | 245 mV | -150 mV |

Both columns come from runs on commit 48774fc, ours from `signoff sim` of `min_supply` and the kit's from `tclsh benches/study/min_supply_dff.tcl -view kit`. The limit is 250 mV at every corner, and the extracted dff_1 agrees with its schematic exactly at every corner. At ff_n40C_1v95 the kit's register fails at 520 mV by a race at a clock edge, where its third stage takes the level that the second has just been given.

### Timing

The Liberty files hold dff_1's clock-to-Q delays in 7 x 7 tables of clock slew and load, and its setup and hold in 3 x 3 tables of clock slew and data slew. One point of each corner, from the Liberty files of commit d46ad9a, at the fourth clock slew and a load of 0.005 pF. That slew is the middle of the constraint tables, and setup and hold are read there with the same data slew. The least pulse widths are given at that clock slew.

| Corner | Clock and data slew | CLK to Q, rise | CLK to Q, fall | Setup, D rising | Setup, D falling | Hold, D rising | Hold, D falling | Least CLK high | Least CLK low |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 269 ps | 660 ps | 695 ps | 161 ps | 174 ps | -76 ps | -72 ps | 320 ps | 525 ps |
| ss_100C_1v60 | 367 ps | 967 ps | 1035 ps | 240 ps | 215 ps | -126 ps | -53 ps | 485 ps | 724 ps |
| ff_n40C_1v95 | 220 ps | 502 ps | 520 ps | 126 ps | 156 ps | -49 ps | -85 ps | 237 ps | 428 ps |
| tt_025C_0v40 | 5.13 us | 13.9 us | 15.2 us | 3.48 us | 3.05 us | -1.55 us | 0.52 us | 8.66 us | 12.0 us |
| ss_025C_0v40 | 10.5 us | 30.9 us | 33.9 us | 8.11 us | 5.78 us | -3.70 us | 1.92 us | 19.8 us | 25.3 us |

Every hold is negative above threshold. At 0.4 V a falling D must still be held 0.52 us (tt) and 1.92 us (ss) after the clock edge.

`tests/flop_timing_test.tcl` simulates the middle of each setup and hold table again at tt_025C_0v40, ss_025C_0v40, ff_n40C_1v95 and ss_100C_1v60, and every one of those values holds within 5% or 2 ps. At 0.4 V the entry nearest zero does not. At tt_025C_0v40 the hold of a falling D at the fastest clock and data slews is 148 ns where the test's runs give 161 ns, and at ss_025C_0v40 the setup of a falling D at a 10.5 us clock slew and a 1.42 us data slew is 260 ns against 344 ns. Both are short by under 0.3% of the clock-to-Q delay, and `tests/misses` lists them. The one at ss_025C_0v40 also depends on how long the flop has stood before the clock edge. With 1 to 12 clock-to-Q delays between the edges of the test's runs it lies between 281 and 389 ns.
