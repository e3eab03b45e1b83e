# Twindle cell library

Twindle's cells sit on a six-track row 2.04 um high with 0.46 um sites (`twindle_6t`), 25% lower than the kit's high-density row. Every cell is drawn by the `twindle` Magic package from nfet_01v8 and pfet_01v8_hvt devices, and its pull-ups are sized so that the pull-up and pull-down networks carry similar currents below threshold. That is what sets a cell's lowest working supply, and it is the reason for the hvt pull-ups.

The figures below come from `signoff run signoff/twindle.toml` on commit a09b315, read from the spec table it leaves in `build/signoff/twindle/spec/values.csv`, and from the committed Liberty files. The cells, benches and Liberty files are the same at the head of this release. Every figure is taken on the extracted netlist.

## Cells

| Cell | Function | Sites | Area (um2) | Kit's high-density cell (um2) |
|---|---|---|---|---|
| twindle__inv_1 | Y = !A | 3 | 2.8152 | 3.7536 |
| twindle__buf_1 | X = A | 4 | 3.7536 | 3.7536 |
| twindle__nand2_1 | Y = !(A & B) | 3 | 2.8152 | 3.7536 |
| twindle__nor2_1 | Y = !(A \| B) | 3 | 2.8152 | 3.7536 |
| twindle__schmittinv_1 | Y = !A with hysteresis | 6 | 5.6304 | none |
| twindle__schmittbuf_1 | X = A with hysteresis | 8 | 7.5072 | none |
| twindle__tiehi_1 | HI = 1 | 3 | 2.8152 | 3.7536 (conb_1) |
| twindle__tielo_1 | LO = 0 | 3 | 2.8152 | 3.7536 (conb_1) |
| twindle__tap_1 | ties VPB to VPWR and VNB to VGND | 2 | 1.8768 | 1.2512 |
| twindle__fill_1 | none | 1 | 0.9384 | 1.2512 |

The tap takes two sites because its ptap and ntap, each in an island of the other implant, do not fit between the rail strips on one site of this row (see `doc/design_review.rst`). It is the only cell above the kit's area.

## Lowest working supply

The lowest supply, in 5 mV steps, at which a chain of four cells holds every stage within 10% of its rail at both input levels (a tie: its output, loaded by an inv_1 input). The ties hold down to 20 mV, the bottom of the search.

| Cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | tt_025C_0v40 | ss_025C_0v40 |
|---|---|---|---|---|---|
| inv_1 | 85 mV | 205 mV | 130 mV | 85 mV | 130 mV |
| buf_1 | 85 mV | 205 mV | 130 mV | 85 mV | 130 mV |
| nand2_1 | 90 mV | 205 mV | 135 mV | 90 mV | 140 mV |
| nor2_1 | 115 mV | 225 mV | 170 mV | 115 mV | 145 mV |
| schmittinv_1 | 80 mV | 220 mV | 140 mV | 80 mV | 145 mV |
| schmittbuf_1 | 85 mV | 210 mV | 135 mV | 85 mV | 135 mV |

The limit is 250 mV at every corner. The extracted cells agree with their schematics within 5 mV. Note that with gmin lowered from 1e-15 to 1e-16 S the ss_025C_0v40 figures read 10 to 15 mV lower, so these err high. The fast corner is also the library's cold subthreshold test, because its models run at -40 C.

The supply is taken down a staircase in one transient, 50 mV a level to 0.5 V and 5 mV below, and each level is read once it has settled. On the commit that brought the staircase in, it gave every figure of a `dc` sweep from the top in 5 mV steps at all five corners.

## Schmitt triggers

Static hysteresis as a share of the corner's supply, from quasi-static ramps of the input up and down with an inv_1 load.

| Cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | tt_025C_0v40 | ss_025C_0v40 |
|---|---|---|---|---|---|
| schmittinv_1 | 30.96% | 29.74% | 32.15% | 21.71% | 20.76% |
| schmittbuf_1 | 30.94% | 29.75% | 32.15% | 21.67% | 20.85% |

The limit is 15%. The extracted hysteresis is within 0.4% of the schematic's at every corner. At ss_025C_0v40 it reads about 1.1 points higher with gmin lowered to 1e-16 S, so that figure errs low.

## Local mismatch

The specification samples the kit's local mismatch 30 times, with fixed seeds, at tt_025C_0v40, and every sample must hold. Today's cells were sized before these rows existed, and three rows miss. They stand in `signoff/pending` until the cells are sized for mismatch.

| Row | Limit | Samples outside | Worst | Median | Best |
|---|---|---|---|---|---|
| inv_1 lowest supply | 250 mV | 0 | 210 mV | 135 mV | 80 mV |
| buf_1 lowest supply | 250 mV | 0 | 215 mV | 145 mV | 95 mV |
| nand2_1 lowest supply | 250 mV | 0 | 210 mV | 150 mV | 110 mV |
| nor2_1 lowest supply | 250 mV | 0 | 230 mV | 172.5 mV | 140 mV |
| schmittinv_1 lowest supply | 250 mV | 2 | 265 mV | 135 mV | 100 mV |
| schmittbuf_1 lowest supply | 250 mV | 0 | 230 mV | 147.5 mV | 110 mV |
| schmittinv_1 hysteresis | 15% | 8 | 9.60% | 18.43% | 27.15% |
| schmittbuf_1 hysteresis | 15% | 4 | 7.60% | 21.64% | 28.64% |

