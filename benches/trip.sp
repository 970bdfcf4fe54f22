* trip : relay trip and release over a temperature sweep

* The relay's VSS is the deck's ground, so the substrate has one potential
XDUT VDD 0 OUT relay
VSUP VDD 0 {vdd}

* load gate on OUT
VLOAD VDDL 0 {vdd}
XLOADP LOAD OUT VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XLOADN LOAD OUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* Up to 500 Newton iterations for an operating point, in place of 100. With
* MC on the schematic at tt and 3.0 V the first point went through a failed
* dynamic gmin step that printed res_xhigh_po's overflow error, which voids
* the run; with 500 it does not, and the 75 crossing points of the schematic
* give the figures that they gave before MC.
.option itl1=500

* The up sweep starts from the cool state and the down sweep from the tripped
* one, so each keeps its own branch through the bistable band. The step is
* 0.1 C throughout, which keeps the jump between two points. Note that ngspice
* must run without its hs compatibility mode here, because that mode restarts
* the operating point at many steps of a temperature sweep. The core's inner
* nodes are written after the five figures' vectors, so that a solution
* outside the rails is refused by the reader. G is left out, because the
* first slice and other earlier sizings have no node G.
.control
dc temp -40 200 0.1
wrdata trip_up.txt v(xdut.s) v(out) v(load) vsup#branch vload#branch v(xdut.x) v(xdut.y) v(xdut.d)
dc temp 200 -40 -0.1
wrdata trip_down.txt v(xdut.s) v(out) v(load) vsup#branch vload#branch v(xdut.x) v(xdut.y) v(xdut.d)
.endc
.end
