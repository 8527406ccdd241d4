Batrel power-down current
* pd stays high with the clock running at the pin. The receiver runs its logic through d_cosim. The
* logic's leakage comes from the routed logic as kit cells, one cell for each cell type and pin state
* at the pin levels of power-down, each weighed by its number of cells, on a supply of its own. A
* whole copy of the routed logic's 34,927 FETs needs more memory than the machine's 24 GB, as each
* kit FET copies its models.
* Each receiver block draws its supply through a sense resistor of its own.

.param data_mv = 100
.param carrier_deg = -128
.param interferer_gain = 3.98
.include ../circuits/receiver.spice
.include $ROOT/build/logic/batrel_pd_cells.spice

* KLU, as in every transient deck of the whole receiver
.option klu

* split the supply by block, 1 Ohm a block
* Zero-volt sense sources in place of the resistors made gmin stepping fail and left an operating
* point from which the first time step failed. A resistor adds no branch, and at a few microamperes
* it drops a few microvolts.
vdd vdd 0 {vdd}
rsense_bias vdd vdd_bias 1
rsense_clock vdd vdd_clock 1
rsense_preamp vdd vdd_preamp 1
rsense_array vdd vdd_array 1
rsense_sign vdd vdd_sign 1
rsense_chopper vdd vdd_chopper 1
rsense_integrator vdd vdd_integrator 1
rsense_slicer vdd vdd_slicer 1
rsense_mux vdd vdd_mux 1
rsense_drivers vdd vdd_drivers 1

* drive the pins as the receiver rig does, with pd held high
vclk clk_src 0 pulse(0 {vdd} 12.5n 1n 1n 30.25n 62.5n)
rclk clk_src clk16 50
vpd pd_src 0 {vdd}
rpd pd_src pd 50
bdata data 0 v = {data_mv*1e-3}*sin(2*pi*20e6*time + {carrier_deg}*pi/180)
+ + {interferer_gain*data_mv*1e-3}*cos(2*pi*1e6*time)
ep src_p 0 data 0 0.5
en src_n 0 data 0 -0.5
rsp src_p rf_p 500
rsn src_n rf_n 500
vtest test_en 0 0
vsel0 test_sel0 0 0
vsel1 test_sel1 0 0
catest atest 0 2p
cdout dout 0 20f
cdclk dclk 0 20f
clock lock 0 20f

* receiver with its inner nets at the top level
xrx vdd_bias vdd_clock vdd_preamp vdd_array vdd_sign vdd_chopper vdd_integrator
+ vdd_slicer vdd_mux vdd_drivers 0
+ rf_p rf_n clk16 pd test_en test_sel0 test_sel1 atest dout dclk lock
+ nbias pbias ready vcm th_p th_n ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk
+ pre_p pre_n bus_p bus_n sign signb dp dn sum_p sum_n int_p int_n
+ integ irst irstb trk slc az t0 t1 t2 t3 t4 slice sliceb
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19
+ lock_n dclk_n dout_n trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 az_n slc_n trk_n irst_n integ_n
+ receiver_blocks

* logic as kit cells in its power-down state; v(cells_sum) is its whole current in amperes
vcells vdd_cells 0 {vdd}
xcells vdd_cells 0 cells_sum batrel_pd_cells

.control
set xtrtol=7
save v(vdd) i(vdd) v(cells_sum) v(lclk) v(pd) v(ready) v(sign) v(slice)
+ v(vdd_bias) v(vdd_clock) v(vdd_preamp) v(vdd_array) v(vdd_sign)
+ v(vdd_chopper) v(vdd_integrator) v(vdd_slicer) v(vdd_mux) v(vdd_drivers)
echo "powerdown: running 250 ns with pd high"
tran 1n 250n
echo "powerdown: transient done"

* give no figure from a transient that stopped early
let reached = time[length(time)-1]
if reached < 2.49e-7
  echo "powerdown: the transient stopped at $&reached s, no figures"
else
* average over two whole clock periods
  meas tran analog_a avg i(vdd) from=125n to=250n
  meas tran cells_a avg v(cells_sum) from=125n to=250n
  let analog_ua = -analog_a*1e6
  let logic_ua = cells_a*1e6
  let pd_ua = analog_ua + logic_ua

