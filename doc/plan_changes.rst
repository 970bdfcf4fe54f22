.. ---------------------------------------------------------------------------
.. plan_changes.rst : changes to the relay plan and their evidence
.. ---------------------------------------------------------------------------

=========================
Relay plan, first changes
=========================

The first slice of the relay changed the plan in the four places below. Each is stated as the plan now reads, with the evidence that led to it.

1. Trip benches run outside the hs mode
=======================================

Bench trip and bench trip_kit both run the deck benches/trip.sp on the netlist that signoff gives (schematic or extracted), as signoff command benches (``python3 -m errtrip.bench signoff`` and ``benches/trip_kit``). The first includes signoff's own model header unchanged, and the second replaces its model lines with the kit's libs.tech/ngspice library at the same process, resistor and capacitor corner and mismatch switch. Both run ngspice with num_threads=1 and ng_nomodcheck but without ``ngbehavior=hsa``, which signoff sets for its own decks.

The reason is that under the hs compatibility mode ngspice restarts the operating point at about one step in ten of a DC temperature sweep of the relay (its log shows "Starting dynamic gmin stepping" about 480 times in 4800 points), and a restart inside the bistable band lands on either branch. Both sweeps then report one jump temperature, which is the release, and the hysteresis reads 0. A restart also printed "out of range for ^" from res_xhigh_po's body expression, which voids a signoff run, and once gave S = 226 kV. Without the hs mode the same deck follows each branch, and each of the 86 trip runs of the sign-off on the committed sizing needed at most three gmin-stepped operating points.

The two modes choose different model bins for a device whose length or width sits exactly on a bin edge of the combined library, which moved drain currents by up to 2 % at ss in the review's single-device runs. Every length and width of the relay is therefore kept off a bin edge (1.05 um and 2.1 um in place of 1 um and 2 um). A test compares operating points of the relay with and without the hs mode at -40 C, 60 C and 150 C under both libraries at tt, ss and ff (S, X, OUT and the supply current within 0.01 %). The mismatch draw of a seed still differs between the modes, so the 40 fixed seeds are the plain mode's own samples.

A sweep that solves its operating point afresh more than four times (once at the start of each sweep and once at each jump) is refused, and so is a sweep on which S rises or falls by 0.1 V or more at more than one step. A test holds the edges the right way round at tt with seeded operating points on the same schematic: the cool state holds 1 C below the trip and the tripped state 1 C above the release, while only the tripped state exists 1 C above the trip and only the cool one 1 C below the release.

2. R2 is a diffusion resistor
=============================

R2 is sky130_fd_pr__res_generic_nd__hv (1 um wide, 870 um in eight series segments, body on VSS) instead of a well resistor. Under signoff's combined library a 2.65 x 52 um res_iso_pw evaluates to 65.5 kOhm at every temperature from -40 C to 160 C, so the well resistor cannot be simulated there. The n-diffusion resistor gives the same value and +1.37e-3 /K under both libraries at typical passives. In the review's resistor runs its corner files move it by +10 % and -10 % under the combined library and by +13 % and -12 % under the kit's, against about 15 % for R1, so the ratio R2/R1 does not track across resistor corners.

3. Figures over whole branches
==============================

Every cool-state figure of bench trip (idd_low_ua, load_cool_frac) is the worst over the whole cool branch inside -40 C to 150 C, and every tripped-state figure (idd_high_ua, load_hot_margin) the worst over the whole tripped branch. The points on either side of the jump and of the release always count, wherever they lie. The jump is the one step of the up sweep on which S rises by 0.1 V or more, and the release the one step of the down sweep on which it falls by as much. trip_c and fall_c are the middle of the steps on S, and jump_v is OUT after the step less OUT before it. The sweeps also carry the core's inner nodes X, Y and D, and a sweep with any node more than 0.3 V outside the rails is a failed run that gives no figure. The crossings study runs such a point again as a supply ramp held at the temperature of the first bad point (benches/rails.sp) and reports where it settles beside the miss.

4. Output leg and start-up
==========================

OUT is driven by M5, a pfet_g5v0d10v5 5.5/1.05 on X, against M6, an nfet_g5v0d10v5 0.5/20 with its gate on VDD. The start-up device is a stack of three nfet_g5v0d10v5 0.5/17 from X to VSS with their gates on VDD, which is always on and pulls 1.1 uA to 4.5 uA from X over the corners (review runs with X held 1 V below VDD). Without it the core stays dead at ss, 3.0 V, -40 C after a 20 us ramp. A PMOS start-up into Y was tried first. The trip benches sweep to 200 C, where the operating point with that device did not converge, so it was dropped.

