Design review
=============

The table below is our record of the design review of the plan, with the fix that each finding led to and the test or run that covers it. A finding whose covering test belongs to later work names that work, and ``signoff/pending`` holds a row for it until the test exists.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With ndiff starting 0.135 um above the rail line, the gate endcap (poly.8, 0.13 um) ends 5 nm from the line, so the flipped row's endcap is 10 nm away and poly.2 (0.21 um) fails at every shared rail.
     - high
     - Diffusion keeps 0.235 um from the rail line, so poly keeps 0.105 um. ``twindle::row_check`` checks both endcaps against half of poly.2.
     - ``signoff run`` drc and abutment on every row cell
   * - 2
     - A poly contact needs 0.19 um to ndiff (licon.14) and 0.235 um to pdiff (licon.9 with psdm.5a), 0.595 um in all, and the first band gave 0.55 um.
     - high
     - Bands of the row: ndiff 0.235 to 0.655, poly contacts 0.845 to 1.015, nwell from 1.00, psdm from 1.125, pdiff 1.25 to 1.805.
     - drc on every row cell, and the package tests ``contact-band-short-n`` and ``contact-band-short-p``, which refuse a band 5 nm short
   * - 3
     - At ss_025C_0v40 a minimum pfet_01v8_hvt carries a few pA, the order of ngspice's default gmin leak, so a sound Schmitt trigger reads almost no hysteresis and a nor2 chain needs 380 mV.
     - high
     - Every simulation runs with gmin = 1e-15 (``[spice] options`` in the sign-off configurations, the characteriser and our decks).
     - ``tests/bench_test.tcl`` for min_supply (with two listed misses, see below) and ``tests/hysteresis_test.tcl`` for hysteresis
   * - 4
     - Near the trip point at 0.4 V the currents are about 0.1 pA, so a transient ramp measures delay, not threshold, and fails or passes a broken cell.
     - high
     - Thresholds are measured quasi-statically, up and then down, each point starting from the last solution. Case 5 of the cases found while building explains why this is a slow transient ramp and not a ``dc`` sweep.
     - ``tests/hysteresis_test.tcl`` (half the step, half the ramp rate) and the fault ``schmitt_nfet_feedback_contact``
   * - 5
     - One scale factor cannot serve the characterisation grids, because a minimum inverter is about 1e5 times slower at tt_025C_0v40 and 2e6 times at ss_025C_0v40 than at tt_025C_1v80.
     - high
     - Each corner's slew index, window and step come from a pre-run of the cell at that corner.
     - ``signoff run`` arcs at all four corners
   * - 6
     - The first CI budget of 30 minutes on 8 cores becomes about two hours on two cores, and each ngspice process spends 7 to 9 s reading the models.
     - high
     - CI is budgeted at 15 minutes on 8 cores, and the characteriser runs one ngspice process for each cell and corner (three for a flip-flop's corner, split by the work they do). Its decks read only the kit's continuous models, which takes 0.2 s, and leave out the discrete ones that no cell uses.
     - the CI time in each closing note, and one run pinned to two cores
   * - 7
     - ``signoff`` replaces any subcircuit named like a configured cell with the extracted one, so a bench that includes the schematic under the cell's own name compares the extraction with itself and every ``_vs_schematic`` figure reads 0.
     - medium
     - Benches include the schematic under a renamed subcircuit, such as ``twindle__schmittinv_1_sch``.
     - the faults ``inv_schematic_pullup`` (min_supply) and ``schmitt_pfet_feedback_contact`` (hysteresis)
   * - 8
     - With the pfet feedback device cut, the Schmitt inverter still shows 17 to 19% hysteresis at 1.8 V, so a fault on that contact escapes the 15% row. A removed poly contact leaves a floating gate that ngspice solves arbitrarily.
     - medium
     - The first fault removes the nfet feedback device's diffusion contact. A second removes the pfet feedback device's and must fail the row against the schematic.
     - ``signoff run`` faults ``schmitt_nfet_feedback_contact`` and ``schmitt_pfet_feedback_contact``
   * - 9
     - With pfet_01v8_hvt everywhere, the only strong pull-up of the kit is lost for subthreshold Schmitt sizing.
     - medium
     - Each cell's hvtp spans its p band edge to edge or is absent, and a pfet_01v8 keeps 0.36 um (hvtp.4) from any hvtp. Case 1 of the second review below narrows this further.
     - ``signoff run`` abutment
   * - 10
     - Snapping sizes before the rule check lets W = 0.418 um become 0.42 um and pass.
     - low
     - A size off the 5 nm grid is refused with the grid named, before any rule is checked.
     - package tests ``width-below-rule``, ``width-off-grid`` and ``width-at-rule`` (0.415, 0.418 and 0.42 um)

Second review
-------------

Two more cases were found by reading the plan and the specification. Each was checked as far as the built cells allow.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Implant and hvtp bands of neighbouring rows meet only at a corner where the cells above and below a rail line differ, so DRC depends on placement. With the plan's one-site tap (ptap in psdm from 0 to 0.67 um, ntap in nsdm from 1.37 to 2.04 um), ``signoff run`` abutment failed nsdm.1, nsdm.2, psdm.1 and psdm.2 where a tap met the other cells across a rail line, and a lone tap failed nsdm.2 on its own.
     - high
     - Every row cell now carries the same implant along each rail line (nsdm at VGND, psdm at VPWR) and extends it 0.19 um past the line, so two rows always meet the same layer there. The tap takes two sites, with a flat ptap (0.41 by 0.19 um) and ntap in implant islands that run edge to edge between the strips. At the time every row cell drew hvtp from 1.07 um to the top edge, so that no hvtp band could end at a rail-line corner. The tap misses its area goal (1.8768 against 1.2512 um2), which is in the pending list. Since the sizing study below, no row cell carries hvtp at all. Every pull-up is a pfet_01v8, ``twindle::row_cell`` draws no hvtp band and ``twindle::mos`` refuses a pfet_01v8_hvt in a row, so the hvtp rules no longer bear on abutment.
     - ``signoff run`` abutment, whose sample places taps one site apart in neighbouring rows
   * - 2
     - The ties have no input, so the four-cell min_supply chain cannot measure them, and the limits file has no row for them. A tie that is valid at 0.4 V but 15% low at 0.25 V would pass every row.
     - medium
     - The ties' figure is the lowest supply at which the output, loaded by an inv_1 input, stays within 10% of its rail. The min_supply bench measures it beside the chains, and ``signoff/twindle.toml`` holds our own rows for it (250 mV, and 20 mV against the schematic).
     - ``signoff run`` spec rows ``tiehi_min_supply``, ``tielo_min_supply`` and their schematic rows

Found while building
--------------------

These cases came up in our own runs after the reviews. Each changed the design or the measurement, and each is written here with the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The npc that Magic grows around a poly contact near the cell side came 0.24 um from a mirrored neighbour's (npc.2, 0.27 um) in ``signoff run`` abutment.
     - high
     - Every logic cell draws npc edge to edge from 0.745 to 1.115 um.
     - ``signoff run`` abutment
   * - 2
     - ngspice's default absolute current tolerance (1 pA) let a single 10 mV step near 4 pA read 76.7 mV per decade, where the neighbouring steps read 85.5, so the least slope of the reference nfet came out 10% low in our own session.
     - medium
     - Both sign-off configurations and our session run with abstol = 1e-15 beside gmin = 1e-15. Our session then gives 85.47 mV per decade at tt, as ``signoff``'s bench does.
     - the report tests that compare the two extractions at tt
   * - 3
     - xschem's LVS netlist leaves out the junction areas and resistances (ad, as, pd, ps, nrd, nrs). Simulated that way, the inverter's transfer curve at 150 mV had a gain below one, and its schematic chain needed 200 mV at ss_025C_0v40 against 130 mV for the extraction.
     - high
     - Benches include the schematic from xschem's full netlist under a renamed subcircuit. LVS keeps the LVS netlist.
     - the fault ``inv_schematic_pullup``, which a planted change on the schematic side must turn into a failed ``inv_min_supply_vs_schematic``
   * - 4
     - At ss_025C_0v40 the chains read 10 to 15 mV lower with gmin = 1e-16 than with 1e-15 (inv_1 130 to 120 mV, nand2_1 140 to 125 mV, nor2_1 145 to 135 mV), and at tt_025C_0v40 nand2_1 moves by one 5 mV step. The leak still sets the last few millivolts, so the figures err high, on the safe side of the 250 mV limit.
     - low
     - None yet. The plan keeps gmin = 1e-15 everywhere, and a lower value would need the characteriser and both configurations to move together.
     - ``benches:gmin-ss_025C_0v40``, ``benches:gmin-tt_025C_0v40`` and ``hysteresis:gmin-ss_025C_0v40``, which were listed misses until the cells were redrawn to the sizing study's devices. The pfet_01v8 pull-ups carry far more than the gmin leak, and since then every 0.4 V figure moves by less than 5 mV and the hysteresis by less than 1% of VDD between the two values, so all three pass.
   * - 5
     - ``signoff`` runs ngspice with ``ngbehavior=hsa``, under which every point of a ``dc`` sweep is solved afresh instead of from the last point. The Schmitt inverter's up and down sweeps then both read 160.27 mV at ss_025C_0v40, which is no hysteresis at all, where a true continuation in ngspice's own mode gives 243.23 and 160.27 mV.
     - high
     - The hysteresis bench ramps the input up and down in a transient at 0.5 mV/s with a point at least every 0.5 mV, so each point starts from the last and the capacitor currents stay far below the gmin leak. It reads 243.34 and 160.05 mV there. Design review finding 4 stands, with this ramp in place of the sweep.
     - ``tests/hysteresis_test.tcl``: halving the step and halving the ramp rate each move vtp and vtm by less than 0.5% of VDD
   * - 6
     - The ties hold their output within 10% of the rail down to the bottom of the sweep (20 mV), so a search that waits for the first failure finds none and gives no figure.
     - low
     - The bench gives the bottom of the sweep to a cell that never fails there. A chain that fails even at the corner's supply gets no figure at all, only a line naming it, so that its row fails as not measured. It used to get a step above the supply, which a row could only judge by its limit.
     - ``signoff run`` spec rows ``tiehi_min_supply`` and ``tielo_min_supply``, and the ``lowest-*`` cases of ``tests/staircase_test.tcl``, with a stand-in inverter stuck at VGND whose chain must print no figure in both sweep forms
   * - 7
     - xschem's default junction areas give every device its own 0.29 um drain and source. Where two devices share a column, as in the stacks and the shared output of nand2_1, the schematic carried twice the layout's p junction on Y, and at ss_100C_1v60 its chain needed 50 mV more than the extraction, past the 20 mV row.
     - medium
     - Schematics of cells with shared columns give each device's ad, as, pd and ps from the row's diffusion columns (0.265 um at an end, half of a shared 0.28 um column), and say so in a note on the sheet. The extracted and schematic chains then agree within 5 mV at every corner.
     - ``signoff run`` spec rows ``nand2_min_supply_vs_schematic`` and ``nor2_min_supply_vs_schematic``
   * - 8
     - Under ``ngbehavior=hsa`` every point of min_supply's ``dc`` sweep was solved from scratch with gmin stepping, about 1.3 s a point. From 1.8 V in 5 mV steps that was over 5 minutes a corner, kit_compare repeated it, and each of the 30 mismatch samples at tt_025C_0v40 took about 100 s.
     - medium
     - Both benches take the supply down a staircase in one transient, 50 mV a level to 0.5 V and 5 mV below, each level held until it settles and sampled at its end, so each point starts from the last. A min_supply run at 0.4 V takes about 15 s. The staircase gave every figure of the 5 mV ``dc`` sweep from the top, min_supply at all five corners and kit_compare's supply figures at ss_100C_1v60 and ss_025C_0v40, on the commit that brought it in.
     - ``tests/staircase_test.tcl`` compares the staircase with a reference that solves every level afresh, for every min_supply figure at ss_025C_0v40 and ss_100C_1v60 and for kit_compare's supply figures at ss_025C_0v40, on every landing. The ``lowest-*`` cases check the figure rule on a node with a known limit. The reference takes the staircase's own levels, 50 mV apart above 0.5 V, because the 5 mV sweep from the top found a second dc solution of the extracted schmittinv_1 chain at 0.25 V and ss_100C_1v60 (stage 3 at 0.173 V where the staircase holds 0.020 V) on an interim schmittinv_1 with L 0.15 um pfet_01v8 pull-ups, so its figure there hung on the solver's path.
   * - 9
     - In a draw of eight planted faults (seed 20261220), two changes to the benches' own criteria passed every sign-off check. Moving min_supply's criterion from 10% to 40% of the rail lowered every figure by 20 to 65 mV. Reading the hysteresis thresholds at a quarter of the supply instead of half moved them by less than 0.02 mV, because the outputs snap.
     - medium
     - ``tests/criterion_test.tcl`` holds each criterion against decks of its own at tt_025C_0v40. It solves every chain at its figure and 5 mV below (every stage within 10% of its rail at the figure, the worst one outside below it), and ramps each Schmitt input in 1 uV steps across its thresholds. The 40% copy leaves stages 34 to 39% off their rails at its figures. The quarter-level copy gives the same thresholds within 0.4 uV in that ramp, so no second simulation tells the two levels apart, and a check of the deck's measures stands in for it.
     - the suite's ``fault-min_supply_criterion_40`` and ``fault-hysteresis_quarter_level-deck``, which apply the patches in ``tests/faults/`` to a copy. ``fault-hysteresis_quarter_level``, the simulation case, is a listed miss in ``tests/misses``.

Review of the changed plan
--------------------------

Once the first cells had landed, the plan was extended with the flip-flop, the threshold-adjustable Schmitt cells, the ring-oscillator row and the fast corner. Its second review worked concrete cases through it with small stand-in decks, and found 11 to 13.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A flip-flop's lowest supply found with a clock period "long enough that doubling it changes nothing" never settles. A four-flop shift register at tt 25 C needed 285, 255, 200 and 155 mV at periods of 1, 2, 8 and 32 ms, because write time grows exponentially as the supply falls, so the 250 mV row would pass or fail by where the search gave up.
     - high
     - The clock period is 100 inv_1 delays measured in the same run, at the same supply and corner, followed by ten periods of retention with the clock stopped at each level. The search may bisect once a coarse scan from the top shows no failing point above the figure.
     - the rows ``dff_min_supply`` and ``dff_min_supply_vs_schematic`` of the ``min_supply`` bench, and the bench tests ``doubled-period-tt_025C_0v40`` and ``doubled-period-ss_025C_0v40`` in ``tests/bench_test.tcl``, which fail when dff_1's figure moves by more than one 5 mV step with the period at 200 delays
   * - 12
     - Setup and hold found by bisection "to 1% of the value" have no stopping rule where the hold crosses zero. A stand-in flip-flop at tt_025C_1v80 held -24.2 ps with 20 ps edges and +14.3 ps with a 300 ps clock ramp.
     - medium
     - Bisection stops at the larger of 1% of the value and 0.5 ps, and a negative hold is written as it is.
     - ``signoff run`` arcs, which simulates dff_1 at each setup, hold and pulse width of one grid point and 30% short of it, and the characteriser tests ``bisection-floor-*`` and ``hold-floor-tt_025C_1v80`` in ``tests/characterise_test.tcl``. The last takes the hold nearest zero in the tt_025C_1v80 run and checks that its bracket stopped at that floor.
   * - 13
     - The min_supply rows run at every corner, so ff_n40C_1v95 tests the cells at -40 C below threshold, where a minimum pfet_01v8_hvt carries well under a picoampere at 0.25 V. The reviewer's stand-in chains needed 205 to 245 mV there.
     - medium
     - None to the limit, which stays at 250 mV at every corner. The fast corner is the library's cold subthreshold test, and the extracted cells are measured there on every landing.
     - ``signoff run`` spec rows of min_supply at ff_n40C_1v95 (inv_1 130 mV, nand2_1 135 mV, nor2_1 170 mV, schmittinv_1 140 mV in the run that landed the fast corner)

Found by measurement on the landed library
------------------------------------------

These came from runs on the landed cells rather than from the plan: a combinational design placed and routed on our row and on the kit's, 30 local mismatch samples with the kit's models, a schematic sizing study and a second simulation of the flip-flop's constraints. They are findings 14 to 18.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - At 70% utilization a combinational design routed clean on our row, but it needed 8 router iterations and about ten times the kit's run time, with 227 violations after the first iteration against the kit's 50. Most were met1 shorts at the li1 input pins, which leave room for one mcon on one met1 track. The block flow's tap checkerboard also left 5 of 12 rows without a tap in a core 26 um wide.
     - high
     - Every input pin reaches two met1 tracks and crosses a met2 column in both flips, and the block flow places a tap in every row whatever the core's width.
     - the package tests of ``twindle::pin``, which refuse an input one track short or off every met2 column, ``tests/taps_test.tcl`` on a 9.2 um, a 20.24 um and a 100.28 um core, and ``make benchmark``. At 70% on a09b315 our row took 4 router iterations like the kit's (11 before), with 63 violations after the first against the kit's 6 (196 before), which stays in ``signoff/pending``.
   * - 15
     - Under 30 mismatch samples at 0.4 V the Schmitt inverter fell below 15% hysteresis in 8 samples at tt and 9 at ss, the lowest at 7.4%, and one nor2_1 sample needed 255 mV.
     - high
     - The specification now holds mismatch rows with 30 fixed samples at tt_025C_0v40, every sample must hold, and the cells are to be sized for them.
     - the locked ``*_mismatch`` rows, which every cell holds in all 30 samples since the cells were redrawn (sign-off run on f1e103b, see Redrawn cells), and ``tests/mismatch_test.tcl``, whose own deck simulates the first sample again and must give the bench's inv_1 figure exactly
   * - 16
     - At ss_100C_1v60 our cells need 205 to 225 mV where the kit's need 145 to 170 mV. Drain junction leakage, which grows about 2000 times from 25 C to 100 C, accounts for about 75 mV of the inverter's figure, and pfet_01v8_hvt gains more current with temperature than nfet_01v8.
     - medium
     - Sizing for the worst corner, with the pull-up device chosen by simulation at every corner.
     - the kit-comparison rows ``*_supply_vs_kit`` at every corner. Since the redraw every cell works 15 to 100 mV below the kit's, nand2_1 at ss_100C_1v60 being the closest (sign-off run on f1e103b).
   * - 17
     - OpenSTA warns ``library twindle already exists`` when a second corner is read, so a multi-corner analysis cannot tell the libraries apart. The OpenROAD flow scripts give wire RC per micron in pF and read it in the units of the first Liberty file, so with fF every wire was estimated a thousand times too light.
     - medium
     - Each corner's library is named after its file (``twindle__tt_025C_1v80``) and uses the kit's units (1 ns, 1 pF).
     - ``tests/liberty_test.tcl``, which reads all five corners into one OpenSTA session with ``define_corners`` and fails on any warning, with a clashing library name as a case that must fail
   * - 18
     - At 0.4 V dff_1's setup and hold were up to 22% optimistic.
     - high
     - Bisection runs take a step of a hundredth of the settle time.
     - ``tests/flop_timing_test.tcl``

Sizing study
------------

The study below decides the device choice and sizes that the cells are redrawn to. It is a schematic study with the kit's models. Each candidate is an inv_1, nand2_1, nor2_1 or Schmitt inverter netlisted with the junction areas of the row's diffusion columns (0.265 um at an end, half of a shared 0.28 um column), so drain leakage is counted. Today's inv_1 keeps xschem's default 0.29 um junctions, as its schematic does. The figures are those of our benches:

* Lowest supply: a chain of four at each input level, every stage within 10% of its rail, on the bench's staircase (50 mV levels to 0.5 V, 5 mV below) at the five corners.
* Mismatch: the kit's local mismatch (``MC_MM_SWITCH=1``) at tt_025C_0v40 with seeds 1 to 30, every sample must hold 250 mV and 15% hysteresis. The table gives the least, median and greatest of the 30 samples.
* Hysteresis: the input ramped up and back at 0.5 mV/s with a point every 0.5 mV, the output loaded by one inverter of the same family, as a share of VDD.
* Standby current: the worst over every input level, from VPWR and VPB together, at tt 25 C with 0.4 V and 1.8 V supplies.
* Delay and energy: the kit_compare arrangement with the cell driven by an inverter of its own family and loaded by four, at tt_025C_1v80 and tt_025C_0v40. Delay is the mean of the rising and falling output, and energy is what the cell's own supply gives over one cycle. The kit's rows use its schematic netlists (``sky130_fd_sc_hd__inv_1``, ``nand2_1``, ``nor2_1``) with its own inv_1 as driver and load.

A candidate's width is estimated from its fingers. A row's length is the sum over its diffusion islands of two end columns, the gates, the shared columns between them and a 0.27 um gap, and the cell takes the whole 0.46 um sites over the longer of its two rows. This rule gives today's inv_1, nand2_1, nor2_1 and schmittinv_1 their 3, 3, 3 and 6 sites. In the Schmitt inverter, N1 and N2 are the n stack from VGND (M1 and M2 in its schematic), N3 is the feedback nfet on the stack's mid node (M3), and P1, P2 and P3 are their p counterparts (M4 to M6).

Today's sizing reproduces the benches. inv_1 needs 85, 210, 130, 85 and 130 mV at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_025C_0v40 and ss_025C_0v40, where min_supply gives 85, 205, 130, 85 and 130 mV on the extracted cell. At ss_100C_1v60 the schematic's worst stage is 10.10% off its rail at 205 mV, so it fails by one 5 mV step, within the 5 mV by which the benches' schematics and extractions agree. nand2_1, nor2_1 and schmittinv_1 give exactly the datasheet's five figures, and schmittinv_1 holds 21.67% hysteresis at tt_025C_0v40 and 20.89% at ss_025C_0v40 (datasheet 21.71% and 20.76%). ngspice runs with ``ngbehavior=hsa`` as signoff runs it, because without it inv_1 reads 120 mV at ff_n40C_1v95 instead of 130. Under mismatch today's inv_1 spreads from 80 to 210 mV with a median of 135 mV, the datasheet's row for the extracted cell, and schmittinv_1 falls below 15% in 10 of our 30 samples (8 in the sign-off run on the extracted cell).

The figures come from ``tclsh benches/study/sizing.tcl`` on af12aab, which wrote ``build/study/sizing/results.csv`` and ``results.md``. It ran 2144 decks, four at a time, in 668 s, and gave every figure of the run on 84e41a5 again. Lowest supplies are in mV at the five corners in the order above, the mismatch columns give least / median / greatest, standby is in fA at 0.4 V and pA at 1.8 V, delay in ns at 1.8 V and us at 0.4 V, and energy in fJ at 1.8 V and 0.4 V.

.. list-table::
   :header-rows: 1
   :widths: 22 5 14 12 8 12 9 9 9

   * - Candidate
     - Sites
     - Lowest supply (mV)
     - Under mismatch (mV)
     - Hysteresis (%)
     - Hysteresis under mismatch (%)
     - Standby (fA, pA)
     - Delay (ns, us)
     - Energy (fJ)
   * - ``inv_a``, today: nfet 0.42/0.15, pfet_01v8_hvt 0.55/0.15
     - 3
     - 85, 210, 130, 85, 130
     - 80 / 135 / 210
     -
     -
     - 6.1 / 1.42
     - 0.081 / 9.37
     - 19.1 / 0.69
   * - ``inv_b``, pfet_01v8_hvt, L 0.25 on both
     - 3
     - 285, 245, 335, 285, 305
     - 270 / 315 / 365 (30 over 250)
     -
     -
     - 79.4 / 1.42
     - 0.153 / 174.00
     - 26.4 / 0.97
   * - ``inv_bp``, pfet_01v8_hvt, L 0.25 on the pfet
     - 3
     - 195, 215, 305, 195, 185
     - 170 / 245 / 335 (13 over 250)
     -
     -
     - 6.0 / 1.42
     - 0.132 / 157.40
     - 22.7 / 0.78
   * - ``inv_b2``, pfet_01v8_hvt, two p fingers
     - 3
     - 75, 235, 115, 75, 145
     - 80 / 135 / 185
     -
     -
     - 6.0 / 2.84
     - 0.079 / 9.25
     - 28.3 / 0.97
   * - ``inv_b3``, pfet_01v8_hvt, two n fingers
     - 3
     - 100, 180, 150, 100, 140
     - 100 / 147.5 / 245
     -
     -
     - 12.1 / 1.42
     - 0.098 / 10.26
     - 28.5 / 1.06
   * - ``inv_b4``, pfet_01v8_hvt, p W 0.42
     - 3
     - 100, 205, 125, 100, 140
     - 95 / 145 / 235
     -
     -
     - 6.0 / 2.25
     - 0.085 / 10.57
     - 16.8 / 0.61
   * - ``inv_c``, pfet_01v8, L 0.25 on both
     - 3
     - 75, 140, 130, 75, 70
     - 70 / 102.5 / 130
     -
     -
     - 79.5 / 1.37
     - 0.148 / 5.97
     - 27.1 / 1.10
   * - ``inv_c15``, pfet_01v8, L 0.15
     - 3
     - 280, 380, 215, 280, 320
     - 255 / 332.5 / 405 (30 over 250)
     -
     -
     - 4814.0 / 59.52
     - 0.070 / 4.57
     - 19.3 / 8.44
   * - ``inv_cp``, pfet_01v8, L 0.25 on the pfet
     - 3
     - 140, 290, 90, 140, 225
     - 120 / 187.5 / 295 (1 over 250)
     -
     -
     - 52.8 / 1.37
     - 0.127 / 8.38
     - 23.3 / 0.90
   * - ``inv_c4``, pfet_01v8, L 0.25 on both, p W 0.42
     - 3
     - 80, 115, 110, 80, 85
     - 70 / 105 / 135
     -
     -
     - 79.5 / 2.94
     - 0.145 / 5.54
     - 23.8 / 0.94
   * - ``inv_c6``, pfet_01v8, n L 0.35, p L 0.25
     - 3
     - 85, 130, 135, 85, 80
     - 75 / 100 / 125
     -
     -
     - 91.0 / 1.37
     - 0.172 / 6.11
     - 30.8 / 1.17
   * - ``inv_c7``, pfet_01v8, n L 0.25, p L 0.35 and W 0.42
     - 3
     - 165, 125, 225, 165, 155
     - 150 / 192.5 / 225
     -
     -
     - 79.5 / 1.49
     - 0.199 / 10.75
     - 26.4 / 0.92
   * - ``inv_c9``, pfet_01v8, L 0.35 on both, p W 0.42
     - 3
     - 170, 135, 225, 170, 170
     - 160 / 195 / 220
     -
     -
     - 91.0 / 1.49
     - 0.227 / 11.25
     - 30.1 / 1.01
   * - ``sky130_fd_sc_hd__inv_1``, the kit's schematic, no junction areas
     -
     - 150, 105, 270, 150, 195
     - 145 / 175 / 220
     -
     -
     - 30.8 / 1.51
     - 0.070 / 12.14
     - 29.9 / 1.08
   * - ``nand2_a``, today: nfet 0.42/0.15, pfet_01v8_hvt 0.55/0.15
     - 3
     - 90, 205, 135, 90, 140
     - 85 / 142.5 / 235
     -
     -
     - 6.0 / 2.84
     - 0.093 / 11.11
     - 19.5 / 0.70
   * - ``nand2_b``, pfet_01v8_hvt, L 0.25 on both
     - 4
     - 285, 250, 335, 285, 305
     - 275 / 310 / 380 (30 over 250)
     -
     -
     - 79.4 / 2.83
     - 0.175 / 177.80
     - 27.1 / 0.99
   * - ``nand2_bp``, pfet_01v8_hvt, L 0.25 on the pfet
     - 4
     - 195, 210, 300, 195, 190
     - 185 / 240 / 375 (10 over 250)
     -
     -
     - 6.0 / 2.83
     - 0.146 / 162.60
     - 23.2 / 0.81
   * - ``nand2_b4``, pfet_01v8_hvt, p W 0.42
     - 3
     - 100, 195, 130, 100, 145
     - 95 / 137.5 / 260 (1 over 250)
     -
     -
     - 6.0 / 4.51
     - 0.097 / 12.16
     - 17.2 / 0.63
   * - ``nand2_c``, pfet_01v8, L 0.25 on both
     - 4
     - 95, 195, 130, 95, 105
     - 95 / 120 / 160
     -
     -
     - 104.9 / 2.74
     - 0.170 / 6.15
     - 27.7 / 1.20
   * - ``nand2_c15``, pfet_01v8, L 0.15
     - 3
     - 330, 440, 255, 330, 365
     - 320 / 385 / 405 (30 over 250)
     -
     -
     - 9578.0 / 119.00
     - 0.082 / 7.15
     - 19.8 / 15.97
   * - ``nand2_cp``, pfet_01v8, L 0.25 on the pfet
     - 4
     - 185, 345, 115, 185, 270
     - 180 / 235 / 330 (8 over 250)
     -
     -
     - 104.9 / 2.74
     - 0.142 / 10.51
     - 23.8 / 1.01
   * - ``nand2_c4``, pfet_01v8, L 0.25 on both, p W 0.42
     - 4
     - 90, 165, 110, 90, 85
     - 90 / 117.5 / 155
     -
     -
     - 85.3 / 5.87
     - 0.165 / 5.73
     - 24.3 / 1.02
   * - ``nand2_c6``, pfet_01v8, n L 0.35, p L 0.25
     - 4
     - 90, 185, 130, 90, 95
     - 90 / 107.5 / 140
     -
     -
     - 104.9 / 2.74
     - 0.205 / 6.36
     - 31.5 / 1.27
   * - ``nand2_c7``, pfet_01v8, n L 0.25, p L 0.35 and W 0.42
     - 4
     - 160, 130, 225, 160, 150
     - 150 / 195 / 255 (1 over 250)
     -
     -
     - 79.5 / 2.97
     - 0.221 / 11.00
     - 27.0 / 0.94
   * - ``nand2_c9``, pfet_01v8, L 0.35 on both, p W 0.42
     - 4
     - 170, 135, 225, 170, 170
     - 170 / 195 / 235
     -
     -
     - 91.0 / 2.97
     - 0.259 / 11.49
     - 30.8 / 1.03
   * - ``sky130_fd_sc_hd__nand2_1``, the kit's schematic, no junction areas
     -
     - 145, 105, 205, 145, 180
     - 145 / 172.5 / 220
     -
     -
     - 46.9 / 3.03
     - 0.080 / 13.31
     - 31.0 / 1.15
   * - ``nor2_a``, today: nfet 0.42/0.15, pfet_01v8_hvt 0.55/0.15
     - 3
     - 115, 225, 170, 115, 145
     - 115 / 175 / 270 (2 over 250)
     -
     -
     - 11.5 / 1.42
     - 0.142 / 13.01
     - 21.7 / 0.78
   * - ``nor2_b``, pfet_01v8_hvt, L 0.25 on both
     - 4
     - 330, 295, 370, 330, 350
     - 330 / 360 / 405 (30 over 250)
     -
     -
     - 158.0 / 1.42
     - 0.300 / 400.20
     - 29.6 / 1.15
   * - ``nor2_bp``, pfet_01v8_hvt, L 0.25 on the pfet
     - 4
     - 240, 230, 345, 240, 210
     - 235 / 297.5 / 400 (29 over 250)
     -
     -
     - 11.5 / 1.42
     - 0.260 / 343.00
     - 25.8 / 0.86
   * - ``nor2_b4``, pfet_01v8_hvt, p W 0.42
     - 3
     - 135, 220, 160, 135, 160
     - 130 / 192.5 / 290 (5 over 250)
     -
     -
     - 11.5 / 2.25
     - 0.157 / 16.29
     - 18.9 / 0.69
   * - ``nor2_c``, pfet_01v8, L 0.25 on both
     - 4
     - 115, 140, 170, 115, 105
     - 100 / 142.5 / 210
     -
     -
     - 158.3 / 1.37
     - 0.287 / 7.13
     - 30.4 / 1.28
   * - ``nor2_c15``, pfet_01v8, L 0.15
     - 3
     - 275, 380, 210, 275, 320
     - 250 / 327.5 / 405 (29 over 250)
     -
     -
     - 4809.0 / 59.52
     - 0.118 / 5.19
     - 22.2 / 7.30
   * - ``nor2_cp``, pfet_01v8, L 0.25 on the pfet
     - 4
     - 140, 295, 130, 140, 225
     - 110 / 187.5 / 300 (2 over 250)
     -
     -
     - 52.8 / 1.37
     - 0.250 / 9.58
     - 26.6 / 0.98
   * - ``nor2_c4``, pfet_01v8, L 0.25 on both, p W 0.42
     - 4
     - 115, 120, 150, 115, 120
     - 105 / 145 / 215
     -
     -
     - 158.3 / 2.94
     - 0.288 / 6.48
     - 26.5 / 1.15
   * - ``nor2_c6``, pfet_01v8, n L 0.35, p L 0.25
     - 4
     - 120, 135, 170, 120, 120
     - 115 / 142.5 / 190
     -
     -
     - 181.5 / 1.37
     - 0.316 / 7.36
     - 34.0 / 1.39
   * - ``nor2_c7``, pfet_01v8, n L 0.25, p L 0.35 and W 0.42
     - 4
     - 210, 170, 265, 210, 195
     - 195 / 235 / 305 (7 over 250)
     -
     -
     - 158.3 / 1.49
     - 0.409 / 17.31
     - 29.6 / 1.13
   * - ``nor2_c9``, pfet_01v8, L 0.35 on both, p W 0.42
     - 4
     - 215, 180, 265, 215, 210
     - 205 / 237.5 / 285 (4 over 250)
     -
     -
     - 181.4 / 1.49
     - 0.456 / 18.28
     - 33.2 / 1.24
   * - ``sky130_fd_sc_hd__nor2_1``, the kit's schematic, no junction areas
     -
     - 195, 155, 315, 195, 240
     - 195 / 215 / 260 (1 over 250)
     -
     -
     - 61.6 / 1.51
     - 0.120 / 22.05
     - 34.2 / 1.27
   * - ``schmittinv_a``, today: nfet 0.42/0.15, pfet_01v8_hvt 0.55/0.15
     - 6
     - 80, 220, 140, 80, 145
     - 85 / 137.5 / 205
     - 21.67, 20.89
     - 7.40 / 18.96 / 26.92 (10 under 15)
     - 10.9 / 1.58
     - 0.217 / 19.05
     - 38.1 / 1.19
   * - ``schmittinv_a5``, today's devices, N1 and N3 at L 0.5
     - 7
     - 80, 210, 140, 80, 135
     - 85 / 110 / 175
     - 22.64, 21.88
     - 16.17 / 21.95 / 27.67
     - 75.8 / 1.65
     - 0.263 / 16.80
     - 35.0 / 1.90
   * - ``schmittinv_a2``, today's devices, N1 and N3 in two fingers
     - 7
     - 80, 215, 140, 80, 140
     - 80 / 120 / 180
     - 22.51, 21.7
     - 10.86 / 20.97 / 27.59 (3 under 15)
     - 16.9 / 1.61
     - 0.221 / 18.62
     - 50.8 / 1.38
   * - ``schmittinv_b5``, pfet_01v8_hvt, L 0.25, N1 and N3 at L 0.5
     - 7
     - 180, 210, 310, 180, 205
     - 180 / 202.5 / 235
     - 21.37, 21.23
     - 17.09 / 20.79 / 23.17
     - 74.1 / 1.55
     - 0.501 / 533.70
     - 47.2 / 3.22
   * - ``schmittinv_c``, pfet_01v8, L 0.25
     - 6
     - 75, 120, 105, 75, 75
     - 75 / 105 / 135
     - 21.8, 21.68
     - 15.58 / 21.65 / 26.18
     - 130.2 / 1.70
     - 0.434 / 9.85
     - 54.0 / 2.09
   * - ``schmittinv_c5``, pfet_01v8, L 0.25, N1 and N3 at L 0.5
     - 7
     - 75, 120, 105, 75, 75
     - 75 / 90 / 125
     - 21.5, 21.97
     - 14.93 / 20.88 / 25.72 (1 under 15)
     - 124.3 / 1.58
     - 0.486 / 10.24
     - 48.8 / 2.00
   * - ``schmittinv_c8``, pfet_01v8, L 0.25, N1 and N3 at L 0.8
     - 9
     - 75, 120, 105, 75, 75
     - 75 / 90 / 125
     - 21.46, 22.03
     - 14.66 / 21.04 / 25.19 (1 under 15)
     - 122.0 / 1.57
     - 0.554 / 10.38
     - 50.0 / 2.02
   * - ``schmittinv_c2``, pfet_01v8, L 0.25, N1 and N3 in two fingers
     - 9
     - 75, 115, 105, 75, 75
     - 70 / 95 / 135
     - 22.68, 22.58
     - 16.47 / 22.02 / 27.00
     - 209.6 / 1.91
     - 0.442 / 10.08
     - 72.4 / 2.74
   * - ``schmittinv_cn``, pfet_01v8, L 0.25, N3 in two fingers
     - 7
     - 85, 130, 100, 85, 85
     - 90 / 117.5 / 170
     - 23.76, 23.7
     - 13.83 / 23.14 / 28.11 (1 under 15)
     - 209.6 / 1.91
     - 0.464 / 10.19
     - 63.6 / 2.44
   * - ``schmittinv_cf``, pfet_01v8, L 0.25, N3 and P3 in two fingers
     - 7
     - 90, 125, 105, 90, 90
     - 90 / 115 / 165
     - 25.96, 25.73
     - 17.11 / 26.16 / 29.68
     - 211.4 / 2.93
     - 0.512 / 11.03
     - 70.2 / 2.82

The library takes pfet_01v8 pull-ups, and L = 0.25 um on every device. inv_1, nand2_1 and nor2_1 take a 0.42 um pfet beside the 0.42 um nfet (``*_c4``), in 3, 4 and 4 sites. With the 0.55 um pfet of today's cells they need 20 to 30 mV more at ss_100C_1v60, and 0.42 um is the narrowest width that the kit's models bin. Against the kit's extracted cells in the datasheet's kit comparison on a09b315 (inv_1 135, 145, 210, 135 and 170 mV, nand2_1 135, 150, 210, 135 and 170 mV, nor2_1 180, 170, 250, 180 and 210 mV), inv_1 and nor2_1 now work at a lower supply at every corner, by 30 and 50 mV at ss_100C_1v60. nand2_1 improves from 205 to 165 mV there but stays 15 mV behind the kit's 150 mV, and leads at the other four corners. Under mismatch no sample needs more than 215 mV, where today's nor2_1 needs more than 250 mV in 2 of 30 samples (270 mV at worst). The price is standby current. At tt_025C_0v40 the cells draw 13 to 14 times today's current (79 to 158 fA), and 2 times at 1.8 V. They are 2.1 to 2.4 times slower than the kit's cells at tt_025C_1v80 and 2.2 to 3.4 times faster at tt_025C_0v40, and take less energy than the kit's at both.

No candidate with the hvt pull-up reaches the kit at ss_100C_1v60. The best inv_1 needs 180 mV there (two n fingers), and the best nand2_1 and nor2_1 need 195 and 220 mV (pfet 0.42 um wide). A longer hvt pfet loses at 25 C, where it needs 285 mV with L = 0.25 um on both devices. A pfet_01v8 at L = 0.15 um leaks so much that the cells need 275 to 330 mV at tt_025C_0v40. A pfet at L = 0.35 um brings nand2_1 to 130 mV at ss_100C_1v60, but every cell then needs 160 mV or more at tt_025C_0v40 and 225 mV or more at ff_n40C_1v95.

schmittinv_1 takes the same devices with N3 and P3 in two fingers each (``schmittinv_cf``), in 7 sites. All 30 samples hold at least 17.11% hysteresis, and its lowest supply is at most 125 mV at every corner and 165 mV under mismatch. The 6-site cell with L = 0.25 um alone (``schmittinv_c``) also holds in every sample, but by only 0.58 points (15.58%), so we take the larger feedback pair for margin. Longer N1 and N3 with the pfet_01v8 pull-up lower the median hysteresis, and one sample then falls below 15%. With the hvt pull-up, N1 and N3 at L = 0.5 um hold 16.17% but keep 210 mV at ss_100C_1v60. schmittbuf_1 has the same input stage, so it takes the same sizing with inv_1's devices at its output. It was not simulated in this study, and its figures come from the benches on the drawn cell below.

nand2_1 was the one cell that stayed behind the kit, so we tried its pfets a little longer than the nfets, 0.42 um wide. The rows below come from ``tclsh benches/study/sizing.tcl -only 'nand2_p*'`` on f1e103b, with the inverter ``inv_c4`` as driver and load. A longer pfet trades the typical corners against the hot one, and L = 0.28 um is the shortest that leaves every corner at least 15 mV below the kit's cell, so nand2_1 takes it (``nand2_p28``) in the same 4 sites.

.. list-table::
   :header-rows: 1
   :widths: 22 5 14 12 9 9 9

   * - Candidate
     - Sites
     - Lowest supply (mV)
     - Under mismatch (mV)
     - Standby (fA, pA)
     - Delay (ns, us)
     - Energy (fJ)
   * - ``nand2_p27``, pfet L 0.27
     - 4
     - 95, 145, 140, 95, 100
     - 85 / 120 / 180
     - 79.5 / 5.08
     - 0.170 / 6.26
     - 24.4 / 0.97
   * - ``nand2_p28``, pfet L 0.28
     - 4
     - 105, 135, 155, 105, 105
     - 95 / 132.5 / 195
     - 79.5 / 4.74
     - 0.173 / 6.54
     - 24.4 / 0.93
   * - ``nand2_p29``, pfet L 0.29
     - 4
     - 115, 130, 165, 115, 115
     - 105 / 145 / 205
     - 79.5 / 4.43
     - 0.176 / 6.86
     - 24.4 / 0.91
   * - ``nand2_p30``, pfet L 0.30
     - 4
     - 120, 120, 175, 120, 120
     - 110 / 155 / 215
     - 79.5 / 4.14
     - 0.179 / 7.28
     - 24.4 / 0.92

``tests/sizing_test.tcl`` holds the study's readers and rules (the ngspice figures and level tables, the lowest-supply rule around the 10% line, the spread, the site rule against the drawn cells) and checks that each drawn cell's schematic has exactly the devices and junctions of its chosen candidate. ``tests/sizing_study_test.tcl`` simulates ``inv_c4`` at ss_100C_1v60 against the drawn inv_1's 115 mV from min_supply. Both run in the test suite.

Redrawn cells
-------------

Every row cell now uses nfet_01v8 and pfet_01v8 only, and the row carries no hvtp. ``twindle::row_cell`` lost its hvtp band and ``twindle::mos`` refuses a pfet_01v8_hvt with ``row 1``, because hvtp.4 would keep a neighbour's pfet_01v8 gate 0.36 um from any hvtp at the cell edge. inv_1, buf_1 and nor2_1 are ``inv_c4`` and ``nor2_c4``, nand2_1 is ``nand2_p28``, schmittinv_1 is ``schmittinv_cf``, and schmittbuf_1 is that stage with an inverter of inv_1's devices. The ties keep their 0.42/0.15 um devices with a pfet_01v8, because at L = 0.25 um their two gate nets need 0.71 um across the contact band and three sites leave 0.58 um. Their output stays within 10% of the rail down to 20 mV at every corner, as before. Every schematic now gives its junctions from the row's diffusion columns, inv_1, buf_1 and the ties included.

The figures below compare the sign-off run on a09b315 (the last datasheet before the redraw, with the Liberty files of ba7ebe4) with the run on f1e103b. Lowest supplies are in mV at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_025C_0v40 and ss_025C_0v40. Mismatch gives the median and worst of the 30 samples at tt_025C_0v40, for the hysteresis in % of VDD. Delay and energy are the kit_compare figures against the kit's cell at tt_025C_1v80 and tt_025C_0v40, and standby is the Liberty file's largest leakage at tt_025C_0v40.

.. list-table::
   :header-rows: 1
   :widths: 14 8 22 18 20 20 10

   * - Cell
     - Sites
     - Lowest supply (mV)
     - Under mismatch, median / worst
     - Delay against the kit (1.8 V, 0.4 V)
     - Energy against the kit (1.8 V, 0.4 V)
     - Standby at 0.4 V
   * - inv_1 before
     - 3
     - 85, 205, 130, 85, 130
     - 135 / 210 mV
     - +12.5%, -31.0%
     - -34.1%, -33.5%
     - 6.0 fA
   * - inv_1 after
     - 3
     - 80, 115, 110, 80, 85
     - 105 / 135 mV
     - +102.2%, -58.1%
     - -17.9%, -12.0%
     - 79 fA
   * - buf_1 before
     - 4
     - 85, 205, 130, 85, 130
     - 145 / 215 mV
     - +2.4%, -22.4%
     - -28.6%, -27.1%
     - 8.6 fA
   * - buf_1 after
     - 4
     - 80, 115, 110, 80, 85
     - 110 / 170 mV
     - +81.8%, -60.6%
     - -13.0%, +4.7%
     - 122 fA
   * - nand2_1 before
     - 3
     - 90, 205, 135, 90, 140
     - 150 / 210 mV
     - +12.3%, -21.1%
     - -34.2%, -33.6%
     - 6.0 fA
   * - nand2_1 after
     - 4
     - 105, 135, 155, 105, 105
     - 130 / 155 mV
     - +108.4%, -54.6%
     - -18.8%, -14.8%
     - 79 fA
   * - nor2_1 before
     - 3
     - 115, 225, 170, 115, 145
     - 172.5 / 230 mV
     - +16.3%, -45.8%
     - -34.1%, -32.8%
     - 11 fA
   * - nor2_1 after
     - 4
     - 115, 120, 150, 115, 120
     - 145 / 180 mV
     - +134.2%, -73.3%
     - -20.0%, -7.3%
     - 158 fA
   * - schmittinv_1 before
     - 6
     - 80, 220, 140, 80, 145
     - 135 / 265 mV, 18.43 / 9.60%
     -
     -
     - 11 fA
   * - schmittinv_1 after
     - 7
     - 90, 125, 100, 90, 90
     - 122.5 / 165 mV, 26.48 / 20.37%
     -
     -
     - 211 fA
   * - schmittbuf_1 before
     - 8
     - 85, 210, 135, 85, 135
     - 147.5 / 230 mV, 21.64 / 7.60%
     -
     -
     - 17 fA
   * - schmittbuf_1 after
     - 10
     - 85, 125, 115, 85, 90
     - 120 / 155 mV, 24.52 / 21.30%
     -
     -
     - 291 fA

Every mismatch row now holds in all 30 samples, where schmittinv_1 missed in 8 (hysteresis) and 2 (supply) and schmittbuf_1 in 4. Every cell works at a lower supply than the kit's at every corner, where the earlier cells needed 55 to 60 mV more at ss_100C_1v60. The hysteresis rose from about 30% to 35 to 39% above threshold and from 21% to 26% at 0.4 V. The costs are area (nand2_1 and nor2_1 grew to the kit's 4 sites, schmittinv_1 by one site and schmittbuf_1 by two), standby current (13 to 20 times at 0.4 V) and speed above threshold, where our cells are now 1.7 to 2.4 times slower than the kit's instead of within 22%. Below threshold they are 2.2 to 16 times faster than the kit's.

