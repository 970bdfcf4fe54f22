* relay stand-in for the mismatch study's tests
.subckt relay VDD VSS OUT
R1 VDD OUT 1meg
R2 OUT VSS 1meg
.ends relay
