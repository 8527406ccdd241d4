Batrel bias start-up

* Case A: power-down released at 100 ns on a steady supply, and kept low
va vdd_a 0 {vdd}
vpd_a pd_src_a 0 pulse({vdd} 0 100n 1n 1n 10m 20m)
rpd_a pd_src_a pd_a 50
xa vdd_a 0 pd_a nbias_a pbias_a ready_a vcm_a thp_a thn_a bias

* Case B: supply ramps in 1 us with power-down held low
vb vdd_b 0 pwl(0 0 10n 0 1010n {vdd})
rpd_b pd_b 0 50
xb vdd_b 0 pd_b nbias_b pbias_b ready_b vcm_b thp_b thn_b bias

* Case C: full supply from a forced zero-current state
vc vdd_c 0 {vdd}
rpd_c pd_c 0 50
xc vdd_c 0 pd_c nbias_c pbias_c ready_c vcm_c thp_c thn_c bias
.ic v(nbias_c)=0 v(pbias_c)={vdd} v(xc.ncore)=0 v(xc.pcore)={vdd}

* Case D: supply ramps in 1 ms with power-down held low
* The ramp starts at 2 us, so the supply stays at zero through the run of cases A to C.
vd vdd_d 0 pwl(0 0 2u 0 1.002m {vdd})
rpd_d pd_d 0 50
xd vdd_d 0 pd_d nbias_d pbias_d ready_d vcm_d thp_d thn_d bias

* Load each case like the receiver
vdrain drain 0 0.6
.subckt load vdd nbias pbias ready vcm th_p th_n drain
* Replica preamp tail, 30 units on nbias
vtail drain tail_d 0
xtail tail_d nbias 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
* Replica of 30 units on pbias
vpload pload_d drain 0
xpload pload_d pbias vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=1 ad=52.2 as=52.2 pd=360.6 ps=360.6
* Bias wires
cwire_n nbias 0 100f
cwire_p pbias 0 100f
* Tap loads
cvcm vcm 0 200f
cthp th_p 0 200f
cthn th_n 0 200f
* Logic input and wire
cready ready 0 15f
.ends load
xla vdd_a nbias_a pbias_a ready_a vcm_a thp_a thn_a drain load
xlb vdd_b nbias_b pbias_b ready_b vcm_b thp_b thn_b drain load
xlc vdd_c nbias_c pbias_c ready_c vcm_c thp_c thn_c drain load
xld vdd_d nbias_d pbias_d ready_d vcm_d thp_d thn_d drain load

.control
save v(vdd_a) v(pd_a) v(ready_a) v(vdd_b) i(v.xla.vtail) i(v.xlb.vtail) i(v.xlc.vtail) i(v.xla.vpload) i(v.xlb.vpload) i(v.xlc.vpload) v(vcm_a) v(thp_a) v(thn_a)
save v(vdd_d) v(ready_d) i(v.xld.vtail)
echo "bias_start: running 2 us transient for cases A, B and C"
tran 0.2n 2u 0 0.5n

* Find the reference instants
meas tran vdd_final find v(vdd_a) at=1.99u
let half = vdd_final/2
let ninety = 0.9*vdd_final
meas tran t_pd when v(pd_a)=$&half fall=1
meas tran t_ramp when v(vdd_b)=$&ninety rise=1

* Take final values at the end of the run
meas tran ia_end find i(v.xla.vtail) at=1.99u
meas tran ib_end find i(v.xlb.vtail) at=1.99u
meas tran ic_end find i(v.xlc.vtail) at=1.99u
meas tran pa_end find i(v.xla.vpload) at=1.99u
meas tran pb_end find i(v.xlb.vpload) at=1.99u
meas tran pc_end find i(v.xlc.vpload) at=1.99u

* Find the last exit from the 5 % band of both replicas
let dev_a = abs(i(v.xla.vtail)/ia_end - 1)
let dev_b = abs(i(v.xlb.vtail)/ib_end - 1)
let dev_c = abs(i(v.xlc.vtail)/ic_end - 1)
let pdev_a = abs(i(v.xla.vpload)/pa_end - 1)
let pdev_b = abs(i(v.xlb.vpload)/pb_end - 1)
let pdev_c = abs(i(v.xlc.vpload)/pc_end - 1)
meas tran ta_band when dev_a=0.05 cross=last
meas tran tb_band when dev_b=0.05 cross=last
meas tran tc_band when dev_c=0.05 cross=last
meas tran pa_band when pdev_a=0.05 cross=last
meas tran pb_band when pdev_b=0.05 cross=last
meas tran pc_band when pdev_c=0.05 cross=last
if pa_band > ta_band
  let ta_band = pa_band
