Batrel receiver at 30 mV with mismatch
* Symbol 0 is the reference and symbol 1 (a 1) is left to start-up. Symbols 2 to 5 carry
* the counted bits 0 0 1 1, so the four bits hold every transition: 1 to 0, 0 to 0, 0 to 1, 1 to 1.

.param data_mv = 30
.param s0 = 1 s1 = -1 s2 = -1 s3 = -1 s4 = 1 s5 = -1 s6 = -1 s7 = -1 s8 = -1 s9 = -1 s10 = -1
.param pd_after = 0
.include receiver_rig.sp

.control
set xtrtol=7
save v(dout) v(dclk) v(xrx.int_p) v(xrx.int_n) v(xrx.trk) v(xrx.th_p) v(xrx.th_n) v(vdd)
+ v(xrx.integ) v(xrx.ph1e) v(shift_level)
+ v(xrx.t0) v(xrx.t1) v(xrx.t2) v(xrx.t3) v(xrx.t4)
echo "mismatch: running 6.55 us from enable"
tran 1n 6.55u
echo "mismatch: transient done"
rusage cputime

* bits of symbols 2 to 5
compose sent values 0 0 0 0 1 1
let first_symbol = 2
let last_symbol = 5

* take the integrator level where the slicer stops tracking it
meas tran supply find v(vdd) at=1u
let half = supply/2
let level = v(xrx.int_p) - v(xrx.int_n)
meas tran end2 when v(xrx.trk)=$&half fall=1 td=2.5u
meas tran end3 when v(xrx.trk)=$&half fall=1 td=3.5u
meas tran end4 when v(xrx.trk)=$&half fall=1 td=4.5u
meas tran end5 when v(xrx.trk)=$&half fall=1 td=5.5u
meas tran level2 find level at=end2
meas tran level3 find level at=end3
meas tran level4 find level at=end4
meas tran level5 find level at=end5
let taps = v(xrx.th_p) - v(xrx.th_n)
meas tran threshold find taps at=4u
let one_level_mv = 1000*min(level4, level5)
let zero_level_mv = 1000*max(level2, level3)
let threshold_mv = 1000*threshold
let one_margin_mv = one_level_mv - threshold_mv
let zero_margin_mv = threshold_mv - zero_level_mv
echo "one_level_mv = $&one_level_mv"
echo "zero_level_mv = $&zero_level_mv"
echo "threshold_mv = $&threshold_mv"
echo "one_margin_mv = $&one_margin_mv"
echo "zero_margin_mv = $&zero_margin_mv"
let level2_mv = 1000*level2
echo "level2_mv = $&level2_mv"
let level3_mv = 1000*level3
echo "level3_mv = $&level3_mv"
let level4_mv = 1000*level4
echo "level4_mv = $&level4_mv"
let level5_mv = 1000*level5
echo "level5_mv = $&level5_mv"

* read the slicer trim that the auto-zero left
meas tran trim0 find v(xrx.t0) at=2u
meas tran trim1 find v(xrx.t1) at=2u
meas tran trim2 find v(xrx.t2) at=2u
meas tran trim3 find v(xrx.t3) at=2u
meas tran trim4 find v(xrx.t4) at=2u
let trim_code = (trim0 gt half) + 2*(trim1 gt half) + 4*(trim2 gt half) + 8*(trim3 gt half) + 16*(trim4 gt half)
echo "trim_code = $&trim_code"
.endc
.include read_bits.sp
.end
