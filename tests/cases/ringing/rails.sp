* rails at ff-typ-typ-3.3, -40 C, trapezoidal integration
.param mc_mm_switch=0 mc_pr_switch=0
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/corners/ff.spice"
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice"
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice"
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/corners/ff/specialized_cells.spice"
.option seed=1
.temp -40
.param vdd=3.3
.include "cells/relay.spice"

* The relay's VSS is the deck's ground, as in the trip deck
XDUT VDD 0 OUT relay
VSUP VDD 0 PWL(0 0 20u {vdd})

* load gate on OUT, on its own supply as in the trip deck
VLOAD VDDL 0 PWL(0 0 20u {vdd})
XLOADP LOAD OUT VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XLOADN LOAD OUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* The project's deck runs gear integration. This recorded copy runs the
* trapezoidal rule, ngspice's default, with the step capped at 1 us.
.option method=trap
.tran 1u 3m 0 1u

* each node's greatest rise above its supply and least voltage over the run
.meas tran s_top_v       max par('v(xdut.s)-v(vdd)')
.meas tran s_bottom_v    min v(xdut.s)
.meas tran x_top_v       max par('v(xdut.x)-v(vdd)')
.meas tran x_bottom_v    min v(xdut.x)
.meas tran y_top_v       max par('v(xdut.y)-v(vdd)')
.meas tran y_bottom_v    min v(xdut.y)
.meas tran d_top_v       max par('v(xdut.d)-v(vdd)')
.meas tran d_bottom_v    min v(xdut.d)
.meas tran g_top_v       max par('v(xdut.g)-v(vdd)')
.meas tran g_bottom_v    min v(xdut.g)
.meas tran out_top_v     max par('v(out)-v(vdd)')
.meas tran out_bottom_v  min v(out)
.meas tran load_top_v    max par('v(load)-v(vddl)')
.meas tran load_bottom_v min v(load)

* greatest OUT once the supply has settled for 200 us
.meas tran out_peak_v    max v(out) from=220u to=3m

* nodes after close to 3 ms on a steady supply
.meas tran x_end_v       find v(xdut.x) at=3m
.meas tran s_end_v       find v(xdut.s) at=3m
.meas tran out_end_v     find v(out) at=3m
.end
