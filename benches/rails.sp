* rails : relay nodes after a supply ramp at one die temperature

* The relay's VSS is the deck's ground, as in the trip deck
XDUT VDD 0 OUT relay
VSUP VDD 0 PWL(0 0 20u {vdd})

* load gate on OUT, on its own supply as in the trip deck
VLOAD VDDL 0 PWL(0 0 20u {vdd})
XLOADP LOAD OUT VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XLOADN LOAD OUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

.option method=gear

* The step is capped at 2 ns, because a longer step damps a ring of the core
* loop (13 MHz to 31 MHz without MC) and shows a steady state that the circuit
* does not hold.
.tran 2n 220u 0 2n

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

* greatest OUT over the last 100 us
.meas tran out_peak_v    max v(out) from=120u to=220u

* nodes 200 us after the ramp
.meas tran x_end_v       find v(xdut.x) at=220u
.meas tran s_end_v       find v(xdut.s) at=220u
.meas tran out_end_v     find v(out) at=220u
.end
