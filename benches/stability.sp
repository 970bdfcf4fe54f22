* stability : double injection at the gate of M2 and a kicked transient

* The relay's VSS is the deck's ground, so the substrate has one potential.
* Ports M2_GATE and Y are added by errtrip.stability, which moves the gate of
* M2 onto the first, and sets .temp and the cool branch's .nodeset.
XDUT VDD 0 OUT FWD Y relay
VSUP VDD 0 {vdd}

* load gate on OUT
VLOAD VDDL 0 {vdd}
XLOADP LOAD OUT VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XLOADN LOAD OUT 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5

* injection, v(fwd) = v(y) + vinj, and iinj into Y
VINJ FWD Y DC 0 AC 1
IINJ 0 Y DC 0 AC 0

* Kick into Y, 10 nA for 100 ns at 1 us. The 1 fC moves Y by about 2 mV
* with MC and 25 mV without it, far less than the gap to the middle point
* near the trip, so the kick cannot trip a good relay.
IKICK 0 Y DC 0 PULSE(0 10n 1u 1n 1n 100n 1)

* A capacitance of 10 aF on every node keeps a ringing core's transient from
* stalling on R2's inner nodes, which have none of their own in the
* schematic (timestep too small under signoff's models). It is far below a
* wire's, and moved the phase margins of the extracted relay by 0.1 deg or less.
.option method=gear cshunt=1e-17

.control
op
let op_s = v(xdut.s)
let op_x = v(xdut.x)
let op_y = v(y)
print op_s op_x op_y

* run 1, voltage injection
ac dec 20 1k 10g
let tv = -v(y)/v(fwd)

* run 2, current injection; i_fwd flows from Y through VINJ into FWD
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1k 10g
let i_fwd = -i(vinj)
let ti = (1 - i_fwd)/i_fwd

* return ratio, Middlebrook's double injection
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_mag = mag(t)
let t_phase = 180/pi*cph(t)
wrdata stability_ac.txt t_mag t_phase

* The step is capped at 2 ns, so a ring of tens of MHz is resolved.
tran 2n 20u 0 2n
meas tran s_start find v(xdut.s) at=0
meas tran s_max max v(xdut.s) from=10u to=20u
meas tran s_min min v(xdut.s) from=10u to=20u
meas tran out_max max v(out) from=10u to=20u
meas tran load_min min v(load) from=10u to=20u
.endc
.end
