* powerup : relay output after a 20 us supply ramp

* The relay's VSS is the deck's ground, as in the trip deck
XDUT VDD 0 OUT relay
VSUP VDD 0 PWL(0 0 20u {vdd})

* load gate on OUT
XLOADP LOAD OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XLOADN LOAD OUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

.option method=gear

* OUT once the supply has settled for 20 us, the step capped at 2 ns as in the
* start-up deck
.tran 2n 40u 0 2n
.meas tran out_end_v find v(out) at=40u
.end
