slicer: flip point against the threshold, before and after auto-zero
.include ../circuits/slicer.spice

* Supplies, one sense source a slicer
vsupply vdd 0 {vdd}
vsense_mid vdd vdd_mid 0
vsense_zero vdd vdd_zero 0
vcommon vcm_src 0 {vdd/2}
rcommon vcm_src vcm 100
ccommon vcm 0 2p

* Clocks at 16 MHz, 50 Ohm and 1 ns edges, timed as in the receiver
vph1e ph1e_src 0 pulse(0 {vdd} 0.5n 1n 1n 26.5n 62.5n)
vph1 ph1_src 0 pulse(0 {vdd} 1n 1n 1n 28n 62.5n)
vph2 ph2_src 0 pulse(0 {vdd} 32n 1n 1n 28n 62.5n)
vstrobe strobe_src 0 pulse(0 {vdd} 48n 1n 1n 12n 62.5n)
rph1e ph1e_src ph1e 50
rph1 ph1_src ph1 50
rph2 ph2_src ph2 50
rstrobe strobe_src strobe 50

* Sequence as the logic does, through its output drivers
* Auto-zero runs for periods 0 to 4, then the slicer tracks in every ph1 and
* compares in every ph2 from period 5 on. The drivers invert.
.param period = 62.5n
vaz az_n 0 pwl(0 {vdd} 16n {vdd} 17n 0 {5*period+16n} 0 {5*period+17n} {vdd})
vtrk trk_n 0 pwl(0 {vdd} {4*period+47n} {vdd} {4*period+48n} 0)
vslc slc_n 0 pwl(0 {vdd} {5*period+16n} {vdd} {5*period+17n} 0)
xdaz vdd 0 az_n az out_driver
xdtrk vdd 0 trk_n trk out_driver
xdslc vdd 0 slc_n slc out_driver

* Trim of the first slicer at the mid code
vmid_n mid_n 0 {vdd}
vmid_p mid_p 0 0
xdmid0 vdd 0 mid_n mid0 out_driver
xdmid1 vdd 0 mid_n mid1 out_driver
xdmid2 vdd 0 mid_n mid2 out_driver
xdmid3 vdd 0 mid_n mid3 out_driver
xdmid4 vdd 0 mid_p mid4 out_driver

* Search the trim of the second slicer as the logic does
* Bit 4 is tried first. Each trial bit is kept unless q is high after the
* strobe of its period, and the next bit is tried from the middle of the
* following ph1. The kept value is held on a capacitor.
.func late(k) {time > k*period + 17n}
.func stored(k) {(time > k*period + 8n) && (time < k*period + 16n)}
.func keep() {v(q_zero) > vdd/2 ? 0 : 1}
bkeep4 0 keep4 i = 1m*stored(1)*(keep() - v(keep4))
bkeep3 0 keep3 i = 1m*stored(2)*(keep() - v(keep3))
bkeep2 0 keep2 i = 1m*stored(3)*(keep() - v(keep2))
bkeep1 0 keep1 i = 1m*stored(4)*(keep() - v(keep1))
bkeep0 0 keep0 i = 1m*stored(5)*(keep() - v(keep0))
ckeep4 keep4 0 1p
ckeep3 keep3 0 1p
ckeep2 keep2 0 1p
ckeep1 keep1 0 1p
ckeep0 keep0 0 1p
rkeep4 keep4 0 1t
rkeep3 keep3 0 1t
rkeep2 keep2 0 1t
rkeep1 keep1 0 1t
rkeep0 keep0 0 1t
btrim4 trim4_n 0 v = vdd*(1 - (late(1) ? v(keep4) : 1))
btrim3 trim3_n 0 v = vdd*(1 - (late(2) ? v(keep3) : late(1)))
btrim2 trim2_n 0 v = vdd*(1 - (late(3) ? v(keep2) : late(2)))
btrim1 trim1_n 0 v = vdd*(1 - (late(4) ? v(keep1) : late(3)))
btrim0 trim0_n 0 v = vdd*(1 - (late(5) ? v(keep0) : late(4)))
xdzero0 vdd 0 trim0_n zero0 out_driver
xdzero1 vdd 0 trim1_n zero1 out_driver
xdzero2 vdd 0 trim2_n zero2 out_driver
xdzero3 vdd 0 trim3_n zero3 out_driver
xdzero4 vdd 0 trim4_n zero4 out_driver

