Batrel model parameters, array share, sign and integrator steps

.param period = 62.5n
.param start = 12.5n

vdd vdd 0 {vdd}

* clock through 50 Ohm, 1 ns edges, power-down held low
* Period n starts at start + n period, on the clk16 rise.
vclk clk_src 0 pulse(0 {vdd} {start} 1n 1n 30.25n {period})
rclk clk_src clk16 50
vpd pd_src 0 0
rpd pd_src pd 50

xbias vdd 0 pd nbias pbias ready vcm th_p th_n bias
xclock vdd 0 clk16 pd nbias pbias ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk clockgen
cready ready 0 5f
clclk lclk 0 10f

* preamp outputs as piecewise-constant levels at its output common mode
* Period n samples level n: 0, +small, 0, +large, 0 and 0 differential, so that the pairs of
* periods 1 to 5 differ by +small, -small, +large, -large and 0. Each level is set in the middle
* of the ph2 before it. pre_common is the preamp's output common mode at this corner.
.param l0 = 0
.param l1 = {small}
.param l2 = 0
.param l3 = {large}
.param l4 = 0
.param l5 = 0
.param e1 = {start + period - 15n}
.param e2 = {start + 2*period - 15n}
.param e3 = {start + 3*period - 15n}
.param e4 = {start + 4*period - 15n}
.param e5 = {start + 5*period - 15n}
vpre_p pre_p_src 0 pwl(0 {pre_common+l0/2} {e1} {pre_common+l0/2} {e1+1n} {pre_common+l1/2}
+ {e2} {pre_common+l1/2} {e2+1n} {pre_common+l2/2} {e3} {pre_common+l2/2} {e3+1n} {pre_common+l3/2}
+ {e4} {pre_common+l3/2} {e4+1n} {pre_common+l4/2} {e5} {pre_common+l4/2} {e5+1n} {pre_common+l5/2})
vpre_n pre_n_src 0 pwl(0 {pre_common-l0/2} {e1} {pre_common-l0/2} {e1+1n} {pre_common-l1/2}
+ {e2} {pre_common-l1/2} {e2+1n} {pre_common-l2/2} {e3} {pre_common-l2/2} {e3+1n} {pre_common-l3/2}
+ {e4} {pre_common-l3/2} {e4+1n} {pre_common-l4/2} {e5} {pre_common-l4/2} {e5+1n} {pre_common-l5/2})

* the preamp's output resistance, its load resistor
* The preamp's load (res_high_po, 0.35 by 3 um, 3.5 kOhm at tt) sets its output resistance. The
* pair's drain resistance beside it is an order higher and left out.
xrout_p pre_p_src pre_p 0 sky130_fd_pr__res_high_po w=0.35 l=3
xrout_n pre_n_src pre_n 0 sky130_fd_pr__res_high_po w=0.35 l=3

* selects, active low at the drivers, moved in the middle of ph1 or ph2
* Period n - 1 writes keep unit n, and period n writes compare unit 18 + (n mod 2), which shares bus
* P with keep unit n in its ph2. As in the receiver, an even keep unit pairs with unit 18 and an
* odd one with unit 19.
.param w1 = {start + period - 12.5n}
.param w2 = {start + 2*period - 12.5n}
.param w3 = {start + 3*period - 12.5n}
.param w4 = {start + 4*period - 12.5n}
.param w5 = {start + 5*period - 12.5n}
.param w6 = {start + 6*period - 12.5n}
.param r1 = {start + period + 19n}
.param r2 = {start + 2*period + 19n}
.param r3 = {start + 3*period + 19n}
.param r4 = {start + 4*period + 19n}
.param r5 = {start + 5*period + 19n}
.param r6 = {start + 6*period + 19n}
vw1 w1_src 0 pwl(0 0 {w1} 0 {w1+1n} {vdd})
vw2 w2_src 0 pwl(0 {vdd} {w1} {vdd} {w1+1n} 0 {w2} 0 {w2+1n} {vdd})
vw3 w3_src 0 pwl(0 {vdd} {w2} {vdd} {w2+1n} 0 {w3} 0 {w3+1n} {vdd})
vw4 w4_src 0 pwl(0 {vdd} {w3} {vdd} {w3+1n} 0 {w4} 0 {w4+1n} {vdd})
vw5 w5_src 0 pwl(0 {vdd} {w4} {vdd} {w4+1n} 0 {w5} 0 {w5+1n} {vdd})
vw18 w18_src 0 pwl(0 {vdd} {w2} {vdd} {w2+1n} 0 {w3} 0 {w3+1n} {vdd} {w4} {vdd} {w4+1n} 0 {w5} 0 {w5+1n} {vdd})
vw19 w19_src 0 pwl(0 {vdd} {w1} {vdd} {w1+1n} 0 {w2} 0 {w2+1n} {vdd} {w3} {vdd} {w3+1n} 0 {w4} 0 {w4+1n} {vdd}
+ {w5} {vdd} {w5+1n} 0 {w6} 0 {w6+1n} {vdd})
vr1 r1_src 0 pwl(0 {vdd} {r1} {vdd} {r1+1n} 0 {r2} 0 {r2+1n} {vdd})
vr2 r2_src 0 pwl(0 {vdd} {r2} {vdd} {r2+1n} 0 {r3} 0 {r3+1n} {vdd})
vr3 r3_src 0 pwl(0 {vdd} {r3} {vdd} {r3+1n} 0 {r4} 0 {r4+1n} {vdd})
vr4 r4_src 0 pwl(0 {vdd} {r4} {vdd} {r4+1n} 0 {r5} 0 {r5+1n} {vdd})
vr5 r5_src 0 pwl(0 {vdd} {r5} {vdd} {r5+1n} 0 {r6} 0 {r6+1n} {vdd})
vr18 r18_src 0 pwl(0 {vdd} {r2} {vdd} {r2+1n} 0 {r3} 0 {r3+1n} {vdd} {r4} {vdd} {r4+1n} 0 {r5} 0 {r5+1n} {vdd})
vr19 r19_src 0 pwl(0 {vdd} {r1} {vdd} {r1+1n} 0 {r2} 0 {r2+1n} {vdd} {r3} {vdd} {r3+1n} 0 {r4} 0 {r4+1n} {vdd}
+ {r5} {vdd} {r5+1n} 0 {r6} 0 {r6+1n} {vdd})
vidle idle 0 {vdd}

