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

The Verilog models are written from the first typical corner. Each module lies between `` `celldefine `` and `` `endcelldefine ``, and its `specify` delays are the fourth entry of each arc's cell_rise and cell_fall tables in both indexes. A flip-flop's model stores D in an `always` block on the clock edge of its `ff` group, gives the clock-to-Q delays as an edge-sensitive path, and checks D with one `$setuphold`. Its setup and hold are the middle entry of each constraint table, the larger of the two D edges, because a single check must hold for both. `$setuphold` is used rather than `$setup` and `$hold`, since only it allows the negative hold that the tables often give.

A select input (TU and TD of the threshold-adjustable Schmitt cells) is an input pin with `direction : input`, its capacitance and no timing or power group. The Verilog model has it as a port, and neither the function nor the `specify` block names it.

## How a cell is characterised

Each cell with pins gets one ngspice process per corner, run in batch mode with one thread, in `build/characterise/CELL/CORNER/`. A pool runs as many of them at once as `nproc` reports.

The decks read `build/characterise/models.spice`, which `models.tcl` writes from the kit's combined `sky130.lib.spice`. For each process it copies that section's parameters and its includes of the continuous models, and leaves out the legacy discrete models (RF devices, vpp capacitors, SONOS and SRAM cells), which no cell of ours uses. Those take ngspice about 8 s to read, against 0.2 s for the rest. nfet_01v8 and pfet_01v8 come from the continuous models alone, so the figures do not change (the Liberty and Verilog files came out byte for byte the same on the flip-flop branch), and a device outside them would stop ngspice with an unknown subcircuit. A test compares the currents of both devices at ss and ff through the kit's section and through ours.

Everything for one cell and corner happens in that one process:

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
| capacitance | charge into the pin over its edge at the first grid point, over the swing, and for a select pin from runs of its own |
| leakage_power | power from every source at the operating point of each input state |

Where side inputs allow more than one state, the slowest state's delay is kept with its slew and energy. A pin's capacitance is that of the state that loads it most, and `cell_leakage_power` is the largest state's. The tie cells have no leakage path in the models, and their supply currents come out as noise of either sign near 1e-17 A, so a negative leakage is written as 0.

## Select inputs

A select input is one that no output's function depends on, such as TU and TD of the threshold-adjustable Schmitt cells, which move the thresholds but never the logic value. It gets no arc of its own. Every other arc takes it as a side input in each of its states, so the tables of A in an adjustable cell are those of the slowest setting of TU and TD. Sign-off's arcs check compares each table with the slowest side state that its `when` allows, and an arc without `when` allows them all. Tables taken with TU and TD low, the cell's default setting, would be too fast in a design that raises them.

No arc moves a select pin, so its capacitance comes from runs of its own. For each state of the other inputs, one transient at the first grid point of the first arc (the fastest slew of the index and the lightest load) raises and lowers the pin while the others stay steady. Its charge is read as for any pin, and the state that loads the pin most is kept.

The same runs record the lowest and highest level of every output. If an output moves more than 10% of the supply from the rail that its function gives, the job fails, because the Liberty function and the Verilog model would no longer describe the cell. This is the margin of sign-off's logic check. On the stand-in of `tests/cases` at commit 7a72893, a sharp TD edge moved Y by up to 7.2% of the supply (0.14 V at ff_n40C_1v95) through the gate of the TD select device, and TU by up to 3.4%.

Leakage is read in every state of all inputs, eight for A, TD and TU. No cell of today's library has a select input, and its Liberty and Verilog files came out byte for byte the same at commit 7a72893 (`tclsh tcl/characterise/run.tcl -jobs 2`, 669 s on two cores).

## How a flip-flop is characterised

A flip-flop (kind `flop`) takes D on the rising edge of CLK, and its one output has the function `IQ` of the Liberty `ff (IQ, IQN)` group. Its job runs in the same single ngspice process, with its own steps:

