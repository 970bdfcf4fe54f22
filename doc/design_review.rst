.. ---------------------------------------------------------------------------
.. design_review.rst : review findings of the relay plan and their cover
.. ---------------------------------------------------------------------------

==========================
Relay design review record
==========================

1. Plan review
==============

The relay plan was read against the kit's model cards and hand calculations in one round, before any of it was built. The table below gives each finding with its failing case, its severity, the fix taken into the plan and the test or run that covers it. A finding whose part is not built yet names the part that will carry it, and the part stands in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The planning resistance table was twice the kit's values, because its script took 1/I as the resistance with 0.5 V applied.
     - high
     - Table halved. Resistor values are compared with a value worked out from the model card.
     - tests/test_simulation.py, test_r1_value_against_card: R1's segment at 27 C against 2000 ohm/sq, its heads and tc1 from the card, within 2 %. The fit stage's per-family checks come with the fit stage.
   * - 2
     - The loop-gain crossing could be neither measured nor predicted, and equations 13 to 15 give a negative R_o4 with M4 saturated.
     - high
     - Loop bench with fold_c, gain_fold and gain_middle. Saturation laws above M4's overdrive.
     - Benches loop and loop_kit at tt, ss and ff on the extracted netlist, with rows kit_gain_fold and kit_fold_error and the goal kit_fold_against_trip. tests/test_loop.py (fold against bench trip on the schematic) and tests/test_model.py (section 5).
   * - 3
     - The kit ties part of the diffusion and well resistors' spread to the capacitor corner, so the CI corners see a third of R2's range.
     - high
     - Mixed resistor files in the sizing objective and in the crossings.
     - errtrip size scores the mixed files, and errtrip verify runs them on the extracted netlist (section 10).
   * - 4
     - Under the combined library R1 is flat, so the trip can leave the 200 C sweep and void every figure of bench trip.
     - medium
     - Cool-state figures never depend on the trip. Candidates near the sweep end are rejected.
     - benches/trip.sp with errtrip/figures.py: every cool figure is printed without a jump (tests/test_figures.py, test_jump_just_below_threshold_is_no_trip). Bench trip under signoff at tt, ss and ff. The rejection rule comes with the sizing tool.
   * - 5
     - OUT's levels were never held against the gate they drive, so every row could pass while the interface gate never switches.
     - high
     - Rows interface_cool and interface_hot, an output leg, the load inverter on OUT in every bench.
     - The output leg M5 and M6 in cells/relay.spice. Rows interface_* and kit_interface_* at tt, ss and ff, with the figure taken as the worst over the whole branch.
   * - 6
     - The tripped current exceeds 30 uA at ff, 3.6 V, low resistors, at the release end, for the core alone.
     - high
     - R1 and R2 raised together, W/L lowered, a budget per part.
     - Rows idd_high and kit_idd_high at ff. The first sizing draws 22.6 uA there under the kit models (kit_idd_high in the sign-off run of this slice).
   * - 7
     - The crossings use more than the whole spread budget, because resistor and threshold terms add there.
     - high
     - Crossings in the sizing objective from the start.
     - errtrip size scores the crossing grid, and errtrip verify runs it on the extracted netlist (section 10).
   * - 8
     - The hysteresis grows with supply and under the combined library, reaching about 41 C at ss and 3.6 V.
     - medium
     - The tool predicts the release at three supplies under both libraries and targets 22 C or less at tt.
     - Rows hysteresis and kit_hysteresis. The prediction comes with the tool.
   * - 9
     - The DC model had no body effect, although M2's source sits 1.0 V to 1.8 V above its bulk.
     - medium
     - Body-effect law fitted for M2 and used in the DC model.
     - The nfet fits at source-to-bulk voltages of 0.6 V, 1.2 V and 1.8 V, tests/test_fit.py (M2 at 1.2 V against a fresh ngspice point) and tests/test_model.py (section 5).
   * - 10
     - A start-up row on supply current cannot tell a dead core from a live start-up branch.
     - medium
     - Start-up rows read the voltage across R1 after a fast and a slow ramp.
     - benches/startup.sp prints the voltage on S, which is the top of R1, 200 us after a 20 us ramp and 1 ms after a 10 ms ramp. Rows startup_fast and startup_slow at tt, ss and ff.
   * - 11
     - The views stage read the sign-off report and wrote the LEF that sign-off's rebuilt check needs, so a clean CI run had neither.
     - medium
     - A lef step writes build/lef/relay.lef from the layout before sign-off.
     - `make lef` runs ahead of `signoff run` in `make test`, and the rebuilt check compares lef/relay.lef with it in every CI run.
   * - 12
     - The R1 width that tracks a well R2 in the fixed-width cards is the width at which the two libraries disagree most.
     - high
     - The sizing scores each width on crossing spread and combined sweep margin together.
     - Not built yet: the sizing tool. The first sizing compared 0.69 um, 1.41 um and 2.85 um at tt, ss and ff under the kit models (the sweep of benches/first_sizing.py, whose output is committed under doc/reports).

2. Cases from the second review
===============================

The cases below were found by reading the plan and the specification, and each was run in the shortest simulation that would show it.

Case 1 held for the plan. The plan did not say at which temperatures the cool-state and tripped-state figures are taken, so a bench that reads a fixed point well below the trip would pass while the load gate switches early. The figures of bench trip are now the worst over each whole branch inside the rated range, together with the points on either side of the jump wherever they lie. The cool branch is the up sweep up to the last point before the step on S and the down sweep from the first point after the release, and the tripped branch is the rest. tests/test_figures.py holds the case (OUT reaching 1.8 V at 113 C with the jump at 115 C must fail interface_cool) and the sagging case before release. In the kit-model sweep of the first sizing at tt, OUT stays below 0.4 V up to the jump, so the design itself does not show the case.

3. Findings while building the first slice
==========================================

The cases below were found while the first slice was built. Each names what was seen and what stands for it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - Case
     - What was seen
     - What stands for it
   * - A
     - Under signoff's combined library, a 2.65 x 52 um sky130_fd_pr__res_iso_pw with its deep n-well at 3.3 V evaluates to 65.5 kOhm at every temperature from -40 C to 160 C, where the kit library gives 65 kOhm to 131 kOhm, so a well R2 cannot be simulated there.
     - R2 is res_generic_nd__hv, which gives the same value and a coefficient of +1.37e-3 /K under both libraries (11.73 kOhm against 11.69 kOhm for 1 x 100 um at 60 C).
   * - B
     - Under the hs compatibility mode that signoff sets, ngspice restarts the operating point at about one step in ten of a temperature sweep of the relay, and a restart inside the bistable band may land on either branch. Both sweeps then reported one jump temperature and the hysteresis read 0, although operating points seeded by nodesets at tt showed both states from 124 C to 127 C.
     - Both trip benches run benches/trip.sp as command benches with ngspice outside the hs mode, which follows each branch ("Relay plan, first changes", section 1). tests/test_simulation.py holds the operating points equal in both modes at -40 C, 60 C and 150 C. errtrip/figures.py refuses a sweep with a node outside the rails, which a restart produced once (226 kV on S at 80.5 C).
   * - C
     - A restart can drive res_xhigh_po's body expression far enough that ngspice prints "out of range for ^", which voids a signoff run. Under the hs mode this happened at tt, ss and ff under the combined library.
     - Outside the hs mode the 86 trip runs of the sign-off on the committed sizing needed at most three gmin-stepped operating points each, against about 480 a run in the hs mode, and none printed the message.
   * - D
     - Without a start-up device the core stays dead at ss, 3.0 V, -40 C after a 20 us ramp (0 V across R1).
     - The MS stack from X to VSS. A PMOS start-up into Y stopped the operating point at 200 C from converging and was dropped.

4. Review of the first plan changes
===================================