* Search the flip point of the integrator level, one decision a period
* The level starts at the ideal threshold, VDD/16, and the source halves its
* step every period from 32 mV in the direction that q asks for, so twelve
* periods from period 5 find the flip point within 0.02 mV. Periods 17 and 18
* then sit 20 mV above and 20 mV below the ideal threshold.
.subckt search q int_p int_n vcm
.param span = 32m
.func hold(k) {(time > (k+6)*period + 2n) && (time < (k+6)*period + 14n)}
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
bstep step 0 v = 20m*((time > 17*period) - 2*(time > 18*period)) + (time > 17*period ? -v(flip) : 0)
bp src_p 0 v = v(vcm) + (vdd/16 + v(flip) + v(step))/2
bn src_n 0 v = v(vcm) - (vdd/16 + v(flip) + v(step))/2

* Drive the slicer as the OTA would, a few kOhm behind the 400 fF of Cf
rp src_p int_p 3k
rn src_n int_n 3k
cf_p int_p 0 400f
cf_n int_n 0 400f
.ends search

* Ladder taps, about 4 kOhm and 0.5 pF each, one set a slicer
.subckt taps th_p th_n
vtap_p tap_p 0 {vdd*17/32}
vtap_n tap_n 0 {vdd*15/32}
rtap_p tap_p th_p 4k
rtap_n tap_n th_n 4k
cdecap_p th_p 0 0.5p
cdecap_n th_n 0 0.5p
.ends taps

* Slicers at the mid code and at the code that auto-zero picks
xsearch_mid q_mid int_p_mid int_n_mid vcm search
xtaps_mid th_p_mid th_n_mid taps
xslice_mid vdd_mid 0 int_p_mid int_n_mid th_p_mid th_n_mid vcm ph1 ph1e ph2 strobe trk slc az
+ mid0 mid1 mid2 mid3 mid4 q_mid qb_mid slicer
xsearch_zero q_zero int_p_zero int_n_zero vcm search
xtaps_zero th_p_zero th_n_zero taps
xslice_zero vdd_zero 0 int_p_zero int_n_zero th_p_zero th_n_zero vcm ph1 ph1e ph2 strobe trk slc az
+ zero0 zero1 zero2 zero3 zero4 q_zero qb_zero slicer

* Load q and qb with the logic input and wire
cq_mid q_mid 0 5f
cqb_mid qb_mid 0 5f
cq_zero q_zero 0 5f
cqb_zero qb_zero 0 5f

* Read the trim code
bcode code 0 v = 16*(v(zero4) > vdd/2) + 8*(v(zero3) > vdd/2) + 4*(v(zero2) > vdd/2)
+ + 2*(v(zero1) > vdd/2) + (v(zero0) > vdd/2)

.save v(vdd) v(code) v(q_mid) v(q_zero) v(xsearch_mid.flip) v(xsearch_zero.flip)
.save i(vsense_mid) i(vsense_zero)

* tighten the tolerance for millivolt decisions
* At ngspice's default reltol the voltage tolerance is near 1 mV, the size of the test step, and the
* decisions stopped following the input at some crossings.
.options reltol=1e-4
.tran 0.1n 1187.5n 0 0.5n

.control
run
let half = 0.5*v(vdd)[0]

* Read the auto-zero code and both flip points after the last search step
meas tran code_found find v(code) at=400n
meas tran flip_mid find v(xsearch_mid.flip) at=1075n
meas tran flip_zero find v(xsearch_zero.flip) at=1075n
let az_code = code_found
let error_code16_mv = 1e3*flip_mid
let error_az_code_mv = 1e3*flip_zero
echo "az_code = $&az_code"
echo "error_code16_mv = $&error_code16_mv"
echo "error_az_code_mv = $&error_az_code_mv"

* Check the decisions 20 mV above and below the threshold
meas tran q_mid_plus find v(q_mid) at=1120n
meas tran q_mid_minus find v(q_mid) at=1182n
meas tran q_zero_plus find v(q_zero) at=1120n
meas tran q_zero_minus find v(q_zero) at=1182n
if q_mid_plus gt half
  echo "slice_plus20_code16 = 1"
else
  echo "slice_plus20_code16 = 0"
end
if q_mid_minus gt half
  echo "slice_minus20_code16 = 1"
else
  echo "slice_minus20_code16 = 0"
end
if q_zero_plus gt half
  echo "slice_plus20_az_code = 1"
else
  echo "slice_plus20_az_code = 0"
end
if q_zero_minus gt half
  echo "slice_minus20_az_code = 1"
else
  echo "slice_minus20_az_code = 0"
end

* Average the supply current while slicing every period
meas tran supply_zero avg i(vsense_zero) from=312.5n to=1187.5n
let slicer_current_ua = 1e6*supply_zero
echo "slicer_current_ua = $&slicer_current_ua"
.endc
.end
