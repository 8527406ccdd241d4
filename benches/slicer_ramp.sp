Batrel slicer offset after a slow supply ramp and after a power-down release
.include ../circuits/slicer.spice
.include ../circuits/logic_io.spice

* Ramp the supply, quasi-static
* A 1 ms ramp with the 16 MHz clock running costs too much CPU, so only the
* part of it near ready runs at the 1 ms rate. The supply rises in about 3 us
* until ready rises, which is late because the bias lags the fast rise. It
* then falls at 10 times the 1 ms rate until ready falls, and rises again at
* the 1 ms rate until ready has risen and the auto-zero is over. Then it runs
* on to vdd in 2 us or less and holds. The bias settles in well under a
* microsecond near ready, so it meets that last rise of ready in the state
* that a whole 1 ms ramp leaves. The logic is reset while ready is low, so
* only the auto-zero after the last rise counts.
* The timer counts microseconds from the last rise of ready, in volts. Every
* later event keys on it, so the schedule follows ready at each corner. The
* flip point search starts settle microseconds after ready.
.param rise_rate = {vdd/4u}
.param seek_rate = {vdd/100u}
.param slow_rate = {vdd/1m}
.param fast_rate = {vdd/5u}
.param fast_at = 1.5
.param settle = 4.5
.param pd_at = {settle + 10.5}
.func up() {v(ready) > 0.5*v(vdd)}
brose 0 rose i = 1m*up()*(v(vdd) > 0.5)*(1 - v(rose))
bfell 0 fell i = 1m*(v(rose) > 0.5)*(1 - up())*(1 - v(fell))
bseen 0 seen i = 1m*(v(fell) > 0.5)*up()*(1 - v(seen))
crose rose 0 1p
cfell fell 0 1p
cseen seen 0 1p
rrose rose 0 1t
rfell fell 0 1t
rseen seen 0 1t
btimer 0 timer i = 1u*(v(seen) > 0.5)
ctimer timer 0 1p
rtimer timer 0 1t
bramp 0 ramp i = 1p*(time > 0)*(v(ramp) < 2.5)*(v(rose) < 0.5 ? rise_rate :
+ (v(fell) < 0.5 ? -seek_rate : (v(timer) > fast_at ? fast_rate : slow_rate)))
cramp ramp 0 1p
rramp ramp 0 1t
bsupply vdd 0 v = min(v(ramp), {vdd})

* Release power-down at full supply for the second case
* pd rises 10.5 us after the search starts, for 0.5 us, with 1 ns edges.
.func edge(t) {min(max((v(timer) - t)/1m, 0), 1)}
bpd pd_src 0 v = v(vdd)*(edge(pd_at) - edge(pd_at + 0.5))
rpd pd_src pd 50

* Drive the clock pin through 50 Ohm with 1 ns edges, from the same supply
vclk_unit clk_unit 0 pulse(0 1 0 1n 1n 30.25n 62.5n)
bclk clk_src 0 v = v(vdd)*v(clk_unit)
rclk clk_src clk16 50

* Wire the blocks as in the receiver
xbias vdd 0 pd nbias pbias ready vcm th_p th_n bias
xclock vdd 0 clk16 pd nbias pbias ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk clockgen
xslice vdd 0 int_p int_n th_p th_n vcm ph1 ph1e ph2 strobe trk slc az t0 t1 t2 t3 t4 slice sliceb slicer
xmux vdd 0 int_p int_n th_p th_n atest test_en test_sel0 test_sel1 testmux

* Co-simulate the logic, each output used here into a transistor out_driver
xlogic slice sign ready pd lclk
+ lock_n dclk_n dout_n trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 az_n slc_n trk_n irst_n integ_n
+ rn19 rn18 rn17 rn16 rn15 rn14 rn13 rn12 rn11 rn10 rn9 rn8 rn7 rn6 rn5 rn4 rn3 rn2 rn1 rn0
+ wn19 wn18 wn17 wn16 wn15 wn14 wn13 wn12 wn11 wn10 wn9 wn8 wn7 wn6 wn5 wn4 wn3 wn2 wn1 wn0
+ logic_io
xdtrk vdd 0 trk_n trk out_driver
xdslc vdd 0 slc_n slc out_driver
xdaz vdd 0 az_n az out_driver
xdt0 vdd 0 trim_n0 t0 out_driver
xdt1 vdd 0 trim_n1 t1 out_driver
xdt2 vdd 0 trim_n2 t2 out_driver
xdt3 vdd 0 trim_n3 t3 out_driver
xdt4 vdd 0 trim_n4 t4 out_driver
xddout vdd 0 dout_n dout out_driver
xddclk vdd 0 dclk_n dclk out_driver
xdlock vdd 0 lock_n lock out_driver

