slicer_memory: a decision near the threshold after a full-scale one
.include ../circuits/slicer.spice

* Supplies, ladder taps and vcm from the bias cell
vsupply vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 50
xbias vdd 0 pd nbias pbias ready vcm th_p th_n bias
cnbias nbias 0 50f
cpbias pbias 0 50f
cready ready 0 5f

* Clocks at 16 MHz, 50 Ohm and 1 ns edges, timed as in the receiver
.param period = 62.5n
vph1e ph1e_src 0 pulse(0 {vdd} 0.5n 1n 1n 26.5n 62.5n)
vph1 ph1_src 0 pulse(0 {vdd} 1n 1n 1n 28n 62.5n)
vph2 ph2_src 0 pulse(0 {vdd} 32n 1n 1n 28n 62.5n)
vstrobe strobe_src 0 pulse(0 {vdd} 48n 1n 1n 12n 62.5n)
rph1e ph1e_src ph1e 50
rph1 ph1_src ph1 50
rph2 ph2_src ph2 50
rstrobe strobe_src strobe 50

* Sequence as the logic gives it, through its output drivers
* Period p sits in window slot (p + 13) mod 16, so decisions fall in periods 2, 18, 34 and 50,
* each tracked in ph1 and compared in ph2 of slot 15, with the trim check in slot 7 between.
* trk moves in the middle of ph2, slc and az in the middle of ph1. The drivers invert.
.func start(k) {k*period}
vtrk trk_n 0 pwl(0 {vdd}
+ {start(1)+47n} {vdd} {start(1)+48n} 0 {start(2)+47n} 0 {start(2)+48n} {vdd}
+ {start(17)+47n} {vdd} {start(17)+48n} 0 {start(18)+47n} 0 {start(18)+48n} {vdd}
+ {start(33)+47n} {vdd} {start(33)+48n} 0 {start(34)+47n} 0 {start(34)+48n} {vdd}
+ {start(49)+47n} {vdd} {start(49)+48n} 0 {start(50)+47n} 0 {start(50)+48n} {vdd})
vslc slc_n 0 pwl(0 {vdd}
+ {start(2)+16n} {vdd} {start(2)+17n} 0 {start(3)+16n} 0 {start(3)+17n} {vdd}
+ {start(18)+16n} {vdd} {start(18)+17n} 0 {start(19)+16n} 0 {start(19)+17n} {vdd}
+ {start(34)+16n} {vdd} {start(34)+17n} 0 {start(35)+16n} 0 {start(35)+17n} {vdd}
+ {start(50)+16n} {vdd} {start(50)+17n} 0 {start(51)+16n} 0 {start(51)+17n} {vdd})
vaz az_n 0 pwl(0 {vdd}
+ {start(10)+16n} {vdd} {start(10)+17n} 0 {start(11)+16n} 0 {start(11)+17n} {vdd}
+ {start(26)+16n} {vdd} {start(26)+17n} 0 {start(27)+16n} 0 {start(27)+17n} {vdd}
+ {start(42)+16n} {vdd} {start(42)+17n} 0 {start(43)+16n} 0 {start(43)+17n} {vdd})
xdtrk vdd 0 trk_n trk out_driver
xdslc vdd 0 slc_n slc out_driver
xdaz vdd 0 az_n az out_driver

* Trim at the mid code
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
xdt0 vdd 0 code_high t0 out_driver
xdt1 vdd 0 code_high t1 out_driver
xdt2 vdd 0 code_high t2 out_driver
xdt3 vdd 0 code_high t3 out_driver
xdt4 vdd 0 code_low t4 out_driver

* Integrator levels, one a window
* A full-scale 1 is the level that 300 mV of data gives at ss (int_p 1.43 V, int_n 0.45 V at
* 1.7 V), scaled with the supply. Each level is reached at the end of ph1 in slot 14 and held
* through the track, and the integrator resets in slot 0 and ramps over slots 1 to 14.
.param full_high = {1.43*vdd/1.7}
.param full_low = {0.45*vdd/1.7}
.param below_p = {vdd/2 + (vdd/16 - 20m)/2}
.param below_n = {vdd/2 - (vdd/16 - 20m)/2}
.param above_p = {vdd/2 + (vdd/16 + 20m)/2}
.param above_n = {vdd/2 - (vdd/16 + 20m)/2}
vint_p src_p 0 pwl(0 {full_high}
+ {start(3)+2n} {full_high} {start(3)+5n} {vdd/2} {start(4)} {vdd/2} {start(17)+30n} {below_p}
+ {start(19)+2n} {below_p} {start(19)+5n} {vdd/2} {start(20)} {vdd/2} {start(33)+30n} {full_low}
+ {start(35)+2n} {full_low} {start(35)+5n} {vdd/2} {start(36)} {vdd/2} {start(49)+30n} {above_p})
vint_n src_n 0 pwl(0 {full_low}
+ {start(3)+2n} {full_low} {start(3)+5n} {vdd/2} {start(4)} {vdd/2} {start(17)+30n} {below_n}
+ {start(19)+2n} {below_n} {start(19)+5n} {vdd/2} {start(20)} {vdd/2} {start(33)+30n} {full_high}
+ {start(35)+2n} {full_high} {start(35)+5n} {vdd/2} {start(36)} {vdd/2} {start(49)+30n} {above_n})

