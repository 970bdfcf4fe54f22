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

* Gear integration, because the kit's voltage-dependent res_xhigh_po rings
* under the default trapezoidal rule and the loop then latches a false state
* (ff, -40 C: G up to 120 V and OUT high about 350 us after the fast ramp).
* The run goes on until the slow ramp has settled for 2 ms.
.option method=gear
.tran 1u 12m

* voltage across R1 after each ramp
.meas tran vs_fast_v          find v(xfast.s) at=220u
.meas tran vs_slow_v          find v(xslow.s) at=11m

* state once each supply has settled for at least 2 ms
.meas tran vs_fast_end_v      find v(xfast.s) at=12m
.meas tran vs_slow_end_v      find v(xslow.s) at=12m
.meas tran load_fast_end_v    find v(loadf) at=12m
.meas tran load_slow_end_v    find v(loads) at=12m

* each node's greatest rise above its supply and least voltage over the run
.meas tran fast_s_top_v       max par('v(xfast.s)-v(vddf)')
.meas tran fast_s_bottom_v    min v(xfast.s)
.meas tran fast_x_top_v       max par('v(xfast.x)-v(vddf)')
.meas tran fast_x_bottom_v    min v(xfast.x)
.meas tran fast_y_top_v       max par('v(xfast.y)-v(vddf)')
.meas tran fast_y_bottom_v    min v(xfast.y)
.meas tran fast_d_top_v       max par('v(xfast.d)-v(vddf)')
.meas tran fast_d_bottom_v    min v(xfast.d)
.meas tran fast_g_top_v       max par('v(xfast.g)-v(vddf)')
.meas tran fast_g_bottom_v    min v(xfast.g)
.meas tran fast_out_top_v     max par('v(outf)-v(vddf)')
.meas tran fast_out_bottom_v  min v(outf)
.meas tran fast_load_top_v    max par('v(loadf)-v(vddf)')
.meas tran fast_load_bottom_v min v(loadf)

.meas tran slow_s_top_v       max par('v(xslow.s)-v(vdds)')
.meas tran slow_s_bottom_v    min v(xslow.s)
.meas tran slow_x_top_v       max par('v(xslow.x)-v(vdds)')
.meas tran slow_x_bottom_v    min v(xslow.x)
.meas tran slow_y_top_v       max par('v(xslow.y)-v(vdds)')
.meas tran slow_y_bottom_v    min v(xslow.y)
.meas tran slow_d_top_v       max par('v(xslow.d)-v(vdds)')
.meas tran slow_d_bottom_v    min v(xslow.d)
.meas tran slow_g_top_v       max par('v(xslow.g)-v(vdds)')
.meas tran slow_g_bottom_v    min v(xslow.g)
.meas tran slow_out_top_v     max par('v(outs)-v(vdds)')
.meas tran slow_out_bottom_v  min v(outs)
.meas tran slow_load_top_v    max par('v(loads)-v(vdds)')
.meas tran slow_load_bottom_v min v(loads)
.end