* 50 Ohm into every driven select
rw1 w1_src wn1 50
rw2 w2_src wn2 50
rw3 w3_src wn3 50
rw4 w4_src wn4 50
rw5 w5_src wn5 50
rw18 w18_src wn18 50
rw19 w19_src wn19 50
rr1 r1_src rn1 50
rr2 r2_src rn2 50
rr3 r3_src rn3 50
rr4 r4_src rn4 50
rr5 r5_src rn5 50
rr18 r18_src rn18 50
rr19 r19_src rn19 50

xarray vdd 0 pre_p pre_n bus_p bus_n vcm ph1 ph1e ph2
+ idle wn1 wn2 wn3 wn4 wn5 idle idle idle idle idle idle idle idle idle idle idle idle wn18 wn19
+ idle rn1 rn2 rn3 rn4 rn5 idle idle idle idle idle idle idle idle idle idle idle idle rn18 rn19 sc_array

* sign comparator at its tied code 16, loaded by the logic input
xsign vdd 0 bus_p bus_n vcm samp2 ph1 strobe 0 0 0 0 vdd sign signb dp dn cmp
csign sign 0 5f
csignb signb 0 5f

* integrate from period 1, reset released in the middle of ph2 of period 0
* Both come through the logic's output drivers, which invert.
.param release = {start + 50n}
.param integrate = {start + period + 16n}
vinteg integ_n 0 pwl(0 {vdd} {integrate} {vdd} {integrate+1n} 0)
virst irst_n 0 pwl(0 0 {release} 0 {release+1n} {vdd})
xdinteg vdd 0 integ_n integ out_driver
xdirst vdd 0 irst_n irst out_driver
xdirstb vdd 0 irst irstb out_driver
xchop vdd 0 bus_p bus_n sum_p sum_n vcm dp dn integ chopper
xint vdd 0 sum_p sum_n int_p int_n vcm nbias pbias irst irstb ph1 ph1b ph2 ph2b integrator

* the slicer as the integrator's load, idle between its tracks
xslice vdd 0 int_p int_n th_p th_n vcm ph1 ph1e ph2 strobe 0 0 0 0 0 0 0 0 slice sliceb slicer

