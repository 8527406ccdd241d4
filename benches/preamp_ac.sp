Batrel preamp response into the array, and the sampling instant

.include ../circuits/sc_array.spice
.include ../circuits/slicer.spice

vdd vdd 0 {vdd}

* drive the clock through 50 Ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clk_src clk16 50
vpd pd_src 0 0
rpd pd_src pd 50

* bias the blocks and generate the phases
xbias vdd 0 pd nbias pbias ready vcm th_p th_n bias
xclock vdd 0 clk16 pd nbias pbias ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk clockgen

* The clock gate's latch holds while clk16 is high, so its state for the AC sweep is set here.
.nodeset v(xclock.xgate.a_642_307#)={vdd} v(xclock.xgate.a_476_413#)=0

* drive the input differentially through 500 Ohm a side
vin src 0 dc 0 ac 1
ep src_p 0 src 0 0.5
en src_n 0 src 0 -0.5
rsp src_p rf_p 500
rsn src_n rf_n 500
xpre vdd 0 rf_p rf_n pre_p pre_n nbias pbias preamp

* load the preamp with the array, one keep and one compare unit writing as in every ph1
xarray vdd 0 pre_p pre_n bus_p bus_n vcm ph1 ph1e ph2
+ 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sc_array

* load the phases as in the receiver, with the logic's outputs idle
* The integrator is held in reset and the slicer neither tracks nor compares.
xsign vdd 0 bus_p bus_n vcm samp2 ph1 strobe 0 0 0 0 vdd sign signb dp dn cmp
xchop vdd 0 bus_p bus_n sum_p sum_n vcm dp dn 0 chopper
xint vdd 0 sum_p sum_n int_p int_n vcm nbias pbias vdd 0 ph1 ph1b ph2 ph2b integrator
xslice vdd 0 int_p int_n th_p th_n vcm ph1 ph1e ph2 strobe 0 0 0 0 0 0 0 0 slice sliceb slicer

.control
rusage cputime
save v(vdd) v(clk16) v(ph1) v(ph1e) v(ph2) v(pre_p) v(pre_n)
save v(xarray.xu18.a_p) v(xarray.xu18.b_p) v(xarray.xu18.a_n) v(xarray.xu18.b_n)

* time the ph1e fall in the first period
* The transient starts from the operating point with clk16 low, and the first period's ph1e fall
* matched the second's within 1 ps at ss and ff.
echo "preamp_ac: transient over the first ph1"
tran 0.1n 40n
rusage cputime
let half = v(vdd)[0]/2
let edge = -1
let sampled = -1
meas tran edge when v(clk16)=$&half rise=1
meas tran sampled when v(ph1e)=$&half fall=1 td=$&edge
if edge gt 0 & sampled gt edge
  let delay_ns = (sampled - edge)*1e9
  echo "sampling_delay_ns = $&delay_ns"
else
  echo "preamp_ac: no ph1e fall found, no sampling delay printed"
end

* hold clk16 high so that the array samples at the operating point
let supply = v(vdd)[0]
alter vclk dc = $&supply
set ph1_ok = 0
op
let half = v(vdd)/2
let ph1_state = (v(ph1) gt half) & (v(ph1e) gt half) & (v(ph2) lt half)
set ph1_ok = "$&ph1_state"

* sweep the preamp into the sampling units
echo "preamp_ac: AC sweep in ph1"
ac dec 50 100k 500meg
rusage cputime
let gain = v(pre_p) - v(pre_n)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
let gain_20 = 1e9
let phase_20 = 1e9
let gain_1 = 1e9
let peak = 1e9
let peak_at = 1e9
let low_corner = 1e9
meas ac gain_20 find gain_db at=20e6
meas ac phase_20 find phase_deg at=20e6

* take the phase across compare unit 18's capacitors, plate A minus plate B
let held = (v(xarray.xu18.a_p) - v(xarray.xu18.b_p)) - (v(xarray.xu18.a_n) - v(xarray.xu18.b_n))
let held_deg = 180/pi*cph(held)
let held_20 = 1e9
meas ac held_20 find held_deg at=20e6
meas ac gain_1 find gain_db at=1e6
meas ac peak max gain_db
meas ac peak_at max_at gain_db
let corner_level = peak - 3
meas ac low_corner when gain_db=$&corner_level rise=1

* report only from the ph1 state and measures that succeeded
if $ph1_ok eq 0
  echo "preamp_ac: the operating point is not ph1, no AC figures printed"
else
  if gain_20 gt 1e8 | phase_20 gt 1e8 | gain_1 gt 1e8 | peak gt 1e8 | low_corner gt 1e8 | held_20 gt 1e8
    echo "preamp_ac: an AC measure failed, no AC figures printed"
  else
    let peak_mhz = peak_at/1e6
    echo "preamp_ac: passband peak $&peak dB at $&peak_mhz MHz"
    let corner_mhz = low_corner/1e6
    let rejection = gain_20 - gain_1
    echo "gain_20mhz_db = $&gain_20"
    echo "phase_20mhz_deg = $&phase_20"
    echo "sampled_phase_20mhz_deg = $&held_20"
    echo "highpass_corner_mhz = $&corner_mhz"
    echo "rejection_1mhz_db = $&rejection"
  end
end
rusage totalcputime
.endc
.end
