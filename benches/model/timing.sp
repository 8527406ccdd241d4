Batrel model parameters, start-up and clock timing

.param period = 62.5n
.param start = 12.5n

vdd vdd 0 {vdd}

* enable at t = 0 and the clock 12.5 ns later, each through 50 Ohm with 1 ns edges
vpd pd_src 0 pwl(0 {vdd} 1n 0)
rpd pd_src pd 50
vclk clk_src 0 pulse(0 {vdd} {start} 1n 1n 30.25n {period})
rclk clk_src clk16 50

xbias vdd 0 pd nbias pbias ready vcm th_p th_n bias
xclock vdd 0 clk16 pd nbias pbias ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk clockgen

* ready and lclk into the logic's synchroniser
cready ready 0 5f
clclk lclk 0 10f

* the preamp on a quiet input, into the array with keep unit 0 and compare unit 18 writing
vin src 0 0
rsp src rf_p 500
rsn src rf_n 500
xpre vdd 0 rf_p rf_n pre_p pre_n nbias pbias preamp
xarray vdd 0 pre_p pre_n bus_p bus_n vcm ph1 ph1e ph2
+ 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sc_array

* the rest of the phases' load, integrator in reset and slicer idle
xsign vdd 0 bus_p bus_n vcm samp2 ph1 strobe 0 0 0 0 vdd sign signb dp dn cmp
csign sign 0 5f
csignb signb 0 5f
xchop vdd 0 bus_p bus_n sum_p sum_n vcm dp dn 0 chopper
xint vdd 0 sum_p sum_n int_p int_n vcm nbias pbias vdd 0 ph1 ph1b ph2 ph2b integrator
xslice vdd 0 int_p int_n th_p th_n vcm ph1 ph1e ph2 strobe 0 0 0 0 0 0 0 0 slice sliceb slicer

* solve by KLU
.option klu
.tran 0.25n {start + 3*period}
.save v(vdd) v(pd) v(ready) v(clk16) v(lclk) v(ph1e) v(strobe)

.control
rusage cputime
echo "timing deck: transient from enable"
run
rusage cputime
let half = v(vdd)[0]/2

* ready from the pd fall
let released = 1e9
let raised = 1e9
meas tran released when v(pd)=$&half fall=1
meas tran raised when v(ready)=$&half rise=1
if released gt 1e8 | raised gt 1e8
  echo "timing deck: ready did not rise"
  quit 1
end
let ready_delay = 1e9*(raised - released)
echo "ready_delay_ns = $&ready_delay"

* clock edges in the first period after ready, and in the period before it
* The clock generator runs from enable, so the period before ready shows whether its edges have
* settled. The first period after ready is the one reported.
let n = 1
while n < 3
  let clocked = 1e9
  let lclk_rise = 1e9
  let lclk_fall = 1e9
  let sampled = 1e9
  let strobed = 1e9
  let from = raised - (2 - n)*62.5e-9
  meas tran clocked when v(clk16)=$&half rise=1 td=$&from
  if clocked lt 1e8
    meas tran lclk_rise when v(lclk)=$&half rise=1 td=$&clocked
    meas tran lclk_fall when v(lclk)=$&half fall=1 td=$&clocked
    meas tran sampled when v(ph1e)=$&half fall=1 td=$&clocked
    meas tran strobed when v(strobe)=$&half rise=1 td=$&clocked
  end
  if lclk_rise gt 1e8 | lclk_fall gt 1e8 | sampled gt 1e8 | strobed gt 1e8
    echo "timing deck: an edge is missing in the period that starts after $&from s"
    quit 1
  end
  let lclk_delay = 1e9*(lclk_rise - clocked)
  let lclk_fall_delay = 1e9*(lclk_fall - clocked)
  let sample_delay = 1e9*(sampled - clocked)
  let strobe_delay = 1e9*(strobed - clocked)
  echo "lclk_delay_ns_$&n = $&lclk_delay"
  echo "lclk_fall_ns_$&n = $&lclk_fall_delay"
  echo "sample_delay_ns_$&n = $&sample_delay"
  echo "strobe_delay_ns_$&n = $&strobe_delay"
  let n = n + 1
end
rusage totalcputime
.endc
.end