=====================================
Relay plan, changes for matched units
=====================================

The laygo2 layout draws M3 and M4 as one matched group of equal-width units, which the second sizing (M3 2/2.1 um, M4 27.5/1.05 um) cannot give without moving the circuit. The plan changes in the four places below, in sections 6 and 7 of the Errtrip architecture.

5. One finger an instance
=========================

Every transistor instance of cells/relay.spice is drawn as exactly one gate finger of its own width and length, and a device of several units is written as that many instances of the unit (the sizing's copies). The extracted netlist then holds the same widths as the schematic, so both fall in the same model bins. The kit's bins move the current per micron by far more than any matching error. In single-device runs (kit ngspice models, tt, 27 C, 1.3 V of gate drive, 1 V to 3.3 V on the drain) a pfet_g5v0d10v5 of L = 1.05 um drew 51.8 uA as one 27.5 um finger, 54.9 uA as three fingers of 9.17 um (the Magic layout's split), 62.0 uA as eleven of 2.5 um, 64.2 uA as fourteen of 2 um and 85.8 uA as 55 of 0.5 um. At L = 2.1 um four fingers of 0.5 um drew 37 % more than one of 2 um, and an nfet_g5v0d10v5 3.5/20 um drew 10 % less as seven fingers of 0.5 um. A common unit for the committed M3 and M4 would be 0.5 um, which changes the mirror ratio by about a fifth.

6. M3 and M4 share a unit
=========================

The sizing search takes M3 as n3 units and M4 as n4 units of one width, picked from the fitted widths, and the model carries each unit through its fitted law at that width and length, times the count. The fits hold six widths from 0.5 um to 27.5 um at every length, corner and library, and a width between them takes a law interpolated in 1/W. M3's and M4's 2 um unit is one of the fitted widths. Each device keeps its own length (M3 at 2.1 um against M4 at 1.05 um in the sizing that stands), because the length sets the mirror's slope with temperature. The search drops every candidate that the layout generator's grouping refuses, through the same function, so a sizing that the search writes can always be drawn. That function refuses a mirror of two widths, a matched group in which more than one device has an odd count, a stack of more than one device, and a resistor without a template. M1 and M2 are drawn as one group where their widths are equal, and otherwise each in the core NMOS row without a match. The output leg (M5, and M6 with the start-up) and the start-up stay apart from the core and need no common unit.

7. Groups, dummies and resistors
================================

A matched group is one row of units whose order is a palindrome, so the centroid of every device of the group lies at the row's centre. The order is fixed: the device with more units fills both outer halves, the other device's units sit next to the centre, and the device with an odd count, if any, holds the middle (M3 with 1 unit and M4 with 10 give five M4, M3, five M4). A pair of counts with two odd numbers has no such order and is refused, although a row with a gap could centre it. Each unit is a finger on its own diffusion between its source and drain contacts, which leaves the order free of any rule on shared contacts. The row ends in one dummy unit at each side with the shape of the unit beside it, and with its gate, drain and source on the group's rail (VDD for the PMOS group, VSS for the NMOS groups). The sign-off LVS drops it as a shorted device. A group that needs no match also ends in a dummy at each side, of the width of the unit beside it and of the shortest length the template draws (0.5 um). These short dummies keep the poly pattern at the row's ends like that inside it at little area, and they do not give a unit the same neighbours on both sides. The groups are the PMOS mirror (M3, M4), the core NMOS row (M1, M2), the output PMOS (M5) and one NMOS row of M6, MS and MT, each in its own guard ring. R1 and R2 lie side by side in the same orientation, each array with one dummy strip of its own kind at both ends, and both ends of a dummy strip on VSS. R1 is centred on the height of R2's array, so that both centroids lie on one horizontal line. RS, the start-up's pull-up, sits apart with its own ring.

8. The sizing is redone
=======================

The committed sizing is replaced by one from the changed search, with R2's length tuned for the middle of the tt band as before. The start-up is the switched one (RS, MS and MT) of the second sizing, not the stack of section 4. Everything that names the old devices is made again from it: the prediction, the netlist, the layout and its LEF, the picture, the sign-off run, the crossings study on the new extracted netlist, the three trip attempts of `errtrip attempts`, the figures of the tool: rows and the listed misses of signoff/pending, and both planted faults. m4_shrunk becomes M4 with the largest count of units at or below half of n4 that the layout can draw. r2_missized keeps R2's new segment length and drops one segment. A sizing that the layout cannot draw stops the layout generator with a clear error that names the device. The Verilog model and the datasheet are not built yet, and both stand in signoff/pending.

======================================
Relay plan, changes for loop stability
======================================

The cool equilibrium of the relay was not stable. The local Wilson loop from Y through M2's gate to S and through M1 back to Y has a DC return ratio of 40 to 155 in the cool state, and Y's pole was not dominant enough to bring the return ratio below one before the further poles (at S, which carries M1's 3.5/20 um gate behind M2's source, and beyond) had turned its phase past -180 degrees. No run of this change named those further poles one by one. Its phase margin, broken at M2's gate by double injection on the extracted netlist under the kit models in runs of this change at one temperature each, was -18.7 degrees at tt and 27 C (unity gain at 19.3 MHz), -30.5 degrees at ff, 3.6 V and -40 C and -15.0 degrees at ss, 3.0 V and -40 C. A transient with the step capped at 2 ns grows the ring into a relaxation cycle of about 1 us, in which OUT pulses towards the supply while the die is cool. The transient decks capped the step at 1 us and showed a steady state. The plan changes in the three places below, in sections 1, 5 and 7 of the Errtrip architecture.

9. Compensation capacitor on Y
==============================

MC is a MOS capacitor from Y to VSS: four nfet_g5v0d10v5 units of 12/3 um with their gates on Y and their drains, sources and bulks on VSS, 0.429 pF in inversion from the card's oxide of 11.6 nm (0.426 pF in ngspice at 2.2 V, 0.20 pF at 0 V). Y sits 2.1 V to 2.5 V above VSS in the cool state at every CI corner and higher in the tripped state, so the channel is always inverted when the core runs. MC makes Y the dominant pole of the loop. On the extracted netlist under the kit models the phase margin is then 78 to 80 degrees at tt, ss and ff at -40 C and 27 C and at tt at 3.0 V and 3.6 V, with unity gain near 0.6 MHz. MC draws no DC current, so the DC model, the trip, the release and every other DC row are unchanged, and the sizing carries MC as a fixed part. The search has no model of the loop's phase margin, so a new sizing is judged by the stability rows of its sign-off run, not by the search. The layout draws MC as its own NMOS group in its own ring, in the corner above the output leg, which leaves the block's outline and area as they were.

10. Stability bench
===================

Bench stability (signoff's models) and bench stability_kit (the kit's ngspice library) cut a copy of the netlist at M2's gate, as bench loop cuts one at M3's gate, and add Y as a port. Each sweeps the temperature up from -40 C on the cool branch, finds the trip, and at -40 C, 27 C and 5 C below the trip (never above 150 C, which is also the point where no trip lies below 200 C) seeds the cool operating point from the sweep. An operating point whose S, X or Y lies more than 20 mV from the sweep's, or whose return ratio is not near 0 degrees at 1 kHz (the middle point of the bistable band has about -15), is no measurement. There the bench reads the return ratio by Middlebrook's double injection (voltage and current) from 1 kHz to 10 GHz and runs a 20 us transient with the step capped at 2 ns, kicked at 1 us by 10 nA for 100 ns into Y (about 2 mV on Y with MC, far less than the gap to the middle point). The figures are the least phase margin over every unity crossing, S's peak-to-peak swing and the load gate's least output over VDD in the second half of the transient. Rows of the project's own hold the margin at 60 degrees or more, the swing at 50 mV or less and the load gate at 0.9 of VDD or more (as the interface rows judge it) at every CI corner, and the margin at tt at 3.0 V and 3.6 V as well. The bench covers the cool branch only. The tripped state has a return ratio of 0.1 or less with no unity crossing, which no row holds. A third planted fault removes MC from the sizing, so that the netlist and the layout lose it together, and must fail kit_phase_margin.

11. Transient step
==================

Every transient run that a project deck makes caps its step at 2 ns, which resolves the uncompensated ring (13 MHz to 31 MHz) with at least 16 steps a period. The start-up deck runs in two parts, a 220 us run at 2 ns from which the fast ramp is read and a 12 ms run at 1 us from which the slow ramp is read, because 12 ms at 2 ns is about six million steps, each of which solves both of the deck's relays. The slow ramp's run is therefore a listed miss of the step rule. At tt and ss its relay ends in the cool state at the corner's supply and temperature, which the stability bench runs, and at ff (150 C) it ends tripped, which no stability row holds. The rails deck runs 200 us after its 20 us ramp in place of 3 ms. On the relay without MC it shows the ring within that time (OUT at 2.61 V from 120 us to 220 us at ff, -40 C, typical passives, 3.3 V, extracted netlist, kit models). The power-up deck keeps its 40 us.
