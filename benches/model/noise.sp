Batrel model parameters, comparator noise estimates

vdd vdd 0 {vdd}

* noise bandwidth of the comparator's integration, from the flip run
vband band_level 0 {band}
vpd pd_src 0 0
rpd pd_src pd 50
xbias vdd 0 pd nbias pbias ready vcm th_p th_n bias
cready ready 0 5f

* phases as held levels, changed between the analyses
vph1 ph1_src 0 0
vph1e ph1e_src 0 0
vph2 ph2_src 0 0
vsamp samp_src 0 0
vstrobe strobe_src 0 0
rph1 ph1_src ph1 50
rph1e ph1e_src ph1e 50
rph2 ph2_src ph2 50
rsamp samp_src samp2 50
rstrobe strobe_src strobe 50

* sign comparator sampling a quiet bus P
* The drive is noiseless and stiff so that only the comparator's own sources count. The kT/C of
* bus P belongs to the array's share.
vin in 0 dc 0 ac 1
bbus_p bus_src_p 0 v = v(vcm) + v(in)/2
bbus_n bus_src_n 0 v = v(vcm) - v(in)/2
rbus_p bus_src_p bus_p 10 noisy=0
rbus_n bus_src_n bus_n 10 noisy=0
xsign vdd 0 bus_p bus_n vcm samp2 ph1 strobe 0 0 0 0 vdd sign signb dp dn cmp
csign sign 0 5f
csignb signb 0 5f
cdp dp 0 30f
cdn dn 0 30f

* a second one integrating, its gates held at vcm by a noiseless source
* A strobed StrongARM has no operating point of its own, so its stage nodes are held 0.25 V below
* the supply, the middle of their fall before the latch nfets turn on. The noise current of the
* input pair then flows into the holding sources, and is referred to the gates.
vgate gate 0 dc 0 ac 1
bgate_p gate_src_p 0 v = v(vcm) + v(gate)/2
bgate_n gate_src_n 0 v = v(vcm) - v(gate)/2
rgate_p gate_src_p xdecide.g_p 10 noisy=0
rgate_n gate_src_n xdecide.g_n 10 noisy=0
bstage stage_src 0 v = v(vdd) - 0.25
rstage_p stage_src xdecide.stage_p 10 noisy=0
rstage_n stage_src xdecide.stage_n 10 noisy=0
vstrobe_high strobe_high 0 {vdd}
xdecide vdd 0 bus_p bus_n vcm 0 0 strobe_high 0 0 0 0 vdd decide decideb decide_dp decide_dn cmp
cdecide decide 0 5f
cdecideb decideb 0 5f
cdecide_dp decide_dp 0 30f
cdecide_dn decide_dn 0 30f

* slicer at code 16, tracking and slicing, on a quiet integrator output at the threshold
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
vint level 0 dc 0 ac 1
bint_p int_src_p 0 v = v(vcm) + (v(th_p) - v(th_n) + v(level))/2
bint_n int_src_n 0 v = v(vcm) - (v(th_p) - v(th_n) + v(level))/2
rint_p int_src_p int_p 10 noisy=0
rint_n int_src_n int_n 10 noisy=0
xslice vdd 0 int_p int_n th_p th_n vcm ph1 ph1e ph2 strobe trk slc az
+ clear clear clear clear set slice sliceb slicer
cslice slice 0 5f
csliceb sliceb 0 5f

* sense the top plates' charge as the comparator will see it after the release
* The crossed capacitors move the top plates against the bottom plates by the front end's gain,
* which the control section sets once it is measured.
vfront front_gain 0 0
breleased released 0 v = v(xslice.top_p) - v(xslice.top_n) + v(front_gain)*(v(xslice.bot_p) - v(xslice.bot_n))

.control
rusage cputime
op
let level = v(vdd)
set supply = "$&level"
let level = v(band_level)
set band = "$&level"
let level = v(band_level)/1e6
set band_mhz = "$&level"

* sign comparator sampling bus P, in ph2 before the strobe
* Its gates keep this noise when the input switches open.
alter vsamp dc = $supply
op
echo "noise deck: sign comparator sampling, 1 kHz to 10 GHz at its gates"
noise v(xsign.g_p, xsign.g_n) vin dec 20 1k 10g
let sampled = 1e3*onoise_total
echo "sign_sampled_mv = $&sampled"
alter vsamp dc = 0

* input pair integrating, referred to the gates over the integration's noise bandwidth
echo "noise deck: comparator integrating, 1 kHz to $band_mhz MHz referred to its gates"
op
noise v(xdecide.stage_p, xdecide.stage_n) vgate dec 20 1k $band
let integrating = 1e3*inoise_total
echo "integrating_mv = $&integrating"

* front end's gain from the integrator to the comparator's gates, top plates floating
alter vph1 dc = $supply
op
ac lin 1 1meg 1meg
let front = mag(v(xslice.xcomp.g_p) - v(xslice.xcomp.g_n))/mag(v(int_p) - v(int_n))
echo "slicer_front_gain = $&front"
set front = "$&front"

* slicer top plates released at the ph1e fall, while tracking
* The top plates keep the noise of that instant, less what the bottom plates carried then, since
* the front end moves them with the bottom plates from there on.
alter vfront dc = $front
alter vph1e dc = $supply
op
echo "noise deck: slicer top plates reset, 1 kHz to 10 GHz"
noise v(released) vint dec 20 1k 10g
let released = 1e3*onoise_total
echo "slicer_released_mv = $&released"

* bottom plates on the threshold taps in ph2, up to the strobe
alter vph1 dc = 0
alter vph1e dc = 0
alter vph2 dc = $supply
op
echo "noise deck: slicer comparing, 1 kHz to 10 GHz at its comparator's gates"
noise v(xslice.xcomp.g_p, xslice.xcomp.g_n) vint dec 20 1k 10g
let comparing = 1e3*onoise_total
echo "slicer_comparing_mv = $&comparing"
rusage totalcputime
.endc
.end
