Batrel array, integrator and sign comparator over a 0 and a 1 at 30 mV

.include ../circuits/sc_array.spice

.param period = 62.5n
.param data_mv = 30
.param interferer_gain = 3.98
.param write_at = 50n
.param read_at = 19n

* carrier phase for samples on zero crossings at ss, ff and tt
* The receiver rig's values hold for a clock that starts 12.5 ns after enable, a quarter of a
* carrier period. This clock starts at 0, so the same sampled phase is 90 degrees on. The deck
* prints carrier_off_deg to show how near the zero crossings the samples fall.
.param carrier_deg = {vdd < 1.75 ? -22 : (vdd > 1.85 ? -48 : -38)}

vdd vdd 0 {vdd}

* clock through 50 Ohm, power-down held low
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 30.25n {period})
rclk clk_src clk16 50
vpd pd_src 0 0
rpd pd_src pd 50

xbias vdd 0 pd nbias pbias ready vcm th_p th_n bias
xclock vdd 0 clk16 pd nbias pbias ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk clockgen
cready ready 0 5f
clclk lclk 0 10f

* samples 0 to 15 are the reference, 16 to 31 repeat them (a 0) and 32 to 47 are flipped (a 1)
* Both tones repeat every 1 us, so the pairs of the 0 differ only by the circuit. The carrier flips
* between samples 31 and 32, taken at the ph1e falls of periods 31 and 32 (period n starts at (n+1)T).
vstate state 0 pwl(0 1 {33*period} 1 {33*period+1n} -1)
bdata data 0 v = {data_mv*1e-3}*v(state)*sin(2*pi*20e6*time + {carrier_deg}*pi/180)
+ + {interferer_gain*data_mv*1e-3}*cos(2*pi*1e6*time)
ep src_p 0 data 0 0.5
en src_n 0 data 0 -0.5
rsp src_p rf_p 500
rsn src_n rf_n 500
xpre vdd 0 rf_p rf_n pre_p pre_n nbias pbias preamp

