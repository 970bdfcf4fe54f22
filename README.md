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

MC, a MOS capacitor of four 12/3 um nfet_g5v0d10v5 units from Y to VSS (about 0.43 pF with its channel inverted), makes Y the dominant pole of the local Wilson loop (Y, M2, S, M1, Y). Without it that loop has a DC return ratio of 40 to 155 in the cool state, and Y's pole is not dominant enough to bring it below one before the further poles (at S and beyond) have turned its phase past -180 degrees, so the cool state rings at 13 MHz to 31 MHz and grows into a relaxation cycle in which OUT pulses high. MC carries no DC current, and every DC row of the sign-off run reads as it did before MC (the only DC change is in the fourth digit of the supply current of the falling sweep at ff, by 1 nA).

The table below lists the devices of data/size/relay.json, which `errtrip size` wrote.

| Device | Kind | Drain, gate, source (or ends) | W/L in um, or size |
|---|---|---|---|
| M1 | nfet_g5v0d10v5 | Y, S, VSS | 3.5/20 |
| M2 | nfet_g5v0d10v5 | X, Y, S | 5.5/2.1 |
| M3 | pfet_g5v0d10v5 | Y, X, VDD | 2/2.1 |
| M4 | pfet_g5v0d10v5 | D, X, VDD | 8 units of 2/1.05 |
| M5 | pfet_g5v0d10v5 | OUT, X, VDD | 1.6/1.05 |
| M6 | nfet_g5v0d10v5 | OUT, VDD, VSS | 0.5/20 |
| MS | nfet_g5v0d10v5 | X, G, VSS | 0.5/20 |
| MT | nfet_g5v0d10v5 | G, S, VSS | 2/1.05 |
| MC | nfet_g5v0d10v5 | VSS, Y, VSS | 4 units of 12/3 |
| R1 | res_xhigh_po_0p35 | S, VSS | 3 strings in parallel, each 3 pieces of 34.97 um in series, 200 kOhm at 27 C |
| R2 | res_generic_nd__hv, 2 um | D, X | 2650 um in 25 segments |
| RS | res_xhigh_po_0p35 | VDD, G | 870.4 um in 16 segments |

## 3. Trip temperature

The table below gives the rising trip under the kit's libs.tech/ngspice models on the extracted netlist, for this sizing (resized for margin), for the matched-unit sizing before it (M4 10 units, R1 one piece, M2 20/2.1 um), for the second sizing (M4 one 27.5/1.05 um device, drawn in Magic) and for the first slice. This sizing's figures come from one `signoff run signoff/relay.toml` of this commit (rows kit_trip_tt, kit_trip_ss, kit_trip_ff and kit_trip_tt_supply of build/signoff/relay/report.json), and the earlier sizings' from the sign-off runs of their own commits. The first slice's figures at 3.0 V and 3.6 V come from its crossings run, as recorded in the Errtrip architecture, section 1.2.

| Corner | This sizing | Matched units | Second sizing | First slice |
|---|---|---|---|---|
| tt, 3.3 V | 114.95 C | 114.95 C | 116.95 C | 114.75 C |
| ss, 3.0 V, high passives | 119.35 C | 119.25 C | 122.55 C | 117.45 C |
| ff, 3.6 V, low passives | 111.35 C | 111.35 C | 112.45 C | 107.15 C |
| tt, 3.0 V | 115.75 C | 115.55 C | 117.65 C | 130.5 C |
| tt, 3.6 V | 114.35 C | 114.35 C | 116.35 C | 96.9 C |

The first slice's start-up stack drew a current that followed the supply, so its trip moved by 56 C per volt. The switched start-up leaves the core to trip by itself, and the trip at tt moves by 1.4 C between 3.0 V and 3.6 V. The same run gives a kit_trip_spread of 8.0 C, a hysteresis of 8.7 C (ss) to 24.7 C (ff), an output step of 2.39 V or more (2.77 V or more in each of the 40 mismatch samples), at most 24.33 uA in the tripped state and a trip sigma of 2.30 C over 40 mismatch seeds at tt, against 3.28 C on the matched-unit sizing. The sigma was 2.41 C before MC was added. MC changes no DC figure, but its units draw mismatch values of their own, so each seed's draw of the other devices is not the one it was. Every open item is listed in signoff/pending.

Under the models that signoff loads, the committed fits give R1 257.7 kOhm at every temperature, where those of the kit models give 222.5 kOhm at -40 C and 172.3 kOhm at 150 C, so bench trip finds no trip below 200 C at tt or ss, and finds one at 199.35 C at ff. Those rows stand in signoff/pending as tool: rows.

