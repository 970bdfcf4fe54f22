* errtrip resistors kit typ
* temperatures -40 -20 0 20 25 40 60 80 100 120 140 160 180 200
.param mc_mm_switch=0 mc_pr_switch=0
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/corners/tt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice"
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice"
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/corners/tt/specialized_cells.spice"
vsupply supply 0 3.3
* resistor 1 sky130_fd_pr__res_generic_nd__hv 1 10
va1 p1 0 0.3
x1 p1 m1 0 sky130_fd_pr__res_generic_nd__hv w=1 l=10
vm1 m1 0 0
vk1 k1 0 2.5
xk1 k1 k1 0 sky130_fd_pr__res_generic_nd__hv w=1 l=10
* resistor 2 sky130_fd_pr__res_generic_nd__hv 1 40
va2 p2 0 0.3
x2 p2 m2 0 sky130_fd_pr__res_generic_nd__hv w=1 l=40
vm2 m2 0 0
vk2 k2 0 2.5
xk2 k2 k2 0 sky130_fd_pr__res_generic_nd__hv w=1 l=40
* resistor 3 sky130_fd_pr__res_generic_nd__hv 1 160
va3 p3 0 0.3
x3 p3 m3 0 sky130_fd_pr__res_generic_nd__hv w=1 l=160
vm3 m3 0 0
vk3 k3 0 2.5
xk3 k3 k3 0 sky130_fd_pr__res_generic_nd__hv w=1 l=160
.control
foreach t -40 -20 0 20 25 40 60 80 100 120 140 160 180 200
  option temp=$t
  op
  echo "temperature = $t"
  print i(vm1) i(vk1) i(vm2) i(vk2) i(vm3) i(vk3)
end
.endc
.end