* split the receiver's share by block, from each sense resistor's drop
  let bias_drop = v(vdd) - v(vdd_bias)
  let clock_drop = v(vdd) - v(vdd_clock)
  let preamp_drop = v(vdd) - v(vdd_preamp)
  let array_drop = v(vdd) - v(vdd_array)
  let sign_drop = v(vdd) - v(vdd_sign)
  let chopper_drop = v(vdd) - v(vdd_chopper)
  let integrator_drop = v(vdd) - v(vdd_integrator)
  let slicer_drop = v(vdd) - v(vdd_slicer)
  let mux_drop = v(vdd) - v(vdd_mux)
  let drivers_drop = v(vdd) - v(vdd_drivers)
  meas tran bias_a avg bias_drop from=125n to=250n
  meas tran clock_a avg clock_drop from=125n to=250n
  meas tran preamp_a avg preamp_drop from=125n to=250n
  meas tran array_a avg array_drop from=125n to=250n
  meas tran sign_a avg sign_drop from=125n to=250n
  meas tran chopper_a avg chopper_drop from=125n to=250n
  meas tran integrator_a avg integrator_drop from=125n to=250n
  meas tran slicer_a avg slicer_drop from=125n to=250n
  meas tran mux_a avg mux_drop from=125n to=250n
  meas tran drivers_a avg drivers_drop from=125n to=250n
  let bias_ua = bias_a*1e6
  let clock_generator_ua = clock_a*1e6
  let preamp_ua = preamp_a*1e6
  let sampling_array_ua = array_a*1e6
  let sign_comparator_ua = sign_a*1e6
  let chopper_ua = chopper_a*1e6
  let integrator_ua = integrator_a*1e6
  let slicer_ua = slicer_a*1e6
  let test_mux_ua = mux_a*1e6
  let output_drivers_ua = drivers_a*1e6
  let share_sum_ua = bias_ua + clock_generator_ua + preamp_ua + sampling_array_ua + sign_comparator_ua
+ + chopper_ua + integrator_ua + slicer_ua + test_mux_ua + output_drivers_ua + logic_ua
  let share_gap_ua = abs(share_sum_ua - pd_ua)
  echo "bias_ua = $&bias_ua"
  echo "clock_generator_ua = $&clock_generator_ua"
  echo "preamp_ua = $&preamp_ua"
  echo "sampling_array_ua = $&sampling_array_ua"
  echo "sign_comparator_ua = $&sign_comparator_ua"
  echo "chopper_ua = $&chopper_ua"
  echo "integrator_ua = $&integrator_ua"
  echo "slicer_ua = $&slicer_ua"
  echo "test_mux_ua = $&test_mux_ua"
  echo "output_drivers_ua = $&output_drivers_ua"
  echo "analog_ua = $&analog_ua"
  echo "logic_ua = $&logic_ua"
  echo "share_sum_ua = $&share_sum_ua"

* the logic's state was taken with lclk, ready and slice low and pd and sign high
* (benches/powerdown/tb_pd_state.sv); a receiver pin away from that level leaves it without owner
  meas tran lclk_max max v(lclk) from=125n to=250n
  meas tran ready_max max v(ready) from=125n to=250n
  meas tran slice_max max v(slice) from=125n to=250n
  meas tran pd_min min v(pd) from=125n to=250n
  meas tran sign_min min v(sign) from=125n to=250n
  echo "lclk_max_v = $&lclk_max"
  echo "ready_max_v = $&ready_max"
  echo "slice_max_v = $&slice_max"
  echo "pd_min_v = $&pd_min"
  echo "sign_min_v = $&sign_min"
  let high_floor = v(vdd)[0] - 0.1

* withhold the total when the shares miss it by more than 1 nA
* A gap means a current path outside the sense resistors, so the total would have no owner.
  if share_gap_ua >= 1e-3
    echo "powerdown: the block shares miss the total by $&share_gap_ua uA, pd_ua withheld"
  else
    if lclk_max > 0.1 or ready_max > 0.1 or slice_max > 0.1 or pd_min < high_floor or sign_min < high_floor
      echo "powerdown: a logic input is not at the level of the logic's power-down state, pd_ua withheld"
    else
      echo "pd_ua = $&pd_ua"
    end
  end
end
.endc
.end
