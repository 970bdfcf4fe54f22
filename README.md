# Errtrip over-temperature relay

Errtrip is a CMOS over-temperature relay for the output drivers of a 5 V neural stimulator, and the Python tool that sizes it. The relay follows the Wilson and simple-mirror relay of "CMOS-Integrated Temperature Relay Based on Wilson Mirror" (Ciugudean, 2012), built on SKY130 from thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5) at 3.3 V, with an NTC poly resistor R1 (res_xhigh_po) and a PTC diffusion resistor R2 (res_generic_nd__hv). It has no comparator. OUT is low while the die is cool and goes high when the die passes the trip temperature.

## 1. Ports

The block has three ports.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.3 V nominal, 3.0 V to 3.6 V |
| VSS | ground | substrate tie |
| OUT | output | low when cool, high when tripped |

## 2. Circuit

M1 to M4, R1 and R2 form the self-biased core of the paper. M5, a PMOS on the mirror node X, drives OUT against M6, a long NMOS that holds OUT low until the trip, so that OUT switches a thick-oxide gate from rail to rail. A stack of three long NMOS devices (MS) from X to VSS starts the core after a supply ramp. The sizing in data/size/relay.json was chosen by ngspice sweeps of the trip bench under the kit's libs.tech/ngspice models (benches/first_sizing.py), not yet by the sizing tool.

## 3. Trip temperature

The table below gives the rising trip at tt, 3.3 V, on the extracted netlist, under both model sets, from one `signoff run signoff/relay.toml` on the committed sizing (figures spec.kit_trip_tt and spec.trip_tt of build/signoff/relay/report.json). The trip under the kit's libs.tech/ngspice models carries the specification, because the models that signoff loads drop the temperature coefficient of res_xhigh_po, so R1 is flat there.

| Model set | Bench | trip_c at tt |
|---|---|---|
| libs.tech/ngspice | trip_kit | 114.75 C |
| libs.tech/combined, as signoff loads it | trip | 159.95 C |

The same run gives, under the kit models, 117.45 C at ss and 107.15 C at ff (a spread of 10.3 C), a hysteresis of 10.7 C to 25.2 C, an output step of 2.25 V or more and a trip sigma of 2.46 C over 40 mismatch seeds at tt. Every open item is listed in signoff/pending.

Both trip benches run ngspice without its hs compatibility mode, because that mode restarts the operating point at many steps of a temperature sweep and loses the branch. tests/test_simulation.py holds the relay's operating points equal with and without it.

## 4. Model

Errtrip fits the paper's second-order temperature laws (appendix, equations 11 to 17) from ngspice sweeps of the kit and solves the relay from them. `errtrip fit` sweeps both thick-oxide devices at every length and width that a sizing may use, at tt, ss, ff, sf and fs, from -40 C to 200 C, in weak inversion, triode and saturation and (nfet) at three body biases, and every resistor candidate at several widths in each of the kit's five passive files and at each process corner. The laws go to data/fit/kit.json and data/fit/combined.json, and doc/reports/fits.txt tables them. Each transistor law gives the paper's square law in strong inversion and joins weak inversion, triode and saturation without a seam. Devices gated by the supply (M6 and the start-up stack) use a second law fitted to gates from 2.4 V to 3.6 V.

`errtrip predict` cuts the loop at the gate of M3, as the loop bench does, and finds the relay's cool, middle and tripped points at each temperature. The fold (the trip) is the last temperature with a cool point, the release the first with a tripped one, and equation 9 is evaluated at the middle of the jump. It covers 3.0 V, 3.3 V and 3.6 V, every process corner and passive file, under both libraries, and writes data/predict/relay.json and doc/reports/predict.txt. The loop benches read that file, and the row kit_fold_error holds each corner's loop fold within 3 C of it.

The table below gives the trip and release under the kit models. The prediction is the committed data/predict/relay.json (`errtrip predict` on the committed sizing). The benches are trip_kit and loop_kit on the extracted netlist from one `signoff run signoff/relay.toml` of this commit, and bench trip's deck on the schematic (cells/relay.spice) under the kit library, run once with the header and deck that tests/test_model.py builds.

| Corner | Predicted trip | Predicted release | trip_kit trip, extracted | loop_kit fold, extracted | trip_kit release, extracted | Schematic trip | Schematic release |
|---|---|---|---|---|---|---|---|
| tt, 3.3 V | 113.52 C | 94.98 C | 114.75 C | 114.70 C | 93.05 C | 111.65 C | 92.75 C |
| ss, 3.0 V, high passives | 117.87 C | 107.62 C | 117.45 C | 117.46 C | 106.75 C | 114.25 C | 106.15 C |
| ff, 3.6 V, low passives | 107.95 C | 86.47 C | 107.15 C | 107.10 C | 81.95 C | 104.45 C | 81.85 C |

The same sign-off run gives gain_fold 0.976 to 0.995 and gain_middle 1.40 to 1.52 (the paper's design gave 2.82), and the loop fold lies 0.05 C from the trip at tt. Under the combined library the model predicts 159.40 C at tt and 70.99 C at ff against 159.92 C and 70.22 C from bench loop, and no fold below 200 C at ss, where bench loop prints no figure either. Note that the combined library moves the diffusion resistors with the transistor process corner (R2 by -4.2 % at ss and +4.6 % at ff), which the kit library does not. The misses of the model's own checks are listed in signoff/pending.

## 5. Set-up

The flow needs ngspice, Magic, Netgen, KLayout, the sky130A kit under PDK_ROOT and the sign-off command `signoff`, which is the project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Build the relay's netlist and layout and sign it off, on the committed sizing:

    pip install -e . && make signoff

Run the project's tests and the sign-off, as CI does:

    pip install -e ".[test]" && make test

## 6. Repository

The folders below hold the flow from sizing to views.

| Path | Contents |
|---|---|
| errtrip/ | the Python package: sizing file, netlist writer, kit library headers, trip and loop figures, fits, laws, DC model, prediction |
| data/fit/ | committed fits under both libraries, written by `errtrip fit` |
| data/predict/ | committed prediction of the committed sizing, written by `errtrip predict` |
| data/size/ | committed sizing |
| cells/ | relay.spice, written by `errtrip netlist` |
| benches/ | trip, loop and start-up decks, the trip_kit and loop_kit commands, the first sizing sweep |
| layout/ | Magic Tcl layout and abstract generators |
| lef/ | committed abstract, written by `make lef` (layout/lef.tcl) and held equal to the built one by signoff |
| signoff/ | relay.toml, the locked relay.limits.toml, pending |
| doc/ | design review, reports (doc/reports/fits.txt and predict.txt are generated) |
| tests/ | tests, tests/cases (inputs the project writes) |
