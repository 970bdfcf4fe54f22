* toy.spice : two-transconductor loop with the cut relay's ports
* The break lies between M2_GATE (forward side, ZB) and Y (return side, ZA).
* G1 drives ZC from M2_GATE and G2 drives Y from C, so the loop inverts once.
.subckt relay VDD VSS OUT M2_GATE Y

* forward side
RB M2_GATE VSS 100k
CB M2_GATE VSS 1p

* first stage
G1 C VSS M2_GATE VSS 1m
RC C VSS 50k
CC C VSS 0.5p

* second stage, return side
G2 VSS Y C VSS 0.2m
RA Y VSS 200k
CA Y VSS 0.3p

* nodes that the bench probes
RS S VSS 1k
RX X VSS 1k
RD D VSS 1k
RG G VSS 1k
RO OUT VSS 1k
.ends relay
