# Twindle

Twindle is a Magic Tcl package, `twindle`, that paints and labels SKY130 devices in sky130A, and a small standard-cell library on a six-track row (2.04 um high, 0.46 um sites) that is drawn only with that package. Every view of every cell is rebuilt from source and judged by `signoff` on each landing.

## Quick start

On a fresh machine with the tools below and `PDK_ROOT` set to the folder that holds sky130A:

    make        # every view into build/: cells, primitives, benches' netlists, the routed block, the library views
    make test   # unit tests, signoff on the cells and on the primitives, and the pending list
    make benchmark   # routing on our cells against the kit's, outside make, make test and CI

`make test` ends with a line `N passed, N failed`. CI runs `bash .ci/run`, which checks the tools, installs the Debian packages it needs (make, rsync, patch, tcllib) and then runs both commands.

## Sign-off

The project is signed off by `signoff`, a command installed on the machine (`signoff help` describes it). The project configures it in `signoff/twindle.toml` for the row cells and the routed block, and in `signoff/primitives.toml` for the reference devices. Each includes its locked limits file (`signoff/twindle.limits.toml`, `signoff/primitives.limits.toml`). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, and that file also lists every part of the plan that is not built yet. No release is cut while it holds a row.

The limits files under `signoff/*.limits.toml` are exact copies of the locked specification and are never edited. They are refreshed with `rsync -rl --exclude pending ../shared/lock/ .`, and `signoff lock` compares them.

## Tools

| Tool | Used for | Where it comes from |
|---|---|---|
| Magic 8.3 | the generator package, layout, GDS and LEF | installed on the machine |
| netgen | LVS, through `signoff` | installed on the machine |
| xschem | schematics and their netlists | installed on the machine |
| ngspice | simulation, through `signoff` and our own decks | installed on the machine |
| KLayout | the kit's DRC deck, through `signoff` | installed on the machine |
| OpenROAD | the routed block | installed on the machine |
| OpenSTA (`sta`) | reading the five corners' Liberty files together in a test | installed on the machine with OpenROAD |
| signoff | sign-off | installed on the machine |
| tclsh with tcllib | the test driver and its JSON reader | Debian packages `tcl` and `tcllib` |
| make, rsync, patch | the build, the lock copy and the planted test bugs | Debian packages |

Only the sky130A kit under `$PDK_ROOT` is used: Magic's technology file and magicrc, xschem's symbols and xschemrc, and the combined ngspice models.

## Layout of the repository

| Path | Contents |
|---|---|
| `tcl/cells.tcl` | the cell table: every row cell with its kind, ports, Liberty function and kit counterpart |
| `tcl/twindle/` | the generator package (`package require twindle`) |
| `tcl/draw/` | the Magic scripts that draw one cell and write its views, and extract a primitive |
| `tcl/views/` | the writers of the library views and of the cells' xschem symbols |
| `tcl/characterise/` | the characteriser (Liberty and Verilog), and the primitives' I-V characterisation in one ngspice session |
| `layout/` | one Magic Tcl script per cell and primitive |
| `xschem/` | the schematics, which are the LVS reference, and the symbols written from the cell table |
| `verilog/` | Verilog models with `specify` delays, written from the typical Liberty file |
| `lib/` | Liberty at each locked corner, written by the characteriser |
| `lef/` | the site LEF and the committed cell LEF files, written by Magic's `lef write` |
| `benches/` | sign-off benches (`min_supply`, `hysteresis`, `kit_compare`, `nfet_iv`), the generated decks beside their generators, and `decks.tcl`, which runs a bench's decks as separate circuits: `min_supply`'s chains, its flip-flop registers and the chains of the cells with TU and TD (`min_supply_adj.sp`), and `hysteresis`'s extracted thresholds (`hysteresis.sp`) and its schematics and other settings of TU and TD (`hysteresis_corners.sp`). A mismatch sample runs only each bench's first deck. `min_supply_dff_kit.sp` is the same register on the kit's `dfxtp_1`, which no row reads |
| `benches/study/` | studies outside sign-off: the sizing study, and `min_supply_dff.tcl`, which runs the flip-flop register on the kit's cells or on ours at every corner |
| `block/` | the routed block: netlist generator, OpenROAD flow, tap placement, tracks and power grid, Magic GDS script, and the routing benchmark with its log reader |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tcltest suites, `tests/cases/` (inputs we wrote), `tests/faults/` (deliberate test bugs as patches), `tests/misses` (cases that fail today) |
| `doc/` | the datasheet, the design review record and the primitives' report |

## Routed block

The block flow (`block/flow.tcl`) places its own taps with `block/taps.tcl` instead of OpenROAD's `tapcell`, whose checkerboard leaves rows of a narrow core without a tap. Every row gets a tap, taps in a row are at most 27.6 um apart, and alternate rows are staggered by half that. The flow then reads its DEF back and fails when a row holds no tap or when a point of a row lies more than 14 um from a tap of its own row or of the neighbour row that shares the well in question.

