* stability sweep : cool branch of the cut relay over temperature

* The relay's VSS is the deck's ground, so the substrate has one potential.
* Ports M2_GATE and Y are added by errtrip.stability, and VINJ ties them here.
XDUT VDD 0 OUT FWD Y relay
VSUP VDD 0 {vdd}
VINJ FWD Y 0

* load gate on OUT
VLOAD VDDL 0 {vdd}
XLOADP LOAD OUT VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XLOADN LOAD OUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* 500 Newton iterations for an operating point, as in the trip deck, whose
* sweep met res_xhigh_po's overflow in a failed gmin step with 100.
.option itl1=500

* The sweep starts cold, so it holds the cool branch up to the trip.
.control
dc temp -40 200 0.5
wrdata stability_sweep.txt v(xdut.s) v(xdut.x) v(y) v(xdut.d) v(xdut.g) v(out)
.endc
.end
