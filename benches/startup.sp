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

* voltage across R1 after each ramp
.tran 1u 11m
.meas tran vs_fast_v find v(xfast.s) at=220u
.meas tran vs_slow_v find v(xslow.s) at=11m
.end
