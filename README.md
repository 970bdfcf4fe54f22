# Errtrip over-temperature relay

Errtrip is a CMOS over-temperature relay for the output drivers of a 5 V neural stimulator, and the Python tool that sizes it. The relay follows the Wilson and simple-mirror relay of "CMOS-Integrated Temperature Relay Based on Wilson Mirror" (Ciugudean, 2012), built on SKY130 from thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5) at 3.3 V, with an NTC poly resistor R1 (res_xhigh_po) and a PTC diffusion resistor R2 (res_generic_nd__hv). It has no comparator, and its start-up switches itself off once the core runs. OUT is low while the die is cool and goes high when the die passes the trip temperature. Its figures are gathered in the datasheet, doc/relay.rst.

## 1. Ports

The block has three ports.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V nominal, 3.0 V to 3.6 V |
| VSS | ground | substrate tie |
| OUT | output | low when cool, high when tripped |

## 2. Circuit

M1 to M4, R1 and R2 form the self-biased core of the paper. M5, a PMOS on the mirror node X, drives OUT against M6, a long NMOS that holds OUT low until the trip, so that OUT switches a thick-oxide gate from rail to rail.

The start-up switches itself off once the core runs. RS, a 0.35 um res_xhigh_po pull-up of about 5 MOhm at 27 C, holds node G at VDD while the core is dead, and MS (0.5/20 um) on G then pulls X down and starts the core. Once the voltage across R1 (node S) rises, the sense device MT (gate on S) pulls G to within 30 mV of VSS and MS is off. The start-up's standing current is the pull-up's 0.5 uA to 0.9 uA (the model at the CI corners from -40 C to 150 C), which flows from VDD to VSS through MT and never reaches X.

The table below lists the devices of data/size/relay.json, which `errtrip size` wrote.

| Device | Kind | Drain, gate, source (or ends) | W/L in um, or size |
|---|---|---|---|
| M1 | nfet_g5v0d10v5 | Y, S, VSS | 3.5/20 |
| M2 | nfet_g5v0d10v5 | X, Y, S | 20/2.1 |
| M3 | pfet_g5v0d10v5 | Y, X, VDD | 2/2.1 |
| M4 | pfet_g5v0d10v5 | D, X, VDD | 10 units of 2/1.05 |
| M5 | pfet_g5v0d10v5 | OUT, X, VDD | 2/1.05 |
| M6 | nfet_g5v0d10v5 | OUT, VDD, VSS | 0.5/20 |
| MS | nfet_g5v0d10v5 | X, G, VSS | 0.5/20 |
| MT | nfet_g5v0d10v5 | G, S, VSS | 2/1.05 |
| R1 | res_xhigh_po_0p35 | S, VSS | 34.97 um, 200 kOhm at 27 C |
| R2 | res_generic_nd__hv, 2 um | D, X | 2705.5 um in 25 segments |
| RS | res_xhigh_po_0p35 | VDD, G | 870.4 um in 16 segments |

## 3. Trip temperature

The table below gives the rising trip under the kit's libs.tech/ngspice models on the extracted netlist, for this sizing, for the second sizing (M4 one 27.5/1.05 um device, drawn in Magic) and for the first slice. This sizing's figures come from one `signoff run signoff/relay.toml` of this commit (rows kit_trip_tt, kit_trip_ss, kit_trip_ff and kit_trip_tt_supply of build/signoff/relay/report.json), and the second sizing's from the sign-off run of its own commit. The first slice's figures at 3.3 V come from the sign-off run of its own commit, and those at 3.0 V and 3.6 V from its crossings run, as recorded in the Errtrip architecture, section 1.2.

| Corner | This sizing | Second sizing | First slice |
|---|---|---|---|
| tt, 3.3 V | 114.95 C | 116.95 C | 114.75 C |
| ss, 3.0 V, high passives | 119.25 C | 122.55 C | 117.45 C |
| ff, 3.6 V, low passives | 111.35 C | 112.45 C | 107.15 C |
| tt, 3.0 V | 115.55 C | 117.65 C | 130.5 C |
| tt, 3.6 V | 114.35 C | 116.35 C | 96.9 C |

The first slice's start-up stack drew a current that followed the supply, so its trip moved by 56 C per volt. The switched start-up leaves the core to trip by itself, and the trip at tt moves by 1.2 C between 3.0 V and 3.6 V. The same run gives a kit_trip_spread of 7.9 C, a hysteresis of 16.8 C to 31.9 C, an output step of 2.50 V or more (2.855 V or more in each of the 40 mismatch samples), at most 26.07 uA in the tripped state and a trip sigma of 3.28 C over 40 mismatch seeds at tt. Every open item is listed in signoff/pending.