* Hold the sign input low
vsign sign 0 0

* Load the bias like the receiver
* Replicas of the preamp tail (30 units on nbias) and of 30 units on pbias.
vdrain drain 0 0.6
xtail drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
xpload drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=1 ad=52.2 as=52.2 pd=360.6 ps=360.6
cwire_n nbias 0 100f
cwire_p pbias 0 100f
cvcm vcm 0 200f

* Load the phases with the blocks left out
* Gate capacitance of the array's 20 units, the integrator switches and the
* sign comparator, at about 2 fF a micron of width.
cph1 ph1 0 40f
cph1e ph1e 0 50f
cph2 ph2 0 40f
cph1b ph1b 0 6f
cph2b ph2b 0 6f
csamp2 samp2 0 2f
cstrobe strobe 0 20f

* Load the pins and the slicer outputs
vtest test_en 0 0
vsel0 test_sel0 0 0
vsel1 test_sel1 0 0
catest atest 0 2p
cdout dout 0 20f
cdclk dclk 0 20f
clock lock 0 20f
cslice slice 0 5f
csliceb sliceb 0 5f

* Search the flip point, one decision a symbol
* While dclk is low the master takes the next state from dout, and while dclk
* is high the slave copies it, so the state moves once a symbol, at the bit
* clock's rise, about 7 periods before the next tracking period. dout comes
* only from the slicer's compare periods, never from an auto-zero trial.
* Eight steps halve from 16 mV and leave the level within 0.13 mV of the flip
* point. Two more decisions check the answer, 5 mV below it and then 5 mV above
* it. The second follows a 0, so it also fails where the flip point moves by
* more than about 5 mV with the last decision.
.subckt halving dout dclk vdd timer level drive check_high check_low
.param first = 0
.param steps = 8
.param span = 16m
.param margin = 5m
.func low() {v(dclk) < 0.5*v(vdd)}
.func high() {v(dclk) > 0.5*v(vdd)}
.func live() {(v(timer) > first)*(v(next_count) < steps + 2.5)}
.func bit() {v(dout) > 0.5*v(vdd)}
.func move() {(v(count) < steps - 0.5)*span*pwr(2, -v(count))*(bit() ? -1 : 1)}
.func at(k) {abs(v(count) - k) < 0.5}
bnext 0 next i = 1m*low()*(v(level) + move() - v(next))
bnext_count 0 next_count i = 1m*low()*(v(count) + 1 - v(next_count))
bnext_low 0 next_low i = 1m*low()*((at(steps) ? bit() : v(check_low)) - v(next_low))
bnext_high 0 next_high i = 1m*low()*((at(steps + 1) ? bit() : v(check_high)) - v(next_high))
blevel 0 level i = 1m*high()*live()*(v(next) - v(level))
bcount 0 count i = 1m*high()*live()*(v(next_count) - v(count))
bcheck_high 0 check_high i = 1m*high()*live()*(v(next_high) - v(check_high))
bcheck_low 0 check_low i = 1m*high()*live()*(v(next_low) - v(check_low))
bdrive drive 0 v = v(level) - (at(steps) ? margin : 0) + (at(steps + 1) ? margin : 0)
cnext next 0 1p
cnext_count next_count 0 1p
cnext_high next_high 0 1p
cnext_low next_low 0 1p
clevel level 0 1p
ccount count 0 1p
ccheck_high check_high 0 1p
ccheck_low check_low 0 1p
rnext next 0 1t
rnext_count next_count 0 1t
rnext_high next_high 0 1t
rnext_low next_low 0 1t
rlevel level 0 1t
rcount count 0 1t
rcheck_high check_high 0 1t
rcheck_low check_low 0 1t
.ends halving
xramp dout dclk vdd timer ramp_level ramp_drive ramp_high ramp_low halving first={settle}
xfull dout dclk vdd timer full_level full_drive full_high full_low halving first={pd_at + 3}

* Drive the integrator outputs around the ideal threshold
* The OTA holds them a few kOhm behind the 400 fF of Cf, centred on vcm.
bint int_level 0 v = v(vdd)/16 + (v(timer) < pd_at ? v(ramp_drive) : v(full_drive))
bint_p src_p 0 v = v(vcm) + 0.5*v(int_level)
bint_n src_n 0 v = v(vcm) - 0.5*v(int_level)
rint_p src_p int_p 3k
rint_n src_n int_n 3k
cint_p int_p 0 400f
cint_n int_n 0 400f

* Read the trim code
bcode code 0 v = 16*(v(t4) > 0.5*v(vdd)) + 8*(v(t3) > 0.5*v(vdd)) + 4*(v(t2) > 0.5*v(vdd))
+ + 2*(v(t1) > 0.5*v(vdd)) + (v(t0) > 0.5*v(vdd))