1. Four operating points, CLK and D at each level with Q held at half the supply, give a drive current. One latch still holds its value there, and the operating point may leave it anywhere, so we take the largest supply current. It is at most the output's real drive, and the window it gives is long enough.
2. The pre-run simulates CLK to Q at the lightest and heaviest load with a sharp clock, in windows of 50 times C V / I. Its delays and slews give the slew index and the settle times as for a logic cell.
3. The sweep runs CLK to Q over 7 clock slews by 7 loads. Each run sets Q low with a first clock edge, then clocks it high and low again. D moves while CLK is low, well before each measured edge, and only the two measured rising edges take the clock slew of the grid point. The longest time step is a tenth of the output slew, where a logic cell's is a twentieth, because a flop's delay is several times its slew. With a `trtol` of 1 that moved the extracted dff_1's delays at tt_025C_1v80 by under 0.1% and its slews by under 0.7%.
4. For each slew of the index, one run at the light load with Q held low lets CLK fall, D rise and fall, and CLK rise again, all at that slew, for the energy of the inputs.
5. The same script holds every state of CLK, D and Q in turn and reads the supply currents for leakage.
6. The constraints are found by bisection, round by round. Before each round ngspice starts `stage.tcl`, which reads the log so far, replays every bisection and writes the next round's runs.

A constraint holds at a given gap when Q reaches its new value no later than 10% past its settled clock-to-Q delay at that grid point, and stays there to the end of the run. "Reaches" means Q has crossed half the supply at that deadline, and "stays" means it does not cross back and ends within 10% of its rail. The gaps are taken between 50% points:

| Constraint | Gap | Grid |
|---|---|---|
| setup, D rising or falling | CLK's rising edge less D's edge | clock slew by D slew, entries 1, 4 and 7 of the slew index |
| hold, D rising or falling | D's edge less CLK's rising edge | the same |
| pulse width high | from CLK's rise to its fall | the middle slew (entry 4) |
| pulse width low | from CLK's fall to its rise | the middle slew |

The first round of each bisection runs both ends of its bracket. At the holding end D is far enough from the clock to have settled, and that run gives the settled delay. At the other end Q must never cross half the supply after the clock edge. Every further run halves the bracket, and the bisection stops once the bracket is no wider than 1% of the value or 0.5 ps, whichever is larger. That is a fifth of the 5% and a quarter of the 2 ps within which the Liberty file must agree with a second simulation. The fixed 0.5 ps matters because a hold table crosses zero inside a realistic slew grid, where 1% of the value alone would never stop. The written value is the holding end of the last bracket, and a negative hold is written as it is. A pulse narrower than its clock ramps is a runt that does not reach the rail, as it would be in a real clock. The deck allows 32 rounds, enough to bring a bracket of 60 us at 0.4 V down to 1 ps, and a bisection that has not stopped by then fails the job.

Each setup, hold or pulse run starts from the light load, sets Q to the opposite of the value that the measured edge must bring, and ends three settle times after its last clock edge. These runs take a longest time step of a hundredth of the settle time, about a tenth of the 10% window in which Q must arrive, and a truncation error tolerance (`trtol`) of 1 instead of 7. A step as long as the window itself read Q's arrival too early where the latch resolves slowly at 0.4 V, and left the middle of the tables there up to 22% optimistic.

A flip-flop's leakage is read at the end of each state of the walk, and again halfway through it. The state's power must agree between the two readings within 1%, or within the operating points' current tolerance for each source where the currents are a few femtoamperes. The floating nodes between the clocked devices of the stand-in took about 100 us to reach their leakage balance at tt_025C_1v80, so each state is held 1e8 settle times with no time step of its own. Operating points would not do here, because one latch is left to chance at every input state.