The Schmitt stage first left its output without a router access point. The block failed with DRT-0073 on schmittinv_1's Y, because the metal1 link of nx passed within met1.2 of every mcon landing on Y. The link was narrowed, and the block has routed since. nand2_1's first draw with the 0.28 um pfets moved A to the met2 column at 1.61 um to keep li.3 from Y, and ``make benchmark`` then took 7 router iterations, 87 violations after the first and 175 s. With A back on the column at 1.15 um and Y's rise moved left, it takes 4, 70 and 32 s.

Flip-flop
---------

``twindle__dff_1`` takes 21 sites (19.706 um2, against 20.0192 um2 for the kit's ``sky130_fd_sc_hd__dfxtp_1``). It holds the plan's 24 devices, each an nfet_01v8 or pfet_01v8 of W 0.42 um and L 0.25 um, in two islands: the main one with ck2, the data inverter, both latches and their inverters, and a second with ck1 and the output inverter.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Stage
     - nfet (drain, gate, source)
     - pfet (drain, gate, source)
   * - ck1
     - clk_n, CLK, VGND
     - clk_n, CLK, VPWR
   * - ck2
     - clk_p, clk_n, VGND
     - clk_p, clk_n, VPWR
   * - data inverter
     - data_n, D, VGND
     - data_n, D, VPWR
   * - master transmission gate
     - master, clk_n, data_n
     - master, clk_p, data_n
   * - master feedback
     - master, clk_p, master_low and master_low, master_n, VGND
     - master, clk_n, master_high and master_high, master_n, VPWR
   * - master inverter
     - master_n, master, VGND
     - master_n, master, VPWR
   * - slave transmission gate
     - slave, clk_p, master_n
     - slave, clk_n, master_n
   * - slave feedback
     - slave, clk_n, slave_low and slave_low, slave_n, VGND
     - slave, clk_p, slave_high and slave_high, slave_n, VPWR
   * - slave inverter
     - slave_n, slave, VGND
     - slave_n, slave, VPWR
   * - output inverter
     - Q, slave_n, VGND
     - Q, slave_n, VPWR

The row has one band of gate contacts, so every bar takes the band's whole height and two bars of different nets stand at least 0.48 um apart (0.27 um bars with poly.2 between them). A transmission gate's nfet and pfet take opposite clocks and cannot sit one above the other. In each latch the gate's pfet and the feedback's clocked nfet take the same clock, so they share one poly column. The gate's nfet stands one pitch to its left, over a p column that spans both gates, and the feedback's clocked pfet one pitch to its right, over the feedback's wide n stack node. The storage node is then the n column left of the shared gate and the p column right of it. They are joined on li1, across the n row and down through the band over the uncontacted stack node.

Metal1 runs in four lanes on the tracks at 0.51, 0.85, 1.19 and 1.53 um. clk_n takes the lane at 0.85 um and clk_p the one at 1.19 um from the clock inverters to the slave. The lanes at 0.51 and 1.53 um carry master to its inverter, master_n to the master's feedback, and slave to its inverter, and slave_n takes the lane at 1.19 um beyond the slave. Two mcons on neighbouring lanes must stand 0.26 um apart in x, because their landings, 0.23 um tall, leave 0.11 um between tracks 0.34 um apart. ``twindle::via_stack`` grew every landing to met1.6, 0.1 um past its mcon on each side, so a via that lands on a lane now skips that growth (``area 0``).

The clock lanes pass over D and CLK, so those inputs reach the tracks at 0.51 and 1.53 um through a strip of li1 in a supply column 0.43 um wide (0.505 um for CLK), whose contact sits at one side through the new column key ``at`` of ``twindle::mos``. D crosses the met2 column at 1.15 um, CLK the one at 8.51 um and Q the one at 9.43 um. Q stands at the right end with all four tracks clear.

On cd62967 ``signoff run`` on a copy of ``signoff/twindle.toml`` passed drc, abutment, lvs, pex, lef and original for every cell. On 266c026 the routed block registers the parity network's four first XORs in dff_1, clocked from the pin ``clk`` through schmittbuf_1. ``make block`` routed it at 40% utilization with no violation in 25.9 s, ``signoff run`` passed routed, and goals passed for dff_1. ``make benchmark`` on b9413dd, with the same netlist at 70%, took 6 router iterations on our row against the kit's 4, with 91 violations after the first against 13, and 148.2 s against 21.3 s. Its last violation, a short of schmittinv_1's Y to that cell's own metal1 VPWR strap, took the router about 110 s to clear.

Lowest supply against the kit's flip-flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran the ``min_supply`` register on the kit's ``sky130_fd_sc_hd__dfxtp_1``, with the kit's ``sky130_fd_sc_hd__inv_1`` as the clock and data drivers and as the inverter whose delay sets the period. Both come from the kit's own netlist under ``$PDK_ROOT``, which has no wiring parasitics. The deck is written by the same generator as ours (``tclsh benches/min_supply_dff.tcl -view kit``), and a bench test checks that it differs from the extracted deck only in the cell names and the netlist it includes. No row reads it.

The run was made on 48774fc. The kit's figures come from ``tclsh benches/study/min_supply_dff.tcl -view kit``, and ours from ``signoff sim`` of ``min_supply`` on a scratch copy of ``signoff/twindle.toml``. The runner's ``-view extracted`` gave the same five figures, and dff_1 agreed with its schematic exactly at every corner. With two jobs on two cores the runner took 93 s for the kit's five corners and 118 s for ours, and ``signoff sim`` took 71 to 109 s a corner, chains included.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - dff_1
     - dfxtp_1
     - Difference
   * - tt_025C_1v80
     - 90 mV
     - 155 mV
     - -65 mV
   * - ss_100C_1v60
     - 130 mV
     - 140 mV
     - -10 mV
   * - ff_n40C_1v95
     - 125 mV
     - 525 mV
     - -400 mV
   * - tt_025C_0v40
     - 90 mV
     - 155 mV
     - -65 mV
   * - ss_025C_0v40
     - 95 mV
     - 245 mV
     - -150 mV

dff_1 works at a lower supply than the kit's flip-flop at every corner, and the closest is ss_100C_1v60 (10 mV). At ff_n40C_1v95 the kit's register fails at 520 mV by a race and not by losing a stored level. At the ninth clock edge its third stage takes the level that the second stage has just been given.

The first kit run stopped at ff_n40C_1v95 with ``Timestep too small`` while timing the inverter at 1.95 V. The end of the timing window reaches ``tran`` as a string of six digits, and the edge's last point lay 0.4 fs before it. On 48774fc the edge has no point there and holds its level past 20 delays, and a bench test keeps its last point a delay or more inside the window. Our figures did not move. The runner gave 90, 130, 125, 90 and 95 mV on 94a7001, before the change, as after it.

Circuit of the adjustable Schmitt cells
---------------------------------------

schmittinvadj_1 is schmittinv_1's stage with legs that TU and TD switch in and out, and schmittbufadj_1 is the same stage followed by an inverter of inv_1's devices, as schmittbuf_1 follows schmittinv_1. We chose the circuit by simulation, before anything was drawn. The chosen stage is ``adj_k13`` in the study below, with 20 devices in 14 sites, and the buffer (``adj_k13buf``) has 22 devices in 17 sites.

The stage keeps schmittinv_1's upper stack (P1, P2), N2 and the two P3 fingers. N1 becomes two nfets in series and N3 takes a third finger. The selects act on it as follows.

* TU high raises vtp by taking strength from the lower stack. An input leg NL (on A) stands beside the N1 pair and reaches VGND through NV, whose gate is TU's complement (tub) from the inverter NUI, PUI. With TU low both paths pull nx down, and with TU high only the N1 pair does, against N3, so A must rise further before Y falls.
* TD high lowers vtm by taking strength from the upper stack and adding it to the p feedback. PD, a pfet on TD, puts the input leg PL beside P1 while TD is low. ND, an nfet on TD, puts three more feedback fingers PF beside P3 while TD is high. TD needs no inverter, because each of its selects is of the type that conducts in the state it serves.
* With both selects low every input leg conducts and no extra feedback does, which is the narrowest setting. The third N3 finger holds its hysteresis at 25.1% at tt_025C_0v40, where schmittinv_1's stage has 25.9%.

Every device has L = 0.25 um, every nfet sits on VNB and every pfet on VPB.

.. list-table::
   :header-rows: 1
   :widths: 10 14 8 30 14 24

   * - Role
     - Device
     - Gate
     - Between
     - W / L (um)
     - Count
   * - N1
     - nfet_01v8
     - A
     - VGND and nx, through na1
     - 0.42 / 0.25
     - 2 in series
   * - N2
     - nfet_01v8
     - A
     - nx and Y
     - 0.42 / 0.25
     - 1
   * - N3
     - nfet_01v8
     - Y
     - VPWR and nx
     - 0.42 / 0.25
     - 3 fingers
   * - NL
     - nfet_01v8
     - A
     - ui and nx
     - 0.42 / 0.25
     - 1
   * - NV
     - nfet_01v8
     - tub
     - VGND and ui
     - 0.42 / 0.25
     - 1
   * - NUI
     - nfet_01v8
     - TU
     - VGND and tub
     - 0.42 / 0.25
     - 1
   * - PUI
     - pfet_01v8
     - TU
     - VPWR and tub
     - 0.42 / 0.25
     - 1
   * - P1
     - pfet_01v8
     - A
     - VPWR and px
     - 0.55 / 0.25
     - 1
   * - P2
     - pfet_01v8
     - A
     - px and Y
     - 0.55 / 0.25
     - 1
   * - P3
     - pfet_01v8
     - Y
     - VGND and px
     - 0.55 / 0.25
     - 2 fingers
   * - PL
     - pfet_01v8
     - A
     - di and px
     - 0.55 / 0.25
     - 1
   * - PD
     - pfet_01v8
     - TD
     - VPWR and di
     - 0.55 / 0.25
     - 1
   * - PF
     - pfet_01v8
     - Y
     - dn and px
     - 0.55 / 0.25
     - 3 fingers
   * - ND
     - nfet_01v8
     - TD
     - VGND and dn
     - 0.42 / 0.25
     - 1
   * - NO
     - nfet_01v8
     - Y
     - VGND and X
     - 0.42 / 0.25
     - 1, schmittbufadj_1 only
   * - PO
     - pfet_01v8
     - Y
     - VPWR and X
     - 0.42 / 0.25
     - 1, schmittbufadj_1 only

The islands below list columns and gates from one end to the other, as the sizing study's candidates do. The long n island holds nx in three columns and the long p island holds px in three and dn in two, and each of these nets is joined in metal. dn and tub also cross between the rows. By the study's site rule both rows of schmittinvadj_1 are 6.34 um long, which takes 14 sites (6.44 um). In schmittbufadj_1 NO needs a third island in the n row, which is then 7.39 um long and takes 17 sites. That row has six nets that end an odd number of devices (VPWR, VGND, Y, X, tub and dn), so no arrangement of its devices gets by with fewer than three islands.

.. list-table::
   :header-rows: 1
   :widths: 22 6 72

   * - Cell
     - Row
     - Island
   * - both
     - n
     - Y, N2, nx, N3, VPWR, N3, nx, NL, ui, NV, VGND, N1, na1, N1, nx, N3, VPWR
   * - schmittinvadj_1
     - n
     - tub, NUI, VGND, ND, dn
   * - schmittbufadj_1
     - n
     - tub, NUI, VGND, NO, X
   * - schmittbufadj_1
     - n
     - dn, ND, VGND
   * - both
     - p
     - dn, PF, px, PF, dn, PF, px, P3, VGND, P3, px, PL, di, PD, VPWR, P1, px, P2, Y
   * - schmittinvadj_1
     - p
     - VPWR, PUI, tub
   * - schmittbufadj_1
     - p
     - X, PO, VPWR, PUI, tub

Junction areas follow the row's diffusion columns, as in the other schematics (0.265 um at an island end, half of a shared 0.28 um column). The figures of ``adj_k13`` come from the run on 097b04f described below. schmittbufadj_1's hysteresis and shifts are the inverter's within 0.05 points at every corner, and its lowest supplies are 100, 135, 120, 100 and 105 mV. The shifts are in % of VDD, the vtp shift with TU high and TD low against both low, and the vtm shift with TD high and TU low. The lowest supply is that of the worst of the four settings.

.. list-table::
   :header-rows: 1
   :widths: 18 18 16 14 14 20

   * - Corner
     - vtp, vtm both low (mV)
     - Hysteresis both low (%)
     - vtp shift (%)
     - vtm shift (%)
     - Lowest supply (mV)
   * - tt_025C_1v80
     - 1225.8, 538.5
     - 38.19
     - 3.60
     - 3.63
     - 115
   * - ss_100C_1v60
     - 1104.9, 527.0
     - 36.12
     - 3.29
     - 3.84
     - 150
   * - ff_n40C_1v95
     - 1314.4, 542.8
     - 39.57
     - 3.78
     - 3.60
     - 110
   * - tt_025C_0v40
     - 249.8, 149.5
     - 25.06
     - 3.34
     - 5.35
     - 115
   * - ss_025C_0v40
     - 255.0, 154.9
     - 25.04
     - 3.32
     - 5.26
     - 115

Under mismatch at tt_025C_0v40 the narrowest setting of schmittinvadj_1 holds 20.52% hysteresis at worst in 30 samples (median 24.85%, standard deviation 2.35 points), and schmittbufadj_1 holds 20.79% (median 25.05%, standard deviation 2.24 points). Over the four settings the lowest supply under mismatch is at most 175 and 180 mV. So both cells meet every limit of their rows in the specification at every corner. The smallest margins are the vtp shift at ss_100C_1v60 (0.29 points) and the vtm shift at ff_n40C_1v95 (0.60 points). The 5% stretch rows are met by the vtm shift at the two 0.4 V corners only.

The study, ``tclsh benches/study/adjustable.tcl``, builds on the sizing study above and uses its kit models, junctions, input ramp, staircase and mismatch mode. Each candidate is ``schmittinv_cf`` with legs, and the islands of each are merged where their end nets meet, unless the candidate gives them. One deck for each corner holds four copies of the cell on one input ramp, with TU and TD tied to VGND or VPWR, each loaded by ``inv_c4`` (the drawn inv_1). It measures vtp and vtm in every setting. A second deck at each corner runs chains of four from a low and from a high input in each of the four settings, and the figure is the lowest supply of the worst setting. The mismatch decks take seeds 1 to 30 at tt_025C_0v40, the hysteresis deck with the narrowest setting alone and the supply deck with all four. A threshold crossing that is never found leaves its figure out of the report as ``none``, and the run fails once the report is written. ``tests/adjustable_test.tcl`` checks the shares of VDD, the readers and a missing crossing on made-up runs, the lowest supply of each setting, and the devices and sites of the chosen cells.

The legs that we tried are these. Selects always have L = 0.25 um, and a leg of several fingers has a select in each unless the table says "on one select".

* An nfet feedback leg, NF on Y from nx through NU on TU to VPWR, beside N3.
* An nfet input leg, NL on A from nx through NV on TU's complement to VGND, beside N1, with the inverter NUI, PUI. ``adj_up`` has the leg through a pfet select on TU at nx's end instead.
* A bypass, with N1 or P1 as several devices in series and a select from the rail past all but the last.
* An nfet from Y, NY on A from Y to VGND, through an nfet select on TU's complement or a pfet select on TU at Y's end.
* A pfet feedback leg, PF on Y from px through ND on TD to VGND, beside P3, or through a pfet select on TD's complement.
* A pfet input leg, PL on A from px through PD on TD to VPWR, beside P1.
* A pfet to Y, PY on A from Y through PW on TD to VPWR.
* Feedback on Y's complement, an nfet from px or a pfet from nx, gated through an inverter on Y.
* A device beside N2 or P2 through a select on TD or TU.

The table gives every candidate that was simulated. The first 62 rows come from ``tclsh benches/study/adjustable.tcl -mismatch 'adj_k1 adj_k1f1 adj_k2 adj_k10 adj_k10buf' -jobs 2`` on 002cce2, which ran 920 decks two at a time in 4782 s and ended with status 1, because ``adj_dx`` never crossed back with TD high. The last three come from ``tclsh benches/study/adjustable.tcl -only 'adj_k13 adj_k13buf adj_k14' -mismatch 'adj_k13 adj_k13buf' -jobs 2`` on 097b04f, which ran 150 decks in 1257 s. Both wrote ``build/study/adjustable/results.csv``, which also holds vtp and vtm in every setting. The five figures in a cell are at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_025C_0v40 and ss_025C_0v40. Mismatch gives the least, median and greatest hysteresis of the narrowest setting in % of VDD, and the highest lowest supply of the 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 26 6 5 13 13 13 12 12

   * - Candidate
     - Devices
     - Sites
     - Hysteresis both low (%)
     - vtp shift (%)
     - vtm shift (%)
     - Lowest supply (mV)
     - Under mismatch (%, mV)
   * - ``adj_none``, schmittinv_cf, selects unconnected
     - 8
     - 7
     - 37.62, 35.47, 39.15, 25.91, 25.74
     - 0.00, 0.00, 0.00, 0.05, -0.04
     - 0.00, 0.00, 0.00, 0.00, -0.02
     - 90, 125, 105, 90, 90
     -
   * - ``adj_u1``, nfet feedback leg, 1 x
     - 10
     - 10
     - 37.59, 35.47, 39.15, 25.81, 25.66
     - 1.15, 1.00, 1.27, 0.81, 0.80
     - 0.03, 0.00, 0.00, 0.03, 0.02
     - 95, 130, 105, 95, 95
     -
   * - ``adj_u2``, nfet feedback leg, 2 x
     - 12
     - 12
     - 37.62, 35.47, 39.15, 25.73, 25.58
     - 2.04, 1.79, 2.24, 1.44, 1.50
     - 0.00, 0.00, 0.00, 0.00, -0.03
     - 100, 140, 105, 100, 105
     -
   * - ``adj_u4``, nfet feedback leg, 4 x
     - 16
     - 17
     - 37.62, 35.47, 39.15, 25.65, 25.51
     - 3.35, 2.99, 3.64, 2.41, 2.43
     - 0.00, 0.00, 0.00, 0.00, 0.00
     - 115, 145, 105, 115, 115
     -
   * - ``adj_u1s``, nfet feedback leg, NF at L 0.15
     - 10
     - 9
     - 37.62, 35.47, 39.15, 25.91, 25.74
     - 1.13, 0.79, 1.34, 0.08, 0.01
     - 0.00, 0.00, 0.00, 0.00, 0.00
     - 90, 125, 105, 90, 90
     -
   * - ``adj_ui``, nfet input leg
     - 12
     - 12
     - 35.04, 33.40, 36.17, 24.92, 24.68
     - 2.91, 2.52, 3.22, 2.09, 2.18
     - 0.00, 0.00, 0.00, 0.00, -0.10
     - 90, 120, 105, 90, 90
     -
   * - ``adj_ui2``, nfet input leg, 2 x
     - 14
     - 13
     - 33.03, 31.73, 33.90, 24.14, 23.97
     - 5.05, 4.37, 5.60, 3.35, 3.33
     - 0.00, 0.00, 0.00, 0.00, -0.01
     - 90, 120, 105, 90, 90
     -
   * - ``adj_ui2a``, nfet input leg, 2 x on one select
     - 13
     - 13
     - 34.03, 32.59, 35.02, 24.10, 23.98
     - 4.05, 3.52, 4.48, 3.41, 3.26
     - 0.00, 0.00, 0.00, 0.00, -0.10
     - 90, 120, 105, 90, 90
     -
   * - ``adj_uil5``, nfet input leg, N1 at L 0.5
     - 12
     - 12
     - 36.96, 35.11, 38.12, 25.27, 24.71
     - 3.99, 3.57, 4.20, 2.53, 1.90
     - 0.00, 0.00, 0.00, 0.00, 0.00
     - 90, 120, 105, 90, 90
     -
   * - ``adj_ui2s``, nfet input leg, two N1 in series
     - 13
     - 13
     - 37.13, 35.28, 38.39, 25.30, 25.20
     - 4.13, 3.71, 4.39, 3.39, 3.29
     - 0.00, 0.00, 0.00, 0.10, -0.03
     - 100, 135, 105, 100, 100
     -
   * - ``adj_uf1i1``, nfet feedback leg and nfet input leg
     - 14
     - 13
     - 35.04, 33.40, 36.17, 24.75, 24.67
     - 4.06, 3.51, 4.50, 2.97, 2.91
     - 0.00, 0.02, 0.00, 0.00, 0.04
     - 95, 130, 105, 95, 95
     -
   * - ``adj_up``, nfet input leg through a pfet select on TU
     - 10
     - 10
     - 37.62, 35.47, 39.15, 25.90, 25.72
     - -0.01, -0.02, 0.00, -0.04, 0.00
     - 0.00, 0.00, 0.00, 0.00, 0.02
     - 90, 130, 105, 90, 90
     -
   * - ``adj_ub2``, two N1 in series, one bypassed
     - 12
     - 12
     - 39.27, 36.98, 40.86, 25.96, 25.81
     - 1.78, 1.71, 1.76, 2.08, 2.04
     - 0.00, 0.00, 0.00, -0.03, -0.01
     - 105, 140, 105, 105, 105
     -
   * - ``adj_ub3``, three N1 in series, two bypassed
     - 13
     - 13
     - 39.58, 37.25, 41.20, 25.97, 25.81
     - 3.16, 3.03, 3.17, 3.32, 3.27
     - 0.00, 0.00, 0.00, -0.01, 0.01
     - 115, 150, 105, 115, 115
     -
   * - ``adj_uw``, nfet from Y
     - 12
     - 11
     - 11.27, 11.91, 11.02, 11.00, 11.77
     - 27.62, 25.32, 29.07, 18.55, 17.55
     - 0.00, 0.00, 0.00, 0.00, 0.00
     - 110, 120, 155, 110, 105
     -
   * - ``adj_uy``, nfet from Y through a pfet select on TU
     - 10
     - 9
     - 18.17, 15.41, 20.00, 7.17, 7.86
     - 19.44, 20.06, 19.14, 18.70, 17.74
     - 0.00, 0.00, 0.00, -0.01, 0.03
     - 115, 125, 155, 115, 110
     -
   * - ``adj_uy35``, nfet at L 0.35 from Y through a pfet select on TU
     - 10
     - 9
     - 18.17, 15.41, 20.00, 6.78, 10.19
     - 19.44, 20.03, 19.14, 19.04, 15.38
     - 0.00, 0.01, 0.00, 0.00, 0.01
     - 120, 125, 155, 120, 120
     -
   * - ``adj_uy5``, nfet at L 0.5 from Y through a pfet select on TU
     - 10
     - 9
     - 18.18, 11.78, 20.01, 8.29, 6.98
     - 19.44, 23.68, 19.14, 17.53, 18.64
     - -0.03, 0.00, 0.00, 0.00, 0.01
     - 115, 125, 150, 115, 120
     -
   * - ``adj_uy2``, two nfets from Y through a pfet select on TU
     - 11
     - 10
     - 18.18, 12.50, 20.01, 10.78, 11.47
     - 19.44, 22.96, 19.14, 15.02, 14.14
     - -0.03, 0.00, 0.00, 0.02, 0.00
     - 105, 120, 140, 105, 100
     -
   * - ``adj_uy3``, three nfets from Y through a pfet select on TU
     - 12
     - 11
     - 18.16, 13.94, 20.01, 12.77, 13.45
     - 19.46, 21.52, 19.14, 13.03, 12.15
     - 0.00, 0.00, 0.00, 0.02, 0.00
     - 100, 120, 135, 100, 100
     -
   * - ``adj_ux``, pfet feedback leg on Y's complement
     - 14
     - 13
     - 37.62, 35.47, 39.15, 25.86, 25.70
     - 2.33, 3.03, 1.95, 15.68, 19.86
     - 0.00, 0.00, 0.00, 0.00, -0.05
     - 95, 160, 100, 95, 100
     -
   * - ``adj_us``, pfet beside P2 through an nfet select on TU
     - 10
     - 10
     - 37.62, 35.47, 39.15, 25.90, 25.61
     - 0.00, 0.00, 0.00, 0.01, 0.04
     - 0.00, 0.00, 0.00, 0.00, 0.08
     - 90, 125, 120, 90, 90
     -
   * - ``adj_dn1``, pfet feedback leg, 1 x
     - 10
     - 9
     - 37.62, 35.47, 39.15, 25.76, 25.61
     - 0.00, 0.00, 0.00, 0.00, 0.00
     - 1.04, 1.09, 1.05, 1.34, 1.32
     - 95, 130, 105, 95, 95
     -
   * - ``adj_dn2``, pfet feedback leg, 2 x
     - 12
     - 10
     - 37.61, 35.47, 39.15, 25.62, 25.48
     - 0.01, 0.00, 0.00, 0.00, 0.00
     - 1.68, 1.80, 1.70, 2.30, 2.26
     - 105, 135, 105, 105, 105
     -
   * - ``adj_dn4``, pfet feedback leg, 4 x
     - 16
     - 12
     - 37.62, 35.46, 39.15, 25.28, 25.11
     - 0.00, 0.01, 0.00, 0.08, 0.00
     - 2.54, 2.74, 2.51, 3.55, 3.68
     - 115, 150, 110, 115, 115
     -
   * - ``adj_dp``, pfet feedback leg through a pfet select
     - 12
     - 11
     - 37.62, 35.47, 39.15, 25.86, 25.67
     - 0.00, 0.00, 0.00, 0.00, 0.01
     - 0.56, 0.58, 0.56, 0.91, 0.88
     - 95, 130, 105, 95, 95
     -
   * - ``adj_di``, pfet input leg
     - 10
     - 10
     - 36.45, 34.37, 37.91, 24.65, 24.57
     - 0.00, 0.00, 0.00, 0.00, -0.01
     - 1.44, 1.50, 1.44, 2.32, 2.29
     - 85, 130, 100, 85, 90
     -
   * - ``adj_di42``, pfet input leg, P1 W 0.42
     - 10
     - 10
     - 36.65, 34.55, 38.23, 24.47, 24.82
     - 0.00, 0.00, 0.00, 0.03, -0.02
     - 1.53, 1.65, 1.56, 2.34, 2.85
     - 85, 130, 95, 85, 100
     -
   * - ``adj_di2``, pfet input leg, 2 x
     - 12
     - 12
     - 35.44, 33.37, 36.83, 23.68, 23.62
     - 0.00, -0.01, 0.00, 0.00, -0.08
     - 2.56, 2.66, 2.59, 3.74, 3.70
     - 85, 130, 100, 85, 90
     -
   * - ``adj_dil5``, pfet input leg, P1 at L 0.5
     - 10
     - 10
     - 37.27, 35.22, 38.71, 26.09, 25.89
     - 0.00, -0.01, 0.00, 0.00, 0.00
     - 1.90, 2.20, 1.82, 15.55, 15.44
     - 250, 275, 255, 250, 250
     -
   * - ``adj_di2s``, pfet input leg, two P1 in series
     - 11
     - 11
     - 37.63, 35.50, 39.12, 25.22, 25.06
     - 0.00, -0.01, 0.00, -0.01, 0.05
     - 2.11, 2.35, 2.05, 3.49, 3.53
     - 100, 135, 110, 100, 100
     -
   * - ``adj_db2``, two P1 in series, one bypassed
     - 10
     - 10
     - 38.55, 36.40, 40.12, 26.04, 25.84
     - 0.00, 0.00, 0.00, 0.00, 0.05
     - 1.01, 1.21, 0.93, 1.94, 2.05
     - 105, 135, 110, 105, 105
     -
   * - ``adj_db3``, three P1 in series, two bypassed
     - 11
     - 11
     - 38.70, 36.53, 40.28, 26.10, 25.90
     - 0.00, 0.00, 0.00, 0.00, -0.08
     - 1.75, 2.08, 1.61, 3.27, 3.30
     - 115, 150, 115, 115, 115
     -
   * - ``adj_didn``, pfet input leg and pfet feedback leg
     - 12
     - 10
     - 36.45, 34.37, 37.91, 24.57, 24.44
     - 0.00, -0.02, 0.00, -0.02, -0.01
     - 2.48, 2.59, 2.49, 3.65, 3.66
     - 95, 130, 105, 95, 95
     -
   * - ``adj_didn2``, pfet input leg and pfet feedback leg 2 x
     - 14
     - 11
     - 36.45, 34.36, 37.91, 24.47, 24.42
     - 0.00, 0.00, 0.00, 0.02, 0.00
     - 3.14, 3.32, 3.14, 4.59, 4.55
     - 100, 135, 105, 100, 105
     -
   * - ``adj_didn2a``, pfet input leg and pfet feedback leg 2 x on one select
     - 13
     - 11
     - 36.45, 34.36, 37.91, 24.55, 24.45
     - 0.00, 0.00, 0.00, 0.00, 0.04
     - 3.14, 3.32, 3.14, 4.58, 4.55
     - 100, 135, 105, 100, 100
     -
   * - ``adj_di2dn``, pfet input leg 2 x and pfet feedback leg
     - 14
     - 13
     - 35.44, 33.37, 36.83, 23.63, 23.60
     - 0.00, 0.00, 0.00, 0.00, -0.02
     - 3.60, 3.75, 3.64, 5.05, 4.96
     - 90, 130, 100, 90, 95
     -
   * - ``adj_di2adn``, pfet input leg 2 x on one select and pfet feedback leg
     - 13
     - 12
     - 35.97, 33.85, 37.41, 23.72, 23.67
     - 0.00, 0.02, 0.00, -0.10, 0.00
     - 3.07, 3.25, 3.06, 4.96, 4.92
     - 95, 130, 100, 95, 95
     -
   * - ``adj_di2adn2a``, pfet input leg and pfet feedback leg, each 2 x on one select
     - 14
     - 13
     - 35.98, 33.86, 37.41, 23.71, 23.65
     - 0.00, 0.01, 0.00, -0.03, 0.00
     - 3.73, 3.96, 3.71, 5.92, 5.86
     - 100, 135, 105, 100, 100
     -
   * - ``adj_dw``, pfet to Y
     - 10
     - 10
     - 24.19, 21.52, 25.84, 13.18, 12.09
     - 0.00, 0.02, 0.00, 0.03, 0.01
     - 14.49, 15.48, 14.07, 16.27, 17.26
     - 100, 175, 95, 100, 105
     -
   * - ``adj_dw35``, pfet at L 0.35 to Y
     - 10
     - 10
     - 24.93, 22.51, 26.48, 22.19, 21.19
     - 0.00, 0.00, 0.00, 0.00, -0.01
     - 13.25, 13.79, 13.02, 3.77, 4.58
     - 85, 125, 100, 85, 90
     -
   * - ``adj_dw5``, pfet at L 0.5 to Y
     - 10
     - 10
     - 25.69, 23.58, 27.10, 25.50, 25.19
     - 0.00, 0.00, 0.00, 0.00, -0.02
     - 12.17, 12.23, 12.21, 0.29, 0.38
     - 90, 120, 100, 90, 90
     -
   * - ``adj_dw2``, two pfets to Y
     - 11
     - 11
     - 25.99, 23.50, 27.51, 15.23, 14.29
     - 0.00, 0.00, 0.00, -0.09, 0.00
     - 12.33, 12.99, 12.14, 12.86, 13.61
     - 95, 160, 95, 95, 100
     -
   * - ``adj_dw3``, three pfets to Y
     - 12
     - 12
     - 26.94, 24.55, 28.39, 16.40, 15.56
     - 0.00, 0.00, 0.00, 0.00, 0.00
     - 11.20, 11.67, 11.13, 11.04, 11.67
     - 90, 150, 90, 90, 95
     -
   * - ``adj_dx``, nfet feedback leg on Y's complement
     - 12
     - 12
     - 37.62, 35.47, 39.15, 25.83, 25.67
     - 0.00, 0.00, 0.00, 0.00, 0.00
     - latches with TD high
     - never holds with TD high
     -
   * - ``adj_ds``, nfet beside N2 through an nfet select on TD
     - 10
     - 10
     - 37.62, 35.47, 39.15, 25.93, 25.77
     - 0.00, 0.00, 0.00, -0.02, 0.01
     - 0.34, 0.47, 0.25, 0.95, 0.94
     - 90, 125, 125, 90, 90
     -
   * - ``adj_k1``, TU as adj_ub3, TD as adj_didn2a
     - 18
     - 14
     - 38.44, 36.16, 39.98, 24.58, 24.55
     - 3.16, 3.03, 3.17, 3.36, 3.30
     - 3.14, 3.32, 3.14, 4.58, 4.55
     - 115, 155, 105, 115, 115
     - 19.89 / 23.73 / 29.76, 185 mV
   * - ``adj_k1f1``, adj_k1 with N3 and P3 in one finger
     - 16
     - 13
     - 32.06, 30.31, 33.13, 20.34, 20.29
     - 4.07, 3.80, 4.17, 3.40, 3.36
     - 4.96, 5.04, 5.09, 6.18, 6.13
     - 95, 145, 105, 95, 100
     - 12.22 / 18.79 / 25.55 (4 under 15), 160 mV
   * - ``adj_k1p1``, adj_k1 with P3 in one finger
     - 17
     - 14
     - 35.95, 33.74, 37.37, 22.38, 22.35
     - 3.17, 3.02, 3.17, 3.35, 3.34
     - 4.96, 5.04, 5.09, 6.01, 5.97
     - 115, 155, 105, 115, 115
     -
   * - ``adj_k1f3``, adj_k1 with N3 and P3 in three fingers
     - 20
     - 15
     - 41.59, 39.10, 43.30, 26.90, 26.83
     - 2.70, 2.67, 2.64, 3.31, 3.21
     - 2.39, 2.60, 2.33, 3.84, 3.82
     - 130, 165, 110, 130, 130
     -
   * - ``adj_k2``, TU as adj_ui2s, TD as adj_didn2a
     - 18
     - 14
     - 35.96, 34.16, 37.13, 24.02, 23.87
     - 4.15, 3.73, 4.41, 3.37, 3.39
     - 3.15, 3.33, 3.15, 4.71, 4.61
     - 105, 140, 105, 105, 105
     - 18.07 / 23.43 / 28.79, 180 mV
   * - ``adj_k3``, TU as adj_ui2a, TD as adj_di2adn
     - 18
     - 14
     - 32.35, 30.95, 33.25, 21.93, 21.81
     - 4.08, 3.55, 4.50, 3.36, 3.36
     - 3.09, 3.29, 3.07, 5.09, 5.03
     - 95, 130, 105, 95, 95
     -
   * - ``adj_k4``, TU as adj_ui2s, TD as adj_di2adn2a
     - 19
     - 15
     - 35.48, 33.67, 36.64, 23.19, 23.09
     - 4.16, 3.75, 4.42, 3.35, 3.41
     - 3.74, 3.98, 3.72, 5.98, 5.93
     - 105, 140, 105, 105, 105
     -
   * - ``adj_k5``, four N1 in series, three bypassed, TD as adj_didn2a
     - 19
     - 15
     - 38.57, 36.28, 40.13, 24.62, 24.61
     - 4.10, 3.93, 4.12, 4.16, 4.12
     - 3.14, 3.32, 3.14, 4.65, 4.55
     - 120, 160, 110, 120, 125
     -
   * - ``adj_k6``, N3 and P3 in one finger, nfet feedback leg 2 x on one select, TD as adj_didn2a
     - 14
     - 11
     - 29.83, 28.31, 30.72, 20.28, 20.22
     - 3.20, 2.82, 3.56, 2.06, 2.09
     - 4.95, 5.03, 5.08, 6.02, 6.05
     - 95, 135, 105, 95, 95
     -
   * - ``adj_k7``, N3 and P3 in one finger, nfet feedback leg 3 x on one select, TD as adj_didn2a
     - 15
     - 12
     - 29.83, 28.29, 30.72, 20.24, 20.23
     - 3.56, 3.18, 3.93, 2.37, 2.41
     - 4.95, 5.03, 5.08, 6.12, 6.03
     - 100, 140, 105, 100, 100
     -
   * - ``adj_k8``, N3 and P3 in one finger, nfet feedback leg 2 x, TD as adj_didn2a
     - 15
     - 12
     - 29.83, 28.31, 30.72, 20.24, 20.22
     - 4.07, 3.53, 4.56, 2.43, 2.45
     - 4.95, 5.03, 5.08, 6.06, 5.99
     - 95, 135, 105, 95, 100
     -
   * - ``adj_k9``, nfet input leg and three N1 in series, TD as adj_didn2a
     - 19
     - 15
     - 36.83, 34.90, 38.10, 24.17, 24.07
     - 4.93, 4.51, 5.16, 4.24, 4.31
     - 3.15, 3.33, 3.14, 4.67, 4.54
     - 115, 150, 110, 115, 115
     -
   * - ``adj_k11``, TU as adj_ui2s, TD as adj_didn2a with two P1 in series
     - 19
     - 14
     - 37.14, 35.31, 38.37, 24.56, 24.47
     - 4.14, 3.73, 4.40, 3.29, 3.32
     - 3.46, 3.88, 3.31, 5.80, 5.82
     - 120, 160, 115, 120, 125
     -
   * - ``adj_k12``, nfet input leg and four N1 in series, pfet input leg 2 x and pfet feedback leg 4 x
     - 23
     - 18
     - 36.83, 34.81, 38.14, 23.44, 23.43
     - 5.50, 5.10, 5.71, 4.89, 4.92
     - 4.57, 4.90, 4.52, 7.30, 7.23
     - 120, 160, 110, 120, 125
     -
   * - ``adj_k10``, TU as adj_ui2s, pfet input leg and pfet feedback leg 3 x on one select
     - 19
     - 14
     - 35.96, 34.16, 37.13, 24.02, 23.92
     - 4.15, 3.74, 4.41, 3.34, 3.32
     - 3.63, 3.85, 3.60, 5.42, 5.34
     - 110, 145, 110, 110, 110
     - 18.17 / 24.01 / 27.67, 170 mV
   * - ``adj_k10buf``, adj_k10 and an output inverter
     - 21
     - 15
     - 35.96, 34.17, 37.13, 24.00, 23.92
     - 4.15, 3.73, 4.41, 3.35, 3.34
     - 3.63, 3.86, 3.60, 5.41, 5.34
     - 90, 135, 120, 90, 100
     - 16.70 / 24.06 / 28.41, 160 mV
   * - ``adj_k14``, adj_k10 with N3 in three fingers and three N1 in series
     - 21
     - 15
     - 38.96, 36.77, 40.41, 25.28, 25.21
     - 4.25, 3.97, 4.37, 4.22, 4.22
     - 3.63, 3.85, 3.60, 5.27, 5.24
     - 125, 160, 110, 125, 125
     -
   * - ``adj_k13``, adj_k10 with N3 in three fingers
     - 20
     - 14
     - 38.19, 36.12, 39.57, 25.06, 25.04
     - 3.60, 3.29, 3.78, 3.34, 3.32
     - 3.63, 3.84, 3.60, 5.35, 5.26
     - 115, 150, 110, 115, 115
     - 20.52 / 24.85 / 28.90, 175 mV
   * - ``adj_k13buf``, adj_k13 and an output inverter
     - 22
     - 17
     - 38.19, 36.10, 39.57, 25.08, 25.05
     - 3.60, 3.29, 3.78, 3.36, 3.32
     - 3.63, 3.85, 3.60, 5.30, 5.25
     - 100, 135, 120, 100, 105
     - 20.79 / 25.05 / 29.49, 180 mV


``adj_none`` has schmittinv_cf's devices with the selects left unconnected, and it gives the sizing study's figures again. It holds 25.91% and 25.74% hysteresis at the two 0.4 V corners (25.96% and 25.73% in the sizing study) and needs the same lowest supplies. Its shifts stay within 0.05 points, which is the noise of four copies on one ramp.

A feedback leg moves its threshold little, because the move grows with the logarithm of the feedback's strength and each leg has a select in series. The nfet feedback leg of four fingers (``adj_u4``, 8 more devices in 17 sites) moves vtp by 2.41% at tt_025C_0v40, and the pfet feedback leg of four fingers (``adj_dn4``) moves vtm by 2.51% at ff_n40C_1v95. At L = 0.15 um the feedback nfet is weaker below threshold than at 0.25 um, so ``adj_u1s`` moves vtp by 0.08% at tt_025C_0v40.

Taking strength from an input stack moves a threshold further for each device, and the narrowest setting keeps the whole stack, so its hysteresis stays near schmittinv_1's. On the n side the leg must conduct while TU is low, which takes TU's complement. A pfet select on TU at nx's end (``adj_up``) does nothing, because nx is close to VGND when the cell switches. With N1 split in two and a leg beside the pair (``adj_ui2s``, 5 more devices) vtp moves by 3.29 to 4.39%, against 2.09 to 3.22% for a leg beside a single N1 (``adj_ui``).

The p side above threshold is the hard case. Every TD leg on an input stack or on the feedback moves vtm less at the 1.8 V corners than at 0.4 V (``adj_di`` 1.44% at tt_025C_1v80 against 2.32% at tt_025C_0v40), and no single kind of leg reached 3% there, even in four fingers (``adj_dn4`` 2.51 to 2.74%, ``adj_di2`` 2.56 to 2.66%). The moves of an input leg and a feedback leg add, so TD takes both (``adj_didn2a``, 3.14 to 4.58% with 5 more devices). One nfet select can serve several feedback fingers, and ``adj_didn2a`` gives ``adj_didn2``'s vtm shifts within 0.01 points with one device less.

A leg from Y to a rail bypasses the feedback, so it moves its threshold by 11 to 29% whatever its size, and at 0.4 V the narrowest setting keeps only 7 to 16%. Three devices in series on A (``adj_dw3``, ``adj_uy3``) still move it by 11 to 22%. Longer devices do not tame it either, because the kit's pfet at L = 0.5 um is much weaker below threshold than above (``adj_dw5`` moves vtm by 12.2% at the 1.8 V corners and 0.3 to 0.4% at 0.4 V). P1 at L = 0.5 um (``adj_dil5``) makes the cell need 250 to 275 mV.

Feedback from Y's complement cannot be sized for every corner. ``adj_dx`` latches at every corner once TD is high, and ``adj_ux`` moves vtp by 15.7 and 19.9% at 0.4 V but by 1.95 to 3.03% above threshold. A device beside N2 or P2 (``adj_ds``, ``adj_us``) moves a threshold by at most 0.95%.

The feedback pair sets both the narrowest hysteresis and how far the legs move the thresholds. With N3 and P3 in one finger (``adj_k1f1``, 16 devices in 13 sites) the shifts reach 3.36% or more, but the narrowest setting holds 20.3% and 4 of 30 samples fall below 15% (12.22% at worst). With three fingers each (``adj_k1f3``) the shifts at the 1.8 V corners fall to 2.33 to 2.70%. A third finger on N3 alone (``adj_k13`` against ``adj_k10``) costs no site in the inverter. It raises the narrowest hysteresis by 1.0 to 1.1 points at 0.4 V and 2.0 to 2.4 points above threshold, and it takes 0.45 to 0.63 points of vtp shift above threshold and none at 0.4 V.

Under mismatch ``adj_k10``, the same cell with N3 in two fingers, held 18.17% at worst as an inverter and 16.70% as a buffer. Its samples spread with a standard deviation of 2.6 and 2.9 points around a mean of 23.7%, which puts 15% only 3.3 and 3.0 standard deviations below the mean. The inverter and the buffer drew different samples for the same stage, so the least of 30 samples is itself a random figure, and the sign-off samples of the drawn cells will be other draws again. ``adj_k13`` puts 15% 4.2 and 4.5 standard deviations below its mean (24.81% and 25.12%), so we take the third finger.

The 5% rows take much more. ``adj_k12``, with four N1 in series, an nfet input leg, two pfet input legs and four pfet feedback fingers, has 23 devices in 18 sites and still misses 5% in five of its ten shifts (vtp 4.89 to 5.71%, vtm 4.52 to 7.30%). We meet the 3% rows with the margins above and leave the stretch rows open.

The lowest supply set no limit on the choice. Every candidate but ``adj_dil5`` and ``adj_dx`` needs at most 175 mV at every corner, and the chosen cells need at most 150 mV, 25 mV more than schmittinv_1's stage at ss_100C_1v60.
