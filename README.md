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

## 4. Set-up

The flow needs ngspice, Magic, Netgen, KLayout, the sky130A kit under PDK_ROOT and the sign-off command `signoff`, which is the project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Build the relay's netlist and layout and sign it off, on the committed sizing:

    pip install -e . && make signoff

Run the project's tests and the sign-off, as CI does:

    pip install -e ".[test]" && make test

## 5. Repository

The folders below hold the flow from sizing to views.

| Path | Contents |
|---|---|
| errtrip/ | the Python package: sizing file, netlist writer, kit library header, trip figures |
| data/size/ | committed sizing |
| cells/ | relay.spice, written by `errtrip netlist` |
| benches/ | trip and start-up decks, the trip_kit command, the first sizing sweep |
| layout/ | Magic Tcl layout and abstract generators |
| lef/ | committed abstract, written by `make lef` (layout/lef.tcl) and held equal to the built one by signoff |
| signoff/ | relay.toml, the locked relay.limits.toml, pending |
| doc/ | design review and reports |
| tests/ | tests, tests/cases (inputs the project writes) |