| Liberty entry of a flip-flop | Measured as |
|---|---|
| cell_rise, cell_fall of Q, `timing_type : rising_edge` | 50% of CLK to 50% of Q, over clock slew and load |
| rise_transition, fall_transition of Q | 20% to 80% of the swing |
| rise_power, fall_power of Q, related to CLK | energy from VPWR and VPB from the measured clock edge to the next one, less the standing current, the clock's own energy on a rising edge that leaves Q alone, and, on a rising output, C V^2 |
| rise_power, fall_power of CLK and D | energy from VPWR and VPB over each edge of the input runs, Q staying low, less the standing current |
| rise_constraint, fall_constraint of `setup_rising` and `hold_rising` on D | the bisection above, for D rising and falling, index_1 the clock slew and index_2 the D slew |
| rise_constraint, fall_constraint of `min_pulse_width` on CLK, and its `min_pulse_width_high` and `min_pulse_width_low` | the high and the low pulse, at the middle slew |
| capacitance of CLK and D | charge into the pin over its edge at the first grid point, over the swing |
| leakage_power | power from every source in each state of CLK, D and Q |

The pulse widths are written twice, as the kit's library does in a timing group, which `signoff` simulates again, and as the pin's plain attributes, which some tools read alone.

A flip-flop's corner runs as three processes, in `build/characterise/CELL/CORNER/PART/`, and each repeats the operating points and the pre-run. `sweep` runs the clock-to-Q tables, the input energy and the leakage, `setup` the setup bisections, and `hold` the hold and pulse-width bisections. The parts' figures are joined before the Liberty file is written, and two parts that give the same figure stop the run. In the run that wrote today's files on eight cores, `setup` took 71 to 80 s a corner, `hold` 91 to 108 s and `sweep` 24 to 27 s, and the whole library 186 s. Bisection needs 14 to 18 of its 32 rounds, about 250 runs in `setup` and 280 in `hold`, and once a round has nothing left to run the later ones skip the replay of the log. The pool starts the flip-flops' jobs first.

## Adding a cell

A new cell needs its row in `tcl/cells.tcl`, and its drive strength needs a load set in this folder's `cells.tcl` (only drive 1 has one today). Ports that are neither inputs nor outputs must be supplies (VPWR, VGND, VPB, VNB). The table's kinds are treated as follows:

| Kind | Written to Liberty |
|---|---|
| logic, schmitt | function, arcs, pin capacitance, energy and leakage |
| flop | `ff` group, clock-to-Q arcs, setup, hold and pulse widths, pin capacitance, energy and leakage |
| tie | function and leakage, no arc |
| tap, fill | area and supply pins |

A kind that is not listed here stops the characteriser.

## Tests

`tests/characterise_test.tcl` covers the measure reader, every pick of a worst value in both orders, the grid against hand calculations and the generated views with their units. For the flip-flop it holds the bisection's stopping rule on made-up thresholds near zero and far from it, a bisection log with a run missing, garbled or never crossing, the Liberty groups and Verilog checks of a made-up flop, and the hold nearest zero of the last run at tt_025C_1v80. For select inputs it holds a stand-in threshold-adjustable Schmitt inverter, whose row it adds to the cell table while it runs. It checks the arcs and capacitance runs of that cell, a log with a charge garbled or missing, an output 0.1799 V and 0.1801 V from its rail at 1.8 V, the Liberty pins and leakage states and the Verilog ports, and one corner (ff_n40C_1v95) through ngspice, which takes about 80 s. Once a library cell has select inputs, the rail figures of its last run are read again at every corner. Its grid tests read the logs of the last run, so the characteriser must have run first. `tests/flop_timing_test.tcl` simulates dff_1 again at tt_025C_0v40, ss_025C_0v40, ff_n40C_1v95 and ss_100C_1v60, at the middle of each setup and hold table and at the one entry of the four nearest zero, from decks of its own with a longest step of a five hundredth of the clock-to-Q delay. Each committed value must fail at 5% (or 2 ps) below it and hold at 5% above it, by the rule above. The entries nearest zero at the two 0.4 V corners miss and are listed in `tests/misses`. `tests/liberty_test.tcl` reads the committed files of every corner into one OpenSTA session, which must print no warning or error, and checks that each library is named after its file.