The changes of the first slice ("Relay plan, first changes") were reviewed before they stood, against the specification alone, by working failing cases through them. Some cases were run in ngspice on single devices and resistors, and the rest were estimated from the device equations without simulation. The table below gives each finding with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 36 7 25 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Without the hs mode ngspice picks another model bin for a device exactly on a bin edge of the combined library (M5 at L = 1 um moved by -2 % at ss), and the same seed draws another mismatch sample.
     - high
     - Every length and width kept off a bin edge (M1 1.05/20, M2 10/2.1, M3 2/2.1, M4 and M5 at L = 1.05 um). The seeds are the plain mode's own samples.
     - test_operating_points_agree_with_and_without_hs_mode, at tt, ss and ff under both libraries. It failed at ss and ff under the combined library until M1 moved off W = 1 um. The load gate of the plan (1/0.5 and 0.5/0.5) still sits on bin edges.
   * - R2
     - The evidence checked only the release, mixed two netlists and an older R2, and nothing refused a sweep that restarted inside the band and landed on the wrong branch.
     - medium
     - Sweeps with more than four fresh operating points, or with more than one step of 0.1 V on S, are refused. Seeded operating points check both edges on one netlist.
     - tests/test_kit.py (restart limit just at and past four), tests/test_figures.py (second jump), test_sweep_figures_against_operating_points at tt.
   * - R3
     - R2 and R1 do not track across resistor corners (R2 +10 % and -10 % under the combined library, R1 about 15 %), which a first-order estimate puts at about 13 C of trip at hh and ll.
     - medium
     - None yet. The kit's mixed and same-sense resistor files go into the crossing runs and the sizing objective.
     - Not built yet: the crossing runs (listed in signoff/pending).
   * - R4
     - A part that never releases could get a fall from a millivolt slope step, and a sample without a value might be dropped.
     - medium
     - The 0.1 V threshold holds for the fall as for the rise, and a sweep with two jumps is refused. A sample without a value makes its row fail in signoff.
     - tests/test_figures.py: test_latched_part_without_release_has_no_fall, test_release_just_below_threshold_is_no_fall.
   * - R5
     - The cool and tripped figures are read one step from the fold, and might read better than the fold itself.
     - medium
     - None needed at tt: a 0.02 C step moves no figure past its tolerance.
     - test_figures_hold_at_a_finer_step (tt, kit models). The other corners are not run at the finer step.
   * - R6
     - The start-up stack draws 1.1 uA to 4.5 uA and M6 2.8 uA to 11.8 uA, above the parts of the current budget (1 uA and 4 uA), and the trip moves with supply.
     - medium
     - None yet. The supply rows still pass (22.6 uA at worst), and the trip at tt moves from 127 C at 3.0 V to 94 C at 3.6 V (first sizing sweep).
     - Not built yet: the supply crossings and the sizing tool's budget (listed in signoff/pending).
   * - R7
     - The PMOS start-up was dropped for a failure at 200 C, outside the rated range.
     - low
     - The reason is restated: the trip benches sweep to 200 C, so every point up to 200 C must converge.
     - Bench trip at every corner.

5. Findings covered by the relay model
======================================