* keep selects, each repeating every 18 periods
* Period n starts at (n+1)T. Write selects change in the middle of ph2 and read selects in the
* middle of ph1, at least 14 ns from any phase edge.
vw0 w0_src 0 pulse({vdd} 0 {0*period+write_at} 1n 1n {period-1n} {18*period})
vw1 w1_src 0 pulse({vdd} 0 {1*period+write_at} 1n 1n {period-1n} {18*period})
vw2 w2_src 0 pulse({vdd} 0 {2*period+write_at} 1n 1n {period-1n} {18*period})
vw3 w3_src 0 pulse({vdd} 0 {3*period+write_at} 1n 1n {period-1n} {18*period})
vw4 w4_src 0 pulse({vdd} 0 {4*period+write_at} 1n 1n {period-1n} {18*period})
vw5 w5_src 0 pulse({vdd} 0 {5*period+write_at} 1n 1n {period-1n} {18*period})
vw6 w6_src 0 pulse({vdd} 0 {6*period+write_at} 1n 1n {period-1n} {18*period})
vw7 w7_src 0 pulse({vdd} 0 {7*period+write_at} 1n 1n {period-1n} {18*period})
vw8 w8_src 0 pulse({vdd} 0 {8*period+write_at} 1n 1n {period-1n} {18*period})
vw9 w9_src 0 pulse({vdd} 0 {9*period+write_at} 1n 1n {period-1n} {18*period})
vw10 w10_src 0 pulse({vdd} 0 {10*period+write_at} 1n 1n {period-1n} {18*period})
vw11 w11_src 0 pulse({vdd} 0 {11*period+write_at} 1n 1n {period-1n} {18*period})
vw12 w12_src 0 pulse({vdd} 0 {12*period+write_at} 1n 1n {period-1n} {18*period})
vw13 w13_src 0 pulse({vdd} 0 {13*period+write_at} 1n 1n {period-1n} {18*period})
vw14 w14_src 0 pulse({vdd} 0 {14*period+write_at} 1n 1n {period-1n} {18*period})
vw15 w15_src 0 pulse({vdd} 0 {15*period+write_at} 1n 1n {period-1n} {18*period})
vw16 w16_src 0 pulse({vdd} 0 {16*period+write_at} 1n 1n {period-1n} {18*period})
vw17 w17_src 0 pulse({vdd} 0 {17*period+write_at} 1n 1n {period-1n} {18*period})
vr0 r0_src 0 pulse({vdd} 0 {17*period+read_at} 1n 1n {period-1n} {18*period})
vr1 r1_src 0 pulse({vdd} 0 {18*period+read_at} 1n 1n {period-1n} {18*period})
vr2 r2_src 0 pulse({vdd} 0 {19*period+read_at} 1n 1n {period-1n} {18*period})
vr3 r3_src 0 pulse({vdd} 0 {20*period+read_at} 1n 1n {period-1n} {18*period})
vr4 r4_src 0 pulse({vdd} 0 {21*period+read_at} 1n 1n {period-1n} {18*period})
vr5 r5_src 0 pulse({vdd} 0 {22*period+read_at} 1n 1n {period-1n} {18*period})
vr6 r6_src 0 pulse({vdd} 0 {23*period+read_at} 1n 1n {period-1n} {18*period})
vr7 r7_src 0 pulse({vdd} 0 {24*period+read_at} 1n 1n {period-1n} {18*period})
vr8 r8_src 0 pulse({vdd} 0 {25*period+read_at} 1n 1n {period-1n} {18*period})
vr9 r9_src 0 pulse({vdd} 0 {26*period+read_at} 1n 1n {period-1n} {18*period})
vr10 r10_src 0 pulse({vdd} 0 {27*period+read_at} 1n 1n {period-1n} {18*period})
vr11 r11_src 0 pulse({vdd} 0 {28*period+read_at} 1n 1n {period-1n} {18*period})
vr12 r12_src 0 pulse({vdd} 0 {29*period+read_at} 1n 1n {period-1n} {18*period})
vr13 r13_src 0 pulse({vdd} 0 {30*period+read_at} 1n 1n {period-1n} {18*period})
vr14 r14_src 0 pulse({vdd} 0 {31*period+read_at} 1n 1n {period-1n} {18*period})
vr15 r15_src 0 pulse({vdd} 0 {32*period+read_at} 1n 1n {period-1n} {18*period})
vr16 r16_src 0 pulse({vdd} 0 {33*period+read_at} 1n 1n {period-1n} {18*period})
vr17 r17_src 0 pulse({vdd} 0 {34*period+read_at} 1n 1n {period-1n} {18*period})

* compare selects, even periods to unit 18 and odd ones to unit 19
vw18 w18_src 0 pulse({vdd} 0 {write_at} 1n 1n {period-1n} {2*period})
vw19 w19_src 0 pulse({vdd} 0 {period+write_at} 1n 1n {period-1n} {2*period})
vr18 r18_src 0 pulse({vdd} 0 {period+read_at} 1n 1n {period-1n} {2*period})
vr19 r19_src 0 pulse({vdd} 0 {2*period+read_at} 1n 1n {period-1n} {2*period})

* 50 Ohm into every select
rw0 w0_src wn0 50
rw1 w1_src wn1 50
rw2 w2_src wn2 50
rw3 w3_src wn3 50
rw4 w4_src wn4 50
rw5 w5_src wn5 50
rw6 w6_src wn6 50
rw7 w7_src wn7 50
rw8 w8_src wn8 50
rw9 w9_src wn9 50
rw10 w10_src wn10 50
rw11 w11_src wn11 50
rw12 w12_src wn12 50
rw13 w13_src wn13 50
rw14 w14_src wn14 50
rw15 w15_src wn15 50
rw16 w16_src wn16 50
rw17 w17_src wn17 50
rw18 w18_src wn18 50
rw19 w19_src wn19 50
rr0 r0_src rn0 50
rr1 r1_src rn1 50
rr2 r2_src rn2 50
rr3 r3_src rn3 50
rr4 r4_src rn4 50
rr5 r5_src rn5 50
rr6 r6_src rn6 50
rr7 r7_src rn7 50
rr8 r8_src rn8 50
rr9 r9_src rn9 50
rr10 r10_src rn10 50
rr11 r11_src rn11 50
rr12 r12_src rn12 50
rr13 r13_src rn13 50
rr14 r14_src rn14 50
rr15 r15_src rn15 50
rr16 r16_src rn16 50
rr17 r17_src rn17 50
rr18 r18_src rn18 50
rr19 r19_src rn19 50