`make benchmark` places and routes the block's netlist (`build/block/twindle_block.v`) at 70% utilization twice, once on our cells and once with every cell replaced by its `sky130_fd_sc_hd` counterpart on the kit's `unithd` rows. A Schmitt cell has no counterpart, so it takes the kit cell of its function (`buf_1` or `inv_1`). Both runs use the flow's tracks, taps, power grid and router settings on one thread, each in its own folder under `build/benchmark/`, and `block/benchmark_report.tcl` writes the figures side by side to `build/benchmark/routing.md` and `routing.csv`:

| Figure | Read from the OpenROAD log |
|---|---|
| Effective utilization | the floorplan's report |
| Detailed router iterations | the iterations started before routing completed |
| Violations after the first iteration | the count after iteration 0 |
| Violations left | the count after the last iteration |
| Valid access points | planar and via access points in the pin access summary |
| Pins without an access point | the same summary |
| Route time (s) | global and detailed routing, wall clock |

## Library views

Every cell is listed once, in the cell table `tcl/cells.tcl`. The Makefile, the block generator and the library views take their cells and ports from it, and `tests/table_test.tcl` fails when `signoff/twindle.toml` lists other cells or other port orders. A new cell needs its row in the table and its own entries in the configuration.

`make library` (part of `make`) writes the views of the whole library into `build/library/`:

| File | Contents |
|---|---|
| `twindle.lef` | the `twindle_6t` site and then every cell's macro, from the cells' own LEF files |
| `twindle.spice` | every cell's subcircuit, from the schematics' LVS netlists |
| `twindle.gds` | every cell's layout as a top-level cell of its own |
| `twindle_blackbox.v` | a `(* blackbox *)` module of every cell, with its supplies under `USE_POWER_PINS` |
| `xschem/*.sym` | the symbols, which `[[rebuilt]]` compares with the committed ones in `xschem/` |

The symbols follow the kit's standard-cell symbols. Inputs are on the left and outputs on the right, and VPWR, VGND, VPB and VNB are instance attributes that default to the nets of the same name. An instance is netlisted as `x1 A B VGND VNB VPB VPWR Y twindle__nand2_1`, in the port order of the cell's subcircuit in `twindle.spice`, which a testbench includes. For xschem to find the symbols, `xschem/` must be on `XSCHEM_LIBRARY_PATH`. After a change to the table, the committed symbols are written again with `tclsh tcl/views/symbol.tcl xschem`.

## Using the package

Magic must be started with the kit's `sky130A.magicrc`. Every procedure takes a dictionary of parameters in microns, refuses a value off the 5 nm grid or below a rule, and paints nothing when it refuses.

A row cell is drawn from nfet_01v8 and pfet_01v8 only. The row carries no hvtp, because hvtp.4 would keep every pfet_01v8 gate of a neighbouring cell 0.36 um from it, so `twindle::mos` refuses pfet_01v8_hvt with `row 1`. The reference primitives outside the row keep their hvt device.

    lappend auto_path [file join $twindle_root tcl]
    package require twindle
    twindle::row_cell {name my_inv sites 3}
    set n [twindle::mos {device nfet_01v8 w 0.42 l 0.15 x 0.18 y 0.235 row 1 gate top}]
    dict get $n gate_li    ;# the li1 box over the gate contact

| Procedure | Paints |
|---|---|
| `twindle::mos` | a fingered nfet_01v8, pfet_01v8 or pfet_01v8_hvt with its contacts, li1 and gate contacts, gates grouped by net |
| `twindle::tap` | a ptap or ntap with its contact and li1 |
| `twindle::guard_ring` | a closed ring of ptap or ntap with contacts, li1 and metal1 (and nwell around an ntap ring) |
| `twindle::via_stack` | mcon and via1 from li1 or metal1 up to metal1 or metal2 |
| `twindle::wire` | a plain rectangle on li1, metal1 or metal2 |
| `twindle::rail_tie` | li1 from a contact straight to the VGND or VPWR rail |
| `twindle::pin` | the pin's box on li1, metal1 or metal2 and a port label with its direction and use |
| `twindle::row_cell` | the frame of a row cell: boundary, rails, wells and implant bands |

The rule values sit in `tcl/twindle/rules.tcl`, each named after its rule in the kit's periphery rules, together with the numbers of the row.

`twindle::pin` also holds every pin to what the router needs. An input on li1 must hold a whole mcon centred on at least two met1 tracks (y = 0.17 + k * 0.34 um), and an mcon's smallest metal1 landing there must keep met1.2 from the rails and from any metal1 already in the cell. Every signal input or output on li1 or metal1 must cross a met2 column (x = 0.23 + k * 0.46 um) inside its box. The gate contact's li1 alone (0.17 x 0.33 um) reaches one track, so a cell script draws its input pins larger. For example, the inverter's A runs from (0.145, 0.765) to (0.39, 1.275) and reaches the tracks at 0.85 and 1.19 um and the column at 0.23 um. Most cells draw an input only as wide as its gate contact and an mcon on a met2 column need, which keeps its capacitance low (nor2_1's script says why its inputs are wider).