The fit stage, the DC model and the loop-broken bench now carry three findings of the plan reviews. The table names the tests and rows that cover each one.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Finding
     - Covered by
   * - 2
     - The loop-gain crossing could be neither measured nor predicted.
     - The model solves the loop cut at M3's gate with one law a device that joins triode and saturation smoothly, so M4's triode forms are never used with M4 saturated. tests/test_model.py: test_trip_against_trip_bench and test_release_against_trip_bench (5 C at tt, ss and ff under the kit models and at tt under the combined library), test_middle_gain_against_equation_9 (equation 9 at the loop bench's middle point against its gain_middle, 20 %), test_model_gain_at_fold_is_near_one. Rows kit_gain_fold (0.9 or more) and kit_fold_error (3 C or less) at every corner, and the goal kit_fold_against_trip (0.1 C at tt).
   * - 9
     - The DC model had no body effect on M2.
     - The nfet law carries a threshold term in the body bias and body terms of its knee and saturation factor, fitted from the sweeps at 0.6 V, 1.2 V and 1.8 V. tests/test_model.py: test_nodes_against_trip_bench_at_tt (S, Y, X, D and OUT in both states, 30 mV). tests/test_fit.py: test_law_against_fresh_point for M2 at 1.2 V of body bias (a listed miss at the 1 % tolerance).
   * - 14
     - The change's evidence carried the start-up stack that the change removes.
     - tests/test_model.py: test_first_slice_trip_with_stack (114.8 C, 5 C), test_first_slice_trip_without_stack (184 C, 5 C), test_bench_without_stack_against_model. The third claim of the finding, that the stack-less core does not release down to -40 C, is held by test_first_slice_no_release_without_stack, which fails and is a listed miss: the model releases at 140.5 C, and bench trip_kit's deck releases the stack-less schematic at 139.95 C and the stack-less extracted netlist at 140.15 C (tt, 3.3 V, typical passives), so the runs of this slice do not show a latched core.

6. Findings while building the model
====================================

The cases below were found while the fit stage, the model and the loop bench were built. Each names what was seen and what stands for it.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - Case
     - What was seen
     - What stands for it
   * - E
     - A lone pfet_g5v0d10v5 of L 4.2 um or more has no operating point at 200 C under either library (ngspice gives up at zero bias), and from L 6.3 um with W 5.5 um or more already at 175 C. Every nfet length up to 20 um converges.
     - The fit holds pfet lengths of 1.05 um, 2.1 um and 3.0 um only, so a sizing cannot pick a pfet that the trip benches cannot sweep to 200 C. A longer pfet is refused by the model as a length the fit does not hold.
   * - F
     - Under the combined library the diffusion and poly resistor cards move with the transistor process corner (res_generic_nd__hv 1 x 108.75 um by -4.2 % at ss and +4.6 % at ff, typical passives), and the kit library's do not. The model first took every resistor from tt and put the combined trip at ff 21 C above bench trip.
     - The fit holds every resistor at every process corner under both libraries, and doc/reports/fits.txt tables the moves (section 3 of that report). The combined fold at ff is now 70.99 C against 70.22 C from bench loop.
   * - G
     - One transistor law does not hold from weak inversion to 3.6 V of gate. Fitted over the whole sweep it missed by 10 % to 20 % where M3 and M4 sit (0.2 uA to 1 uA a square), and over gates up to 2.1 V it extrapolated M6's current, so OUT in the cool state read 28 mV to 56 mV low.
     - Each device and size carries a law for gates up to 2.1 V and a second law for gates from 2.4 V to 3.6 V, which the model uses for M6 and the start-up stack. tests/test_model.py holds OUT within 30 mV at tt.
   * - H
     - A threshold shift alone does not carry the body effect of nfet_g5v0d10v5: with it the law missed M2 by -19 % at 1.2 V of body bias.
     - The nfet law's knee and saturation factor carry body terms as well (fitted rms over the body sweeps 6.8 % for 10/2.1 at tt), and M2 misses a fresh point at 90 C by -1.4 %.
   * - I
     - Every loop-bench slice holds a second, small maximum and minimum of f where M3 turns off, near VDD - 0.25 V. Taking the highest-gate maximum as the cool root put the ss fold at 114.82 C with a gain of 0.66.
     - errtrip/loop.py takes the stable roots from the crossings of f, and the bistable band from the slices with two of them (tests/test_loop.py holds the case).

7. Findings covered by the sizing
=================================

errtrip size, the switched start-up and the project's own start-up rows now carry six findings of the plan reviews. The table names the tests, rows and runs that cover each one.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Finding
     - Covered by
   * - 8
     - The hysteresis grows with supply and again under the combined library.
     - errtrip predict gives the release at 3.0 V, 3.3 V and 3.6 V under both libraries (doc/reports/predict.txt). errtrip size holds the model's hysteresis 4 C inside the row at every CI corner and 4 C under its top at tt, 3.6 V, and bench trip's deck on the schematic inside the row less 3 C at the same points (tests/test_size.py: the hysteresis rows of test_row_just_past_and_just_inside and test_bench_hysteresis_just_past_limit). Rows kit_hysteresis and hysteresis at every corner, and the crossings run at 3.6 V (section 9).
   * - 12
     - The R1 width that tracks a well R2 is the one at which the libraries disagree most.
     - errtrip size scores each of the four fixed xhigh_po widths against each nd__hv width of 1 um, 2 um and 5 um on the crossing spread, with the combined sweep margin as the tie-break (doc/reports/size.txt, stage "pairs"; tests/test_size.py: test_equal_objectives_broken_by_combined_margin). The generic xhigh_po card is not scored, because Magic extracts a drawn xhigh_po of one of the five fixed widths as that width's card and the kit's technology file allows no other width, so a sizing cannot carry it. Bench trip under signoff's models at tt, ss and ff.
   * - 13
     - The example resistor pair cannot be built, and the pairs that fit leave 2 % to 8 % of R2/R1.
     - The pairs stage scores every pair on the crossing spread, the block's estimated area (rejected above the area row) and the current budget (the supply rows less 3 uA at every CI corner). doc/reports/size.txt and data/size/relay.json give the residual move of R2/R1 for each passive file. The area row holds the drawn block.
   * - 14
     - The change's evidence carried the start-up stack that the change removes.
     - The start-up is switched off by MT once S rises, so the core trips and releases by itself. errtrip size rejects a candidate without a release above -40 C at any CI corner (tests/test_size.py: test_figure_without_value). Rows kit_trip_tt, kit_trip_ss, kit_trip_ff and kit_hysteresis at every corner. The crossings run of section 9.
   * - 16
     - Every row under both libraries as a hard constraint is infeasible.
     - The search's constraints are the kit rows at every CI corner and the combined cool-state supply; the combined trip figures are reported in data/size/relay.json, and the combined sweep margin only breaks ties. An unreachable target is an error only when no candidate meets the kit rows (tests/test_size.py: test_unreachable_target_writes_nothing).
   * - 17
     - Nothing in CI would catch a start-up that stops switching off.
     - Row kit_trip_tt_supply holds the kit trip at tt at 3.0 V and 3.6 V inside the tt band. errtrip size sets the start-up's residual budget from 1 C of trip through the model's sensitivity to a current drawn from X, at every CI corner, and rejects a candidate whose residual exceeds it. tests/test_startup.py compares G, the pull-up current and MS's current into X in both states, probed on the schematic, with the model.

8. Findings while building the sizing
=====================================

The cases below were found while the sizing search, the switched start-up and the second sizing were built. Each names what was seen and what stands for it.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - Case
     - What was seen
     - What stands for it
   * - J
     - With MS at 0.5/4.2 um, bench trip's deck at tt found a first operating point at -40 C with S at 0.53 V, OUT at 3.26 V and MT off. MS sank what M4 and R2 delivered and held X near S, and the sweep left that state at its next step, so the figures refused the run. The model did not find this state: its only closed-loop point at -40 C is the running core.
     - MS is 0.5/20 um, and errtrip size rejects an MS that draws more than half of (VDD - 0.5 V)/R2 with X at 0.5 V (ff, -40 C, 3.6 V). The chosen MS draws 4.6 uA against 12.4 uA. Bench trip starts at -40 C at every corner, and the start-up deck ran at 3.6 V and -40 C at every transistor corner and passive file (section 9).
   * - K
     - The restart guard of the trip benches counted stepping messages, so one operating point solved through dynamic gmin, true gmin and source stepping counted three. In a sign-off run of an earlier pick, three of the 40 mismatch samples of trip_kit failed it at five, although their sweeps were whole (sample 10 gave a trip of 121.35 C with one jump).
     - errtrip/bench.py counts solves, and a stage that follows a failed one belongs to the same solve (tests/test_kit.py: test_one_solve_through_every_stage_counts_once). The limit of four solves a run stands.
   * - L
     - The model's Device ignores a stack count, so a stacked M6 draws the same current as a single one in the model.
     - The search does not vary M6, which stays a single 0.5/20 um device.
   * - M
     - The best finalist of the search lost its bistability at ss once bench runs had corrected R2's length, and so did the next finalist, which differs only in a 0.69 um R1.
     - errtrip size checks every corrected finalist with the model and with bench trip's deck at every CI corner and at tt at both supply ends, and takes the next finalist when one misses (tests/test_size.py: the bench_reasons tests). doc/reports/size.txt names each rejected finalist with its reason.
   * - N
     - An earlier pick of the search (M1 2/17 um, M2 5.5/2.1 um) held the hysteresis at ff to 32.7 C on the schematic, and its extracted netlist opened it to 35.4 C, past the row.
     - errtrip size keeps the schematic's hysteresis 3 C inside the row and the model's 4 C inside it.
   * - O
     - The model's current of MS into X in either state is 0.01 pA to 0.02 pA where the schematic gives 2 pA (tt, 105.8 C), because no law carries MS's drain leakage.
     - Both lie more than three orders under the start-up budget (15.5 nA at ss), and tests/test_startup.py holds both below 1 % of the budget.
   * - P
     - Under signoff's models the committed fits give the 0.35 um R1 257.7 kOhm at every temperature, 28.6 % above the kit's 200.4 kOhm at 27 C, so the relay does not trip below 200 C at tt, ss or ff. The model agrees (no fold below 200 C at tt, ss or ff under the combined fits).
     - The tool: rows of signoff/pending. tests/test_model.py: test_combined_trip_beyond_sweep_in_both. The first slice's combined cases stand on its own sizing (tests/cases/first_slice).

9. Crossings of the second sizing
=================================

Bench trip's deck ran once, outside CI, on the extracted netlist of the sign-off run of this sizing, under the kit models, at every point of the crossing grid (tt, ss, ff, sf and fs transistors, the kit's five passive files, 3.0 V, 3.3 V and 3.6 V), and the start-up deck at every transistor corner and passive file at 3.6 V and -40 C and at 3.0 V and 150 C (a script, benches/crossings.py, on build/signoff/relay/netlists/relay.spice). The script has since become `errtrip verify`, whose run of section 10 on a byte-identical extracted netlist gave the same figures. Every trip run converged with at most four solved operating points, and every point tripped and released inside the sweep.

The table below compares the spread with the first slice's.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Second sizing
     - First slice
   * - Least trip
     - 59.45 C (fs, res high and cap low, 3.6 V)
     - -6.6 C (ff, res high and cap low, 3.6 V)
   * - Greatest trip
     - 183.85 C (sf, res low and cap high, 3.0 V)
     - above 200 C at three points
   * - Trip at tt, typical passives, 3.0 V to 3.6 V
     - 117.65 C to 116.35 C
     - 130.5 C to 96.9 C
   * - Trip at tt, 3.3 V, over the passive files
     - 101.95 C to 132.65 C
     - 61.7 C to 167.1 C
   * - Trip at sf and fs against tt, typical passives, 3.3 V
     - +52.2 C and -43.2 C (169.15 C and 73.75 C)
     - +38 C and -31 C

The supply term is gone and the passive term is under a third of the first slice's, but the transistor term has grown now that no stack current offsets it, because the trip weighs M1's n threshold against M4's p threshold and sf and fs move them apart. The spread of 124.4 C is six times the specification's 20 C, so the crossings are out of reach for this topology with any sizing that the search has tried (the best finalist of doc/reports/size.txt spreads by 123.1 C in the model). The hysteresis passes 35 C at 12 of the 15 sf points (36.4 C to 50.7 C), where the trip lies about 50 C above tt's. Each miss is a relay:*:crossings row of signoff/pending. The start-up deck found the core running after both ramps at all 50 points, with at least 0.76 V across R1 (sf, high passives, 3.0 V, 150 C), so no start-up point misses.

10. Findings covered by the crossings study
===========================================

