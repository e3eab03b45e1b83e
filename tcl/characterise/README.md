# Characteriser

The characteriser writes the library's Liberty files, one for each corner of `signoff/twindle.limits.toml`, and the Verilog models that follow from the typical one. It simulates the netlist that `signoff extract` writes for each cell, with the kit's combined models, so its tables describe the same circuit that sign-off simulates again.

    tclsh tcl/characterise/run.tcl              # into build/characterise/lib and build/characterise/verilog
    tclsh tcl/characterise/run.tcl -install     # and copies them to lib/ and verilog/

`-jobs N` runs N ngspice processes at once in place of `nproc`'s count, and `-config FILE` takes the cell list from another sign-off configuration.

The cells are those of `[library] cells` in `signoff/twindle.toml`, or of the configuration that `-config` names, so a test can narrow the list. What we know about each cell (its ports, inputs, outputs and their Liberty functions) comes from the library's cell table, `tcl/cells.tcl`. The characteriser's own `cells.tcl` adds only the loads of each drive strength and the types of the supply ports. Area comes from the LEF's SIZE, so `make` must have drawn the cells first. The primitives' comparison with the bare models (`primitives.tcl` and `iv.tcl` in this folder) is a separate script.

## Liberty and Verilog

Each Liberty file names its library after the file (`library (twindle__tt_025C_1v80)` in `twindle__tt_025C_1v80.lib`), so that OpenSTA can hold every corner in one session. The files use the kit's units:

| Quantity | Unit |
|---|---|
| time | 1 ns |
| capacitance | 1 pF |
| voltage | 1 V |
| current | 1 mA |
| leakage power | 1 nW |
| pulling resistance | 1 kohm |

Internal energy follows from capacitance and voltage, so it is written in pJ. The units matter beyond our own files, because OpenSTA reads the wire RC of the OpenROAD flow scripts in the units of the first Liberty file it reads, and those values are given for pF.

The Verilog models are written from the first typical corner. Each module lies between `` `celldefine `` and `` `endcelldefine ``, and its `specify` delays are the fourth entry of each arc's cell_rise and cell_fall tables in both indexes.

## How a cell is characterised

Each cell with pins gets one ngspice process per corner, run in batch mode with one thread, in `build/characterise/CELL/CORNER/`. A pool runs as many of them at once as `nproc` reports. Because ngspice takes 5 to 9 s to read the models, everything for one cell and corner happens in that one process:

1. An operating point for each output edge, with the output held at half the supply, gives the drive current I.
2. The pre-run simulates each arc at the lightest and heaviest load with a sharp input, in a window of about ten times C V / I. It gives the cell's own delay and output slew at this corner.
3. `stage.tcl`, started from ngspice with `shell`, reads the pre-run from `run.log` and writes the sweep, which ngspice then runs with `source`.
4. The sweep goes over 7 input slews by 7 loads for every arc, with `alterparam` and `reset` between points. Each point has one transient in which the related input rises and then falls.
5. An operating point for each input state gives the leakage.

The slew index runs in equal ratios from the fastest output slew at the lightest load to 1.2 times the slowest at the heaviest, so the index grows with the corner (about 10 ps to 1.2 ns at tt_025C_1v80, and 20 us to 1.7 ms at ss_025C_0v40 for inv_1). Each point's window is its input ramp plus eight times the pre-run's delay and slew at that load, and its longest time step is a twentieth of the quicker output slew. A coarser step, tied to the input ramp, read a buffer's fast output edge 5% slow.

| Liberty entry | Measured as |
|---|---|
| cell_rise, cell_fall | 50% of the input to 50% of the output |
| rise_transition, fall_transition | 20% to 80% of the swing, with a straight input ramp |
| rise_power, fall_power | energy from VPWR and VPB over the edge's window, less the standing current at its end, and less C V^2 on a rising output |
| capacitance | charge into the pin over its edge at the first grid point, over the swing |
| leakage_power | power from every source at the operating point of each input state |

Where side inputs allow more than one state, the slowest state's delay is kept with its slew and energy. A pin's capacitance is that of the state that loads it most, and `cell_leakage_power` is the largest state's. The tie cells have no leakage path in the models, and their supply currents come out as noise of either sign near 1e-17 A, so a negative leakage is written as 0.

## Adding a cell

A new cell needs its row in `tcl/cells.tcl`, and its drive strength needs a load set in this folder's `cells.tcl` (only drive 1 has one today). Ports that are neither inputs nor outputs must be supplies (VPWR, VGND, VPB, VNB). The table's kinds are treated as follows:

| Kind | Written to Liberty |
|---|---|
| logic, schmitt | function, arcs, pin capacitance, energy and leakage |
| tie | function and leakage, no arc |
| tap, fill | area and supply pins |

A kind that is not listed here stops the characteriser.

## Tests

`tests/characterise_test.tcl` covers the measure reader, every pick of a worst value in both orders, the grid against hand calculations and the generated views with their units. Its grid tests read the logs of the last run, so the characteriser must have run first. `tests/liberty_test.tcl` reads the committed files of every corner into one OpenSTA session, which must print no warning or error, and checks that each library is named after its file.
