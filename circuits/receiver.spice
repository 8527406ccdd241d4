* Batrel receiver
.include bias.spice
.include preamp.spice
.include clockgen.spice
.include sc_array.spice
.include cmp.spice
.include chopper.spice
.include integrator.spice
.include slicer.spice
.include testmux.spice
.include driver.spice
.subckt receiver vdd vss rf_p rf_n clk16 pd test_en test_sel0 test_sel1 atest dout dclk lock

* bias and clocks
xbias vdd vss pd nbias pbias ready vcm th_p th_n bias
xclock vdd vss clk16 pd nbias pbias ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk clockgen

* signal path
xpre vdd vss rf_p rf_n pre_p pre_n nbias pbias preamp
xarray vdd vss pre_p pre_n bus_p bus_n vcm ph1 ph1e ph2
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 sc_array
xsign vdd vss bus_p bus_n vcm samp2 ph1 strobe vss vss vss vss vdd sign signb dp dn cmp
xchop vdd vss bus_p bus_n sum_p sum_n vcm dp dn integ chopper
xint vdd vss sum_p sum_n int_p int_n vcm nbias pbias irst irstb ph1 ph1b ph2 ph2b integrator
xslice vdd vss int_p int_n th_p th_n vcm ph1 ph1e ph2 strobe trk slc az t0 t1 t2 t3 t4 slice sliceb slicer
xmux vdd vss int_p int_n th_p th_n atest test_en test_sel0 test_sel1 testmux

* logic inputs
abridge_in [slice sign ready pd lclk] [d_slice d_sign d_ready d_pd d_lclk] logic_in
.model logic_in adc_bridge(in_low=0.7 in_high=1.0 rise_delay=10p fall_delay=10p)

* logic, compiled from the SystemVerilog sources
alogic [d_slice d_sign d_ready d_pd d_lclk] [d_lock_n d_dclk_n d_dout_n d_trim_n4 d_trim_n3 d_trim_n2 d_trim_n1 d_trim_n0 d_az_n d_slc_n d_trk_n d_irst_n d_integ_n d_rn19 d_rn18 d_rn17 d_rn16 d_rn15 d_rn14 d_rn13 d_rn12 d_rn11 d_rn10 d_rn9 d_rn8 d_rn7 d_rn6 d_rn5 d_rn4 d_rn3 d_rn2 d_rn1 d_rn0 d_wn19 d_wn18 d_wn17 d_wn16 d_wn15 d_wn14 d_wn13 d_wn12 d_wn11 d_wn10 d_wn9 d_wn8 d_wn7 d_wn6 d_wn5 d_wn4 d_wn3 d_wn2 d_wn1 d_wn0] batrel_logic
.model batrel_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/batrel_pins"]

* logic outputs, each into a transistor driver
abridge_out [d_lock_n d_dclk_n d_dout_n d_trim_n4 d_trim_n3 d_trim_n2 d_trim_n1 d_trim_n0 d_az_n d_slc_n d_trk_n d_irst_n d_integ_n d_rn19 d_rn18 d_rn17 d_rn16 d_rn15 d_rn14 d_rn13 d_rn12 d_rn11 d_rn10 d_rn9 d_rn8 d_rn7 d_rn6 d_rn5 d_rn4 d_rn3 d_rn2 d_rn1 d_rn0 d_wn19 d_wn18 d_wn17 d_wn16 d_wn15 d_wn14 d_wn13 d_wn12 d_wn11 d_wn10 d_wn9 d_wn8 d_wn7 d_wn6 d_wn5 d_wn4 d_wn3 d_wn2 d_wn1 d_wn0] [lock_n dclk_n dout_n trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 az_n slc_n trk_n irst_n integ_n rn19 rn18 rn17 rn16 rn15 rn14 rn13 rn12 rn11 rn10 rn9 rn8 rn7 rn6 rn5 rn4 rn3 rn2 rn1 rn0 wn19 wn18 wn17 wn16 wn15 wn14 wn13 wn12 wn11 wn10 wn9 wn8 wn7 wn6 wn5 wn4 wn3 wn2 wn1 wn0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n)
xdinteg vdd vss integ_n integ driver
xdirst vdd vss irst_n irst driver
xdirstb vdd vss irst irstb driver
xdtrk vdd vss trk_n trk driver
xdslc vdd vss slc_n slc driver
xdaz vdd vss az_n az driver
xdt0 vdd vss trim_n0 t0 driver
xdt1 vdd vss trim_n1 t1 driver
xdt2 vdd vss trim_n2 t2 driver
xdt3 vdd vss trim_n3 t3 driver
xdt4 vdd vss trim_n4 t4 driver
xddout vdd vss dout_n dout driver
xddclk vdd vss dclk_n dclk driver
xdlock vdd vss lock_n lock driver
.ends receiver
