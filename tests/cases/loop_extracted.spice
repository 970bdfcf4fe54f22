* loop_extracted.spice : relay in the form Magic extracts it, M3 in two fingers
.subckt relay VDD VSS
+ OUT
X0 r2_1 d VSS sky130_fd_pr__res_generic_nd__hv w=1 l=435
X1 r2_1 x VSS sky130_fd_pr__res_generic_nd__hv w=1 l=435
X2 d x VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.33 pd=9.46 as=1.33 ps=9.46 w=9.17 l=1.05
X3 VDD x d VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.33 pd=9.46 as=1.33 ps=9.46 w=9.17 l=1.05
X4 VDD x y VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2.1
X5 y x VDD VDD sky130_fd_pr__pfet_g5v0d10v5
+ ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2.1
X6 VDD x OUT VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.6 pd=11.58 as=1.6 ps=11.58 w=5.5 l=1.05 $ output leg
X7 VSS VDD OUT VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X8 ms_1 VDD x VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=17
X9 VSS VDD ms_1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=34
X10 VSS s y VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.68 as=0.3 ps=2.68 w=1.05 l=20
X11 s y x VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2.1
X12 s r1_1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=142.5
X13 r1_1 VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=142.5
Cw0 x y 3.52e-15
Cw1 VDD x 1.74e-14
Cw2 VSS x 1.35e-14
.ends relay