Under the models that signoff loads, the committed fits give R1 257.7 kOhm at every temperature, where those of the kit models give 222.5 kOhm at -40 C and 172.3 kOhm at 150 C, so bench trip finds no trip below 200 C at tt or ss, and finds one at 197.35 C at ff. Those rows stand in signoff/pending as tool: rows.

Both trip benches run ngspice without its hs compatibility mode, because that mode restarts the operating point at many steps of a temperature sweep and loses the branch. tests/test_simulation.py holds the relay's operating points equal with and without it.

Every transient deck (benches/startup.sp, benches/powerup.sp and benches/rails.sp) names gear integration in an `.option method=gear` line. The kit's libs.tech/ngspice models draw res_xhigh_po with a resistance that depends on the voltage across it, and under ngspice's default trapezoidal rule the relay's transient rings and latches a false state. The table below gives a 3 ms run of the start-up deck's fast ramp (20 us to 3.3 V, with its load gate, 1 us output steps) on cells/relay.spice under the kit models at ff, -40 C and typical passives. It was first run as a new user would, and a second run of the same deck for this release gave the same figures.

| Integration | Greatest V(G) | OUT at 3 ms | V(S) at 3 ms |
|---|---|---|---|
| trapezoidal (default) | 120.67 V | 3.236 V (reads tripped) | 0.885 V |
| gear | 1.70 V | 0.052 V (cool) | 0.949 V |

The ringing sets in about 350 us after the ramp, so the start-up rows, read at 220 us, did not see it. `errtrip integration` runs benches/rails.sp (3 ms, step capped at 1 us) on cells/relay.spice at tt, ss and ff and at -40 C, 27 C and 150 C under both libraries, once with each method (doc/reports/integration.txt, 12 s on seven ngspice threads). Only one of the 36 runs leaves the rails: under the kit models at ff and -40 C the trapezoidal rule lifts G 20.83 V above the supply at 952.5 us and leaves OUT at 3.227 V, where gear holds every node inside the rails and OUT at 0.052 V. At the other 17 pairs both methods settle in the same state. The trapezoidal run is kept as tests/cases/ringing, and the rails guard refuses it (tests/test_transient.py). The same test runs the gear deck at ff and -40 C in CI and holds every node inside the rails and OUT below 0.33 V from 220 us to 3 ms.

