Batrel receiver, acquisition from enable at 100 mV
* Symbol 0 is the reference and symbol 1 is left to start-up. Symbols 2 to 9 carry
* the counted bits 0 1 1 0 1 0 0 1, so the first counted bit is a 0 after a 1.

.param data_mv = 100
.param s0 = 1 s1 = -1 s2 = -1 s3 = 1 s4 = -1 s5 = -1 s6 = 1 s7 = 1 s8 = 1 s9 = -1 s10 = -1
.param pd_after = 0
.include receiver_rig.sp

.control
set xtrtol=7
save v(dout) v(dclk) v(xrx.int_p) v(xrx.int_n) v(xrx.trk) v(xrx.ready) v(xrx.th_p) v(xrx.th_n) v(vdd)
+ v(xrx.integ) v(xrx.ph1e) v(shift_level)
echo "receiver: running 10.55 us from enable"
tran 1n 10.55u
echo "receiver: transient done"
rusage cputime

* bits of symbols 2 to 9
compose sent values 0 0 0 1 1 0 1 0 0 1
let first_symbol = 2
let last_symbol = 9

* take the integrator level where the slicer stops tracking it
meas tran supply find v(vdd) at=1u
let half = supply/2
let level = v(xrx.int_p) - v(xrx.int_n)
meas tran end2 when v(xrx.trk)=$&half fall=1 td=2.5u
meas tran end3 when v(xrx.trk)=$&half fall=1 td=3.5u
meas tran end4 when v(xrx.trk)=$&half fall=1 td=4.5u
meas tran end5 when v(xrx.trk)=$&half fall=1 td=5.5u
meas tran end6 when v(xrx.trk)=$&half fall=1 td=6.5u
meas tran end7 when v(xrx.trk)=$&half fall=1 td=7.5u
meas tran end8 when v(xrx.trk)=$&half fall=1 td=8.5u
meas tran end9 when v(xrx.trk)=$&half fall=1 td=9.5u
meas tran level2 find level at=end2
meas tran level3 find level at=end3
meas tran level4 find level at=end4
meas tran level5 find level at=end5
meas tran level6 find level at=end6
meas tran level7 find level at=end7
meas tran level8 find level at=end8
meas tran level9 find level at=end9
let taps = v(xrx.th_p) - v(xrx.th_n)
meas tran threshold find taps at=5u
let one_level_mv = 1000*min(min(min(level3, level4), level6), level9)
let zero_level_mv = 1000*max(max(max(level2, level5), level7), level8)
let threshold_mv = 1000*threshold
echo "one_level_mv = $&one_level_mv"
echo "zero_level_mv = $&zero_level_mv"
echo "threshold_mv = $&threshold_mv"
let level2_mv = 1000*level2
echo "level2_mv = $&level2_mv"
let level3_mv = 1000*level3
echo "level3_mv = $&level3_mv"
let level4_mv = 1000*level4
echo "level4_mv = $&level4_mv"
let level5_mv = 1000*level5
echo "level5_mv = $&level5_mv"
let level6_mv = 1000*level6
echo "level6_mv = $&level6_mv"
let level7_mv = 1000*level7
echo "level7_mv = $&level7_mv"
let level8_mv = 1000*level8
echo "level8_mv = $&level8_mv"
let level9_mv = 1000*level9
echo "level9_mv = $&level9_mv"

* time the bias ready flag
meas tran ready_at when v(xrx.ready)=$&half rise=1
let ready_ns = ready_at*1e9
echo "ready_ns = $&ready_ns"
.endc
.include read_bits.sp
.end
