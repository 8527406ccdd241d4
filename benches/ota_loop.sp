integrator loop gain in integrate, hold and reset

* Bias references
vsup vdd 0 {vdd}
iref_n vdd nbias 10u
xrefn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref_p pbias 0 10u
xrefp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Common-mode reference, 20 kOhm Thevenin
rcm1 vdd vcm 40k
rcm2 vcm 0 40k
ccm vcm 0 2p

* One switch state with its loads and a differential current injection
* Large inductors carry the DC operating point only. lfb closes the open summing nodes at DC,
* and lcm presets the CMFB node as if its capacitors had settled.
.subckt loop_state vdd vcm nbias pbias csrc=100f rst=0 ains=0 aino=0
xint vdd 0 in_p in_n out_p out_n vcm nbias pbias irst irstb ph1 ph1b ph2 ph2b integrator
vrst irst 0 {rst*vdd}
vrstb irstb 0 {(1-rst)*vdd}
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
csp in_p 0 {csrc}
csn in_n 0 {csrc}
cbusp in_p 0 60f
cbusn in_n 0 60f
clp out_p 0 125f
cln out_n 0 125f
lfbp out_n in_p 1e12
lfbn out_p in_n 1e12
bcm cmref 0 v = v(xint.rout) + 20*((v(out_p)+v(out_n))/2 - v(vcm))
lcm cmref xint.cmc 1e12
iinsp 0 in_p dc 0 ac {ains}
iinsn in_n 0 dc 0 ac {ains}
iinop 0 out_n dc 0 ac {aino}
iinon out_p 0 dc 0 ac {aino}
.ends loop_state

* Integrate, hold and reset, each injected at the summing nodes and at the outputs
* Cf and the reset switches sit inside the cell, so the loop cannot be cut at a port. The two
* injections give the differential impedance matrix, and from it the return ratio of the OTA.
xis vdd vcm nbias pbias loop_state csrc=100f rst=0 ains=1 aino=0
xio vdd vcm nbias pbias loop_state csrc=100f rst=0 ains=0 aino=1
xhs vdd vcm nbias pbias loop_state csrc=1a rst=0 ains=1 aino=0
xho vdd vcm nbias pbias loop_state csrc=1a rst=0 ains=0 aino=1
xrs vdd vcm nbias pbias loop_state csrc=1a rst=1 ains=1 aino=0
xro vdd vcm nbias pbias loop_state csrc=1a rst=1 ains=0 aino=1

.control
op
echo "operating point done"
* Less the two references and the divider, over six instances
let integrator_ua = (-i(vsup) - 20u - v(vdd)/80k)/6*1e6
print integrator_ua
ac dec 40 10 10g
echo "ac sweep done, reducing two-port data"

* Return ratio of the OTA transconductance from the differential impedance matrix
foreach st i h r
  let z11 = v(x{$st}s.in_p) - v(x{$st}s.in_n)
  let z21 = v(x{$st}s.out_n) - v(x{$st}s.out_p)
  let z12 = v(x{$st}o.in_p) - v(x{$st}o.in_n)
  let z22 = v(x{$st}o.out_n) - v(x{$st}o.out_p)
  let dz = z11*z22 - z12*z21
  let y11 = z22/dz
  let y12 = -z12/dz
  let y21 = -z21/dz
  let y22 = z11/dz
  let gmf = y21 - y12
  let loop_{$st} = gmf*(-y12)/(y11*y22 - y12*y12)
  let loop_{$st}_db = db(loop_{$st})
  let loop_{$st}_ph = 180/pi*cph(loop_{$st})
  let ota_{$st}_db = db(gmf/y22)
end
meas ac fc_integrate when loop_i_db=0 fall=1
meas ac ph_integrate find loop_i_ph at=fc_integrate
meas ac fc_hold when loop_h_db=0 fall=1
meas ac ph_hold find loop_h_ph at=fc_hold
meas ac fc_reset when loop_r_db=0 fall=1
meas ac ph_reset find loop_r_ph at=fc_reset
meas ac fu_integrate when ota_i_db=0 fall=1
meas ac loop_integrate_low_db find loop_i_db at=10
meas ac ota_integrate_low_db find ota_i_db at=10
let pm_integrate = 180 + ph_integrate
let pm_hold = 180 + ph_hold
let pm_reset = 180 + ph_reset
let phase_margin_deg = pm_integrate
if pm_hold < phase_margin_deg
  let phase_margin_deg = pm_hold
end
if pm_reset < phase_margin_deg
  let phase_margin_deg = pm_reset
end
let crossover_integrate_mhz = fc_integrate/1e6
let crossover_hold_mhz = fc_hold/1e6
let crossover_reset_mhz = fc_reset/1e6
let gbw_mhz = fu_integrate/1e6
let dc_gain_db = ota_integrate_low_db
print crossover_integrate_mhz crossover_hold_mhz crossover_reset_mhz
print pm_integrate pm_hold pm_reset
print phase_margin_deg gbw_mhz dc_gain_db
.endc
.end
