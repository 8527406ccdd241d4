Batrel active power, analog blocks on transistors
* The logic's share is added by the post script from the flow's routed netlist.

.param data_mv = 100
.param s0 = 1 s1 = -1 s2 = -1 s3 = 1 s4 = -1 s5 = -1 s6 = 1 s7 = 1 s8 = 1 s9 = -1 s10 = -1
.param pd_after = 0
.include receiver_rig.sp

.control
set xtrtol=7
save v(vdd) i(vdd)
echo "power: running 2.6 us from enable"
tran 1n 2.6u
echo "power: transient done"
rusage cputime

* average over one whole symbol once the array integrates, from 1.6 us
meas tran supply_a avg i(vdd) from=1.6u to=2.6u
meas tran supply find v(vdd) at=2u
let analog_mw = -supply_a*supply*1000
let analog_ua = -supply_a*1e6
echo "analog_mw = $&analog_mw"
echo "analog_ua = $&analog_ua"
.endc
.end
