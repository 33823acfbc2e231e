* ha_inv_1, one copy, one edge each way, at a 1 ps step limit, for comparison with the characteriser
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option method=gear reltol=1e-4 chgtol=1e-16
vdd  vdd 0 1.8
vin  a   0 pwl(0 0 1n 0 {rise_end}n 1.8 10n 1.8 {fall_end}n 0)
x1   a 0 0 vdd vdd y ha_inv_1
cout y 0 {load}p
.control
set num_threads=1
op
let supply_current = i(vdd)
print supply_current
tran 1p 20n 0 1p
meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran rise_slew  trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
quit
.endc
.end