.control
set xtrtol=7
save v(vdd) v(timer) v(rose) v(fell) v(seen) v(az) v(code) v(th_p) v(th_n)
save v(xramp.count) v(xfull.count) v(ramp_level) v(full_level) v(ramp_high) v(ramp_low) v(full_high) v(full_low)

* Run the ramp and the release
* The step is held to 0.25 ns, because with longer steps the comparator's
* latch can settle inside a single step. After a release at ss the auto-zero
* ended anywhere from code 2 to 25 with steps of 0.35 to 20 ns, where steps of
* 0.1 and 0.25 ns gave 14 or 15.
* Stop at the last check of the release case, or 80 us after ready.
echo "slicer_ramp: running the ramp and the release"
stop when v(xfull.count) > 9.999
stop when v(timer) > 80
tran 0.25n 1.05m 0 0.25n
echo "slicer_ramp: transient done"

* Find where ready rose first and where it fell
meas tran t_rose when v(rose)=0.5 rise=1
meas tran first_ready_v find v(vdd) at=t_rose
meas tran t_fell when v(fell)=0.5 rise=1
meas tran ready_fall_v find v(vdd) at=t_fell

* Find ready and the first auto-zero on the ramp
meas tran t_ready when v(seen)=0.5 rise=1
meas tran ready_supply_v find v(vdd) at=t_ready
let az_margin = v(az) - 0.5*v(vdd)
meas tran t_az when az_margin=0 rise=1 td=t_ready
meas tran az_supply_v find v(vdd) at=t_az
meas tran t_az_end when az_margin=0 fall=1 td=t_az
meas tran az_end_us find v(timer) at=t_az_end

* Read the ramp case after its checks
meas tran t_ramp_start when v(xramp.count)=0.5 rise=1
meas tran trim_code_at_search find v(code) at=t_ramp_start
meas tran t_ramp_last when v(xramp.count)=9.99 rise=1
let t_ramp_done = t_ramp_last + 100n
let t_ramp_from = t_ramp_last - 2u
meas tran ramp_steps find v(xramp.count) at=$&t_ramp_done
meas tran ramp_flip find v(ramp_level) at=$&t_ramp_done
meas tran ramp_above find v(ramp_high) at=$&t_ramp_done
meas tran ramp_below find v(ramp_low) at=$&t_ramp_done
meas tran ramp_code find v(code) at=$&t_ramp_done
let taps = v(th_p) - v(th_n)
meas tran ramp_taps avg taps from=$&t_ramp_from to=$&t_ramp_done
meas tran supply_v find v(vdd) at=$&t_ramp_done

* Read the release case after its checks
meas tran t_full_done when v(xfull.count)=9.99 rise=1
let t_full_from = t_full_done - 2u
meas tran full_steps find v(xfull.count) at=t_full_done
meas tran full_flip find v(full_level) at=t_full_done
meas tran full_above find v(full_high) at=t_full_done
meas tran full_below find v(full_low) at=t_full_done
meas tran full_code find v(code) at=t_full_done
meas tran full_taps avg taps from=$&t_full_from to=t_full_done

* Report each case whose search ran every step inside its span
* A check decision 5 mV either side of the flip point that goes the wrong way
* leaves flip_check at 0.
let offset_mv = 1000*(supply_v/16 + ramp_flip - ramp_taps)
let offset_full_mv = 1000*(supply_v/16 + full_flip - full_taps)
let threshold_mv = 1000*ramp_taps
let threshold_full_mv = 1000*full_taps
let trim_code = ramp_code
let trim_code_full = full_code
let flip_check = (ramp_above gt 0.5) & (ramp_below lt 0.5)
let flip_check_full = (full_above gt 0.5) & (full_below lt 0.5)
let az_timer_us = az_end_us
* Require the last rise of ready on the slow part and the auto-zero before the fast part
let slow_mv = 1000*(ready_supply_v - ready_fall_v)
if (az_end_us lt 1.5) & (slow_mv gt 0.5)
  print az_supply_v ready_supply_v slow_mv az_timer_us
  if (abs(ramp_steps - 10) lt 0.1) & (abs(ramp_flip) lt 0.03)
    print offset_mv trim_code threshold_mv flip_check
  else
    echo "slicer_ramp: the ramp case's search did not finish inside its span"
  end
else
  echo "slicer_ramp: ready did not rise again on the slow part, or the auto-zero ran into the fast part"
end
if (abs(full_steps - 10) lt 0.1) & (abs(full_flip) lt 0.03)
  print offset_full_mv trim_code_full threshold_full_mv flip_check_full
else
  echo "slicer_ramp: the release case's search did not finish inside its span"
end
rusage totalcputime
.endc
.end
