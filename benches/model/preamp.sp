Batrel model parameters, preamp response and sampled noise

vdd vdd 0 {vdd}

* hold clk16 high through 50 Ohm so that the array sits in ph1
* The clock gate's latch holds while clk16 is high, so its state is set here.
vclk clk_src 0 {vdd}
rclk clk_src clk16 50
vpd pd_src 0 0
rpd pd_src pd 50
.nodeset v(xclock.xgate.a_642_307#)={vdd} v(xclock.xgate.a_476_413#)=0

* bias the blocks and generate the phases
xbias vdd 0 pd nbias pbias ready vcm th_p th_n bias
xclock vdd 0 clk16 pd nbias pbias ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk clockgen
cready ready 0 5f
clclk lclk 0 10f

* drive the input differentially through 500 Ohm a side
vin src 0 dc 0 ac 1
ep src_p 0 src 0 0.5
en src_n 0 src 0 -0.5
rsp src_p rf_p 500
rsn src_n rf_n 500
xpre vdd 0 rf_p rf_n pre_p pre_n nbias pbias preamp

* load the preamp with the array, keep unit 0 and compare unit 18 writing
xarray vdd 0 pre_p pre_n bus_p bus_n vcm ph1 ph1e ph2
+ 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sc_array

* load the phases as in the receiver, integrator in reset and slicer idle
xsign vdd 0 bus_p bus_n vcm samp2 ph1 strobe 0 0 0 0 vdd sign signb dp dn cmp
csign sign 0 5f
csignb signb 0 5f
xchop vdd 0 bus_p bus_n sum_p sum_n vcm dp dn 0 chopper
xint vdd 0 sum_p sum_n int_p int_n vcm nbias pbias vdd 0 ph1 ph1b ph2 ph2b integrator
xslice vdd 0 int_p int_n th_p th_n vcm ph1 ph1e ph2 strobe 0 0 0 0 0 0 0 0 slice sliceb slicer

* sense the voltage across compare unit 18's capacitors, one side each
* These sources only read the plates, so the noise analysis has a two-node output.
eheld_p held_p 0 xarray.xu18.a_p xarray.xu18.b_p 1
eheld_n held_n 0 xarray.xu18.a_n xarray.xu18.b_n 1

.control
rusage cputime

* check that the operating point is ph1
op
let half = v(vdd)/2
let ph1_state = (v(ph1) gt half) & (v(ph1e) gt half) & (v(ph2) lt half)
if ph1_state eq 0
  echo "preamp deck: the operating point is not ph1"
  quit 1
end
let common = (v(pre_p) + v(pre_n))/2
let threshold = 1e3*(v(th_p) - v(th_n))
echo "preamp_common_v = $&common"
echo "threshold_mv = $&threshold"

* sweep the held response in 1 MHz steps, so that 1 and 20 MHz are points of the sweep
echo "preamp deck: AC sweep in ph1"
ac lin 100 1meg 100meg
let held = v(held_p) - v(held_n)
let held_db = db(held)
let held_deg = 180/pi*cph(held)
let gain_20 = 1e9
let phase_20 = 1e9
let gain_1 = 1e9
let phase_1 = 1e9
meas ac gain_20 find held_db at=20e6
meas ac phase_20 find held_deg at=20e6
meas ac gain_1 find held_db at=1e6
meas ac phase_1 find held_deg at=1e6
if gain_20 gt 1e8 | phase_20 gt 1e8 | gain_1 gt 1e8 | phase_1 gt 1e8
  echo "preamp deck: an AC measure failed"
  quit 1
end
echo "gain_20mhz_db = $&gain_20"
echo "phase_20mhz_deg = $&phase_20"
echo "gain_1mhz_db = $&gain_1"
echo "phase_1mhz_deg = $&phase_1"
wrdata preamp_sweep.txt held_db held_deg
rusage cputime

* integrate the held noise over a band that holds the kT/C of the capacitors
echo "preamp deck: noise from 1 kHz to 10 GHz"
noise v(held_p, held_n) vin dec 10 1k 10g 1
let sample_noise = 1e3*onoise_total
echo "sample_noise_mv = $&sample_noise"

* show that the poly resistors are noisy, the preamp's loads and bias resistors
let loads = onoise_total_r.xpre.xrl_p.rbody^2 + onoise_total_r.xpre.xrl_n.rbody^2
let biasing = onoise_total_r.xpre.xrb_p.rbody^2 + onoise_total_r.xpre.xrb_n.rbody^2
let poly_mv = 1e3*sqrt(loads + biasing)
echo "poly_noise_mv = $&poly_mv"
rusage totalcputime
.endc
.end
