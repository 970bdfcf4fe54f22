* extracted.spice : relay in the form Magic extracts it, M2 in two fingers and MC in two units
.subckt relay VDD VSS
+ OUT
X0 r2_1 d VSS sky130_fd_pr__res_generic_nd__hv w=2 l=106
X1 r2_1 x VSS sky130_fd_pr__res_generic_nd__hv w=2 l=106
X2 d x VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1.05
X3 VDD x y VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.91 pd=4.91 as=0.91 ps=4.91 w=2 l=2.1
X4 OUT x VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=1.05 $ output leg
X5 OUT VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2375 pd=1.95 as=0.2375 ps=1.95 w=0.5 l=20
X6 y s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.6625 pd=7.95 as=1.6625 ps=7.95 w=3.5 l=20
X7 x y s VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.25 pd=6.41 as=1.25 ps=6.41 w=2.75 l=2.1
X8 s y x VSS sky130_fd_pr__nfet_g5v0d10v5
+ ad=1.25 pd=6.41 as=1.25 ps=6.41 w=2.75 l=2.1
X9 x g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2375 pd=1.95 as=0.2375 ps=1.95 w=0.5 l=20
X10 g s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=4.5 as=0.5 ps=4.5 w=2 l=1.05
X11 VSS y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3.6 pd=13.2 as=3.6 ps=13.2 w=12 l=3
X12 VSS y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3.6 pd=13.2 as=3.6 ps=13.2 w=12 l=3
X13 s r1_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34.97
X14 r1_1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=34.97
X15 VDD rs_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=54.4
X16 rs_1 g VSS sky130_fd_pr__res_xhigh_po_0p35 l=54.4
Cw0 x y 3.52e-15
Cw1 s y 1.2e-15
Cw2 VSS y 6.1e-15
.ends relay