Both trip benches run ngspice without its hs compatibility mode, because that mode restarts the operating point at many steps of a temperature sweep and loses the branch. tests/test_simulation.py holds the relay's operating points equal with and without it. The trip deck allows 500 Newton iterations for an operating point in place of ngspice's 100. With MC on the schematic at tt and 3.0 V, the first point of the sweep went through a failed dynamic gmin step that printed res_xhigh_po's overflow error ("Error: -8.90771e+236, 2 out of range for ^"), and a log with an ngspice error is a failed run. With 500 iterations that point runs, and `errtrip benchmark` on the schematic with MC gives every figure of its 75 points and 3 loop corners exactly as the record made before MC (data/predict/benchmark.json, 99 s on seven threads).

### Cool-state stability

Before MC the cool state of the relay was not stable. The planted fault mc_missing of the sign-off run of this commit is that relay, drawn and extracted, and bench stability_kit gives it a least phase margin of -23.4 degrees at tt, -15.0 degrees at ss and -30.5 degrees at ff, with S swinging 1.0 V to 1.8 V peak to peak in the second half of its transient. A transient with the step capped at 2 ns grows the ring into a relaxation cycle of about 1 us, in which S swings by more than 1 V and OUT pulses towards the supply. Every transient deck then capped its step at 1 us, which damped the ring numerically and showed a steady state, and under the trapezoidal rule the same coarse step carried it outside the rails (tests/cases/ringing). The earlier account of that run, which put the ringing down to the trapezoidal rule and to R1's voltage-dependent model, was wrong.

