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
     - CI is budgeted at 15 minutes on 8 cores, and the characteriser runs one ngspice process for each cell and corner.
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
     - Every row cell now carries the same implant along each rail line (nsdm at VGND, psdm at VPWR) and extends it 0.19 um past the line, so two rows always meet the same layer there. The tap takes two sites, with a flat ptap (0.41 by 0.19 um) and ntap in implant islands that run edge to edge between the strips. Every row cell draws hvtp from 1.07 um to the top edge, so no hvtp band can end at a rail-line corner. The tap misses its area goal (1.8768 against 1.2512 um2), and a cell with a pfet_01v8 needs an hvtp hole that is not drawn yet. Both are in the pending list.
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
     - ``benches:gmin-ss_025C_0v40`` and ``benches:gmin-tt_025C_0v40``, listed misses in ``tests/misses``. Since the new pins (a09b315) the Schmitt hysteresis at ss_025C_0v40 also moves by 1.15 points of VDD (20.76% to 21.91%), past the 1% allowed, on the safe side, and ``hysteresis:gmin-ss_025C_0v40`` is a listed miss too.
   * - 5
     - ``signoff`` runs ngspice with ``ngbehavior=hsa``, under which every point of a ``dc`` sweep is solved afresh instead of from the last point. The Schmitt inverter's up and down sweeps then both read 160.27 mV at ss_025C_0v40, which is no hysteresis at all, where a true continuation in ngspice's own mode gives 243.23 and 160.27 mV.
     - high
     - The hysteresis bench ramps the input up and down in a transient at 0.5 mV/s with a point at least every 0.5 mV, so each point starts from the last and the capacitor currents stay far below the gmin leak. It reads 243.34 and 160.05 mV there. Design review finding 4 stands, with this ramp in place of the sweep.
     - ``tests/hysteresis_test.tcl``: halving the step and halving the ramp rate each move vtp and vtm by less than 0.5% of VDD
   * - 6
     - The ties hold their output within 10% of the rail down to the bottom of the sweep (20 mV), so a search that waits for the first failure finds none and gives no figure.
     - low
     - The bench gives the bottom of the sweep to a cell that never fails there, and a step above the corner's supply to one that fails at the top.
     - ``signoff run`` spec rows ``tiehi_min_supply`` and ``tielo_min_supply``
   * - 7
     - xschem's default junction areas give every device its own 0.29 um drain and source. Where two devices share a column, as in the stacks and the shared output of nand2_1, the schematic carried twice the layout's p junction on Y, and at ss_100C_1v60 its chain needed 50 mV more than the extraction, past the 20 mV row.
     - medium
     - Schematics of cells with shared columns give each device's ad, as, pd and ps from the row's diffusion columns (0.265 um at an end, half of a shared 0.28 um column), and say so in a note on the sheet. The extracted and schematic chains then agree within 5 mV at every corner.
     - ``signoff run`` spec rows ``nand2_min_supply_vs_schematic`` and ``nor2_min_supply_vs_schematic``
   * - 8
     - Under ``ngbehavior=hsa`` every point of min_supply's ``dc`` sweep was solved from scratch with gmin stepping, about 1.3 s a point. From 1.8 V in 5 mV steps that was over 5 minutes a corner, kit_compare repeated it, and each of the 30 mismatch samples at tt_025C_0v40 took about 100 s.
     - medium
     - Both benches take the supply down a staircase in one transient, 50 mV a level to 0.5 V and 5 mV below, each level held until it settles and sampled at its end, so each point starts from the last. A min_supply run at 0.4 V takes about 15 s. The staircase gave every figure of the 5 mV ``dc`` sweep from the top, min_supply at all five corners and kit_compare's supply figures at ss_100C_1v60 and ss_025C_0v40, on the commit that brought it in.
     - ``tests/bench_test.tcl``: ``staircase-min_supply`` and ``staircase-kit_compare`` compare the two at ss_025C_0v40 on every landing, and the ``lowest-*`` cases check the figure rule on a node with a known limit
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
     - the rows ``dff_min_supply`` and ``dff_min_supply_vs_schematic``, and a bench test that doubling the multiple moves the figure by at most one 5 mV step. Both come with the flip-flop and stand in ``signoff/pending`` until then.
   * - 12
     - Setup and hold found by bisection "to 1% of the value" have no stopping rule where the hold crosses zero. A stand-in flip-flop at tt_025C_1v80 held -24.2 ps with 20 ps edges and +14.3 ps with a 300 ps clock ramp.
     - medium
     - Bisection stops at the larger of 1% of the value and 1% of the clock-to-Q delay at that grid point, and a negative hold is written as it is.
     - ``signoff run`` arcs, which simulates each constraint at one grid point and 30% short of it, and a characteriser test at a grid point whose hold is near zero. Both come with the flip-flop.
   * - 13
     - The min_supply rows run at every corner, so ff_n40C_1v95 tests the cells at -40 C below threshold, where a minimum pfet_01v8_hvt carries well under a picoampere at 0.25 V. The reviewer's stand-in chains needed 205 to 245 mV there.
     - medium
     - None to the limit, which stays at 250 mV at every corner. The fast corner is the library's cold subthreshold test, and the extracted cells are measured there on every landing.
     - ``signoff run`` spec rows of min_supply at ff_n40C_1v95 (inv_1 130 mV, nand2_1 135 mV, nor2_1 170 mV, schmittinv_1 140 mV in the run that landed the fast corner)

Found by measurement on the landed library
------------------------------------------

These came from runs on the landed cells rather than from the plan: a combinational design placed and routed on our row and on the kit's, 30 local mismatch samples with the kit's models, and a schematic sizing study. They are findings 14 to 17.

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
     - the locked ``*_mismatch`` rows. Those that today's cells miss stand in ``signoff/pending`` with their sample counts until the sizing work.
   * - 16
     - At ss_100C_1v60 our cells need 205 to 225 mV where the kit's need 145 to 170 mV. Drain junction leakage, which grows about 2000 times from 25 C to 100 C, accounts for about 75 mV of the inverter's figure, and pfet_01v8_hvt gains more current with temperature than nfet_01v8.
     - medium
     - Sizing for the worst corner, with the pull-up device chosen by simulation at every corner.
     - the kit-comparison rows ``*_supply_vs_kit`` at every corner, and the sizing work
   * - 17
     - OpenSTA warns ``library twindle already exists`` when a second corner is read, so a multi-corner analysis cannot tell the libraries apart. The OpenROAD flow scripts give wire RC per micron in pF and read it in the units of the first Liberty file, so with fF every wire was estimated a thousand times too light.
     - medium
     - Each corner's library is named after its file (``twindle__tt_025C_1v80``) and uses the kit's units (1 ns, 1 pF).
     - ``tests/liberty_test.tcl``, which reads all five corners into one OpenSTA session with ``define_corners`` and fails on any warning, with a clashing library name as a case that must fail
