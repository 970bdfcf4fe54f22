* trip at tt, mismatch seed {seed}
.param mc_mm_switch=1 mc_pr_switch=0
.include "/pdk/sky130A/libs.tech/ngspice/corners/tt.spice"
* tt, mismatch seed {seed}
.option seed={seed}
.temp 27
.param vdd=3.3
.include "relay.spice"
.end