The rails guard of a transient deck reads, for every node (S, X, Y, D, G, OUT and the load gate's output), its greatest rise above its own supply and its least voltage over the whole run, from the deck's measures. A run in which either lies more than 0.3 V outside the rails is a failed run, never a figure, as in the trip sweeps.

## 4. Model

Errtrip fits the paper's second-order temperature laws (appendix, equations 11 to 17) from ngspice sweeps of the kit and solves the relay from them. `errtrip fit` sweeps both thick-oxide devices at every length and width that a sizing may use, at tt, ss, ff, sf and fs, from -40 C to 200 C, in weak inversion, triode and saturation and (nfet) at three body biases, and every resistor candidate at several widths in each of the kit's five passive files and at each process corner. The laws go to data/fit/kit.json and data/fit/combined.json, and doc/reports/fits.txt tables them. Each transistor law gives the paper's square law in strong inversion and joins weak inversion, triode and saturation without a seam. Devices gated by the supply (M6) use a second law fitted to gates from 2.4 V to 3.6 V.

`errtrip predict` cuts the loop at the gate of M3, as the loop bench does, and finds the relay's cool, middle and tripped points at each temperature. The fold (the trip) is the last temperature with a cool point, the release the first with a tripped one, and a lone stable point is the cool one while M3 is saturated. The model carries the junction leak of R2: res_generic_nd__hv has a diode from its body to each end, which on the relay's R2 draws 36 nA at 150 C and 185 nA at 180 C. `errtrip fit` reads that leak from a twin of every n-diffusion piece with both ends at 2.5 V and fits it as T^3 exp(-E/kT) from 100 C (E = 0.788 eV for 2 um). The prediction covers 3.0 V, 3.3 V and 3.6 V, every process corner and passive file, under both libraries, and writes data/predict/relay.json and doc/reports/predict.txt. The loop benches read that file, and the row kit_fold_error holds each corner's loop fold within 3 C of it.

The table below gives the trip and release under the kit models. The prediction is the committed data/predict/relay.json. The extracted figures are trip_kit and loop_kit from the sign-off run of section 3, and the schematic figures are bench trip's deck on cells/relay.spice from `errtrip benchmark` (data/predict/benchmark.json).

| Corner | Predicted trip | Predicted release | trip_kit trip, extracted | loop_kit fold, extracted | trip_kit release, extracted | Schematic trip | Schematic release |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V | 115.91 C | 91.77 C | 114.95 C | 114.92 C | 89.55 C | 114.95 C | 89.55 C |
| ss, 3.0 V, high passives | 120.67 C | 104.24 C | 119.25 C | 119.26 C | 102.45 C | 119.25 C | 102.45 C |
| ff, 3.6 V, low passives | 112.86 C | 82.04 C | 111.35 C | 111.34 C | 79.45 C | 111.35 C | 79.45 C |

The same sign-off run gives gain_fold 0.979 to 0.995 and gain_middle 1.35 to 1.37, and the loop fold lies 0.03 C from the trip at tt. Under the combined library the model finds no fold below 200 C at any CI corner, and bench loop finds none at tt and ss and one at 197.34 C at ff. The extracted trip equals the schematic's at all three corners, because every unit is drawn as one finger of the schematic's width (section 9). Note that the combined library moves the diffusion resistors with the transistor process corner (a 1 x 108.75 um res_generic_nd__hv by -4.2 % at ss and +4.6 % at ff in the fits), which the kit library does not. The misses of the model's own checks are listed in signoff/pending.

### Open-loop gain

errtrip/equations.py codes the paper's equations 1 to 9 (section III): the first-stage gain and its approximation, the Wilson mirror's input resistance and current gain, M4's modified-diode output resistance, the second-stage gain in both forms and the toggle condition. The paper prints equation 7 without the minus sign of equation 4, and the code keeps the sign. With the paper's design example (section IV: gm1 3.5 uA/V, gm3 17.9 uA/V, gm4 124 uA/V, rds4 2.72 kOhm, R1 80.4 kOhm, R2 56.5 kOhm) equation 9 gives 2.817, the paper's 2.82 (tests/test_equations.py). `errtrip predict` evaluates every equation at the model's middle point of each CI corner. The table below is taken from doc/reports/predict.txt of this release, beside the model's own gain dX/dg and bench loop's gain_middle on the schematic from the same recorded `errtrip benchmark` run.

| Figure | tt, 3.3 V | ss, 3.0 V | ff, 3.6 V |
|---|---|---|---|
| gm1 | 7.19 uA/V | 5.25 uA/V | 9.21 uA/V |
| gm3 | 10.72 uA/V | 7.77 uA/V | 13.81 uA/V |
| gm4 | 12.69 uA/V | 14.70 uA/V | 11.48 uA/V |
| rds4 | 3.28 kOhm | 4.85 kOhm | 2.41 kOhm |
| R1, R2 | 178.5, 171.8 kOhm | 191.8, 190.2 kOhm | 164.6, 154.8 kOhm |
| R_o4, equation 6 | 168.1 kOhm | 182.1 kOhm | 153.0 kOhm |
| A_v1, equation 1 | -0.222 | -0.155 | -0.250 |
| A_v2, equation 4 | -6.30 | -9.04 | -5.55 |
| A_v1 A_v2, equation 8 | 1.400 | 1.400 | 1.388 |
| toggle quantity, equation 9 | 1.405 | 1.404 | 1.394 |
| model dX/dg | 1.357 | 1.348 | 1.344 |
| bench loop gain_middle | 1.365 | 1.357 | 1.350 |

Equation 9 lies 3.5 % to 4.2 % above the model's numeric gain, which solves the whole loop, and the model lies 0.4 % to 0.7 % below the bench. gm4 rds4 is only 0.03 to 0.07 at the middle point (0.34 in the paper's example), so R_o4 lies within 4.3 % of R2 and the gain follows gm3/gm1 and R2/R1.

### Crossings against the bench

`errtrip benchmark` runs bench trip's deck on the schematic at the 75 points of the crossing grid and bench loop at the three CI corners, under the kit models (122 s on six ngspice threads), and writes data/predict/benchmark.json with the schematic's sha256. doc/reports/predict.txt tables the model against it, largest miss first. In the recorded run the model's trip and release lie within 3 C of the bench at all 75 points: the trips lie 0.66 C to 2.30 C above the bench and the releases 0.81 C to 2.75 C above it, and the largest gap is the release at fs, low resistors, high capacitors, 3.6 V. tests/test_benchmark.py holds every point, and tests/test_model.py runs the bench again at both ends of the grid (sf, low resistors, high capacitors, and fs, high resistors, low capacitors, at 3.0 V) and at the worst skew point of each edge at 3.6 V. The transistor law itself misses fresh points at 90 C by up to -3.9 % against 1 %, and `errtrip lawstudy` shows that the same law form refitted to the relay's gate and temperature range alone still misses by up to -2.9 % (doc/reports/law_study.txt), so that miss stays listed.

### Solver and search

