Batrel model parameters, comparator flip points

.param period = 62.5n
.param start = 12.5n

vdd vdd 0 {vdd}

* clock through 50 Ohm, 1 ns edges, power-down held low
* Period n starts at start + n period. The phases drive the comparators alone here, without the
* array's gates, and each comparator buffers them again before they reach its switches.
vclk clk_src 0 pulse(0 {vdd} {start} 1n 1n 30.25n {period})
rclk clk_src clk16 50
vpd pd_src 0 0
rpd pd_src pd 50

xbias vdd 0 pd nbias pbias ready vcm th_p th_n bias
xclock vdd 0 clk16 pd nbias pbias ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk clockgen
cready ready 0 5f
clclk lclk 0 10f

* search one flip point, one trial a period from period 1
* Each trial's decision is stored early in the next period's ph1, and the level moves half as far
* as the one before in the direction that the decision asks for. Nine trials reach 64 mV either
* side and close in to a quarter of a millivolt. The level is the source's, and the deck reads
* what the comparator really saw at each trial.
.subckt search q level span=32m
.func want() {v(q) > vdd/2 ? -1 : 1}
.param t0 = {start + 2*period + 2n}
vhold0 hold0 0 pwl(0 0 {t0} 0 {t0+1n} 1 {t0+11n} 1 {t0+12n} 0)
vhold1 hold1 0 pwl(0 0 {t0+period} 0 {t0+period+1n} 1 {t0+period+11n} 1 {t0+period+12n} 0)
vhold2 hold2 0 pwl(0 0 {t0+2*period} 0 {t0+2*period+1n} 1 {t0+2*period+11n} 1 {t0+2*period+12n} 0)
vhold3 hold3 0 pwl(0 0 {t0+3*period} 0 {t0+3*period+1n} 1 {t0+3*period+11n} 1 {t0+3*period+12n} 0)
vhold4 hold4 0 pwl(0 0 {t0+4*period} 0 {t0+4*period+1n} 1 {t0+4*period+11n} 1 {t0+4*period+12n} 0)
vhold5 hold5 0 pwl(0 0 {t0+5*period} 0 {t0+5*period+1n} 1 {t0+5*period+11n} 1 {t0+5*period+12n} 0)
vhold6 hold6 0 pwl(0 0 {t0+6*period} 0 {t0+6*period+1n} 1 {t0+6*period+11n} 1 {t0+6*period+12n} 0)
vhold7 hold7 0 pwl(0 0 {t0+7*period} 0 {t0+7*period+1n} 1 {t0+7*period+11n} 1 {t0+7*period+12n} 0)
bs0 0 s0 i = 1m*v(hold0)*(want() - v(s0))
bs1 0 s1 i = 1m*v(hold1)*(want() - v(s1))
bs2 0 s2 i = 1m*v(hold2)*(want() - v(s2))
bs3 0 s3 i = 1m*v(hold3)*(want() - v(s3))
bs4 0 s4 i = 1m*v(hold4)*(want() - v(s4))
bs5 0 s5 i = 1m*v(hold5)*(want() - v(s5))
bs6 0 s6 i = 1m*v(hold6)*(want() - v(s6))
bs7 0 s7 i = 1m*v(hold7)*(want() - v(s7))
cs0 s0 0 1p
cs1 s1 0 1p
cs2 s2 0 1p
cs3 s3 0 1p
cs4 s4 0 1p
cs5 s5 0 1p
cs6 s6 0 1p
cs7 s7 0 1p
rs0 s0 0 1t
rs1 s1 0 1t
rs2 s2 0 1t
rs3 s3 0 1t
rs4 s4 0 1t
rs5 s5 0 1t
rs6 s6 0 1t
rs7 s7 0 1t
blevel level 0 v = span*(v(s0) + v(s1)/2 + v(s2)/4 + v(s3)/8 + v(s4)/16 + v(s5)/32
+ + v(s6)/64 + v(s7)/128)
.ends search

* sign comparator on a bus P of its own capacitance
* Each side carries the two sharing units' capacitors (kit devices, as in the array) and 55 fF of
* bus wiring and switches, from bus_cap. The source's 10 kOhm stands for the share switches, so
* that bus P is as soft as in the array when the input switches close and open.
xsearch_sign sign sign_level search
bsign_p sign_src_p 0 v = v(vcm) + v(sign_level)/2
bsign_n sign_src_n 0 v = v(vcm) - v(sign_level)/2
rsign_p sign_src_p bus_p 10k
rsign_n sign_src_n bus_n 10k
xcs_p1 bus_p 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_p2 bus_p 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_n1 bus_n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs_n2 bus_n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwire_p bus_p 0 55f
cwire_n bus_n 0 55f
xsign vdd 0 bus_p bus_n vcm samp2 ph1 strobe 0 0 0 0 vdd sign signb dp dn cmp
csign sign 0 5f
csignb signb 0 5f

* the chopper's switch gates on dp and dn, integrating
xchop vdd 0 bus_p bus_n sum_p sum_n vcm dp dn vdd chopper
csum_p sum_p vcm 400f
csum_n sum_n vcm 400f

* slicers at codes 16 and 17, tracking in every ph1 and comparing in every ph2
* The drivers invert.
vtrk trk_n 0 0
vslc slc_n 0 0
vaz az_n 0 {vdd}
vset set_n 0 0
vclear clear_n 0 {vdd}
xdtrk vdd 0 trk_n trk out_driver
xdslc vdd 0 slc_n slc out_driver
xdaz vdd 0 az_n az out_driver
xdset vdd 0 set_n set out_driver
xdclear vdd 0 clear_n clear out_driver

