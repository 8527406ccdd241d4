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
.include out_driver.spice
.include logic_io.spice
.subckt receiver vdd vss rf_p rf_n clk16 pd test_en test_sel0 test_sel1 atest dout dclk lock

* tie every block supply to vdd
* Pass every inner net through by name, so that benches still probe it as xrx.NET.
xblocks vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss
+ rf_p rf_n clk16 pd test_en test_sel0 test_sel1 atest dout dclk lock
+ nbias pbias ready vcm th_p th_n ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk
+ pre_p pre_n bus_p bus_n sign signb dp dn sum_p sum_n int_p int_n
+ integ irst irstb trk slc az t0 t1 t2 t3 t4 slice sliceb
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19
+ lock_n dclk_n dout_n trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 az_n slc_n trk_n irst_n integ_n
+ receiver_blocks
.ends receiver

* give each block a supply pin of its own, for the power-down bench
.subckt receiver_blocks vdd_bias vdd_clock vdd_preamp vdd_array vdd_sign vdd_chopper vdd_integrator
+ vdd_slicer vdd_mux vdd_drivers vss
+ rf_p rf_n clk16 pd test_en test_sel0 test_sel1 atest dout dclk lock
+ nbias pbias ready vcm th_p th_n ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk
+ pre_p pre_n bus_p bus_n sign signb dp dn sum_p sum_n int_p int_n
+ integ irst irstb trk slc az t0 t1 t2 t3 t4 slice sliceb
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19
+ lock_n dclk_n dout_n trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 az_n slc_n trk_n irst_n integ_n

* bias and clocks
xbias vdd_bias vss pd nbias pbias ready vcm th_p th_n bias
xclock vdd_clock vss clk16 pd nbias pbias ph1 ph1b ph1e ph2 ph2b samp2 strobe lclk clockgen

* signal path
xpre vdd_preamp vss rf_p rf_n pre_p pre_n nbias pbias preamp
xarray vdd_array vss pre_p pre_n bus_p bus_n vcm ph1 ph1e ph2
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 sc_array
xsign vdd_sign vss bus_p bus_n vcm samp2 ph1 strobe vss vss vss vss vdd_sign sign signb dp dn cmp
xchop vdd_chopper vss bus_p bus_n sum_p sum_n vcm dp dn integ chopper
xint vdd_integrator vss sum_p sum_n int_p int_n vcm nbias pbias irst irstb ph1 ph1b ph2 ph2b integrator
xslice vdd_slicer vss int_p int_n th_p th_n vcm ph1 ph1e ph2 strobe trk slc az t0 t1 t2 t3 t4 slice sliceb slicer
xmux vdd_mux vss int_p int_n th_p th_n atest test_en test_sel0 test_sel1 testmux

* logic, co-simulated, each output into a transistor driver
xlogic slice sign ready pd lclk
+ lock_n dclk_n dout_n trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 az_n slc_n trk_n irst_n integ_n
+ rn19 rn18 rn17 rn16 rn15 rn14 rn13 rn12 rn11 rn10 rn9 rn8 rn7 rn6 rn5 rn4 rn3 rn2 rn1 rn0
+ wn19 wn18 wn17 wn16 wn15 wn14 wn13 wn12 wn11 wn10 wn9 wn8 wn7 wn6 wn5 wn4 wn3 wn2 wn1 wn0
+ logic_io
xdinteg vdd_drivers vss integ_n integ out_driver
xdirst vdd_drivers vss irst_n irst out_driver
xdirstb vdd_drivers vss irst irstb out_driver
xdtrk vdd_drivers vss trk_n trk out_driver
xdslc vdd_drivers vss slc_n slc out_driver
xdaz vdd_drivers vss az_n az out_driver
xdt0 vdd_drivers vss trim_n0 t0 out_driver
xdt1 vdd_drivers vss trim_n1 t1 out_driver
xdt2 vdd_drivers vss trim_n2 t2 out_driver
xdt3 vdd_drivers vss trim_n3 t3 out_driver
xdt4 vdd_drivers vss trim_n4 t4 out_driver
xddout vdd_drivers vss dout_n dout out_driver
xddclk vdd_drivers vss dclk_n dclk out_driver
xdlock vdd_drivers vss lock_n lock out_driver
.ends receiver_blocks
