* tt sample {seed}
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed={seed} 
.temp 27
.param vdd=3.3