* drive each slicer as the OTA would, a few kOhm behind the 400 fF of Cf
* The level is taken against the real threshold taps, so the search finds the flip point of
* int_p - int_n less th_p - th_n.
xsearch16 slice16 level16 search
bint16_p src16_p 0 v = v(vcm) + (v(th_p) - v(th_n) + v(level16))/2
bint16_n src16_n 0 v = v(vcm) - (v(th_p) - v(th_n) + v(level16))/2
rint16_p src16_p int16_p 3k
rint16_n src16_n int16_n 3k
cf16_p int16_p 0 400f
cf16_n int16_n 0 400f
xslice16 vdd 0 int16_p int16_n th_p th_n vcm ph1 ph1e ph2 strobe trk slc az
+ clear clear clear clear set slice16 sliceb16 slicer
cslice16 slice16 0 5f
csliceb16 sliceb16 0 5f

xsearch17 slice17 level17 search
bint17_p src17_p 0 v = v(vcm) + (v(th_p) - v(th_n) + v(level17))/2
bint17_n src17_n 0 v = v(vcm) - (v(th_p) - v(th_n) + v(level17))/2
rint17_p src17_p int17_p 3k
rint17_n src17_n int17_n 3k
cf17_p int17_p 0 400f
cf17_n int17_n 0 400f
xslice17 vdd 0 int17_p int17_n th_p th_n vcm ph1 ph1e ph2 strobe trk slc az
+ set clear clear clear set slice17 sliceb17 slicer
cslice17 slice17 0 5f
csliceb17 sliceb17 0 5f

* tighten the tolerance for millivolt decisions
* At ngspice's default reltol the searches went astray within a few trials.
.options reltol=1e-4
.option klu
.tran 0.1n {start + 10*period + 2n} 0 0.5n
.save v(vdd) v(ph1) v(samp2) v(strobe) v(bus_p) v(bus_n) v(sign) v(th_p) v(th_n)
+ v(int16_p) v(int16_n) v(slice16) v(int17_p) v(int17_n) v(slice17) v(xsign.stage_p) v(xsign.stage_n)

.control
rusage cputime
echo "flip deck: nine trials of each search"
run
rusage cputime
let half = v(vdd)[0]/2
let start = 12.5e-9
let period = 62.5e-9
let bus = v(bus_p) - v(bus_n)
let threshold = v(th_p) - v(th_n)
let input16 = v(int16_p) - v(int16_n)
let input17 = v(int17_p) - v(int17_n)

* read every trial as the comparators saw it
* The sign comparator sees bus P where its input switches open. A slicer holds the integrator where
* its tracking ends with ph1, and compares it with the taps at the strobe.
let n = 1
while n < 10
  let from = start + n*period
  let sampled = 1e9
  let tracked = 1e9
  let strobed = 1e9
  meas tran sampled when v(samp2)=$&half fall=1 td=$&from
  meas tran tracked when v(ph1)=$&half fall=1 td=$&from
  meas tran strobed when v(strobe)=$&half rise=1 td=$&from
  if sampled gt 1e8 | tracked gt 1e8 | strobed gt 1e8
    echo "flip deck: a clock edge is missing in period $&n"
    quit 1
  end
  let read_at = from + period + 1e-9
  let seen_sign = 1e9
  let held16 = 1e9
  let held17 = 1e9
  let taps = 1e9
  let decided_sign = 1e9
  let decided16 = 1e9
  let decided17 = 1e9
  meas tran seen_sign find bus at=$&sampled
  meas tran held16 find input16 at=$&tracked
  meas tran held17 find input17 at=$&tracked
  meas tran taps find threshold at=$&strobed
  meas tran decided_sign find v(sign) at=$&read_at
  meas tran decided16 find v(slice16) at=$&read_at
  meas tran decided17 find v(slice17) at=$&read_at
  if seen_sign gt 1e8 | held16 gt 1e8 | held17 gt 1e8 | taps gt 1e8 | decided_sign gt 1e8 | decided16 gt 1e8 | decided17 gt 1e8
    echo "flip deck: a measure of trial $&n failed"
    quit 1
  end
  let sign_mv = 1e3*seen_sign
  let slicer16_mv = 1e3*(held16 - taps)
  let slicer17_mv = 1e3*(held17 - taps)
  let sign_bit = decided_sign gt half
  let bit16 = decided16 gt half
  let bit17 = decided17 gt half
  echo "sign_trial_mv_$&n = $&sign_mv"
  echo "sign_trial_bit_$&n = $&sign_bit"
  echo "slicer16_trial_mv_$&n = $&slicer16_mv"
  echo "slicer16_trial_bit_$&n = $&bit16"
  echo "slicer17_trial_mv_$&n = $&slicer17_mv"
  echo "slicer17_trial_bit_$&n = $&bit17"
  let n = n + 1
end

* time the sign comparator's integration in the last trial, the closest to its flip point
* It lasts from the strobe until the stage nodes have fallen 0.5 V, where the latch nfets take over.
let stage = (v(xsign.stage_p) + v(xsign.stage_n))/2
let from = start + 9*period
let strobed = 1e9
let ended = 1e9
meas tran strobed when v(strobe)=$&half rise=1 td=$&from
let level = v(vdd)[0] - 0.5
meas tran ended when stage=$&level fall=1 td=$&strobed
if strobed gt 1e8 | ended gt 1e8
  echo "flip deck: no integration found in the last trial"
  quit 1
end
let integration_ns = 1e9*(ended - strobed)
echo "sign_integration_ns = $&integration_ns"
rusage totalcputime
.endc
.end
