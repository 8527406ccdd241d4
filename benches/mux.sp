Batrel test mux on-resistance
* each path forced to a level, the pad side held 10 mV lower; R from the current

vdd vdd 0 {vdd}
vsweep lvl 0 0.9

* select levels through 50 Ohm
ven ens 0 {vdd}
ren ens en 50
vzero zs 0 0
rz zs zero 50
vone os 0 {vdd}
ro os one 50

* one mux a path: 0 int_p, 1 int_n, 2 th_p, 3 th_n
x0 vdd 0 lvl idle idle idle pad0 en zero zero testmux
x1 vdd 0 idle lvl idle idle pad1 en one zero testmux
x2 vdd 0 idle idle lvl idle pad2 en zero one testmux
x3 vdd 0 idle idle idle lvl pad3 en one one testmux
vidle idle 0 0.9

* pad side at 10 mV below the path level
eo0 pads lvl_low 0 0 1
vlow lvl_low lvl -10m
vm0 pads pad0 0
vm1 pads pad1 0
vm2 pads pad2 0
vm3 pads pad3 0

.control
dc vsweep 0.4 1.4 0.02
let r0 = 0.01/abs(i(vm0))
let r1 = 0.01/abs(i(vm1))
let r2 = 0.01/abs(i(vm2))
let r3 = 0.01/abs(i(vm3))
meas dc ron_int_p max r0
meas dc ron_int_n max r1
meas dc ron_th_p max r2
meas dc ron_th_n max r3
let worst = max(vecmax(r0), vecmax(r1))
let worst = max(worst, max(vecmax(r2), vecmax(r3)))
echo "ron_max_ohm = $&worst"
.endc
.end