`errtrip verify` runs bench trip's deck at the 75 points of the crossing grid and the start-up deck at 50 points, on the extracted netlist of a sign-off run, under the kit models, outside CI. It writes doc/reports/crossings.txt and replaces the crossing rows of signoff/pending with the misses of its run. The run named below is `errtrip verify --workers 6` on build/signoff/relay/netlists/relay.spice (sha256 cecc933e...) from `signoff run signoff/relay.toml` on the second sizing. It took 9 minutes on six ngspice threads. At the three CI corners the study's figures equal those of signoff's trip_kit rows on the same netlist (trips of 116.95 C, 122.55 C and 112.45 C, hysteresis 25.7 C, 17.8 C and 31.6 C, tripped supply at most 26.05 uA), which compares the study with a second run of the same deck. The report also sets the model's trip (data/predict/relay.json) beside every point as an independent second figure: it lies within 1 C of the bench at 59 of the 75 points and overstates the sf points by up to 14.21 C (sf, res low, cap high, 3.0 V), which is the listed miss relay:*:tests/crossing_extremes. The table names what now covers three findings of the plan reviews.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Finding
     - Covered by
   * - 3
     - The kit ties part of the diffusion and well resistors' spread to the capacitor corner, so the CI corners see a third of R2's range.
     - The run above takes each transistor corner through all five passive files. At tt and 3.3 V the trip runs from 101.95 C (res high, cap low) to 132.65 C (res low, cap high), where the same-sense files give 113.55 C and 119.55 C. doc/reports/size.txt gives R2/R1's move in each file for every pair the search scored. tests/test_crossings.py holds the grid at every corner, file and supply.
   * - 7
     - The crossings use more than the whole spread budget, because resistor and threshold terms add there.
     - The run above gives a spread of 124.4 C over the 75 points, from 59.45 C (fs, res high, cap low, 3.6 V) to 183.85 C (sf, res low, cap high, 3.0 V), against the 20 C goal, while the CI corners spread by 10.1 C. sf and fs alone move the trip by +52.2 C and -43.2 C at tt's passives and 3.3 V, so the miss is out of reach for this topology with the sizings tried (section 9). It is the row relay:*:crossings/spread of signoff/pending. tests/test_verify.py holds the spread's picks in both orders, a spread just past the goal and a point without a trip, which bounds the spread and misses.
   * - 15
     - Promoting the two worst crossings into CI brings in corners whose trip lies beyond the sweep, and the pick would change with every sizing.
     - No crossing is promoted into CI. The study runs outside CI, and each point that misses a row, does not trip or does not release inside the sweep is listed with its figure. In the run above every point trips and releases inside the sweep (the first slice had three above 200 C), every start-up point passes, and the misses are the spread and the hysteresis at 12 of the 15 sf points (36.4 C to 50.7 C). signoff refuses a pending key of the form relay:crossings:CASE, because the second field must name one of its checks, so the rows are keyed relay:*:crossings/CASE. tests/test_verify.py holds that a point without a trip or a release, a missing sweep and a garbled sweep are listed as misses and never pass.

11. Planted faults and the trip attempts
========================================

