* rails : relay nodes after a supply ramp at one die temperature

* The relay's VSS is the deck's ground, as in the trip deck
XDUT VDD 0 OUT relay
VSUP VDD 0 PWL(0 0 20u {vdd})

* load gate on OUT, on its own supply as in the trip deck
VLOAD VDDL 0 PWL(0 0 20u {vdd})
XLOADP LOAD OUT VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XLOADN LOAD OUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* Gear integration, because the kit's voltage-dependent res_xhigh_po rings
* under the default trapezoidal rule and the loop then latches a false state
* (ff, -40 C: G up to 120 V and OUT high). The step is capped at 1 us, so the
* run takes at least 3000 steps and its length is set by simulated time alone.
.option method=gear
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
