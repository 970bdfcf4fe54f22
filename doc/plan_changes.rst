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
