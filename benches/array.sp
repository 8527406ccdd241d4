Batrel sampling array, equal and unequal pairs

.include ../circuits/sc_array.spice

.param period = 62.5n
.param data_mv = 100
.param interferer_gain = 3.98
.param carrier_deg = -16
.param write_at = 50n
.param read_at = 19n

* share scale 2 Cs / (2 Cs + Cp) at ss, tt and ff, from bench sc_array_pair on the extracted array
* (Cs 61.4, 53.0 and 45.5 fF, Cp with the sharing units' plate B 89.0, 87.4 and 85.6 fF)
.param share_scale = {vdd < 1.75 ? 0.580 : (vdd > 1.85 ? 0.515 : 0.548)}
vscale scale_level 0 {share_scale}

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

* carrier flips at the symbol edge, interferer at +12 dB, 500 Ohm a side
* Both tones repeat every 1 us, so pairs 16 to 30 are equal and the flip at 2 us makes 31 to 39 unequal.
vstate state 0 pwl(0 1 2u 1 2.001u -1)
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

* bus P load: sign comparator, chopper and integrator
xsign vdd 0 bus_p bus_n vcm samp2 ph1 strobe 0 0 0 0 vdd sign signb dp dn cmp
csign sign 0 5f
csignb signb 0 5f
vinteg integ_src 0 {vdd}
rinteg integ_src integ 50
xchop vdd 0 bus_p bus_n sum_p sum_n vcm dp dn integ chopper

* integrator behind the chopper, held in reset until the unequal pairs
* The reset opens in the middle of ph1 before pair 31, so the nine unequal steps stay inside its swing.
virst irst_src 0 pwl(0 0 {32*period+16n} 0 {32*period+17n} {vdd})
rirst irst_src irst_n 50
xdirst vdd 0 irst_n irst out_driver
xdirstb vdd 0 irst irstb out_driver
xint vdd 0 sum_p sum_n int_p int_n vcm nbias pbias irst irstb ph1 ph1b ph2 ph2b integrator
cint_p int_p 0 60f
cint_n int_n 0 60f

* solve by KLU, which gave every figure of Sparse 1.3 to four digits in 0.7 of its time at tt
.option klu
.tran 0.1n 2.6u
.save v(vdd) v(vcm) v(bus_p) v(bus_n) v(samp2) v(ph1e) v(ph2) v(strobe) v(scale_level)
+ v(xarray.xu18.a_p) v(xarray.xu18.a_n) v(xarray.xu19.a_p) v(xarray.xu19.a_n)
+ v(xarray.xu18.b_p) v(xarray.xu18.b_n)

.control
run

* levels and the share scale
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran scale find v(scale_level) at=1u
echo "share_scale = $&scale"
let failed = 0

* Each pair's samples are read on the compare unit of its parity. The keep unit written in the
* same period samples the same node through the same switches at the same instant.
let plate18 = v(xarray.xu18.a_p) - v(xarray.xu18.a_n)
let plate19 = v(xarray.xu19.a_p) - v(xarray.xu19.a_n)
let bus = v(bus_p) - v(bus_n)

* compare each pair on bus P with its ideal
echo "array bench: reading pairs 16 to 39 on bus P"
let worst_equal = 0
let worst_unequal = 0
let n = 16
while n < 40
  let edge = n + 2
  let old_edge = n - 14
  let shared = 1e9
  let now = 1e9
  let before = 1e9
  meas tran shared find bus when v(samp2)=$&half fall=$&edge
  if n - 2*floor(n/2) > 0.5
    meas tran now find plate19 when v(ph1e)=$&half fall=$&edge
    meas tran before find plate19 when v(ph1e)=$&half fall=$&old_edge
  else
    meas tran now find plate18 when v(ph1e)=$&half fall=$&edge
    meas tran before find plate18 when v(ph1e)=$&half fall=$&old_edge
  end
  if shared > 1e8 | now > 1e8 | before > 1e8
    let failed = failed + 1
  else
    let ideal = -(now - before)/2*scale
    let bus_mv = shared*1e3
    let ideal_mv = ideal*1e3
    let error_mv = bus_mv - ideal_mv
    echo "bus_mv_$&n = $&bus_mv"
    echo "ideal_mv_$&n = $&ideal_mv"
    if n < 31
      if abs(error_mv) > worst_equal
        let worst_equal = abs(error_mv)
      end
    else
      * pairs near a zero crossing have an ideal near zero and no meaningful share
      if abs(ideal_mv) > 50
        let share = abs(error_mv/ideal_mv)*100
        if share > worst_unequal
          let worst_unequal = share
        end
      end
    end
  end
  let n = n + 1
end

* transfer window and what the integrator leaves on bus P at the end of ph2
echo "array bench: reading the transfers of pairs 31 to 39"
let window = 1e9
let worst_left = 0
let n = 31
while n < 40
  let edge = n + 2
  let strobed = 1e9
  let ended = 1e9
  let shared = 1e9
  meas tran strobed when v(strobe)=$&half rise=$&edge
  meas tran ended when v(ph2)=$&half fall=1 td=$&strobed
  meas tran shared find bus when v(samp2)=$&half fall=$&edge
  if strobed > 1e8 | ended > 1e8 | shared > 1e8
    let failed = failed + 1
  else
    let window = min(window, ended - strobed)
    let before_end = ended - 0.3e-9
    meas tran left find bus at=$&before_end
    if abs(shared) > 0.05
      let worst_left = max(worst_left, abs(left/shared)*100)
    end
  end
  let n = n + 1
end
let window_ns = window*1e9

* plate B of unit 18 while clamped, from 5 ns after the clamp closes
* The first nanoseconds are left out because plate B arrives from bus P and plate A from its short.
let plate_p = v(xarray.xu18.b_p) - v(vcm)
let plate_n = v(xarray.xu18.b_n) - v(vcm)
echo "array bench: reading plate B of unit 18 while clamped"
let swing = 0
let n = 16
while n < 40
  let edge = n + 2
  let closed = 1e9
  let opened = 1e9
  meas tran closed when v(ph1e)=$&half rise=$&edge
  meas tran opened when v(ph1e)=$&half fall=$&edge
  if closed > 1e8 | opened > 1e8
    let failed = failed + 1
  else
    let settled = closed + 5e-9
    let high_p = 1e9
    let low_p = 1e9
    let high_n = 1e9
    let low_n = 1e9
    meas tran high_p max plate_p from=$&settled to=$&opened
    meas tran low_p min plate_p from=$&settled to=$&opened
    meas tran high_n max plate_n from=$&settled to=$&opened
    meas tran low_n min plate_n from=$&settled to=$&opened
    if high_p > 1e8 | low_p > 1e8 | high_n > 1e8 | low_n > 1e8
      let failed = failed + 1
    else
      let swing = max(swing, max(max(abs(high_p), abs(low_p)), max(abs(high_n), abs(low_n))))
    end
  end
  let n = n + 2
end
let swing_mv = swing*1e3

* report only when every measure succeeded
if failed > 0
  echo "array bench: $&failed measures failed, no figures printed"
else
  echo "equal_residue_mv = $&worst_equal"
  echo "unequal_error_pct = $&worst_unequal"
  echo "clamp_swing_mv = $&swing_mv"
  echo "strobe_to_ph2_end_ns = $&window_ns"
  echo "transfer_left_pct = $&worst_left"
end
.endc
.end