The two faults of the specification are patches to data/size/relay.json under tests/faults, applied to a copy by signoff's faults check, which redraws the netlist and the layout with `make netlist layout` and runs kit_trip_tt on the new extracted netlist. Each is a slip that a designer can make when editing the sizing by hand. The table gives the trip at tt under the kit models from the model (tests/test_faults.py), from bench trip's deck on the patched schematic (the same file's bench test) and on the extracted netlist of the fault's copy (`signoff run signoff/relay.toml --only faults`, which caught both).

.. list-table::
   :header-rows: 1
   :widths: 16 39 15 15 15

   * - Fault
     - Slip
     - Model
     - Schematic
     - Extracted
   * - none
     - the committed sizing
     - 116.75 C
     - 115.05 C
     - 116.95 C
   * - r2_missized
     - R2 drawn with 24 of its 25 segments of 108.05 um
     - 128.74 C
     - 127.05 C
     - 128.95 C
   * - m4_shrunk
     - M4 drawn 13.75 um wide in place of 27.5 um, as one of two equal fingers
     - 101.25 C
     - 98.55 C
     - 99.55 C

An R2 one segment long is not caught. The model puts its trip at 105.42 C, inside the band, and the schematic at 103.65 C, so on the extracted netlist (1.9 C above the schematic at tt) it is expected inside the band too. A slip of one segment in 25 moves the trip by about 12 C, only 2 C more than the distance from the middle of the band to either edge, and the trip at tt lies 1.95 C above the middle, so a long R2 stays inside. The case stands in tests/test_faults.py as a listed miss. So does a milder shrink of M4, probed while m4_shrunk was chosen: M4 at 20 um in place of 27.5 um trips at 109.81 C in the model and 107.45 C on the schematic, inside the band. Neither case was run on an extracted netlist.

The trip attempts of doc/reports/trip_attempts.txt (`errtrip attempts`) centre the committed transistors under each library and at the best compromise, with bench trip's deck under both libraries. No attempt meets trip_tt and kit_trip_tt together, because R1 under the combined library reads 14.3 % to 44.3 % above the kit's at 115 C across the fixed widths, and the trip moves by more than 4 C for each 1 % of R2 there, in the model.

12. Review of the matched-unit changes
======================================

The changes for matched units (sections 5 to 8 of the relay plan changes) were worked through by a fresh reviewer given only the specification, the Errtrip architecture and those sections. The reviewer ran one netgen comparison of two small netlists with the kit's own netgen set-up and no ngspice run. The table gives each finding with the fix that was built and what covers it. The figures come from `signoff run signoff/relay.toml` on the sizing that the changed search wrote (the run recorded in doc/reports/layout.txt).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 31 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the kit's netgen set-up, dummies with every terminal on one rail, compared against a schematic without them, left the netlists unmatched, so every row taken from the extracted netlist would fail.
     - High
     - None in the circuit. The sign-off LVS drops the shorted dummies, and it passes on the new layout. The schematic keeps no dummies, so that its benches see exactly the circuit. Signoff's extracted netlist holds the schematic's transistors and resistors one for one, each of the same model, W and L, and the dummies besides (8 transistors and 4 resistor strips, every terminal on one net).
     - The lvs check of every sign-off run in CI. tests/test_draw.py: test_drawn_transistors_equal_the_netlist reads the built layout back and compares every drawn transistor with cells/relay.spice.
   * - 2
     - A unit is given a width but no length. M3 is 2/2.1 um and M4 2/1.05 um, so "the shape of its units" for a dummy has two answers.
     - High
     - Each device keeps its own length, because the length sets the mirror's slope with temperature. The group shares the width. A dummy takes the shape of the unit beside it, which in the mirror row is an M4 unit, because M4 fills the outer halves.
     - tests/test_draw.py: test_dummies_match_their_neighbours, read from the built layout.
   * - 3
     - The model has no width axis, so units of another width would be carried by the wrong law.
     - High
     - The premise does not hold. data/fit/kit.json and data/fit/combined.json hold six widths from 0.5 um to 27.5 um at every length and corner, and the law between them is interpolated in 1/W. The 2 um unit is a fitted width. The model multiplies a unit's current by its count. The plan now says so.
     - tests/test_fit.py: test_law_against_fresh_point, with a new point at the 2/1.05 um unit, which misses ngspice by -3.1 % at 90 C against 1 % and is a listed miss. The extracted kit trip at tt is 114.95 C against 114.95 C on the schematic and 116.05 C in the model.
   * - 4
     - Unit widths or lengths on a bin edge, or an extraction that merges parallel units, would put schematic and extracted devices in different bins.
     - Medium
     - Every unit is drawn as one finger of exactly the schematic's W and L, and the extraction keeps them apart (see No. 1). The 2 um unit lies on no edge. M2's 20 um width and the 20 um lengths of M1, M6 and MS are those of the second sizing and are drawn exactly too, so both netlists fall in the same bin.
     - tests/test_draw.py: test_drawn_transistors_equal_the_netlist. The one-for-one comparison of No. 1, run once on the sign-off run's extracted netlist.
   * - 5
     - The plan's section 4 still names the always-on start-up stack, which moved the trip by 56 C per volt. The groups "start-up" and "output leg" were not defined.
     - Medium
     - Section 8 now states that the switched start-up (RS, MS, MT) stands. Section 7 names the four groups: the mirror, the core NMOS, M5, and one NMOS row of M6, MS and MT.
     - Row kit_trip_tt_supply (114.35 C to 115.55 C at 3.0 V and 3.6 V). tests/test_startup.py.
   * - 6
     - The search tests only the parity of n3 and n4, so M1 and M2 of equal width and one unit each would pass the search and stop the layout generator later.
     - Medium
     - The search already calls the layout generator's own grouping on every candidate and drops each one that it refuses, which covers M1 and M2 too. The plan now says so. A row with a gap that centres two odd counts is left out on purpose.
     - tests/test_draw.py: test_search_drops_core_nmos_without_a_centroid, test_two_odd_counts_are_refused, test_mirror_of_two_widths_is_refused.
   * - 7
     - "M4 drawn with half its units" is undrawable when half of n4 and n3 are both odd, and the R2 fault no longer applied to the new sizing.
     - Medium
     - m4_shrunk is M4 with the largest drawable count at or below half of n4 (4 of 10, as 5 and M3's 1 are both odd). r2_missized drops one of R2's new 25 segments of 108.22 um. Both patch the sizing, so netlist and layout change together.
     - signoff's faults check (both caught: 87.45 C and 126.75 C). tests/test_faults.py: test_faulted_sizing_can_be_drawn.
   * - 8
     - Section 8's list left out the LEF, the pending rows, the faults and the tool: rows' figures, and "the three trip attempts" had two readings.
     - Medium
     - Section 8 now lists them and names `errtrip attempts`. The Verilog model and the datasheet are not built yet and stand in signoff/pending. No check names the hash of the sizing, because signoff's rebuilt and lef checks and the Makefile's check-netlist already refuse a stale netlist or LEF.
     - signoff's rebuilt and lef checks. make check-netlist.
   * - 9
     - A palindrome leaves the order open (for 2 and 8 units, three orders qualify), so two builds may differ.
     - Medium
     - The order is fixed: the device with more units fills both outer halves, and the other sits next to the centre, with an odd count in the middle.
     - tests/test_draw.py: test_palindrome_order_is_fixed (five golden orders), test_palindrome_centres_every_device, test_two_draws_give_the_same_shapes.
   * - 10
     - The 0.5 um dummies beside unmatched groups do not give every unit the same neighbours, and 0.5 um is a bin edge.
     - Low
     - The claim is dropped from the plan. The short dummies keep the poly pattern at the row's ends at little area. They carry no current, so their bin does not matter.
     - tests/test_draw.py: test_dummies_match_their_neighbours.
   * - 11
     - Orientation does not set temperature. R1 sat at the bottom corner of the field, 48.5 um from R2's centroid. "RS" was not defined.
     - Low
     - R1 is centred on the height of R2's array, which leaves the centroids 33.81 um apart across and 0.24 um in height. RS is named as the start-up's pull-up. R1 is not put inside R2's array, because R2's series links would then cross R1's dummy ties.
     - tests/test_draw.py: test_resistor_centroids_share_a_height, read from the built layout.
   * - 12
     - No area model counts the units, dummies and rings, so a candidate may pass the search and fail the area row.
     - Low
     - The search's estimate stays above the drawn area (17263 um2 against 15510 um2 drawn).
     - tests/test_draw.py: test_area_estimate_covers_the_drawn_block. Row area.

Two probes beside the review found slips that kit_trip_tt does not catch on the new sizing. M4 with 8 of its 10 units trips at 108.65 C on its extracted netlist and 110.04 C in the model, inside the band. M4 with 7 units (near the 20 um of 27.5 um probed on the second sizing) trips at 106.32 C in the model and 104.75 C on the schematic, and the layout cannot draw it. Both stand as listed misses in tests/test_faults.py and signoff/pending. An R2 one segment long, a listed miss on the second sizing, now trips at 103.65 C on its extracted netlist and on the schematic and 104.86 C in the model, below the band, so its row is gone. The model puts m4_shrunk at 68.27 C where the schematic gives 87.45 C, so far from the trip the model is a guide to the side of the band only.

13. Findings of the third round
===============================

The third round of the Errtrip design review reported four findings on mismatch, the views and the sink mirror. The table gives what covers each one in this project, or the open item of signoff/pending that stands for it while its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Finding
     - Covered by
   * - 18
     - The sink's output cascode with its bulk on VSS draws its impact-ionisation current through OUT and fails the compliance row.
     - Not built. The sink mirror is the next release's block, and the row sink:* of signoff/pending stands for it.
   * - 19
     - The mismatch law must be fitted under both model sets, and each prediction compared only with a Monte Carlo under the same set.
     - `errtrip mismatch fit` fits the relative current sigma of both devices under each model set apart (data/fit/mismatch.json, doc/reports/mismatch_fit.txt), and `errtrip mismatch check` holds each set's law against a fresh 100-seed Monte Carlo of the same set at two points off the grid (doc/reports/mismatch_check.txt, judged by tests/test_mismatch.py). The relay's predicted trip sigma uses the kit set's law and is compared only with the kit set's 80 samples on the extracted netlist (`errtrip verify --mismatch`, doc/reports/mismatch.txt, judged by tests/test_verify_mismatch.py), because the combined library finds no trip below 200 C. tests/test_trip_sigma.py holds the sensitivities, the root sum of squares and the law at the trip temperature against a fresh Monte Carlo of M3's unit.
   * - 20
     - A sigma from 30 samples can misread a met row, so the sink's mismatch rows need 80 seeds and a margin of 0.85 of the limit.
     - Not built. It concerns the sink's rows, under the row sink:* of signoff/pending.
   * - 21
     - The Verilog model's thresholds are the kit rows, so its check must be held against bench trip_kit and not against bench trip, which finds no trip below 200 C under signoff's models.
     - errtrip verilog takes the trip and release at each corner from the kit rows of the sign-off run (kit_trip_tt, kit_trip_ss, kit_trip_ff and kit_hysteresis). tests/test_verilog.py: test_sweep_matches_bench_trip runs the iverilog sweep in 0.05 C steps against a fresh run of bench trip's deck under the kit models on the extracted netlist at tt, within the bench's 0.1 C step, and test_planted_bug_fails_against_bench_trip applies three planted bugs (trip and release swapped, OUT inverted, the ss figures at tt) to a copy of the model, each of which must fail it. test_powerup_matches_the_transient compares the model's power-up state at 60 C and 150 C with a 20 us supply ramp of the extracted netlist. These run in CI after the sign-off run.

14. Findings of the fourth round
================================

The fourth round of the Errtrip design review reported four findings on the release route, the sink mirror's reference cascode, the sink's first sizing and the resistor mismatch law. The table gives what covers each one in this project, or the open item of signoff/pending that stands for it while its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Finding
     - Covered by
   * - 22
     - Under the combined library every res_xhigh_po width moves 15 % at ss and ff, where the kit's fixed-width cards move 0p35 by 7.8 % and 2p85 by 1.0 %, so no R1 width meets kit_trip_spread and trip_spread together with a measured combined trip. R1 keeps the 0p35 piece and grows as a series-parallel array.
     - The relay resize (section 19). Its `errtrip size` run of this commit (doc/reports/size.txt, section 4) gives, for R1 in each fixed width (0p35, 0p69, 1p41, 2p85) as one piece and as 2 x 2 and 3 x 3 arrays, with every other device of the chosen sizing, the model's trip at tt, ss and ff under both sets. The 0p35 arrays keep the kit spread at 7.9 C and leave the combined trip above 200 C at tt and ss; the wider widths bring it inside the sweep but open the kit spread to 16.0 C to 35.1 C and the combined one to 79.0 C or leave a combined trip above the sweep. Bench trip's deck on the best 2p85 candidate's schematic gave 97.15 C and 132.65 C at ss and ff under the kit models and 194.75 C and 119.75 C under the combined library, so no candidate meets both spread goals with a measured combined trip, the release route stays closed and the tool: rows stand with the new sizing's figures. tests/test_size.py holds the route's judgement (test_release_route_needs_both_spreads_with_trips, both spreads just past the goal and a trip above the sweep) and its pick of the chosen devices (test_route_takes_the_chosen_devices_over_a_better_rank). R1 grew as a 3 x 3 array of the same 0p35 piece, and the sign-off run of this commit gives kit_trip_spread 8.0 C.
   * - 23
     - The sink's reference cascode MC0 with its bulk on VSS carries a body effect that RB cannot correct, and the gain at 1 uA reads 1.12 to 1.16 against 0.97 to 1.03.
     - Not built. The sink mirror is the next release's block, and the row sink:* of signoff/pending stands for it.
   * - 24
     - A first sink sizing that holds only mismatch_full lands mismatch_low at 0.99 to 1.36 of its limit, and the single reference unit (about 1.1 % sigma) makes one of 80 samples leave gain_every_sample with about 47 % chance.
     - Not built. It concerns the sink's first sizing, under the row sink:* of signoff/pending.
   * - 25
     - The mismatch stage read res_xhigh_po_0p35 at 35 um as 0.75 % (kit set) and 1.13 % (combined set), where the card's own area term gives 0.99 % and 1.33 %, so the predicted trip sigma passed the 25 % comparison with a 24 % error in its largest term.
     - The cause was the sample count. The stage ran two copies of each resistor under 8 seeds, and a sigma of 16 samples moves by about 18 % from sampling alone. Re-cutting the new runs to those 16 samples gives 0.765 % under the kit set, and 16-sample groups of them spread from 0.64 % to 1.29 %. The stage now runs 6 copies under 40 seeds (240 samples) and holds each resistor against its card's coefficient over the root of W L mult, read from the card, within three standard errors of a 240-sample sigma (13.7 %). Every width lies within 5.9 % of its card under both sets, and 0p35 reads 0.998 % and 1.366 % against 0.991 % and 1.326 % (`errtrip mismatch fit --folder build/mismatch/stage --workers 4`, doc/reports/mismatch_fit.txt). tests/test_resistor_mismatch.py holds the card terms against a hand calculation, cases just inside and just past the tolerance on both sides, a missing or garbled card, and the committed spreads, and shows that the old 16-sample readings fall outside the tolerance at the committed count. The predicted trip sigma rose from 3.17 C to 3.77 C (R1's share from 55.4 % to 68.5 %), against 3.745 C over the 80 kit-library samples of the extracted netlist, so the gap went from -15.3 % to +0.8 % (`errtrip predict`, `errtrip verify --mismatch`, doc/reports/predict.txt and doc/reports/mismatch.txt).

15. Faults found by a fresh install
===================================

Three more faults were found when the project was installed and run as a new user would, and when the plan's planning study was read again. Each is mended, and each fix names the test that would have caught it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Fault and failing case
     - Fix and cover
   * - F1
     - In a new virtual environment `pip install -e .` succeeded, and `errtrip predict` then stopped on a missing PyYAML, because laygo2 0.6.9 imports it without declaring it and every command imported the layout stage. `make signoff` failed the same way. CI passed only because the machine's own Python had PyYAML.
     - PyYAML is declared beside matplotlib, which laygo2 also imports without declaring it. The transistor grouping that the sizing search checks moved to errtrip/floorplan.py and the primitive devices to errtrip/primitives.py, so that only `errtrip draw` and `errtrip picture` import laygo2. .ci/run makes a fresh virtual environment under build/ and runs the README's commands from it. tests/test_install.py holds every package that errtrip imports, and every package loaded by the layout stage, against the declared ones and what they require, and runs every other command with laygo2 blocked.
   * - F2
     - The Verilog tests skipped every check when iverilog or vvp was absent, and the fit, model, loop, resistor, simulation, start-up, trip-sigma, crossings and fault tests skipped without ngspice or a kit file. .ci/run neither installed nor checked iverilog.
     - The marker `needs` (tests/conftest.py, tests/tools.py) fails a test at its set-up with every missing tool or kit file named, and no test skips. .ci/run installs iverilog where it is absent and checks every tool that the flow and the tests run. tests/test_tools.py holds the failure with the made-up tool name nokit-sim, a missing kit file and a missing PDK_ROOT, and runs a marked test through pytester to show that it is reported as an error at its set-up and never as a skip.
   * - F3
     - The planning study of the plan found two crossing points whose 0.1 C sweep settled at X = -0.78 V and never released. The trip sweeps did not carry X, and the readers allowed 0.5 V outside the rails on the nodes they had, so such a sweep could be read as figures.
     - benches/trip.sp writes X, Y and D beside S, OUT and the load, and a sweep with any node more than 0.3 V outside the rails is a failed run, never a figure. A sweep without the inner nodes is refused. `errtrip verify` runs such a point again with benches/rails.sp (a supply ramp held at the temperature of the first bad point) and reports where it settles beside the miss. tests/test_figures.py holds values just past and just inside each rail on S, OUT, X and D, and a recorded sweep with X at -0.78 V (tests/cases/rails), which must fail. tests/test_verify.py holds the miss, the pending row and the rails deck, run once at tt, 3.3 V and 27 C on the committed schematic. The crossings study of section 10 ran before the inner nodes were written, so its 75 points were held inside the rails on S, OUT and the load only, and it has not been run again.

16. Findings while mending the model at the skew corners
========================================================

The model missed bench trip by up to 11.97 C at sf and called the cool state at fs tripped. Runs of bench trip's deck on the schematic at the 75 crossing points (errtrip benchmark, data/predict/benchmark.json) and device operating points at the bench's own node voltages found three causes and one limit. Each case names what was seen and what stands for it.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - Case
     - What was seen
     - What stands for it
   * - J
     - res_generic_nd__hv carries a diode from its body to each end. On the relay's R2 (2 x 2705.5 um in 25 pieces) the diodes draw 36 nA at 150 C and 185 nA at 180 C from the branch, which the model left out. At sf, low resistors, high capacitors, 3.0 V and 179 C the bench's X lay 10.6 mV below the model's at the same S, and the model tripped 11.97 C late. At the bench's node voltages there the laws of M1, M3 and M4 missed by less than 2 % and the resistor values by less than 0.05 %. M2's law missed by 6 %, but 5 % less current in M2 moved the model's trip by 0.01 C, because the Wilson mirror's feedback takes M2 out of the loop gain.
     - The fit reads the leak from a twin of every n-diffusion piece with both ends at 2.5 V, takes off the reading at -40 C (ngspice's gmin), and fits T^3 exp(-E/kT) from 100 C (E = 0.788 eV and 13.3 pA/um at 150 C for 2 um). The model lets M4 supply the leak and R2 drop half of it. tests/test_resistors.py holds the law against the twin readings of a recorded run (tests/cases/resistor_leak_run) and the committed R2 against its own 25-piece chain in ngspice (3 %), and a missing twin reading or a leak of the wrong sign fails the fit.
   * - K
     - The model named a lone stable point by M4's saturation. At fs, high resistors, low capacitors, 3.0 V, M4 leaves saturation in the cool state from 45.4 C, so the model found no cool point there, and the fold by bisection (which the sizing search uses) read 45.39 C against 61.61 C from the same model's band and 60.05 C from the bench.
     - A lone stable point is named by M3's saturation. Over every kit corner of the grid at every 20 C with two stable points (a run on the fits before the leak law), M3's drain voltage was at least 5.87 times its saturation voltage in the cool state and at most 0.92 times in the tripped one. tests/test_model.py holds the fs point at 50 C and 100 C and the fold by bisection against the band.
   * - L
     - The tripped point can sit within one 2 mV step of S from the end of the open-loop curve, where M2 or M3 runs out of drain voltage and g falls steeply. The model then found no tripped point at ff, high resistors, low capacitors, 3.6 V from 140 C to 180 C, and none above 199.7 C at tt.
     - Every step of S that leaves the feasible range is split into 32. tests/test_model.py holds the tripped point at ff and 140 C, and at tt to 200 C. At 199.9 C the tripped Y still lies 46 mV below the bench's (M2 has 30 mV across it, below the fit's least drain voltage of 0.1 V), which is a listed miss.
   * - M
     - The transistor law misses the fresh points at 90 C by up to -3.9 % against 1 %.
     - Refitted to gates of 0.75 V to 1.65 V and 50 C to 150 C alone, the same law form still misses M3 by -1.3 %, the 27.5/1.05 um pfet by -2.9 % and the 2/1.05 um unit by -2.1 %, and the sweep points next to them by as much (errtrip lawstudy, doc/reports/law_study.txt). The misses stay listed. With the leak and the two mends above, the model's trip and release lie within 3 C of the bench at all 75 points (largest 2.75 C, doc/reports/predict.txt), which tests/test_benchmark.py holds point by point.
   * - N
     - Both kit libraries draw res_generic_pd__hv with its two diodes on the same end (t1 to the body twice), where res_generic_nd__hv puts one diode on each end. The kit's model files are not the project's to change.
     - res_generic_pd__hv is no R2 candidate, and the fit takes a leak law only for the n-diffusions, so no figure of the relay depends on it. A sizing that adds the p-diffusion must first read its leak from both ends.

The crossings study of section 10 was run again on the sign-off netlist with X, Y and D in the sweeps (errtrip verify, doc/reports/crossings.txt). No point left the rails, and every bench figure equals that of its first run.

17. Repairs: transient integration and the random draw
=======================================================

Two faults were reported against the transient decks and the sizing's fault cover. Each case names what was seen and what stands for it.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - Case
     - What was seen
     - What stands for it
   * - O
     - Under the kit's libs.tech/ngspice models res_xhigh_po's resistance depends on the voltage across it. With ngspice's default trapezoidal rule, a 3 ms run of the start-up deck's fast ramp on cells/relay.spice at ff, -40 C and typical passives rang from about 350 us after the ramp: G reached 120.67 V and OUT ended at 3.236 V (tripped), with 0.885 V across R1. With gear integration G stayed at 1.70 V and OUT at 0.052 V (cool), with 0.949 V across R1. benches/startup.sp, benches/powerup.sp and benches/rails.sp used the default method, and the start-up deck read S at 220 us, before the ringing.
     - Every transient deck names gear integration. `errtrip integration` runs benches/rails.sp at tt, ss and ff and at -40 C, 27 C and 150 C under both libraries with each method (doc/reports/integration.txt): only the trapezoidal run under the kit models at ff and -40 C leaves the rails (G 20.83 V above the supply at 952.5 us, OUT 3.227 V), and the other 17 pairs settle in the same state. That run is kept as tests/cases/ringing, and tests/test_transient.py holds the rails guard refusing it, the gear deck at ff and -40 C inside the rails with OUT low over 3 ms, and every deck with a .tran line naming gear.
   * - P
     - The start-up study read only the voltage across R1 at 220 us and 11 ms, and no node of a transient was held against the rails, so a run that rang outside them or settled in a false state could pass.
     - Both relays of the start-up deck are held inside the rails over the whole 12 ms run (each node's greatest rise above its supply and least voltage, from the deck's own measures). The study also reads the voltage across R1 and the load gate's state at 12 ms, with each supply steady for at least 2 ms, and the state must be one that the trip sweep at the same process, passives and supply allows at that temperature. tests/test_transient.py holds each node just past and at either rail for both ramps, a missing or garbled measure, and the state at the interface rows' fractions. tests/test_verify.py holds the settled voltage just below its row, a state the sweep does not allow at either end, either state inside the band, no state, and a start-up point without its trip point, each of which is a miss. After the sign-off run the same checks are run on signoff's own start-up runs at tt, ss and ff under its models. The study was run again on the sign-off netlist (doc/reports/crossings.txt): no point left the rails, and every ramp settled in an allowed state.
   * - Q
     - A random draw (a score, not a gate) scaled one device or resistor of cells/relay.spice by 0.5, 0.7, 1.4 or 2.0, fourteen times. Six mutants passed every kit row at the CI corners: M2 at 0.5 (drawn twice), MT at 0.5 and 1.4, and RS at 1.4 and 2.0.
     - Each distinct survivor is a patch under tests/cases/mutants, written and run by `errtrip mutants` (doc/reports/mutants.txt): bench trip's deck at tt, ss, ff and at tt at 3.0 V and 3.6 V, and the start-up deck at every CI corner at -40 C, 27 C and 150 C, under the kit models on the schematic. No specification row fails under any of them. M2 at half its width moves the trip by 0.2 C at most and the release by up to 2.0 C, which equation 9 agrees with, since it has no term in M2. MT and RS move neither, because the start-up is off once the core runs. Each survivor stands in signoff/pending as relay:*:mutants/NAME with its figures. No design was weakened for them. tests/test_mutants.py holds the patches against the netlist, the judgement just past the band and the spread goal in either order, a point that did not run, the recorded verdicts against the pending rows, and each patched copy at tt against its recorded trip and release.

18. Findings while speeding up the model
=========================================

The model cost 2.2 s a point against 3.3 s for bench trip's deck, because a 2 C scan of the sweep solved the whole open-loop curve at every step with fixed-count bisections. Three things were found while making it faster, each with what stands for it.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - Case
     - What was seen
     - What stands for it
   * - R
     - The figures taken just below the fold move fast with the fold itself, because the cool point's gain runs to one as the square root of the distance. A first search that found each edge to within 0.01 C of the true boundary, as the earlier one did, moved the fold by 0.003 C and gain_fold by 0.22 % and idd_cool by 0.13 %, against the 0.1 % asked of every figure.
     - The search keeps its brackets on the lattice on which the earlier bisection ended and returns the same cell middle, so every fold and release of data/predict/relay.json is as before and every other figure within the file's last digit. tests/test_model.py holds the band and both edges of fold() and release() against that bisection on a relay with given edges, at two resolutions.
   * - S
     - Solving every tenth point of the S grid and the rest only near sign changes can miss a pair of roots that lies between two coarse points, and near the end of the feasible range the tripped point can sit inside one grid step.
     - The grid is solved in full, two points to spare, wherever the coarse curve changes sign between feasible points, turns, or leaves the feasible range, and the step that leaves it is split as before. tests/test_model.py holds the roots and gains against those of the whole grid at ten temperatures of tt, ss and ff. In the rounds of the search a coarse point is left out only where the curves at both ends of the bracket keep the loop's error on one side of zero by ten times its move between them and 10 mV.
   * - T
     - Timed runs of the same work on this machine moved by up to 40 % from one minute to the next, for the model and the deck alike, so a single pair of runs read a ratio from about 24 to 33.
     - `errtrip speed` runs both in turn for three rounds and takes the least CPU time of each. The README gives its recorded run and the earlier model's under the same command. Instruction counts under valgrind, which do not move with the machine, were used to compare changes while the model was built; they are not a figure of the project.


19. Findings while resizing for margin
======================================

The relay was resized for the terms of the Errtrip architecture, section 6.2: a predicted trip sigma of 2.5 C or less, the hysteresis inside its row at the 75 crossings, then the least crossing spread and the least area, with the kit rows at the CI corners as constraints. The search added R1 as an array of one 0p35 piece, M3 and M4 unit counts, the output leg's ratio, a narrower M2 and R2 in res_iso_pw. It chose R1 as 3 x 3 pieces of 34.97 um, M4 as 8 units, M3 one unit and M2 5.5/2.1 um (`errtrip size --workers 5`, doc/reports/size.txt). The cases below were found while it was built, each with what stands for it.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - Case
     - What was seen
     - What stands for it
   * - U
     - The check that three predicted sigmas lie inside the band read ``not low <= a and b <= high``, so it negated only the first comparison and passed a trip of 118 C with a sigma of 2.4 C (125.2 C at three sigmas).
     - The comparison is bracketed. tests/test_size.py holds a case just past the band edge (test_three_sigmas_past_the_band_edge), a sigma just past its limit and a sigma that the model cannot compute. The committed run started after the fix; every tuned candidate lies within 0.2 C of 115 C, so the earlier runs would not have kept another sizing.
   * - V
     - With M2 at 3 um the model found no cool point at -40 C while it computed the start-up budget of one candidate, and the error stopped the whole search after 712 of 1280 candidates.
     - A model error past the CI corners' own figures is a rejection of that candidate with the error as its reason (test_model_error_past_the_corners_rejects_the_candidate).
   * - W
     - A failed ngspice run's message named no cause, because the error pattern's leading blanks reached back over the empty line before the error and the message took that empty line.
     - bench.error_line() takes the line where the match ends; tests/test_verify_mismatch.py holds three logs.
   * - X
     - One of the mismatch study's 40 new seeds (56) printed "Error: -1.06758e+159, 2 out of range for ^" in res_xhigh_po's body during dynamic gmin stepping, then converged by true gmin stepping, and the study stopped with no report.
     - A seed whose log holds an ngspice error gives no sample and is a miss of its own, relay:*:mismatch/seed_56 in signoff/pending; every figure of the report names the 79 samples it is over, and the command exits with 1. A seed that did not run, restarts too often or has a garbled sweep still stops the study. Tests hold both the study and the command on a cut-down run.
   * - Y
     - On the resized relay the model puts an R2 one segment long at 105.24 C, 0.24 C inside the band, where bench trip's deck on the schematic gives 103.95 C. The row had gone on the matched-unit sizing (104.86 C in the model).
     - The test stays in as a strict expected failure and the row relay:*:tests/r2_one_segment_long is listed again with both figures. The model reads 1.19 C above the bench at tt on this sizing.
   * - Z
     - On the resized relay the model's tripped nodes at 199.9 C lie within 30 mV of the bench, so the listed miss of the sweep's end does not show there. It stems from M2's drain voltage of 30 mV on the sizing before the resize, below the fit's least drain voltage, which the model has not been changed for.
     - The sizing before the resize is kept as tests/cases/matched_units with its netlist (written by `errtrip netlist`), and the sweep-end test runs on it as a strict expected failure under the same row, relay:*:tests/tripped_nodes_at_sweep_end. The test on the committed sizing holds all four points.
   * - AA
     - On the resized relay the mutant m2_half fails kit_interface_hot at ss (0.2017 against 0.9), and two of its start-up runs leave the rails. `errtrip mutants` still wrote it a row of signoff/pending, because it gave every mutant of the draw a row, and its row began "miss:" as if the product missed something.
     - A mutant that a finished run shows failing a specification row is caught and has no row; a failed run catches nothing, so a mutant whose only misses are failed runs keeps a row that says its runs did not finish. tests/test_mutants.py holds the three kinds (test_only_a_finished_run_failing_a_row_catches_a_mutant) and the committed rows.


20. Loop stability
==================

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - Case
     - What was seen
     - What stands for it
   * - AB
     - The cool state oscillated at every CI corner (margin -30.5 to -9.2 degrees), and 1 us transient steps hid it.
     - MC on Y, the stability rows, fault mc_missing, and 2 ns steps except the slow ramp's.

The plan change for the fault (plan changes, sections 9 to 11) was reviewed before the bench was finished by a reviewer who was given only the specification, the Errtrip architecture and that change, and who worked the cases below through it. Its runs were its own (a stand-in relay with the paper's sizes and ideal resistors, and MC alone), not the project's netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - Case
     - What the review found
     - What stands for it
   * - AC
     - A seed from the sweep can land on the middle point of the bistable band (return ratio about -15 at DC, phase near 180 degrees), whose unity crossing reads +88.5 or -88.5 degrees by its wrap, or on the tripped point, which has no crossing.
     - The bench refuses an operating point whose S, X or Y lies more than 20 mV from the sweep's cool point, a return ratio whose phase at 1 kHz lies more than 90 degrees from 0, and a table with no unity crossing. tests/test_stability.py holds each (test_operating_point_off_the_cool_branch_fails, test_middle_point_is_no_measurement, the crossing tests).
   * - AD
     - The kick was not sized. The first bench kicked 1 uA for 100 ns (0.1 pC, about 0.23 V on Y with MC), which near the trip can carry a good relay over the middle point.
     - The kick is 10 nA for 100 ns (1 fC, about 2 mV on Y with MC and 25 mV without). The relay without MC still rings past the ripple row (test_uncompensated_relay_rings). A kick in both directions and a supply step were not added.
   * - AE
     - A row holding OUT at a tenth of VDD is stricter than the locked interface row, because OUT may sit some hundred mV up in a good cool state (0.27 V at ss, 3.0 V, 5 C below the trip).
     - The row reads the load gate's least output over VDD against 0.9, as interface_cool does (kit_cool_load and cool_load; test_load_gate_just_past_the_limit).
   * - AF
     - The rails deck cut to 200 us after its ramp no longer looks at 350 us, where the trapezoidal run of tests/cases/ringing left the rails.
     - That onset belonged to the 1 us step. At 2 ns the 220 us deck on the extracted netlist without MC put OUT at 2.61 V between 120 us and 220 us (ff, -40 C, typical passives, 3.3 V, kit models, a run of this change outside CI), so the deck shows the ring. The power-up deck is run at 2 ns in CI by tests/test_verilog.py.
   * - AG
     - The plan said that the slow ramp's end state is run by the stability bench, which is false at ff, where the start-up runs at 150 C and the relay ends tripped.
     - The plan now says that the bench covers the cool branch only. The tripped state's return ratio stayed at 0.1 or less with no unity crossing in the exploration runs of this change (tt, ss and ff at 100 C to 112 C), and no row holds it.
   * - AH
     - The plan named Y and S having capacitances of the same order as the cause, which cannot hold alone, because Y sees megohms and S about 1/gm of M2 in parallel with R1. The reviewer's stand-in relay with the paper's sizes had 82 degrees without MC.
     - The plan now states the cause as measured (Y's pole not dominant enough for a DC return ratio of 40 to 155) and says that no run named the further poles one by one.
   * - AI
     - MC is fixed while the search moves gm1, M3 and M4's units and R1's array, and no model predicts the margin.
     - Not built. A new sizing is judged by the stability rows of its sign-off run, which the plan now says. A unit test of the margin finder on known tables stands (tests/test_stability.py), and the double injection is held against g1 g2 Zc (Za || Zb), the return ratio that the element values of a loop of two transconductors give (test_double_injection_against_the_toy_loop).
   * - AJ
     - A fault that removes MC from the schematic alone fails LVS, and one in the layout alone changes nothing that the rows read.
     - The patch removes MC from the sizing, and the build redraws the netlist and the layout (tests/faults/mc_missing.patch, fails spec:kit_phase_margin). tests/test_faults.py holds its netlist equal to the relay before the repair.
   * - AK
     - Five degrees below a combined trip near 199 C puts the top point far past the rated 150 C.
     - The top point is the lesser of 5 C below the trip and 150 C (test_a_late_trip_stops_at_the_rated_top, test_a_trip_just_above_the_rated_top_stays_inside).

While MC was carried through the flow, two more cases were found.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - Case
     - What was seen
     - What stands for it
   * - AL
     - With MC on the schematic, bench trip's deck at tt and 3.0 V printed res_xhigh_po's overflow error ("Error: -8.90771e+236, 2 out of range for ^") in a failed dynamic gmin step of its first operating point, then converged by true gmin stepping. The project counts such a log as a failed run, so `errtrip benchmark` lost that point, `errtrip mutants` lost the unmutated relay's point, and `errtrip size` refused its first finalist. Without MC the same deck printed no error. The extracted netlist in sign-off ran clean.
     - The trip deck allows 500 Newton iterations (``.option itl1=500``), which changes no device. With it the 75 points and 3 loop corners of `errtrip benchmark` on the schematic with MC equal the record made before MC in every figure, and sign-off's figures and the datasheet are unchanged. `errtrip size` also runs its bench corrections without MC, which carries no DC current. The stability bench's sweep deck takes the same option, after which its figures at tt on the extracted netlist printed exactly as in sign-off. The error check itself is unchanged.
   * - AM
     - On the relay before MC two start-up runs of the mutant m2_half (tt and ss at 27 C, fast ramp) lifted Y 0.36 V above the supply at 1 us steps, which the rails guard refused.
     - With MC and the fast ramp at 2 ns both runs settle cool inside the rails (doc/reports/mutants.txt). m2_half stays caught by kit_interface_hot at ss.

