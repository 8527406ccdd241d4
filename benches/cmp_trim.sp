cmp_trim: comparator offset, trim and decision time

* Supplies, one sense source a comparator
vsupply vdd 0 {vdd}
vsense0 vdd vdd0 0
vsense15 vdd vdd15 0
vsense16 vdd vdd16 0
vsense31 vdd vdd31 0
vcommon vcm_src 0 {vdd/2}
rcommon vcm_src vcm 100

* Clocks at 16 MHz, 50 Ohm and 1 ns edges, timed as in the receiver
vrst rst_src 0 pulse(0 {vdd} 1n 1n 1n 28n 62.5n)
vsamp samp_src 0 pulse(0 {vdd} 32.5n 1n 1n 12n 62.5n)
vstrobe strobe_src 0 pulse(0 {vdd} 48n 1n 1n 12n 62.5n)
rrst rst_src rst 50
rsamp samp_src samp 50
rstrobe strobe_src strobe 50

* Search the flip point, one decision a period
* The source halves its step every period, from 64 mV, in the direction that q
* asks for, so twelve periods find the flip point within 0.03 mV. Periods 12
* and 13 then sit 1 mV above and 1 mV below it. Each sign is held on a
* capacitor, written in the ph1 after its decision.
.param period = 62.5n
.subckt search q in_p in_n vcm
.param span = 64m
.func hold(k) {(time > (k+1)*period + 3n) && (time < (k+1)*period + 20n)}
.func want() {v(q) > vdd/2 ? -1 : 1}
bs0 0 s0 i = 1m*hold(0)*(want() - v(s0))
bs1 0 s1 i = 1m*hold(1)*(want() - v(s1))
bs2 0 s2 i = 1m*hold(2)*(want() - v(s2))
bs3 0 s3 i = 1m*hold(3)*(want() - v(s3))
bs4 0 s4 i = 1m*hold(4)*(want() - v(s4))
bs5 0 s5 i = 1m*hold(5)*(want() - v(s5))
bs6 0 s6 i = 1m*hold(6)*(want() - v(s6))
bs7 0 s7 i = 1m*hold(7)*(want() - v(s7))
bs8 0 s8 i = 1m*hold(8)*(want() - v(s8))
bs9 0 s9 i = 1m*hold(9)*(want() - v(s9))
bs10 0 s10 i = 1m*hold(10)*(want() - v(s10))
bs11 0 s11 i = 1m*hold(11)*(want() - v(s11))
cs0 s0 0 1p
cs1 s1 0 1p
cs2 s2 0 1p
cs3 s3 0 1p
cs4 s4 0 1p
cs5 s5 0 1p
cs6 s6 0 1p
cs7 s7 0 1p
cs8 s8 0 1p
cs9 s9 0 1p
cs10 s10 0 1p
cs11 s11 0 1p
rs0 s0 0 1t
rs1 s1 0 1t
rs2 s2 0 1t
rs3 s3 0 1t
rs4 s4 0 1t
rs5 s5 0 1t
rs6 s6 0 1t
rs7 s7 0 1t
rs8 s8 0 1t
rs9 s9 0 1t
rs10 s10 0 1t
rs11 s11 0 1t
bflip flip 0 v = span*(v(s0) + v(s1)/2 + v(s2)/4 + v(s3)/8 + v(s4)/16 + v(s5)/32
+ + v(s6)/64 + v(s7)/128 + v(s8)/256 + v(s9)/512 + v(s10)/1024 + v(s11)/2048)
bstep step 0 v = 1m*((time > 12*period) - 2*(time > 13*period))
bp src_p 0 v = v(vcm) + (v(flip) + v(step))/2
bn src_n 0 v = v(vcm) - (v(flip) + v(step))/2

* Drive bus P through 1 kOhm, with its 160 fF a side
rp src_p in_p 1k
rn src_n in_n 1k
cbus_p in_p 0 160f
cbus_n in_n 0 160f
.ends search

* Comparators at codes 0, 15, 16 and 31, each with its own search
xsearch0 q0 in_p0 in_n0 vcm search
xsearch15 q15 in_p15 in_n15 vcm search
xsearch16 q16 in_p16 in_n16 vcm search
xsearch31 q31 in_p31 in_n31 vcm search
xcode0 vdd0 0 in_p0 in_n0 vcm samp rst strobe 0 0 0 0 0 q0 qb0 dp0 dn0 cmp
xcode15 vdd15 0 in_p15 in_n15 vcm samp rst strobe vdd vdd vdd vdd 0 q15 qb15 dp15 dn15 cmp
xcode16 vdd16 0 in_p16 in_n16 vcm samp rst strobe 0 0 0 0 vdd q16 qb16 dp16 dn16 cmp
xcode31 vdd31 0 in_p31 in_n31 vcm samp rst strobe vdd vdd vdd vdd vdd q31 qb31 dp31 dn31 cmp

