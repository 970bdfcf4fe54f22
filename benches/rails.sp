* rails : relay nodes after a supply ramp at one die temperature

* The relay's VSS is the deck's ground, as in the trip deck
XDUT VDD 0 OUT relay
VSUP VDD 0 PWL(0 0 20u {vdd})

* load gate on OUT, on its own supply as in the trip deck
VLOAD VDDL 0 PWL(0 0 20u {vdd})
XLOADP LOAD OUT VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XLOADN LOAD OUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* The step is capped at 1 us, so the run takes at least 1000 steps and its
* length is set by simulated time alone.
.tran 1u 1m 0 1u

* nodes after close to 1 ms on a steady supply
.meas tran x_end_v find v(xdut.x) at=1m
.meas tran s_end_v find v(xdut.s) at=1m
.meas tran out_end_v find v(out) at=1m
.end