Bench stability (signoff's models) and bench stability_kit (the kit models) break the loop at M2's gate on the cool branch at -40 C, 27 C and 5 C below the trip (at most 150 C), read the return ratio by double injection from 1 kHz to 10 GHz and run a kicked 20 us transient there with the step capped at 2 ns. The table below gives their figures from the sign-off run of this commit, the least of the three temperatures.

| Corner | Phase margin, kit models | Phase margin, combined library | S swing, kit models | Load gate, kit models |
|---|---|---|---|---|
| tt, 3.3 V | 78.4 degrees | 79.9 degrees | below 0.1 mV | 0.99999 of VDD |
| ss, 3.0 V, high passives | 77.4 degrees | 79.4 degrees | below 0.1 mV | 0.99999 of VDD |
| ff, 3.6 V, low passives | 79.4 degrees | 80.3 degrees | below 0.1 mV | 0.99998 of VDD |
| tt, 3.0 V and 3.6 V | 78.4 degrees | not run | not run | not run |

Unity gain lies near 0.6 MHz, and the rows hold the margin at 60 degrees or more, the swing at 50 mV or less and the load gate at 0.9 of VDD or more.

On the relay without MC (tests/cases/uncompensated) the same bench gives a negative margin and an S swing above 50 mV in CI (tests/test_stability.py), and the planted fault mc_missing must fail kit_phase_margin in sign-off.

Every transient run of a project deck (benches/startup.sp, benches/powerup.sp, benches/rails.sp and benches/stability.sp) names gear integration and caps its step at 2 ns, which gives the uncompensated ring at least 16 steps a period, with one exception. The start-up deck reads the fast ramp from a 220 us run at 2 ns, and the slow ramp from a 12 ms run at 1 us, because that run at 2 ns would take about six million steps of both relays of the deck. That run is a listed miss, relay:*:tests/slow_ramp_step. With the step resolved, both methods give the same result. `errtrip integration` runs benches/rails.sp (20 us ramp, 220 us, 2 ns) on cells/relay.spice at tt, ss and ff and at -40 C, 27 C and 150 C under both libraries, once with gear and once with the trapezoidal rule (doc/reports/integration.txt, 16 min on two ngspice threads), and every one of the 18 pairs settles in the same state inside the rails. tests/test_transient.py holds the step cap of every tran line and runs the rails deck at ff and -40 C in CI, with OUT below 0.33 V over the last 100 us.

The rails guard of a transient deck reads, for every node (S, X, Y, D, G, OUT and the load gate's output), its greatest rise above its own supply and its least voltage over the whole run, from the deck's measures. A run in which either lies more than 0.3 V outside the rails is a failed run, never a figure, as in the trip sweeps.

## 4. Model

Errtrip fits the paper's second-order temperature laws (appendix, equations 11 to 17) from ngspice sweeps of the kit and solves the relay from them. `errtrip fit` sweeps both thick-oxide devices at every length and width that a sizing may use, at tt, ss, ff, sf and fs, from -40 C to 200 C, in weak inversion, triode and saturation and (nfet) at three body biases, and every resistor candidate at several widths in each of the kit's five passive files and at each process corner. The laws go to data/fit/kit.json and data/fit/combined.json, and doc/reports/fits.txt tables them. Each transistor law gives the paper's square law in strong inversion and joins weak inversion, triode and saturation without a seam. Devices gated by the supply (M6) use a second law fitted to gates from 2.4 V to 3.6 V.

`errtrip predict` cuts the loop at the gate of M3, as the loop bench does, and finds the relay's cool, middle and tripped points at each temperature. The fold (the trip) is the last temperature with a cool point, the release the first with a tripped one, and a lone stable point is the cool one while M3 is saturated. The model carries the junction leak of R2: res_generic_nd__hv has a diode from its body to each end, which on the relay's R2 draws 36 nA at 150 C and 185 nA at 180 C. `errtrip fit` reads that leak from a twin of every n-diffusion piece with both ends at 2.5 V and fits it as T^3 exp(-E/kT) from 100 C (E = 0.788 eV for 2 um). The prediction covers 3.0 V, 3.3 V and 3.6 V, every process corner and passive file, under both libraries, and writes data/predict/relay.json and doc/reports/predict.txt. The loop benches read that file, and the row kit_fold_error holds each corner's loop fold within 3 C of it.

The table below gives the trip and release under the kit models. The prediction is the committed data/predict/relay.json. The extracted figures are trip_kit and loop_kit from the sign-off run of section 3, and the schematic figures are bench trip's deck on cells/relay.spice from `errtrip benchmark` (data/predict/benchmark.json).

| Corner | Predicted trip | Predicted release | trip_kit trip, extracted | loop_kit fold, extracted | trip_kit release, extracted | Schematic trip | Schematic release |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V | 116.14 C | 99.46 C | 114.95 C | 114.98 C | 97.25 C | 114.95 C | 97.25 C |
| ss, 3.0 V, high passives | 120.91 C | 112.37 C | 119.35 C | 119.34 C | 110.65 C | 119.35 C | 110.65 C |
| ff, 3.6 V, low passives | 113.00 C | 89.12 C | 111.35 C | 111.38 C | 86.65 C | 111.35 C | 86.65 C |

The same sign-off run gives gain_fold 0.980 to 0.994 and gain_middle 1.26 to 1.32, and the loop fold lies 0.03 C from the trip at tt. Under the combined library the model finds no fold below 200 C at tt and ss and one at 198.83 C at ff, and bench loop finds none at tt and ss and one at 199.3 C at ff (bench trip: 199.35 C). The extracted trip equals the schematic's at all three corners, because every unit is drawn as one finger of the schematic's width (section 9). Note that the combined library moves the diffusion resistors with the transistor process corner (a 1 x 108.75 um res_generic_nd__hv by -4.2 % at ss and +4.6 % at ff in the fits), which the kit library does not. The misses of the model's own checks are listed in signoff/pending.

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

Equation 9 lies 3.8 % to 4.5 % above the model's numeric gain, which solves the whole loop, and the model lies 0.3 % to 0.6 % below the bench (doc/reports/predict.txt of this commit). gm4 rds4 is only 0.04 to 0.14 at the middle point (0.34 in the paper's example), so R_o4 lies within 8.5 % of R2 and the gain follows gm3/gm1 and R2/R1.

### Crossings against the bench

`errtrip benchmark` runs bench trip's deck on the schematic at the 75 points of the crossing grid and bench loop at the three CI corners, under the kit models (359 s on three ngspice threads for this sizing), and writes data/predict/benchmark.json with the schematic's sha256. doc/reports/predict.txt tables the model against it, largest miss first. In the recorded run of this sizing the model's trip and release lie within 3 C of the bench at all 75 points: the trips lie 0.96 C to 2.52 C above the bench and the releases 0.89 C to 2.70 C above it, and the largest gap is the release at fs, low resistors, high capacitors, 3.6 V. tests/test_benchmark.py holds every point, and tests/test_model.py runs the bench again at both ends of the grid (sf, low resistors, high capacitors, and fs, high resistors, low capacitors, at 3.0 V) and at the worst skew point of each edge at 3.6 V. The transistor law itself misses fresh points at 90 C by up to -3.9 % against 1 %, and `errtrip lawstudy` shows that the same law form refitted to the relay's gate and temperature range alone still misses by up to -2.9 % (doc/reports/law_study.txt), so that miss stays listed.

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

`errtrip predict` then gives the trip sigma at tt under the kit set. Each device's sensitivity is the trip's move for 1 % more current (or resistance) in all its units, by central differences on the model. Its sigma is the law at its gate voltage just below the trip, over the root of its unit count, and the trip sigma is their root sum of squares. The law is evaluated at the trip temperature, because the weak-inversion spread falls as the die warms: on the matched-unit sizing M3's unit read 4.0 % at the trip against 8.0 % at 27 C, and a fresh 100-unit Monte Carlo of it gives 4.6 % and 8.0 % (tests/test_trip_sigma.py). A resistor of several pieces, in series or in parallel strings, draws each piece independently, so its sigma is the piece's over the root of the piece count. On the resized relay the prediction in data/predict/relay.json is 2.25 C (4.25 C with the law at 27 C); M3 carries 73.6 % of the variance and R1, now nine pieces, 20.4 % (doc/reports/predict.txt of this commit). On the matched-unit sizing it was 3.73 C, with R1 one piece at 68.5 % and M3 at 29.5 %, and before that 3.17 C before the resistor refit and 3.77 C before the model carried R2's junction leak.

## 5. Sizing

`errtrip size` picks the start-up, R1's width and arrangement, R2's material, width and length, the W/L and unit counts of M1 to M4 and the output leg. With no argument it aims the trip at tt at the middle of the kit_trip_tt band, and it reads every limit from signoff/relay.limits.toml and the mismatch laws from data/fit/mismatch.json. It judges each candidate in the order of the terms of the Errtrip architecture, section 6.2: the kit rows at every CI corner with a margin, a predicted trip sigma at tt of at most 2.5 C (three sigmas inside the tt band with 2.5 C to spare, read from the band), the hysteresis at the crossings inside 3 C to 35 C, then the least spread of the trip over the CI corners and the crossing grid (tt, ss, ff, sf and fs transistors, the kit's five passive files, 3.0 V, 3.3 V and 3.6 V), then the least area. The search runs in three stages, all on the model.

1. Transistor sets on R1 as a 3 x 3 array of the 0.35 um piece and a 2 um R2: M1 in four shapes, M2 3 um to 20 um wide, M3 one or two units of 2/2.1 or 2/1.05 um, M4 6 to 12 units of 2/1.05 um (at most one of M3 and M4 with an odd count, so that the row has a centre), R1 of 200 or 250 kOhm and the output leg at 0.07 or 0.1 of M4's width, each tuned on R2's length for the target trip and scored on the CI corners, eight crossings where the transistor and passive shifts add and six where the hysteresis is widest or narrowest.
2. On the four best sets, R1 in every fixed res_xhigh_po width (0.35 um to 2.85 um) as one piece, 2 x 2 and 3 x 3 pieces of the same value, with R2 in res_generic_nd__hv (1 um, 2 um, 5 um) or res_iso_pw (2.65 um).
3. The whole crossing grid for the five best, which are then ranked again on it.

A candidate is kept only where the model meets every kit row at every CI corner with a margin, holds the kit trip at tt inside the band at 3.0 V and 3.6 V, releases inside the sweep, keeps the hysteresis at tt, 3.6 V inside the row, keeps the start-up's residual current inside a budget of 1 C of trip (set through the model's sensitivity of the trip to a current drawn from X), keeps MS too weak to hold X down, meets the sigma bar, fits the area row by estimate and can be drawn by the layout generator (which has templates for R1 in res_xhigh_po_0p35 and R2 in res_generic_nd__hv only; a candidate without one is judged and then rejected for that, so that its figures stand in the report). The best finalist is then corrected by runs of bench trip's deck on the schematic at tt, and checked by the same deck at every CI corner and at tt at both supply ends; one that then misses gives way to the next. doc/reports/size.txt records every candidate with the bar it missed, the limit and the margin, the finalists on the whole grid, the residual move of R2/R1 in each passive file, the bench runs, the release route and the crossing attempts.

The run of this commit (`errtrip size --workers 5`, 15 min 32 s on a shared machine, 1468 candidates) chose R1 as three strings of three 34.97 um pieces, M4 as 8 units, M3 one 2/2.1 um unit and M2 5.5/2.1 um. Its predicted trip sigma is 2.25 C, and 28 of the 1468 candidates met every bar of the CI corners and the sigma; 1206 of the others missed the hysteresis margin at ss (below 7 C) or at ff (above 31 C). No candidate kept the hysteresis inside its row at every crossing: the chosen one reads 2.6 C at fs, low passives, 3.0 V to 39.1 C at sf, high passives, 3.6 V in the model, and its crossing spread is 118.4 C. Those are the best figures of the search, and section 6 gives the extracted netlist's. The kit library's diffusion resistors move with the capacitor corner and the fixed-width poly ones do not, so the chosen pair leaves R2/R1 moving by 1.8 % in the same-sense files and 5.9 % in the mixed ones, and the n and p transistor corners add in the trip because it weighs M1's threshold against M4's.

The release route of the Errtrip architecture, section 3, is in section 4 of the report: for each R1 width and arrangement, with every other device of the chosen sizing, the model's trip at tt, ss and ff under both sets. The 0p35 arrays keep the kit spread at 7.9 C and the combined trip above 200 C at tt and ss; the wider widths bring the combined trip at tt inside the sweep (0p69 still leaves ss above it) but open the kit spread to 16.0 C to 35.1 C, and 2p85, the only width with all three combined trips inside, spreads by 79.0 C under the combined library. Bench trip's deck on the best 2p85 candidate's schematic gave 97.15 C and 132.65 C at ss and ff under the kit models and 194.75 C and 119.75 C under the combined library, where the model gave 98.9 C, 134.0 C, 197.3 C and 118.3 C, so the model's route table lies within 2.6 C of the bench there. No candidate meets both spread goals with a trip at every CI corner under both sets, so the route stays closed and the tool: rows stand.

M3 and M4 share one unit width, so that the layout can draw them as one common-centroid row (section 9).

## 6. Crossings

`errtrip verify` is the crossings study. It runs bench trip's deck on the extracted netlist of a sign-off run, under the kit models, at every point of the crossing grid (75 runs), and the start-up deck at 50 points (every transistor corner and passive file at 3.6 V and -40 C, and at 3.0 V and 150 C). The start-up deck reads the fast ramp from a 220 us run with the step capped at 2 ns and the slow ramp from a 12 ms run capped at 1 us, and every node of both relays is held inside the rails over each run. Besides the rows' readings at 220 us and 11 ms, the study reads the voltage across R1 and the load gate's state at 220 us after the fast ramp and at 12 ms after the slow one. The voltage must still meet the start-up row, and the state must be one that the trip sweep at the same process, passives and supply allows at that temperature: cool below the release, tripped above the trip and either between them. It runs outside CI, once for each new sizing, after `make signoff`:

    errtrip verify --workers 6

It writes doc/reports/crossings.txt with every point's figures, and replaces the crossing rows of signoff/pending with the points that miss a row, do not trip or do not release inside the sweep, and with the spread when it misses the 20 C goal. The trip sweeps carry S, X, Y, D, OUT and the load gate's output, and a sweep with any of them more than 0.3 V outside the rails is a failed run that gives no figure. The study runs such a point again with benches/rails.sp, a 20 us supply ramp held for 200 us with the step capped at 2 ns at the temperature of the first bad point, and reports where the nodes settle beside the miss, or that the transient left the rails too. The run of this sizing in the table below carried all of them. signoff takes a project's row only under one of its check names, so the rows are keyed relay:*:crossings/CASE.

The table below compares the run on this sizing's extracted netlist with MC (a copy of build/signoff/relay/netlists/relay.spice of the sign-off run of section 3, sha256 72e9d040..., `errtrip verify --workers 3`, 43 min 49 s, most of it in the start-up runs at 2 ns) with the matched-unit sizing's run and the first slice's. Every trip and release equals that of the run on the netlist before MC to the sweep's 0.1 C, and so does every start-up figure.

| Figure | This sizing | Matched units | First slice |
|---|---|---|---|
| Trip spread over the grid | 117.4 C | 120.1 C | above 206.6 C |
| Least trip | 60.55 C (fs, res high and cap low, 3.6 V) | 59.05 C (same point) | -6.6 C (ff, res high and cap low, 3.6 V) |
| Greatest trip | 177.95 C (sf, res low and cap high, 3.0 V) | 179.15 C (same point) | above 200 C at three points |
| Trip at tt, typical passives, 3.0 V to 3.6 V | 115.75 C to 114.35 C | 115.55 C to 114.35 C | 130.5 C to 96.9 C |
| Trip at tt, 3.3 V, over the passive files | 100.95 C to 129.55 C | 100.45 C to 130.05 C | 61.7 C to 167.1 C |
| Trip at sf and fs against tt, typical passives, 3.3 V | +48.7 C and -40.8 C | +50.0 C and -42.0 C | +38 C and -31 C |
| Points outside the hysteresis row | 5 (3 at sf and 3.6 V above 35 C, 2 at fs and 3.0 V below 3 C) | 10 (sf at 3.3 V and 3.6 V, above 35 C) | - |

Every point tripped and released inside the sweep, and no sweep left the rails. The core started after both ramps at all 50 start-up points with at least 0.789 V across R1 (sf, high passives, 3.0 V, 150 C, slow ramp) against the row's 0.5 V, no node left the rails, and every ramp settled in a state that its trip sweep allows (at 150 C the sf points with high and with high-and-low passives settled tripped after the fast ramp and cool after the slow one, which their sweeps allow). The misses are the spread, 117.4 C against 20 C, the hysteresis at sf and 3.6 V with typical, high and high-and-low passives (36.5 C to 39.1 C against 35 C) and at fs and 3.0 V with low and low-and-high passives (2.60 C and 2.70 C against 3 C). Fewer M4 units and a narrower M2 lowered the sf hysteresis by about 9 C, and the same change narrows it at fs and 3.0 V, so the row's window from 3 C to 35 C is now missed at both ends; the search found no candidate that holds both (doc/reports/size.txt and doc/reports/crossing_attempts.txt). sf and fs alone still move the trip by more than the goal, because the trip weighs M1's n threshold against M4's p threshold. The report sets the model's trip beside each point. It lies within 1 C of the bench at 2 of the 75 points and at most 2.62 C above it (sf, res low and cap high, 3.0 V).

`errtrip verify --mismatch` runs bench trip's deck under the kit models on the same extracted netlist at tt for 40 fixed seeds (41 to 80) beside sign-off's 40 samples of kit_trip_sigma, which it reads from the sign-off run without simulating them again (doc/reports/mismatch.txt, 1 min 9 s on three ngspice threads). All 80 samples ran, and they give a trip sigma of 2.234 C (2.305 C over sign-off's seeds and 2.189 C over the 40 new ones) against the predicted 2.255 C, 0.9 % high and inside the 25 % asked. The hysteresis lies from 13.60 C to 21.60 C, and every sample trips inside the tt band (109.15 C to 120.55 C). Before MC was added, seed 56 gave no sample, because ngspice printed "Error: -1.06758e+159, 2 out of range for ^" in res_xhigh_po's body during dynamic gmin stepping, and a log with an ngspice error is a failed run, never a figure. MC's units draw mismatch values of their own, so every seed now draws other values for the rest of the relay, and seed 56 runs. On the matched-unit sizing the 80 samples gave 3.745 C against 3.735 C.

## 7. Planted faults

Three faults are [[fault]] entries of signoff/relay.toml, each a patch to data/size/relay.json under tests/faults. signoff applies each to a copy of the project and redraws the netlist and the layout with `make netlist layout`. The two faults of the specification must make kit_trip_tt fail on the new extracted netlist, and mc_missing, which leaves MC out, must make kit_phase_margin fail.

| Fault | Slip | Row that must fail | Figure, extracted |
|---|---|---|---|
| r2_missized | R2 drawn with 24 of its 25 segments | kit_trip_tt | 126.55 C |
| m4_shrunk | M4 drawn with 4 of its 8 units | kit_trip_tt | 93.25 C |
| mc_missing | MC left out | kit_phase_margin | -30.46 degrees (ff) |

All three were caught by the sign-off run of section 3, and the first two patches were written again for this sizing. m4_shrunk takes the largest count at or below half of M4's units that the layout can draw beside M3's one unit. An R2 one segment long trips at 103.95 C from bench trip's deck on the schematic, below the band, but at 105.24 C in the model, just inside it, so the model's test of that slip is a listed miss again (it had been met on the matched-unit sizing). M4 with 6 of its units (107.91 C in the model, 106.25 C on the schematic) and with 7 (112.36 C in the model, 110.95 C on the schematic, not drawable) are listed misses.

### Random draw of sizing faults

A random draw, a score and not a gate, scaled one device or resistor of cells/relay.spice by a factor drawn from 0.5, 0.7, 1.4 and 2.0, fourteen times, and judged each mutant at the three CI points under the kit models against the kit rows. Eight were caught (M1 at 0.5, M3 at 0.5 and 0.7, R1 at 0.7, R2 at 2.0 and MS at 0.5). The five distinct survivors below (M2 at 0.5 was drawn twice) are kept as cases, each a patch of the netlist under tests/cases/mutants whose first line names it a deliberate test bug. `errtrip mutants` applies each patch to a copy and runs bench trip's deck at the CI corners and at tt at 3.0 V and 3.6 V, and the start-up deck at every CI corner at -40 C, 27 C and 150 C, under the kit models on the schematic, beside the unmutated netlist. The patches were written again for the relay with MC, and the table gives the rising and falling trip from its run (doc/reports/mutants.txt, 1049 s on seven ngspice threads, most of it in the start-up runs at 2 ns).

| Mutant | Change | tt | ss | ff |
|---|---|---|---|---|
| none | | 114.95 / 97.25 C | 119.35 / 110.65 C | 111.35 / 86.65 C |
| m2_half | M2 5.5/2.1 to 2.75/2.1 um | 115.25 / 100.15 C | 119.75 / 114.45 C | 111.55 / 88.75 C |
| mt_half | MT 2/1.05 to 1/1.05 um | 114.95 / 97.25 C | 119.35 / 110.65 C | 111.35 / 86.65 C |
| mt_wide | MT 2/1.05 to 2.8/1.05 um | 114.95 / 97.25 C | 119.35 / 110.65 C | 111.35 / 86.65 C |
| rs_long | RS 16 x 54.4 um to 16 x 76.16 um | 114.95 / 97.25 C | 119.35 / 110.65 C | 111.35 / 86.65 C |
| rs_double | RS 16 x 54.4 um to 16 x 108.8 um | 114.95 / 97.25 C | 119.35 / 110.65 C | 111.35 / 86.65 C |

m2_half is caught: at ss kit_interface_hot reads 0.2017 against 0.9, because in the tripped state the load inverter's output stays at 0.80 of the supply instead of falling to VSS, so m2_half has no pending row. Before MC two of its start-up runs (tt and ss at 27 C, fast ramp, 1 us steps) lifted Y 0.36 V above the supply, which the rails guard refused as failed runs; with MC and the fast ramp at 2 ns both settle cool inside the rails. The other four still fail no specification row, and each starts and settles in an allowed state at all nine start-up points. The start-up no longer feeds the core once it runs, so MT and RS move only the standing current (RS at twice its length lowers the cool-state current at tt from 7.88 uA to 7.52 uA). Each survivor is listed in signoff/pending as relay:*:mutants/NAME with its figures. tests/test_mutants.py holds each committed patch against the netlist, the recorded verdicts and the pending rows, that only a finished run failing a row catches a mutant, and runs each patched copy at tt in CI against its recorded trip and release.

## 8. Trip under both libraries

No sizing tried meets trip_tt and kit_trip_tt together, because signoff's models drop R1's temperature coefficient. `errtrip attempts` records three sizings with bench trip's deck under both libraries (doc/reports/trip_attempts.txt, and each attempt on its own under doc/reports/attempts, with its sizing, its trips under both libraries at tt, every row that follows from a trip at tt, ss and ff under both libraries, and the analysis). The run of this commit (2 min 22 s) gives: the committed one, centred under the kit library, trips at 114.95 C on its schematic and above 200 C under the combined library. Centred under the combined library it trips at 114.25 C there and at 9.35 C under the kit library, and the best compromise (R1 in 2.85 um pieces) leaves the worse of its two trips 12.9 C outside the band. At 115 C the combined library reads R1 14.3 % to 44.3 % above the kit library across the fixed widths, and the trip moves by 4.0 C to 4.25 C for each 1 % of R2 there, in the model, where both bands together would need at most 1.4 C.

`errtrip attempts --crossings` runs bench trip's deck at the 75 crossings on the schematics of the committed sizing and of the search's two crossing picks (doc/reports/crossing_attempts.txt, 5 min 17 s on five ngspice threads). None meets both the spread goal and the hysteresis row at every crossing. The best for the crossing spread (M1 2/17 um, M2 10/2.1 um, M4 6 units) spreads by 107.5 C and misses the hysteresis at 9 points (up to 43.9 C at sf); the best for the sf hysteresis (M1 1.05/4.2 um, M4 6 units, which gives up the model's hysteresis margin at ss) holds every sf point at 29.2 C or less but falls to 1.6 C at fs, low passives, 3.0 V, and spreads by 127.0 C. In all three, sf and fs alone move the trip by 83.5 C to 99.3 C at typical passives and 3.3 V for about 220 mV to 234 mV of threshold skew (M1's n threshold against M4's p threshold, from the fits), about 0.4 C a mV, so the 20 C goal is out of reach of the sizing, and the hysteresis window closes at both ends together. Each miss stays listed with its best figure.

## 9. Layout

`make layout` draws the relay from data/size/relay.json with laygo2 (0.6.9, from PyPI) on a technology of the project's own under errtrip/tech: templates for both thick-oxide devices, res_xhigh_po_0p35, res_generic_nd__hv and the tap rings, drawn by klayout.db code of the project's own, a placement grid on the 0.46 um poly pitch and routing grids on met1 and met2, with trunks on met3. The GDS is written under build/ by klayout.db and is never committed. Every transistor unit is one finger of the sizing's width and length on a diffusion of its own.

The groups below are each placed in their own tap ring.

| Group | Row, left to right |
|---|---|
| PMOS mirror | dummy, 4 units of M4, M3, 4 units of M4, dummy |
| core NMOS | short dummy, M1, M2, short dummy (widths differ, so not matched) |
| output PMOS | short dummy, M5, short dummy |
| NMOS output and start-up | short dummy, M6, MS, MT, short dummy |
| R2 and R1 | dummy strip, 25 strips of R2, dummy strip, then dummy strip, R1's 3 strings of 3 strips, dummy strip |
| RS | 16 strips |

A dummy of a matched row has the shape of the unit beside it, and a short dummy has that unit's width and a length of 0.5 um. Every dummy has all its terminals on the group's rail, and both ends of every dummy strip lie on VSS. R1's strings stand side by side, each chained top and bottom in turn, and both ends of every string go to the S and VSS trunks, which put the strings in parallel. R1 is centred on the height of R2's array. VDD, VSS and OUT are labelled on met3 in the top cell. `errtrip draw` reads the written GDS back (errtrip/matching.py, a KLayout extraction of the project's own) and refuses a layout in which M3's and M4's centroids lie more than one 0.46 um step apart or a group lacks a dummy at either end. A sizing that the templates cannot draw stops it with an error that names the device.

The sign-off run of section 3 passes drc, lvs and pex on this layout and measures 15090 um2 against the 20000 um2 of the area row (15510 um2 on the matched-unit sizing), with a kit_trip_sigma of 2.30 C over 40 mismatch samples against 3.28 C on the matched-unit sizing, 3.44 C on the second sizing's Magic layout and 2.46 C on the first slice's. doc/reports/layout.txt gives the figures read back from the layout, and doc/relay_layout.png (`make picture`, drawn from the built GDS by klayout) shows it.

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

CI runs `bash .ci/run` in a fresh clone with CI=true and an empty HOME. On two cores (`taskset -c 0,1`) that run of the commit that brought the trip deck's Newton iterations and the studies of the relay with MC (79779fc) took 24 min 39 s from apt to the last test, 9 min 29 s of it in the tests before the sign-off (1424 passed, 20 expected failures, each a listed miss), and 12 min 6 s in the sign-off's spec check, which now holds the stability benches and the start-up deck's run at 2 ns. It ended in SIGNOFF OPEN with every open item listed in signoff/pending and the regenerated views equal to the committed ones. The same run of the resized relay before MC (4c5399d) took 23 min 4 s. On one core the start-up deck at tt under signoff's models takes 134 s of CPU, and bench stability_kit about 25 s a corner.

## 12. Repository

The folders below hold the flow from sizing to views.

| Path | Contents |
|---|---|
| errtrip/ | the Python package: sizing file, netlist writer, kit library headers, trip and loop figures, fits, laws, DC model, the paper's equations 1 to 9 (equations.py), prediction, bench runs that the model is held against (benchmark.py), law refits on narrower windows (lawstudy.py), sizing search, crossings study, trip attempts, layout groups (floorplan.py), layout generator (draw.py), primitive devices (primitives.py), matching read-back (matching.py), layout picture (picture.py), sign-off run reader (signoff_run.py), Verilog views (verilog.py), datasheet (datasheet.py), mismatch laws (mismatch.py), predicted trip sigma (trip_sigma.py), rails guard and settled state of the transient decks (transient.py), stability bench at M2's gate (stability.py), integration method study (integration.py), survivors of the random draw of sizing faults (mutants.py), the model's CPU time against bench trip's deck (speed.py) |
| errtrip/tech/ | the laygo2 technology: templates, grids and the GDS writer, over the primitives of errtrip/primitives.py |
| data/fit/ | committed fits under both libraries, written by `errtrip fit`, and the mismatch laws, written by `errtrip mismatch fit` |
| data/predict/ | committed prediction of the committed sizing, written by `errtrip predict`, and the bench record it is compared with, written by `errtrip benchmark` |
| data/size/ | committed sizing, written by `errtrip size` |
| cells/ | relay.spice, written by `errtrip netlist` |
| benches/ | trip, loop, start-up, power-up, rails and stability decks (every transient one with gear integration), the trip_kit, loop_kit and stability_kit commands, the first sizing sweep |
| layout/ | the Magic Tcl abstract generator (lef.tcl) |
| verilog/ | the behavioural model relay.v and the blackbox relay_bb.v, written by `errtrip verilog`, and the testbench tb_relay.v |
| lef/ | committed abstract, written by `make lef` (layout/lef.tcl) and held equal to the built one by signoff |
| signoff/ | relay.toml, the locked relay.limits.toml, pending |
| doc/ | the datasheet relay.rst and its plots under doc/plots (written by `errtrip datasheet`), design review, plan changes, the layout picture relay_layout.png (generated by `make picture`), reports (doc/reports/fits.txt, predict.txt, law_study.txt, size.txt, crossings.txt, mismatch.txt, mismatch_fit.txt, mismatch_check.txt, trip_attempts.txt, crossing_attempts.txt, integration.txt, mutants.txt and the one-attempt records under doc/reports/attempts are generated, layout.txt is written from the runs it names) |
| tests/ | tests, tests/cases (inputs the project writes, among them the first slice's sizing and netlist, the matched-unit sizing before the resize with its netlist, the relay before MC with its sizing (uncompensated), the recorded trapezoidal run and the survivors' patches and figures, written by `errtrip mutants`), tests/faults (the planted faults' patches) |