The model solves each node of the open loop (G, X, Y and M3's gate) by Chandrupatla's method, elementwise over arrays, to within 1 nV of its root in at most 60 steps. An element that has closed drops out of the array, and one whose bracket holds no sign change, whose function gives NaN or that is still open after 60 steps stops the model with a SolverError, never a figure. Where MT is on, G lies a few millivolts above VSS and a few secant steps find it. The S grid keeps its 2 mV step, but every tenth point is solved first, and the grid is solved in full, two points to spare, only where that coarse curve changes sign, leaves the feasible range, turns, or crosses a gate voltage that a figure asks for. Points more than 10 mV past the room that R2's drop leaves X are not solved, because no root or gain is read there. tests/test_model.py holds the roots and gains of such curves against those of the whole grid at ten temperatures of tt, ss and ff.

The fold and the release are found from a scan of the sweep at 20 C, solved as one array. Each round then splits both brackets into five, and once a bracket is narrower than 5 C it also tries the cell where the state's (1 - gain)^2 runs out, extrapolated from its last two inside points. Every test temperature of a round is solved as one array, and the curves at the ends of its bracket seed each node's bracket and leave out coarse points where both keep the loop's error far from zero. The brackets lie on the lattice on which the earlier bisection ended (a 2 C step halved down to 0.01 C from -40 C for the band, the sweep halved down to the resolution for fold() and release()), so each edge is the same cell middle as before. Where the scan finds a state missing inside its own range, the band is scanned at 2 C as before. tests/test_model.py holds the band and both edges against that bisection, the fold and release at tt, ss, ff and both ends of the crossing grid against the committed prediction within 0.05 C, and the solver at its tolerance, one step short of its count, without a sign change and with a NaN from its function.

The table below compares the model with the one that it replaces, on one machine, each command on two workers and taskset to two cores. The earlier model's figures come from runs of the commit before this change (`errtrip speed` with the same module copied in, two rounds of one model run), and this model's from runs of this change, the last line from one `errtrip speed` run.

| Run | Earlier model | This model |
|---|---|---|
| `errtrip predict --workers 2`, wall time | 4 min 17 s | 10.0 s |
| `errtrip size --workers 2`, wall time | 16 min 18 s | 2 min 56 s |
| model.predict at tt, typical passives, 3.3 V, kit set, CPU time | 2.206 s | 0.115 s |
| bench trip's deck at the same point, CPU time | 3.280 s | 3.601 s |
| deck over model | 1.5 | 31.4 |

`errtrip speed` times model.predict and the deck on one thread each, in turn, for three rounds of three model runs and one deck run, and takes the least CPU time of each, because a busy machine only adds time to a run. It exits with 1 when the deck costs less than 30 times the model. The machine's speed wandered by up to 40 % between runs of the same work, and seven runs of the command while this change was finished read from 28.6 to 33.1, so the margin over the goal is small. The new model writes data/predict/relay.json with every fold and release as before and every other figure within the file's last digit (one gate voltage moved by 0.0001 V), and the trip sigma stays 3.7348 C. `errtrip size` gives the same sizing as the earlier model does today, byte for byte: the committed devices, with R2 at 2714.0 um against the committed 2705.5 um (0.31 %, because the committed sizing predates the leak law).

### Mismatch

`errtrip mismatch fit` runs single nfet_g5v0d10v5 and pfet_g5v0d10v5 devices with mismatch on under both model sets at tt and 27 C, 40 fixed seeds a point, over widths of 0.5 um to 40 um, lengths of 0.55 um to 20 um and gate drives from 0.25 V below threshold to 1.5 V above it, and fits the relative current sigma to one law form for each set and kind (data/fit/mismatch.json, doc/reports/mismatch_fit.txt). The combined library moves the threshold by an area law, while the kit's ngspice files move the oxide thickness, voff and nfactor, so the two sets get their own coefficients. The laws lie within 14.3 % (combined pfet) to 21.7 % (kit nfet) rms of their grids, and their worst points lie 48.8 % to 69.3 % off, mostly the 11 % sampling spread of 40 seeds that all drives of one device share. `errtrip mismatch check` compares each set's law with a fresh Monte Carlo of 100 seeds at two points off the grid, and all four lie within the 20 % asked (-18.3 % to +11.1 %, doc/reports/mismatch_check.txt). Each resistor candidate runs in 6 copies under each of 40 fixed seeds. res_generic_nd__hv (R2) shows no spread under either set, and its cards carry no mismatch term. res_xhigh_po does spread, and every width lies within 5.9 % of its card's own area term (the coefficient over the root of W L mult) under both sets, against a tolerance of three standard errors of a 240-sample sigma (13.7 %). The 0.35 um width at 35 um reads 0.998 % under the kit set and 1.366 % under the combined set, against 0.991 % and 1.326 % from the cards. The stage first ran two copies under 8 seeds and read 0.754 % and 1.126 %, because a 16-sample sigma moves by about 18 % from sampling alone (Errtrip design review, fourth round, finding 25). tests/test_resistor_mismatch.py holds every committed spread against its card.

`errtrip predict` then gives the trip sigma at tt under the kit set. Each device's sensitivity is the trip's move for 1 % more current (or resistance) in all its units, by central differences on the model. Its sigma is the law at its gate voltage just below the trip, over the root of its unit count, and the trip sigma is their root sum of squares. The law is evaluated at the trip temperature, because the weak-inversion spread falls as the die warms: M3's unit reads 4.0 % at the trip against 8.0 % at 27 C, and a fresh 100-unit Monte Carlo of it gives 4.6 % and 8.0 % (tests/test_trip_sigma.py). The prediction in data/predict/relay.json is 3.73 C (5.17 C with the law at 27 C). It was 3.17 C before the resistor refit and 3.77 C before the model carried R2's junction leak. R1 carries 68.5 % of the variance and M3 29.5 % (doc/reports/predict.txt), so R1's own spread and M3's are where the trip sigma would be bought down.

## 5. Sizing

`errtrip size` picks the start-up, R1's width, R2's width and length, the W/L of M1 to M4 and the output leg. With no argument it aims the trip at tt at the middle of the kit_trip_tt band, and it reads every limit from signoff/relay.limits.toml. Its objective is the spread of the predicted trip over the CI corners and the crossing grid (tt, ss, ff, sf and fs transistors, the kit's five passive files, 3.0 V, 3.3 V and 3.6 V). The search runs in three stages, all on the model.

1. Transistor sets on a 0.35 um R1 and a 2 um R2, each tuned on R2's length for the target trip and scored on the CI corners and eight crossings where the transistor and passive shifts add.
2. Every pair of a fixed-width res_xhigh_po R1 (0.35 um to 2.85 um) and a res_generic_nd__hv R2 (1 um, 2 um, 5 um) on the four best transistor sets.
3. The whole crossing grid for the five best.

A candidate is kept only where the model meets every kit row at every CI corner with a margin, holds the kit trip at tt inside the band at 3.0 V and 3.6 V, releases inside the sweep, keeps the hysteresis at tt, 3.6 V inside the row, keeps the start-up's residual current inside a budget of 1 C of trip (set through the model's sensitivity of the trip to a current drawn from X), keeps MS too weak to hold X down, and fits the area row by estimate. The best finalist is then corrected by runs of bench trip's deck on the schematic at tt, and checked by the same deck at every CI corner and at tt at both supply ends; one that then misses gives way to the next. doc/reports/size.txt records every candidate with its reasons, the residual move of R2/R1 in each passive file and the bench runs.

The kit library's diffusion resistors move with the capacitor corner, and the fixed-width poly ones do not, so the chosen pair leaves R2/R1 moving by 1.8 % in the same-sense files and 5.9 % in the mixed ones. The n and p transistor corners add in the trip, because it weighs M1's threshold against M4's. The crossing spread therefore stays far above the specification's 20 C: 120.1 C (59.05 C to 179.15 C) on the extracted netlist (section 6).

M3 and M4 share one unit width, so that the layout can draw them as one common-centroid row (section 9). M4 is 10, 12 or 14 units of M3's width at 1.05 um, and M3 one unit, and the search drops every candidate that the layout generator's grouping refuses. It chose 10 units of 2 um.

## 6. Crossings

`errtrip verify` is the crossings study. It runs bench trip's deck on the extracted netlist of a sign-off run, under the kit models, at every point of the crossing grid (75 runs), and the start-up deck at 50 points (every transistor corner and passive file at 3.6 V and -40 C, and at 3.0 V and 150 C). The start-up deck runs 12 ms, and every node of both relays is held inside the rails over the whole run. Besides the rows' readings at 220 us and 11 ms, the study reads the voltage across R1 and the load gate's state at 12 ms, once each supply has been steady for at least 2 ms. The voltage must still meet the start-up row, and the state must be one that the trip sweep at the same process, passives and supply allows at that temperature: cool below the release, tripped above the trip and either between them. It runs outside CI, once for each new sizing, after `make signoff`:

    errtrip verify --workers 6

It writes doc/reports/crossings.txt with every point's figures, and replaces the crossing rows of signoff/pending with the points that miss a row, do not trip or do not release inside the sweep, and with the spread when it misses the 20 C goal. The trip sweeps carry S, X, Y, D, OUT and the load gate's output, and a sweep with any of them more than 0.3 V outside the rails is a failed run that gives no figure. The study runs such a point again with benches/rails.sp, a 20 us supply ramp held for 3 ms at the temperature of the first bad point, and reports where the nodes settle beside the miss, or that the transient left the rails too. The run of this sizing in the table below carried X, Y and D, and no point left the rails. Its bench figures equal those of the sizing's first run, which predated the inner nodes. signoff takes a project's row only under one of its check names, so the rows are keyed relay:*:crossings/CASE.

The table below compares the run on this sizing's extracted netlist (build/signoff/relay/netlists/relay.spice of the sign-off run of section 3, sha256 b9e7a1bd..., 9 minutes on six ngspice threads) with the first slice's crossings run.

| Figure | This sizing | First slice |
|---|---|---|
| Trip spread over the grid | 120.1 C | above 206.6 C |
| Least trip | 59.05 C (fs, res high and cap low, 3.6 V) | -6.6 C (ff, res high and cap low, 3.6 V) |
| Greatest trip | 179.15 C (sf, res low and cap high, 3.0 V) | above 200 C at three points |
| Trip at tt, typical passives, 3.0 V to 3.6 V | 115.55 C to 114.35 C | 130.5 C to 96.9 C |
| Trip at tt, 3.3 V, over the passive files | 100.45 C to 130.05 C | 61.7 C to 167.1 C |
| Trip at sf and fs against tt, typical passives, 3.3 V | +50.0 C and -42.0 C | +38 C and -31 C |

Every point tripped and released inside the sweep. The start-up points were run again for this release with gear integration and the settled state (`errtrip verify --workers 7` on the same extracted netlist, 2 minutes, which also ran the 75 trip points again and gave the same figures). The core started after both ramps at all 50 points with at least 0.756 V across R1 (sf, high passives, 3.0 V, 150 C, slow ramp) against the row's 0.5 V, no node left the rails, and every ramp settled in a state that its trip sweep allows. At 150 C the sf points with high and with high-and-low passives settled tripped after the fast ramp and cool after the slow one, which their sweeps allow, since 150 C lies between their release and trip. The first run of the study, under the trapezoidal rule, read the voltage across R1 up to 0.068 V apart from the gear run, at points with high resistors and low capacitors at -40 C (ff, slow ramp: 0.877 V against 0.945 V; tt, slow ramp: 1.030 V against 0.988 V). The misses are the spread, 120.1 C against 20 C, and the hysteresis at 10 of the 15 sf points, every sf point at 3.3 V and 3.6 V (36.2 C to 48.5 C against 35 C). The supply term of the first slice is gone, but sf and fs alone move the trip by more than the goal, because the trip weighs M1's n threshold against M4's p threshold. The report sets the model's trip beside each point. It lies within 1 C of the bench at 10 of the 75 points and at most 3.03 C above it (sf, res low and cap high, 3.0 V), where the extracted netlist trips 0.7 C below the schematic. Before the model carried R2's junction leak it overstated the sf points by up to 12.67 C (section 4).

`errtrip verify --mismatch` runs bench trip's deck under the kit models on the same extracted netlist at tt for 40 fixed seeds (41 to 80) beside sign-off's 40 samples of kit_trip_sigma, which it reads from the sign-off run without simulating them again (doc/reports/mismatch.txt, 57 s on five ngspice threads in its last run). The 80 samples give a trip sigma of 3.745 C (3.282 C over sign-off's seeds and 4.155 C over the new ones), against the predicted 3.735 C, 0.3 % low and inside the 25 % asked. Before the resistor refit the prediction was 3.17 C, 15.3 % low. Their hysteresis lies from 22.7 C to 30.6 C, inside 3 C to 35 C. One sample (seed 61) trips at 125.05 C, just above the tt band, and is listed in signoff/pending.

## 7. Planted faults

Two faults of the specification are [[fault]] entries of signoff/relay.toml, each a patch to data/size/relay.json under tests/faults. signoff applies each to a copy of the project, redraws the netlist and the layout with `make netlist layout`, and must see kit_trip_tt fail on the new extracted netlist.

| Fault | Slip | kit_trip_tt, extracted |
|---|---|---|
| r2_missized | R2 drawn with 24 of its 25 segments | 126.75 C |
| m4_shrunk | M4 drawn with 4 of its 10 units | 87.45 C |

Both were caught by the sign-off run of section 3. m4_shrunk takes the largest count at or below half of M4's units that the layout can draw, because 5 units and M3's one would both be odd. An R2 one segment long trips at 103.65 C on its extracted netlist and is caught too. M4 with 8 of its units (108.65 C on its extracted netlist) and with 7 (106.32 C in the model, 104.75 C on the schematic, not drawable) are listed misses.

### Random draw of sizing faults

A random draw, a score and not a gate, scaled one device or resistor of cells/relay.spice by a factor drawn from 0.5, 0.7, 1.4 and 2.0, fourteen times, and judged each mutant at the three CI points under the kit models against the kit rows. Eight were caught (M1 at 0.5, M3 at 0.5 and 0.7, R1 at 0.7, R2 at 2.0 and MS at 0.5). The five distinct survivors below (M2 at 0.5 was drawn twice) are kept as cases, each a patch of the netlist under tests/cases/mutants whose first line names it a deliberate test bug. `errtrip mutants` applies each patch to a copy and runs bench trip's deck at the CI corners and at tt at 3.0 V and 3.6 V, and the start-up deck at every CI corner at -40 C, 27 C and 150 C, under the kit models on the schematic, beside the unmutated netlist (doc/reports/mutants.txt, 140 s on five ngspice threads). The table gives the rising and falling trip from that run.

| Mutant | Change | tt | ss | ff |
|---|---|---|---|---|
| none | | 114.95 / 89.55 C | 119.25 / 102.45 C | 111.35 / 79.45 C |
| m2_half | M2 20/2.1 to 10/2.1 um | 115.05 / 91.05 C | 119.45 / 104.45 C | 111.45 / 80.55 C |
| mt_half | MT 2/1.05 to 1/1.05 um | 114.95 / 89.55 C | 119.25 / 102.45 C | 111.35 / 79.45 C |
| mt_wide | MT 2/1.05 to 2.8/1.05 um | 114.95 / 89.55 C | 119.25 / 102.45 C | 111.35 / 79.45 C |
| rs_long | RS 16 x 54.4 um to 16 x 76.16 um | 114.95 / 89.55 C | 119.25 / 102.45 C | 111.35 / 79.45 C |
| rs_double | RS 16 x 54.4 um to 16 x 108.8 um | 114.95 / 89.55 C | 119.25 / 102.45 C | 111.35 / 79.45 C |

No specification row fails under any of them, and every one starts and settles in an allowed state at all nine start-up points. Equation 9 has no term in M2, and the start-up no longer feeds the core once it runs, so MT and RS move only the standing current (RS at twice its length lowers the cool-state current at tt from 7.52 uA to 7.16 uA). Each survivor is listed in signoff/pending as relay:*:mutants/NAME with its figures. tests/test_mutants.py holds each committed patch against the netlist, the recorded verdicts and the pending rows, and runs each patched copy at tt in CI against its recorded trip and release.

## 8. Trip under both libraries

No sizing tried meets trip_tt and kit_trip_tt together, because signoff's models drop R1's temperature coefficient. `errtrip attempts` records three sizings with bench trip's deck under both libraries at tt (doc/reports/trip_attempts.txt, and each attempt on its own under doc/reports/attempts, with its sizing, its trips under both libraries and the analysis): the committed one, centred under the kit library, trips at 114.95 C on its schematic and above 200 C under the combined library. Centred under the combined library it trips at 115.05 C there and at 8.55 C under the kit library, and the best compromise (a 2.85 um R1) leaves the worse of its two trips 13.8 C outside the band. At 115 C the combined library reads R1 14.3 % to 44.3 % above the kit library across the fixed widths, and the trip moves by more than 4 C for each 1 % of R2 there, in the model, where both bands together would need at most 1.4 C.

## 9. Layout

`make layout` draws the relay from data/size/relay.json with laygo2 (0.6.9, from PyPI) on a technology of the project's own under errtrip/tech: templates for both thick-oxide devices, res_xhigh_po_0p35, res_generic_nd__hv and the tap rings, drawn by klayout.db code of the project's own, a placement grid on the 0.46 um poly pitch and routing grids on met1 and met2, with trunks on met3. The GDS is written under build/ by klayout.db and is never committed. Every transistor unit is one finger of the sizing's width and length on a diffusion of its own.

The groups below are each placed in their own tap ring.

| Group | Row, left to right |
|---|---|
| PMOS mirror | dummy, 5 units of M4, M3, 5 units of M4, dummy |
| core NMOS | short dummy, M1, M2, short dummy (widths differ, so not matched) |
| output PMOS | short dummy, M5, short dummy |
| NMOS output and start-up | short dummy, M6, MS, MT, short dummy |
| R2 and R1 | dummy strip, 25 strips of R2, dummy strip, then dummy strip, R1, dummy strip |
| RS | 16 strips |

A dummy of a matched row has the shape of the unit beside it, and a short dummy has that unit's width and a length of 0.5 um. Every dummy has all its terminals on the group's rail, and both ends of every dummy strip lie on VSS. R1 is centred on the height of R2's array. VDD, VSS and OUT are labelled on met3 in the top cell. `errtrip draw` reads the written GDS back (errtrip/matching.py, a KLayout extraction of the project's own) and refuses a layout in which M3's and M4's centroids lie more than one 0.46 um step apart or a group lacks a dummy at either end. A sizing that the templates cannot draw stops it with an error that names the device.

The sign-off run of section 3 passes drc, lvs and pex on this layout and measures 15510 um2 against the 20000 um2 of the area row, with a kit_trip_sigma of 3.28 C over 40 mismatch samples against 3.44 C on the second sizing's Magic layout and 2.46 C on the first slice's. doc/reports/layout.txt gives the figures read back from the layout, and doc/relay_layout.png (`make picture`, drawn from the built GDS by klayout) shows it.

## 10. Views

The relay's figures are gathered in its datasheet, doc/relay.rst, with plots under doc/plots. verilog/relay.v is a behavioural model for Icarus Verilog, with the ports of the LEF and the die temperature as a real variable (temp_c) that a testbench sets by hierarchical reference. OUT rises at the trip and falls at the release of the corner that the parameter CORNER names (tt, ss or ff), holds in between, and is x while the supply is off or after a power-up inside the band. verilog/relay_bb.v is the blackbox for a digital flow, ports only. `make datasheet` writes all three from the last sign-off run (build/signoff/relay), taking the trip and release from the kit rows, because signoff's own models find no trip below 200 C at tt. Each names the run that made it, and `make test` regenerates them after its sign-off run and fails where a committed file differs. The plots are compared by the data written beside them (doc/plots/*.csv), not by their pixels.

## 11. Set-up

The flow needs ngspice, Magic, Netgen, KLayout, Icarus Verilog (iverilog and vvp), the sky130A kit under PDK_ROOT and the sign-off command `signoff`, which is the project's sign-off. `pip install -e .` brings every Python package that the package imports: NumPy, SciPy, laygo2 0.6.9, the klayout module, and matplotlib and PyYAML, which are there for laygo2 because it imports both without declaring them. Only `errtrip draw` and `errtrip picture` import laygo2. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The commands below run from a fresh virtual environment, as CI runs them, so that a package the code imports without declaring it fails at once.

    python3 -m venv build/venv && . build/venv/bin/activate

Build the relay's netlist and layout and sign it off, on the committed sizing:

    pip install -e . && make signoff

Write the Verilog model, the blackbox and the datasheet from that sign-off run:

    make datasheet

Run the project's tests and the sign-off, as CI does:

    pip install -e ".[test]" && make test

A test that needs a tool or a kit file fails with the missing name when it is absent, and never skips.

CI runs `bash .ci/run` in a fresh clone with CI=true and an empty HOME. On two cores (`taskset -c 0,1`) that run of the commit that brought `errtrip speed` took 11 min 54 s from apt to the last test, 5 min 22 s of it in the tests before the sign-off, and ended in SIGNOFF OPEN with every open item listed in signoff/pending.

## 12. Repository

The folders below hold the flow from sizing to views.

| Path | Contents |
|---|---|
| errtrip/ | the Python package: sizing file, netlist writer, kit library headers, trip and loop figures, fits, laws, DC model, the paper's equations 1 to 9 (equations.py), prediction, bench runs that the model is held against (benchmark.py), law refits on narrower windows (lawstudy.py), sizing search, crossings study, trip attempts, layout groups (floorplan.py), layout generator (draw.py), primitive devices (primitives.py), matching read-back (matching.py), layout picture (picture.py), sign-off run reader (signoff_run.py), Verilog views (verilog.py), datasheet (datasheet.py), mismatch laws (mismatch.py), predicted trip sigma (trip_sigma.py), rails guard and settled state of the transient decks (transient.py), integration method study (integration.py), survivors of the random draw of sizing faults (mutants.py), the model's CPU time against bench trip's deck (speed.py) |
| errtrip/tech/ | the laygo2 technology: templates, grids and the GDS writer, over the primitives of errtrip/primitives.py |
| data/fit/ | committed fits under both libraries, written by `errtrip fit`, and the mismatch laws, written by `errtrip mismatch fit` |
| data/predict/ | committed prediction of the committed sizing, written by `errtrip predict`, and the bench record it is compared with, written by `errtrip benchmark` |
| data/size/ | committed sizing, written by `errtrip size` |
| cells/ | relay.spice, written by `errtrip netlist` |
| benches/ | trip, loop, start-up, power-up and rails decks (the last three with gear integration), the trip_kit and loop_kit commands, the first sizing sweep |
| layout/ | the Magic Tcl abstract generator (lef.tcl) |
| verilog/ | the behavioural model relay.v and the blackbox relay_bb.v, written by `errtrip verilog`, and the testbench tb_relay.v |
| lef/ | committed abstract, written by `make lef` (layout/lef.tcl) and held equal to the built one by signoff |
| signoff/ | relay.toml, the locked relay.limits.toml, pending |
| doc/ | the datasheet relay.rst and its plots under doc/plots (written by `errtrip datasheet`), design review, plan changes, the layout picture relay_layout.png (generated by `make picture`), reports (doc/reports/fits.txt, predict.txt, law_study.txt, size.txt, crossings.txt, mismatch.txt, mismatch_fit.txt, mismatch_check.txt, trip_attempts.txt, integration.txt, mutants.txt and the one-attempt records under doc/reports/attempts are generated, layout.txt is written from the runs it names) |
| tests/ | tests, tests/cases (inputs the project writes, among them the first slice's sizing and netlist, the recorded trapezoidal run and the survivors' patches and figures, written by `errtrip mutants`), tests/faults (the planted faults' patches) |