xarray vdd 0 pre_p pre_n bus_p bus_n vcm ph1 ph1e ph2
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 sc_array

* sign comparator, chopper and integrator as in the receiver
xsign vdd 0 bus_p bus_n vcm samp2 ph1 strobe 0 0 0 0 vdd sign signb dp dn cmp
csign sign 0 5f
csignb signb 0 5f
xchop vdd 0 bus_p bus_n sum_p sum_n vcm dp dn integ chopper
xint vdd 0 sum_p sum_n int_p int_n vcm nbias pbias irst irstb ph1 ph1b ph2 ph2b integrator
cint_p int_p 0 60f
cint_n int_n 0 60f

* integrate pairs 17 to 30 and 33 to 46, the guard pairs of each window dumped
* Like the read selects, integ moves in the middle of ph1, and pair n moves onto Cf in ph2 of period n.
vinteg integ_src 0 pwl(0 0 {18*period+read_at} 0 {18*period+read_at+1n} {vdd}
+ {32*period+read_at} {vdd} {32*period+read_at+1n} 0 {34*period+read_at} 0 {34*period+read_at+1n} {vdd}
+ {48*period+read_at} {vdd} {48*period+read_at+1n} 0)
rinteg integ_src integ 50

* integrator reset, open from the middle of ph1 of periods 17 and 33 to the middle of ph2 of 31
virst irst_src 0 pwl(0 0 {18*period+16n} 0 {18*period+17n} {vdd} {32*period+write_at} {vdd}
+ {32*period+write_at+1n} 0 {34*period+16n} 0 {34*period+17n} {vdd})
rirst irst_src irst_n 50
xdirst vdd 0 irst_n irst out_driver
xdirstb vdd 0 irst irstb out_driver

* integrate by Gear's method and solve by KLU, as the receiver rig does
.option method=gear
.option klu

.control
save v(vdd) v(bus_p) v(bus_n) v(samp2) v(ph1e) v(int_p) v(int_n) v(th_p) v(th_n)
echo "array_mismatch: running 3.06 us"
tran 1n 3.06u
echo "array_mismatch: transient done"
rusage time

* take each window's level at the ph1e fall after its last integrated pair
meas tran supply find v(vdd) at=1u
let half = supply/2
let level = v(int_p) - v(int_n)
let taps = v(th_p) - v(th_n)
meas tran zero_level find level when v(ph1e)=$&half fall=33
meas tran one_level find level when v(ph1e)=$&half fall=49
meas tran threshold find taps when v(ph1e)=$&half fall=49
let zero_level_mv = 1000*zero_level
let one_level_mv = 1000*one_level
let threshold_mv = 1000*threshold
let zero_margin_mv = threshold_mv - zero_level_mv
let one_margin_mv = one_level_mv - threshold_mv
echo "zero_level_mv = $&zero_level_mv"
echo "one_level_mv = $&one_level_mv"
echo "threshold_mv = $&threshold_mv"
echo "zero_margin_mv = $&zero_margin_mv"
echo "one_margin_mv = $&one_margin_mv"

* check the carrier placement on the 1's pairs
* On zero crossings the shared pairs alternate between near zero and a peak, and the angle off the
* crossings is atan(zero/peak).
let bus = v(bus_p) - v(bus_n)
let even = 0
let odd = 0
let n = 33
while n < 47
  let edge = n + 2
  meas tran shared find bus when v(samp2)=$&half fall=$&edge
  if n - 2*floor(n/2) > 0.5
    let odd = odd + abs(shared)
  else
    let even = even + abs(shared)
  end
  let n = n + 1
end
let carrier_off_deg = 180/pi*atan(min(even, odd)/max(even, odd))
echo "carrier_off_deg = $&carrier_off_deg"
.endc
.end