## Against the kit's cells

Each cell and the kit's high-density cell of the same function, both extracted, driven by an inv_1 of their own family and loaded by four of them. Delay is the mean of the rising and falling output, energy is what the cell's own supply gives over one cycle, and the supply is the lowest working supply above. Negative means that ours is faster, uses less energy or works at a lower supply.

| Cell | Corner | Delay | Energy | Lowest supply |
|---|---|---|---|---|
| inv_1 | tt_025C_1v80 | +12.5% | -34.1% | -50 mV |
| inv_1 | ss_100C_1v60 | +20.3% | -34.4% | +60 mV |
| inv_1 | ff_n40C_1v95 | 0.0% | -33.6% | -80 mV |
| inv_1 | tt_025C_0v40 | -31.0% | -33.5% | -50 mV |
| inv_1 | ss_025C_0v40 | +26.1% | -32.6% | -40 mV |
| buf_1 | tt_025C_1v80 | +2.4% | -28.6% | -25 mV |
| buf_1 | ss_100C_1v60 | +9.0% | -28.8% | +55 mV |
| buf_1 | ff_n40C_1v95 | -5.8% | -28.4% | -45 mV |
| buf_1 | tt_025C_0v40 | -22.4% | -27.1% | -25 mV |
| buf_1 | ss_025C_0v40 | +37.9% | -25.8% | -5 mV |
| nand2_1 | tt_025C_1v80 | +12.3% | -34.2% | -45 mV |
| nand2_1 | ss_100C_1v60 | +20.1% | -34.6% | +55 mV |
| nand2_1 | ff_n40C_1v95 | +0.8% | -33.8% | -75 mV |
| nand2_1 | tt_025C_0v40 | -21.1% | -33.6% | -45 mV |
| nand2_1 | ss_025C_0v40 | +64.6% | -32.8% | -30 mV |
| nor2_1 | tt_025C_1v80 | +16.3% | -34.1% | -65 mV |
| nor2_1 | ss_100C_1v60 | +21.7% | -34.4% | +55 mV |
| nor2_1 | ff_n40C_1v95 | +5.0% | -33.6% | -80 mV |
| nor2_1 | tt_025C_0v40 | -45.8% | -32.8% | -65 mV |
| nor2_1 | ss_025C_0v40 | +4.6% | -32.4% | -65 mV |

Our cells take 26 to 35% less energy everywhere, and work at 25 to 65 mV lower supplies at 25 C and 45 to 80 mV lower at ff_n40C_1v95. They are 2 to 22% slower above threshold at tt and ss, within 6% at ff_n40C_1v95, and faster at tt_025C_0v40. The wider input pins of this release cost about 2% of delay and 1.5 points of energy against the previous pins. At ss_100C_1v60 the kit's larger devices hold their levels 55 to 60 mV lower, and at ss_025C_0v40 our inv_1, buf_1 and nand2_1 are slower.

## Routing

`make benchmark` places and routes the block's netlist at 70% utilization on our row and again on the kit's high-density cells, with the same tracks, taps, power grid and router settings on one thread. The first column is from commit b1dbebe, with the earlier input pins (the gate contact's li1, 0.17 x 0.33 um, which holds an mcon on one met1 track). The second is from commit a09b315, where every input holds an mcon on two met1 tracks and every pin crosses a met2 column.

| Figure | Twindle, earlier pins | Twindle, this release | Kit (sky130_fd_sc_hd) |
|---|---|---|---|
| Effective utilization | 0.706 | 0.706 | 0.719 |
| Detailed router iterations | 11 | 4 | 4 |
| Violations after the first iteration | 196 | 63 | 6 |
| Violations left | 0 | 0 | 0 |
| Valid access points | 147 | 166 | 162 |
| Route time (s) | 353.1 | 36.2 | 16.0 |

The router now finishes in as many iterations as on the kit's cells and in a tenth of the earlier time. It still starts from ten times the kit's violations after its first iteration, more than the factor of two we aim for, and that figure stays in `signoff/pending`. Route times come from runs side by side on a shared machine and carry some noise.

## Timing

The Liberty files `lib/twindle__CORNER.lib` are named after their corners and use the kit's units (ns, pF). They hold 7 x 7 tables of input slew and load for every arc, with the slew index of each corner scaled to that corner's own speed. One point for inv_1, at the fourth slew and a load of 0.005 pF:

| Corner | Input slew | Rise delay | Fall delay |
|---|---|---|---|
| tt_025C_1v80 | 105 ps | 136 ps | 73 ps |
| ss_100C_1v60 | 169 ps | 214 ps | 131 ps |
| ff_n40C_1v95 | 74 ps | 95 ps | 46 ps |
| tt_025C_0v40 | 12.1 us | 16.2 us | 12.2 us |
| ss_025C_0v40 | 189 us | 262 us | 190 us |