* Drive the slicer as the OTA would, a few kOhm behind the 400 fF of Cf
rint_p src_p int_p 3k
rint_n src_n int_n 3k
cf_p int_p 0 400f
cf_n int_n 0 400f

xslice vdd 0 int_p int_n th_p th_n vcm ph1 ph1e ph2 strobe trk slc az t0 t1 t2 t3 t4 q qb slicer

* Load q and qb with the logic input and wire
cq q 0 5f
cqb qb 0 5f

.save v(vdd) v(ph1e) v(q) v(vcm) v(th_p) v(th_n) v(xslice.top_p) v(xslice.top_n)

* tighten the tolerance for millivolt residues
.options reltol=1e-4
.tran 0.1n 3212.5n 0 0.5n

.control
run
let supply = 1e9
meas tran supply find v(vdd) at=10n
let half = supply/2
let failed = 0
if supply > 1e8
  let failed = failed + 1
end

* Read each decision in slot 0, after its strobe and before the next one
echo "slicer_memory: reading the four decisions"
let read_one_first = 3*62.5e-9 + 20e-9
let read_one_second = 19*62.5e-9 + 20e-9
let read_zero_first = 35*62.5e-9 + 20e-9
let read_zero_second = 51*62.5e-9 + 20e-9
let q_one_first = 1e9
let q_one_second = 1e9
let q_zero_first = 1e9
let q_zero_second = 1e9
meas tran q_one_first find v(q) at=$&read_one_first
meas tran q_one_second find v(q) at=$&read_one_second
meas tran q_zero_first find v(q) at=$&read_zero_first
meas tran q_zero_second find v(q) at=$&read_zero_second
if q_one_first > 1e8 | q_one_second > 1e8 | q_zero_first > 1e8 | q_zero_second > 1e8
  let failed = failed + 1
end
let one_first = q_one_first gt half
let one_second = q_one_second gt half
let zero_first = q_zero_first gt half
let zero_second = q_zero_second gt half
let wrong = (1 - one_first) + one_second + zero_first + (1 - zero_second)

* Read the top plates at the ph1e fall that ends each second track
* ph1e falls once a period from period 0, so the second tracks end at falls 19 and 51.
echo "slicer_memory: reading the top plates where the second tracks are released"
let top = v(xslice.top_p) - v(xslice.top_n)
let top_p = v(xslice.top_p) - v(vcm)
let top_n = v(xslice.top_n) - v(vcm)
let taps = v(th_p) - v(th_n)
let one_residue = 1e9
let one_residue_p = 1e9
let one_residue_n = 1e9
let zero_residue = 1e9
let zero_residue_p = 1e9
let zero_residue_n = 1e9
meas tran one_residue find top when v(ph1e)=$&half fall=19
meas tran one_residue_p find top_p when v(ph1e)=$&half fall=19
meas tran one_residue_n find top_n when v(ph1e)=$&half fall=19
let threshold = 1e9
meas tran threshold find taps when v(ph1e)=$&half fall=19
meas tran zero_residue find top when v(ph1e)=$&half fall=51
meas tran zero_residue_p find top_p when v(ph1e)=$&half fall=51
meas tran zero_residue_n find top_n when v(ph1e)=$&half fall=51
if one_residue > 1e8 | one_residue_p > 1e8 | one_residue_n > 1e8 | threshold > 1e8
  let failed = failed + 1
end
if zero_residue > 1e8 | zero_residue_p > 1e8 | zero_residue_n > 1e8
  let failed = failed + 1
end

* Keep the larger differential residue with its sign
let one_residue_mv = 1e3*one_residue
let one_residue_p_mv = 1e3*one_residue_p
let one_residue_n_mv = 1e3*one_residue_n
let zero_residue_mv = 1e3*zero_residue
let zero_residue_p_mv = 1e3*zero_residue_p
let zero_residue_n_mv = 1e3*zero_residue_n
let threshold_mv = 1e3*threshold
let residue_worst_mv = one_residue_mv
if abs(zero_residue_mv) gt abs(one_residue_mv)
  let residue_worst_mv = zero_residue_mv
end

* Report only when every measure succeeded
if failed > 0
  echo "slicer_memory: $&failed groups of measures failed, no figures printed"
else
  echo "one_first_decision = $&one_first"
  echo "one_second_decision = $&one_second"
  echo "zero_first_decision = $&zero_first"
  echo "zero_second_decision = $&zero_second"
  echo "wrong_decisions = $&wrong"
  echo "threshold_mv = $&threshold_mv"
  echo "one_residue_mv = $&one_residue_mv"
  echo "one_residue_p_mv = $&one_residue_p_mv"
  echo "one_residue_n_mv = $&one_residue_n_mv"
  echo "zero_residue_mv = $&zero_residue_mv"
  echo "zero_residue_p_mv = $&zero_residue_p_mv"
  echo "zero_residue_n_mv = $&zero_residue_n_mv"
  echo "residue_worst_mv = $&residue_worst_mv"
end
.endc
.end
