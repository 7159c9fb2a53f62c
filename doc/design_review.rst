Design review
=============

The design review of the architecture looked for failures in ordinary operation, at limits and on errors, and in the CI time budget. Each of its findings is listed here under its own identifier (R1 to R9), with its fix and the test or run that covers it.

Findings R2 to R8 concern the characteriser, the leakage bench and the sizing of the cells. They are covered below by the ctest cases of cellchar (cellchar_test), by every characterisation run and by every run of the leakage study (doc/leakage.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Magic grows hvtp only 0.18 um around each hvt channel. Beside a kit tap cell or a row above, the gap to the kit's full-width band is below the hvtp.2 spacing of 0.38 um, so every generated cell fails DRC and abutment.
     - The row template carries the kit's full-width hvtp, nsdm and psdm bands, which cellgen writes as MASKHINTS_HVTP, MASKHINTS_NSDM and MASKHINTS_PSDM properties.
     - The cellgen unit tests that compare the written bands and n-well with the row template values ("dlrtp_1 bands and well follow the row template" and the same for an inverter), and signoff drc and abutment in every CI run.
   * - R2
     - high
     - Near the hold boundary of dlclkrp_1 (GATE falling just after CLK rises) EN sags and GCLK dips, yet the stored value is right and the edge is on time. Bisection then stops at the metastable point and the Liberty hold is optimistic. The latches' D hold has the same fault.
     - A transient passes only if an output with no expected edge stays within 10% of its rail for the whole window, and an expected GCLK pulse is at least 90% as wide as the CLK pulse.
     - The cellchar case "an output that dips 15% where no edge is expected fails its trial, so the hold lands on the dip", and signoff arcs in every CI run. For the clock gates, a constraint or pulse line that expects ``pulse`` passes only with one output pulse at least 90% as wide as the clock's, and the cellchar cases on ideal clock gates with the waveform of ifk_ll__dlclkn_1: a GCLK pulse 85% or 89% as wide fails every setup trial and 91% passes, the least CLK low pulse comes out at ten times a 90 ps GCLK delay, and a gated GCLK that dips 15% fails every trial where a 9% dip passes.
   * - R3
     - high
     - At ss_100C_1v60, RESET_B asserted 0.3 ns after CLK rises would clear EN asynchronously, cut GCLK to a runt pulse and half-write the latches of the cleared word. No Liberty check covers that assertion.
     - RESET_B gates the data of the enable latch. It clears EN at once while CLK is low and never shortens a running pulse, and it is timed like GATE.
     - ifk_ll__dlclkrp_1 stores GATE & RESET_B in a latch transparent while CLK is low, and its Liberty keeps setup and hold on both pins against CLK rising. The bench benches/dlclkrp_reset_mid_pulse.sp asserts RESET_B 0.3 ns after CLK rises, in the middle of the pulse and 0.3 ns before CLK falls, at both corners in every CI run, and the ``[[spec]]`` rows reset_mid_pulse_share (each such GCLK pulse at least 90% as wide as CLK's) and reset_mid_pulse_gated (the next cycle within 10% of ground) hold it. The fault tests/faults/async_clear.patch clears EN asynchronously, as the latches clear M, and fails the first row. The post script has its own tests, and one run's widths are compared with the crossings of its raw vectors by a second script (tests/test_pulse_share.py).
   * - R4
     - high
     - Ten cells at two corners on 2 cores need about 20,000 transients and 256 model loads, about 30 min against a 15 min budget. Fault runs that rebuild the library would also fall inside the sign-off stage.
     - One ngspice process per cell and corner, constraint searches seeded from the neighbouring grid point, faults that rebuild only their own cell, one model load per corner in the leakage study, and stage budgets with lines for installation and margin.
     - The stage times that ``make check`` prints in every CI run, the characterisation stage among them (doc/cells.rst). A stage over its budget is a row in signoff/pending. The icg_swap fault draws only ifk_ll__dlclkn_1 again, and took 9.5 s of a 48 s sign-off stage in the CI run of 96412c8. The leakage study loads the models once a corner for all of its 108 states and once more for the corner's holds, and prints its own stage time (``stage leakage``). The zero-area fault extracts one cell again and runs pexcheck on it, without rebuilding the library. In the clean-clone CI run of 27ce763 the leakage stage took 186 s of its 4 minutes and the sign-off stage 76 s with its three faults, of which the faults check took 22 s.
   * - R5
     - medium
     - The off current of nfet_01v8 at L = 0.18 um and 25 degC (13 fA) moves by 12.5% between gmin 1e-15 S and 1e-18 S, so a leakage figure at 1e-15 S partly reads gmin.
     - gmin is 1e-17 S in every leakage simulation and in ``[spice] options`` of the sign-off configuration, and each result must move by less than 1% at 1e-18 S.
     - The gmin check of every characterisation run and of every run of the leakage study (a state that moves by 1% or more fails it), and the cellchar cases "a figure that moves just past 1% at the smaller gmin fails and one just under passes in both directions" and "the study's solve fails a figure that moves by exactly 1% at gmin 1e-18 S and passes one just under".
   * - R6
     - medium
     - A removal time of 0.18 ps on dlrtp_1, found with a 1 ps bisection step, lies outside the window in which signoff requires the cell to work at the value and fail 30% short of it.
     - Bisection stops when the bracket is under 5% of the value or 0.05 ps, whichever is larger, with a fixed step cap, and reports the passing end.
     - The cellchar case "a hold boundary of 0.2 ps comes out where the cell works and fails 30% short of it", on an ideal cell whose hold boundary is 0.2 ps by construction.
   * - R7
     - medium
     - The leakage hand check compared one inverter's figure with the sum of both devices' off currents. Only one device is off in each input state, so a correct mean fails and a bench with its states swapped passes.
     - Each input state is compared with the off current of the one device that is off in it, and the mean with the average of the two.
     - The cellchar case "the inverter's two sleep states each match the off current of the one device off in them", at tt_025C_1v80 with W = 0.42 um and L = 0.15 um, where the two off currents (30.7 fA and 2.25 pA) differ by a factor of 73. Its cases on the comparison alone fail a state 5.1% from its device and a bench with its states swapped.
   * - R8
     - medium
     - dlclkrp_1 with CLK stopped low and GATE = 1 holds EN = 1. Listed as a sleep state, it would put an enabled state into the figure of merit and into the Liberty ``when`` list.
     - The sleep states of an ICG are the opaque phase with GATE at 0 and 1 and the transparent phase with GATE at 0, and each is checked to hold EN = 0.
     - cellchar refuses a clock gate's leakage line that does not give its enable node the level 0 (case "a clock gate's sleep state that claims EN = 1 is refused before any simulation"). Every sleep-state solve checks the enable node at 0, and a line claiming EN = 0 in a state where ifk_ll__dlclkn_1 holds EN = 1 fails (case "a sleep state written as EN = 0 that the real cell holds at EN = 1 fails the state check"). ``make test-models`` solves every Liberty ``when`` state of a clock gate again with its enable node checked at 0. The leakage study checks the enable node at 0 in every sleep state of the four clock gates (two of the library, two of the kit) on all three of its netlists, and its cellchar case "a clock gate state claimed at EN = 0 that the pex-form cell holds at EN = 1 fails naming the state" runs on the study's own extraction of ifk_ll__dlclkn_1.
   * - R9
     - low
     - A generator note on the first line of a .mag makes Magic refuse the header and create an empty cell, from which GDS and LEF would be written without an error.
     - cellgen records itself in a ``string GENERATOR`` property. magic/views.tcl exits non-zero when the .mag is missing or has no paint, and on any Tcl error.
     - ``make test-views`` under ``make check``, which feeds an empty .mag, a missing .mag and a .mag with a foreign first line to magic/views.tcl and fails if any of them is accepted.

The views test showed that Magic 8.3.629 refuses only a first line of plain text. A first line that starts with ``#`` loads with its paint. The ``GENERATOR`` property is kept, because it leaves the header exactly as Magic writes it.

Second review of the plan
-------------------------

A second review found two cases by reading the plan. Each was checked with the shortest simulation that could show it, or written into the plan where its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Failing case
     - Finding and rule
     - Covered by
   * - 1
     - In srdlxtp_1, SLEEP_B falling while GATE is still high closes the latch, and D changing just before that edge half-writes the storage node. SLEEP_B rising just before GATE falls opens the latch for a short pulse. No constraint or bench covers either sequence.
     - Not built yet. The retention latch will be characterised with D setup and hold to SLEEP_B falling while GATE is high, a minimum SLEEP_B high width, and SLEEP_B rising constrained against GATE falling. Its bench will enter and leave sleep as well as hold D and GATE at fixed levels.
     - ``plan:review-second-1`` in signoff/pending.
   * - 2
     - dlrtp_1 closed and storing 1 gets a RESET_B low pulse slightly longer than the RESET_B-to-Q delay. Q falls, the storage loop has not flipped, and Q returns to 1 when RESET_B rises. Liberty gives no RESET_B pulse width.
     - The sequence does not occur in this circuit. RESET_B pulls the storage node high directly and opens the foot of the feedback stage, so the least pulse that clears the latch (185 ps at tt_025C_1v80, 286 ps at ss_100C_1v60) is shorter than the RESET_B-to-Q fall delay (224 ps and 370 ps). A pulse just under the least width takes Q down to 1.33 V and 1.14 V and lets it recover, so it never crosses half the supply. Liberty still needs the limit, and the characteriser will search RESET_B low as a pulse width on dlrtp and dlrtn, with the latch closed and storing 1, and check the stored value after release.
     - benches/dlrtp_reset_pulse.sp on the schematic, with 100 ps input ramps and a 5 fF load, run by benches/dlrtp_run.sh at both corners. Both latches' Liberty files carry the limit at both corners (``pulse RESET_B fall Q fall`` in their timing descriptions, closed and storing 1 with D at 1 and at 0), which signoff arcs checks. The cellchar cases "a RESET_B pulse just short of the clearing width leaves the stored 1, so the search settles above it" and "a RESET_B pulse just past the clearing width clears, and the reported width lies within the last bracket" run the search on ideal latches whose clearing width is 330 ps by construction, one of which drops Q at once and lets it recover, so that only the check after release tells the pulses apart.


Review of the changes after the first cell
------------------------------------------

After the first cell, the plan changed its leakage physics, added a convergence fallback for the leakage figures, moved the ICG fault and built the routed block from the two latches onward. A review of those changes worked five cases (S1 to S5) with short ngspice runs on the kit's tt models and on the extracted ifk_ll__dlrtp_1.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - dlrtp_1 at tt_025C_1v80, stored 0 with D pulsed after GATE fell. After a 2 us hold the stack node B1 is still at -0.18 V and the supply current reads 8.57 pA against 2.52 pA from the operating point, so a 5% agreement with a short transient fails on a correct cell. After 1 ms it reads 2.53 pA.
     - The figure is the operating point. Once per cell and corner it is compared, within 5%, with the mean supply power over the last 0.1 ms of a transient that writes one sleep state by edges and holds it for 1 ms (the ``hold`` line of the timing description).
     - The hold of every characterisation run (CC-064 fails it). The cellchar cases "a hold just past 5% from the operating point fails, above it and below it" and, against a hand value, the hold power of the ideal hold_dip cell in "an output that dips 15% where no edge is expected fails its trial, so the hold lands on the dip".
   * - S2
     - medium
     - rshunt = 1e15 ohm moved dlrtp_1's stored-0 figure from 2.518 to 2.603 pA (3.4%), because ngspice also shunts the models' internal nodes.
     - A shunted operating point only seeds a second point without rshunt, which gives the figure. No shunted figure is reported.
     - The cellchar case "a state whose lone point fails takes its figure from the second point seeded by the rshunt solution", whose figure matches the same state solved from good starting values and differs by more than 10% from the shunted one.
   * - S3
     - medium
     - rshunt is global, so one stuck state in a deck of every state would put every figure of that corner under the shunt. A state started in the wrong value stayed there with and without rshunt.
     - cellchar solves every sleep state of a corner side by side and, where that point does not converge, solves each state in a deck of its own. A state that settles in the other value is solved again alone with starting values on its storage nodes, and fails the run if it settles wrong again.
     - The cellchar cases "a joint deck that does not converge sends every state to a deck of its own", "a state that no deck solves fails the run naming its cell and state and the folder" and "a state that settles at the other value fails the state check in a deck of its own naming it". In every characterisation run so far, all sleep states of both latches at both corners converged side by side.
   * - S4
     - medium
     - In lef/ifk_ll__dlrtp_1.lef, D's and RESET_B's landings each overlap the cell's own met1, so each has one free landing where the row template asks for two. OpenROAD still reaches them, and signoff's routed check asks only for DRC and LVS.
     - cellgen keeps other nets' met1 and mcon off two landings of every pin, and a cellgen test checks every pin of every cell.
     - Each pin stub of the router carries the block router's via at both of its landings as a clearance, and cellgen fails a cell whose pin keeps fewer than two free landings (CG-056). The cellgen case "every signal pin of every cell under cells/ keeps two free landings" covers both latches. Before the change dlrtn_1 had no free landing on GATE_N and RESET_B.
   * - S5
     - low
     - The nfet's drain-to-bulk current is about 10 fA at W = 0.42 um, at 25 and 100 degC, not below 5 fA, so stacking nfets removes at most a fifth of their 25 degC leakage.
     - The architecture's figure is corrected, and the leakage sweep reports it for each model bin.
     - The leakage sweep (``plan:leakage-sweep``).

Review of the study, comparison and sizing changes
--------------------------------------------------

After both latches landed, the plan added a comparison of timing and energy by one method, a definition of internal power, long gates in the generator, sizing targets with release bounds and new stage budgets. A review of those changes worked five cases (T1 to T5) with ngspice on the kit's models and on ``signoff extract`` netlists of kit cells. A block of 32 latches routed for the same review found B1. T1 to T5 concern parts that are not built yet and are listed in signoff/pending until they are.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - The kit's dlrtp_1 simulated on its extracted netlist lies 2.8 to 9.4% below the kit's tables at tt_025C_1v80 and 7.2 to 14.1% above them at ss_100C_1v60, so a 10% rule against the kit's Liberty would call a correct characteriser faulty, and a bare 10% band misses a swapped edge where rise and fall differ by 14%.
     - A second signoff configuration of kind models judges cellchar's Liberty of the kit cells, arcs against ngspice and reference against the kit's tables with a stated bias.
     - The kit configuration's signoff run in CI. Later part (``plan:review-T1``).
   * - T2
     - high
     - Input-pin energy where no output moves depends on the state (dlclkp_1 GATE 34.6 fJ transparent, 0.026 fJ opaque), and clamping each edge at zero turns a -3.04 and +3.02 fJ pair into 116 times their sum.
     - Each input pin's state is named and written as its ``when``, edges are not clamped, leakage comes from the state's operating point after 200 ns of settling, and each edge is checked within 10% or 0.005 fJ.
     - The energy check of every characterisation run. Later part (``plan:review-T2``).
   * - T3
     - high
     - pfet_01v8_hvt at W = 0.42 um and ss_100C_1v60 passes 8.2 uA off at L = 0.40 um and stops ngspice with a BSIM4 parameter error from 0.45 to 0.60 um.
     - The technology file lists the (W, L) ranges allowed for each device from an operating-point sweep at every corner, and cellgen refuses other sizes by name.
     - A cellgen case that refuses a 0.42/0.50 pfet, and the sweep. Later part (``plan:review-T3``).
   * - T4
     - high
     - Ten cells at 79 s a cell, with energy decks and six kit cells on full tables, took the stage budgets to 62.6 of 60 minutes.
     - Kit cells on a reduced grid, a cell's energy transients at a corner in one deck, and budgets recut from the measured time a cell.
     - The stage times of every CI run. Later part (``plan:review-T4``).
   * - T5
     - medium
     - nfet_01v8 at W = 0.42 um leaks 0.44 pA at L = 0.18 um and 4.6 to 11.8 pA from 0.25 to 1.0 um at tt_100C_1v80, so one long nfet keeper exceeds dlrtp_1's whole leakage target.
     - Long channels only on pfets within T3's ranges, and a weak nfet keeper is two 0.18 um devices in series.
     - The sweep and the sizing figures. Later part (``plan:review-T5``).
   * - B1
     - high
     - RESET_B of dlrtp_1 sits between the cell's own 0.17 um met1 straps on the tracks at y = 0.85 and 1.53 um, which leave 0.51 um where the block router's M1M2_PR pad and its spacing need 0.54 um. In a routed block the kit's dlrtp_1 reaches zero violations, and this cell stalls with every violation at RESET_B or D.
     - A landing is free only where the M1M2_PR pad (0.32 by 0.26 um) fits with 0.14 um to the cell's other met1, and the cell's own met1 is drawn 0.14 um wide.
     - The cellgen cases "pad 0.14 um from another net's met1 is free and 0.135 um is blocked, on each side" (on the M1M2_PR pad), "every signal pin of every cell under cells/ keeps two free landings" and "met1 of every cell under cells/ is at most 0.14 um wide outside its mcon pads", and the routed block of every CI run (doc/block.rst). With the cells of 2495458 the block still had 41 violations after its seventh iteration (iteration 6), where that run was stopped. With those of 13bf6f7 it routes to zero.
   * - C1
     - high
     - Searches stepped at 52.5 ps: dlclkn_1's GATE hold read -176 ps, and -132 ps stepped finer.
     - Trials step at 5.00 ps, a short binary fraction.
     - The cellchar cases of ``make test-steps``.
   * - D1
     - medium
     - Powered up with CLK low, dlclkn_1 came up enabled and the block's shadow word took wdata; with lib/, power tools count CLK's energy twice in enabled cycles.
     - Cells and ifk_ll_regbank state both.
     - No bench; ``plan:review-T2`` names the state.