end
if pb_band > tb_band
  let tb_band = pb_band
end
if pc_band > tc_band
  let tc_band = pc_band
end

* Report case A from the power-down fall
let settle_a_ns = (ta_band - t_pd)*1e9
print settle_a_ns
let t62 = t_pd + 62.5n
let t125 = t_pd + 125n
let t188 = t_pd + 187.5n
meas tran tail_62 find i(v.xla.vtail) at=$&t62
meas tran tail_125 find i(v.xla.vtail) at=$&t125
meas tran tail_188 find i(v.xla.vtail) at=$&t188
let tail_ua_at_62ns = tail_62*1e6
let tail_ua_at_125ns = tail_125*1e6
let tail_ua_at_188ns = tail_188*1e6
let tail_ua_final = ia_end*1e6
let pload_ua_final = pa_end*1e6
print tail_ua_at_62ns tail_ua_at_125ns tail_ua_at_188ns tail_ua_final pload_ua_final
meas tran t_ready when v(ready_a)=$&half rise=1
let ready_ns = (t_ready - t_pd)*1e9
print ready_ns

* Report the tail at the first array write, eight clock periods after ready
let t_write = t_ready + 500n
meas tran tail_write find i(v.xla.vtail) at=$&t_write
let tail_error_pct_at_first_write = 100*(tail_write/ia_end - 1)
print tail_error_pct_at_first_write

* Report case B from 90 % of the supply ramp
* A current already settled when the supply crosses 90 % counts as zero.
let settle_b_ns = (tb_band - t_ramp)*1e9
if settle_b_ns < 0
  let settle_b_ns = 0
end
print settle_b_ns

* Report case C from the release of the forced state
let settle_c_ns = tc_band*1e9
print settle_c_ns
meas tran tail_c_1ns find i(v.xlc.vtail) at=1n
meas tran tail_c_5ns find i(v.xlc.vtail) at=5n
let tail_c_ua_at_1ns = tail_c_1ns*1e6
let tail_c_ua_at_5ns = tail_c_5ns*1e6
print tail_c_ua_at_1ns tail_c_ua_at_5ns

* Report the worst case
let settle_ns = settle_a_ns
if settle_b_ns > settle_ns
  let settle_ns = settle_b_ns
end
if settle_c_ns > settle_ns
  let settle_ns = settle_c_ns
end
print settle_ns

* Check the ladder at the end
meas tran vcm_end find v(vcm_a) at=1.99u
meas tran thp_end find v(thp_a) at=1.99u
meas tran thn_end find v(thn_a) at=1.99u

* Run case D on its own, with cases A to C settled
* The step is free to grow to 2 us while nothing moves. With a 0.2 us limit the
* supply at ready moved by 0.5 mV and the tail error there by 0.15 points at ss.
echo "bias_start: running 1.022 ms transient for case D"
tran 1u 1.022m 0 2u

* Find where ready rises against half the supply
* The last rise counts, because the logic leaves reset only after it.
let ready_margin = v(ready_d) - 0.5*v(vdd_d)
meas tran t_ready_d when ready_margin=0 rise=last
meas tran ramp_ready_v find v(vdd_d) at=t_ready_d

* Compare the tail with its value after the hold
meas tran tail_d_ready find i(v.xld.vtail) at=t_ready_d
meas tran tail_d_top find i(v.xld.vtail) at=1.002m
meas tran tail_d_end find i(v.xld.vtail) at=1.02m
let ramp_tail_error_pct_at_ready = 100*(tail_d_ready/tail_d_end - 1)
let ramp_tail_error_pct_at_end = 100*(tail_d_top/tail_d_end - 1)
print ramp_tail_error_pct_at_ready ramp_tail_error_pct_at_end
rusage totalcputime
.endc

.end