* Load q with the logic input and wire, dp and dn with two switch gates and wire
cq0 q0 0 5f
cq15 q15 0 5f
cq16 q16 0 5f
cq31 q31 0 5f
cdp0 dp0 0 30f
cdn0 dn0 0 30f
cdp15 dp15 0 30f
cdn15 dn15 0 30f
cdp16 dp16 0 30f
cdn16 dn16 0 30f
cdp31 dp31 0 30f
cdn31 dn31 0 30f

* Track the lower of dp and dn
bboth0 both0 0 v = v(dp0) < v(dn0) ? v(dp0) : v(dn0)
bboth15 both15 0 v = v(dp15) < v(dn15) ? v(dp15) : v(dn15)
bboth16 both16 0 v = v(dp16) < v(dn16) ? v(dp16) : v(dn16)
bboth31 both31 0 v = v(dp31) < v(dn31) ? v(dp31) : v(dn31)

.save v(vdd) v(strobe) v(q16) v(dp16) v(dn16) v(both0) v(both15) v(both16) v(both31)
.save v(xsearch0.flip) v(xsearch15.flip) v(xsearch16.flip) v(xsearch31.flip)
.save i(vsense0) i(vsense15) i(vsense16) i(vsense31)

* tighten the tolerance for millivolt decisions
* At ngspice's default reltol the voltage tolerance is near 1 mV, the size of the test step, and the
* decisions stopped following the input at some crossings.
.options reltol=1e-4
.tran 0.1n 875n 0 0.5n

.control
run

* Read each flip point after the last search step
meas tran flip0 find v(xsearch0.flip) at=790n
meas tran flip15 find v(xsearch15.flip) at=790n
meas tran flip16 find v(xsearch16.flip) at=790n
meas tran flip31 find v(xsearch31.flip) at=790n
let offset_code0_mv = 1e3*flip0
let offset_code15_mv = 1e3*flip15
let offset_code16_mv = 1e3*flip16
let offset_code31_mv = 1e3*flip31
let trim_lsb_mv = (offset_code31_mv - offset_code0_mv)/31
let trim_range_mv = abs(offset_code31_mv - offset_code0_mv)
echo "offset_code0_mv = $&offset_code0_mv"
echo "offset_code15_mv = $&offset_code15_mv"
echo "offset_code16_mv = $&offset_code16_mv"
echo "offset_code31_mv = $&offset_code31_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_range_mv = $&trim_range_mv"

* Time the decision 1 mV above and 1 mV below the flip point at code 16
let half = 0.5*v(vdd)[0]
let decision_plus = -1
let decision_minus = -1
meas tran decision_plus trig v(strobe) val=$&half rise=13 targ v(dp16) val=$&half rise=1 td=797n
meas tran decision_minus trig v(strobe) val=$&half rise=14 targ v(dn16) val=$&half rise=1 td=860n
meas tran q_plus find v(q16) at=810n
meas tran q_minus find v(q16) at=872n
if decision_plus gt 0
  let decision_plus_1mv_ns = 1e9*decision_plus
  echo "decision_plus_1mv_ns = $&decision_plus_1mv_ns"
end
if decision_minus gt 0
  let decision_minus_1mv_ns = 1e9*decision_minus
  echo "decision_minus_1mv_ns = $&decision_minus_1mv_ns"
end
if q_plus gt half
  echo "q_plus_1mv = 1"
else
  echo "q_plus_1mv = 0"
end
if q_minus gt half
  echo "q_minus_1mv = 1"
else
  echo "q_minus_1mv = 0"
end

* Check that dp and dn are never high together
meas tran both0 max v(both0) from=2n to=874n
meas tran both15 max v(both15) from=2n to=874n
meas tran both16 max v(both16) from=2n to=874n
meas tran both31 max v(both31) from=2n to=874n
let both_a = (both0 + both15 + abs(both0 - both15))/2
let both_b = (both16 + both31 + abs(both16 - both31))/2
let dp_dn_both_max_v = (both_a + both_b + abs(both_a - both_b))/2
echo "dp_dn_both_max_v = $&dp_dn_both_max_v"

* Average the supply current of code 16 over thirteen periods
meas tran supply16 avg i(vsense16) from=62.5n to=875n
let cmp_current_ua = 1e6*supply16
echo "cmp_current_ua = $&cmp_current_ua"
.endc
.end
