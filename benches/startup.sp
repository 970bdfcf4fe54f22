* startup : relay start-up after fast and slow supply ramps

* one relay a ramp, each with its own load gate
XFAST VDDF 0 OUTF relay
VFAST VDDF 0 PWL(0 0 20u {vdd})
XFASTP LOADF OUTF VDDF VDDF sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XFASTN LOADF OUTF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

XSLOW VDDS 0 OUTS relay
VSLOW VDDS 0 PWL(0 0 10m {vdd})
XSLOWP LOADS OUTS VDDS VDDS sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XSLOWN LOADS OUTS 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

.option method=gear

* Two runs. The fast ramp is read from a run whose step is capped at 2 ns,
* because a longer step damps a ring of the core loop (13 MHz to 31 MHz
* without MC) and shows a steady state that the circuit does not hold. The
* slow ramp is read from a run capped at 1 us, because 12 ms at 2 ns is some
* six million steps, so that run cannot show such a ring.
.control
save v(vddf) v(outf) v(loadf) v(xfast.s) v(xfast.x) v(xfast.y) v(xfast.d) v(xfast.g)
+ v(vdds) v(outs) v(loads) v(xslow.s) v(xslow.x) v(xslow.y) v(xslow.d) v(xslow.g)
tran 2n 220u 0 2n

* fast ramp: R1 and the state 200 us after the ramp
meas tran vs_fast_v          find v(xfast.s) at=220u
meas tran vs_fast_end_v      find v(xfast.s) at=220u
meas tran load_fast_end_v    find v(loadf) at=220u

* fast ramp: each node's greatest rise above its supply and least voltage
let fast_s_top   = v(xfast.s) - v(vddf)
let fast_x_top   = v(xfast.x) - v(vddf)
let fast_y_top   = v(xfast.y) - v(vddf)
let fast_d_top   = v(xfast.d) - v(vddf)
let fast_g_top   = v(xfast.g) - v(vddf)
let fast_out_top = v(outf) - v(vddf)
let fast_load_top = v(loadf) - v(vddf)
meas tran fast_s_top_v       max fast_s_top
meas tran fast_s_bottom_v    min v(xfast.s)
meas tran fast_x_top_v       max fast_x_top
meas tran fast_x_bottom_v    min v(xfast.x)
meas tran fast_y_top_v       max fast_y_top
meas tran fast_y_bottom_v    min v(xfast.y)
meas tran fast_d_top_v       max fast_d_top
meas tran fast_d_bottom_v    min v(xfast.d)
meas tran fast_g_top_v       max fast_g_top
meas tran fast_g_bottom_v    min v(xfast.g)
meas tran fast_out_top_v     max fast_out_top
meas tran fast_out_bottom_v  min v(outf)
meas tran fast_load_top_v    max fast_load_top
meas tran fast_load_bottom_v min v(loadf)
destroy all

tran 1u 12m

* slow ramp: R1 1 ms after the ramp, state 2 ms after it
meas tran vs_slow_v          find v(xslow.s) at=11m
meas tran vs_slow_end_v      find v(xslow.s) at=12m
meas tran load_slow_end_v    find v(loads) at=12m

* slow ramp: each node's greatest rise above its supply and least voltage
let slow_s_top   = v(xslow.s) - v(vdds)
let slow_x_top   = v(xslow.x) - v(vdds)
let slow_y_top   = v(xslow.y) - v(vdds)
let slow_d_top   = v(xslow.d) - v(vdds)
let slow_g_top   = v(xslow.g) - v(vdds)
let slow_out_top = v(outs) - v(vdds)
let slow_load_top = v(loads) - v(vdds)
meas tran slow_s_top_v       max slow_s_top
meas tran slow_s_bottom_v    min v(xslow.s)
meas tran slow_x_top_v       max slow_x_top
meas tran slow_x_bottom_v    min v(xslow.x)
meas tran slow_y_top_v       max slow_y_top
meas tran slow_y_bottom_v    min v(xslow.y)
meas tran slow_d_top_v       max slow_d_top
meas tran slow_d_bottom_v    min v(xslow.d)
meas tran slow_g_top_v       max slow_g_top
meas tran slow_g_bottom_v    min v(xslow.g)
meas tran slow_out_top_v     max slow_out_top
meas tran slow_out_bottom_v  min v(outs)
meas tran slow_load_top_v    max slow_load_top
meas tran slow_load_bottom_v min v(loads)
.endc
.end