* solve by KLU in steps of at most 0.25 ns
* At 0.25 ns every figure stayed within 0.1 mV of a 0.1 ns run at ss. At 1 ns the sign comparator
* decided a pair 5 mV from its flip point the wrong way.
.option klu
.tran 0.25n {start + 6*period + 40n}
.save v(vdd) v(ph1e) v(ph2) v(samp2) v(sign) v(bus_p) v(bus_n) v(int_p) v(int_n)
+ v(xarray.xu1.a_p) v(xarray.xu1.a_n) v(xarray.xu1.b_p) v(xarray.xu1.b_n)
+ v(xarray.xu2.a_p) v(xarray.xu2.a_n) v(xarray.xu2.b_p) v(xarray.xu2.b_n)
+ v(xarray.xu3.a_p) v(xarray.xu3.a_n) v(xarray.xu3.b_p) v(xarray.xu3.b_n)
+ v(xarray.xu4.a_p) v(xarray.xu4.a_n) v(xarray.xu4.b_p) v(xarray.xu4.b_n)
+ v(xarray.xu5.a_p) v(xarray.xu5.a_n) v(xarray.xu5.b_p) v(xarray.xu5.b_n)
+ v(xarray.xu18.a_p) v(xarray.xu18.a_n) v(xarray.xu18.b_p) v(xarray.xu18.b_n)
+ v(xarray.xu19.a_p) v(xarray.xu19.a_n) v(xarray.xu19.b_p) v(xarray.xu19.b_n)

.control
rusage cputime
echo "array deck: transient over six periods"
run
rusage cputime
let half = v(vdd)[0]/2
let start = 12.5e-9
let period = 62.5e-9
let bus = v(bus_p) - v(bus_n)
let integrator = v(int_p) - v(int_n)
let held1 = (v(xarray.xu1.a_p) - v(xarray.xu1.b_p)) - (v(xarray.xu1.a_n) - v(xarray.xu1.b_n))
let held2 = (v(xarray.xu2.a_p) - v(xarray.xu2.b_p)) - (v(xarray.xu2.a_n) - v(xarray.xu2.b_n))
let held3 = (v(xarray.xu3.a_p) - v(xarray.xu3.b_p)) - (v(xarray.xu3.a_n) - v(xarray.xu3.b_n))
let held4 = (v(xarray.xu4.a_p) - v(xarray.xu4.b_p)) - (v(xarray.xu4.a_n) - v(xarray.xu4.b_n))
let held5 = (v(xarray.xu5.a_p) - v(xarray.xu5.b_p)) - (v(xarray.xu5.a_n) - v(xarray.xu5.b_n))
let held18 = (v(xarray.xu18.a_p) - v(xarray.xu18.b_p)) - (v(xarray.xu18.a_n) - v(xarray.xu18.b_n))
let held19 = (v(xarray.xu19.a_p) - v(xarray.xu19.b_p)) - (v(xarray.xu19.a_n) - v(xarray.xu19.b_n))

* read the integrator between transfers, at each sampling instant of the array
let n = 1
while n < 7
  let from = start + n*period
  let sampled = 1e9
  let level = 1e9
  meas tran sampled when v(ph1e)=$&half fall=1 td=$&from
  if sampled lt 1e8
    meas tran level find integrator at=$&sampled
  end
  if level gt 1e8
    echo "array deck: no integrator level in period $&n"
    quit 1
  end
  let level_mv = 1e3*level
  echo "integrator_mv_$&n = $&level_mv"
  let n = n + 1
end

* read each pair where it joins bus P, its share at the sampling instant and its sign
let n = 1
while n < 6
  let from = start + n*period
  let joined = 1e9
  let sampled = 1e9
  meas tran joined when v(ph2)=$&half rise=1 td=$&from
  meas tran sampled when v(samp2)=$&half fall=1 td=$&from
  if joined gt 1e8 | sampled gt 1e8
    echo "array deck: no ph2 or sampling edge in period $&n"
    quit 1
  end
  let keep = 1e9
  let compare = 1e9
  let shared = 1e9
  let decided = 1e9
  if n eq 1
    meas tran keep find held1 at=$&joined
  end
  if n eq 2
    meas tran keep find held2 at=$&joined
  end
  if n eq 3
    meas tran keep find held3 at=$&joined
  end
  if n eq 4
    meas tran keep find held4 at=$&joined
  end
  if n eq 5
    meas tran keep find held5 at=$&joined
  end
  if n - 2*floor(n/2) gt 0.5
    meas tran compare find held19 at=$&joined
  else
    meas tran compare find held18 at=$&joined
  end
  meas tran shared find bus at=$&sampled
  let read_at = from + period + 10e-9
  meas tran decided find v(sign) at=$&read_at
  if keep gt 1e8 | compare gt 1e8 | shared gt 1e8 | decided gt 1e8
    echo "array deck: a measure of pair $&n failed"
    quit 1
  end
  let bus_mv = 1e3*shared
  let sign_bit = decided gt half
  let keep_mv = 1e3*keep
  let compare_mv = 1e3*compare
  echo "keep_mv_$&n = $&keep_mv"
  echo "compare_mv_$&n = $&compare_mv"
  echo "bus_mv_$&n = $&bus_mv"
  echo "sign_$&n = $&sign_bit"
  let n = n + 1
end
rusage totalcputime
.endc
.end
