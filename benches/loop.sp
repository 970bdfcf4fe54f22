* loop : relay with its loop cut at the gate of M3

* The relay's VSS is the deck's ground, so the substrate has one potential.
* Port LOOP_GATE is added by errtrip.loop, which moves M3's gate onto it.
XDUT VDD 0 OUT GATE relay
VSUP VDD 0 {vdd}
VGATE GATE 0 {vdd}

* load gate on OUT
VLOAD VDDL 0 {vdd}
XLOADP LOAD OUT VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XLOADN LOAD OUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* The die temperature is written as a node, because a nested DC sweep
* writes only the inner variable as its scale.
BDIE DIE 0 V=temper

* sweep grid, the coarse pass (errtrip.loop rewrites this line for the fine ones)
.param vg_from=0.8 vg_to={vdd} vg_step=0.01 temp_from=-40 temp_to=200 temp_step=1

.csparam vg_from=vg_from
.csparam vg_to=vg_to
.csparam vg_step=vg_step
.csparam temp_from=temp_from
.csparam temp_to=temp_to
.csparam temp_step=temp_step

.control
dc vgate $&vg_from $&vg_to $&vg_step temp $&temp_from $&temp_to $&temp_step
wrdata loop.txt v(die) v(xdut.x) v(xdut.s) v(xdut.y) v(xdut.d) v(out)
.endc
.end
