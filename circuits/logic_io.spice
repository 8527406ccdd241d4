* Batrel logic in co-simulation
.subckt logic_io slice sign ready pd lclk
+ lock_n dclk_n dout_n trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 az_n slc_n trk_n irst_n integ_n
+ rn19 rn18 rn17 rn16 rn15 rn14 rn13 rn12 rn11 rn10 rn9 rn8 rn7 rn6 rn5 rn4 rn3 rn2 rn1 rn0
+ wn19 wn18 wn17 wn16 wn15 wn14 wn13 wn12 wn11 wn10 wn9 wn8 wn7 wn6 wn5 wn4 wn3 wn2 wn1 wn0

* sense the analog outputs
abridge_in [slice sign ready pd lclk] [d_slice d_sign d_ready d_pd d_lclk] logic_in
.model logic_in adc_bridge(in_low=0.7 in_high=1.0 rise_delay=10p fall_delay=10p)

* run the synthesisable logic, compiled by Verilator
* The outputs arrive as out_high[20:0] then out_low[31:0], each most significant bit first.
alogic [d_slice d_sign d_ready d_pd d_lclk]
+ [d_lock_n d_dclk_n d_dout_n d_trim_n4 d_trim_n3 d_trim_n2 d_trim_n1 d_trim_n0 d_az_n d_slc_n d_trk_n d_irst_n d_integ_n
+ d_rn19 d_rn18 d_rn17 d_rn16 d_rn15 d_rn14 d_rn13 d_rn12
+ d_rn11 d_rn10 d_rn9 d_rn8 d_rn7 d_rn6 d_rn5 d_rn4 d_rn3 d_rn2 d_rn1 d_rn0
+ d_wn19 d_wn18 d_wn17 d_wn16 d_wn15 d_wn14 d_wn13 d_wn12 d_wn11 d_wn10 d_wn9 d_wn8 d_wn7 d_wn6 d_wn5 d_wn4 d_wn3 d_wn2 d_wn1 d_wn0]
+ batrel_logic
.model batrel_logic d_cosim simulation="$ROOT/build/logic/batrel_pins.so" delay=10p

* drive the pins, each into a transistor driver
abridge_out
+ [d_lock_n d_dclk_n d_dout_n d_trim_n4 d_trim_n3 d_trim_n2 d_trim_n1 d_trim_n0 d_az_n d_slc_n d_trk_n d_irst_n d_integ_n
+ d_rn19 d_rn18 d_rn17 d_rn16 d_rn15 d_rn14 d_rn13 d_rn12 d_rn11 d_rn10 d_rn9 d_rn8 d_rn7 d_rn6 d_rn5 d_rn4 d_rn3 d_rn2 d_rn1 d_rn0
+ d_wn19 d_wn18 d_wn17 d_wn16 d_wn15 d_wn14 d_wn13 d_wn12 d_wn11 d_wn10 d_wn9 d_wn8 d_wn7 d_wn6 d_wn5 d_wn4 d_wn3 d_wn2 d_wn1 d_wn0]
+ [lock_n dclk_n dout_n trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 az_n slc_n trk_n irst_n integ_n
+ rn19 rn18 rn17 rn16 rn15 rn14 rn13 rn12 rn11 rn10 rn9 rn8 rn7 rn6 rn5 rn4 rn3 rn2 rn1 rn0
+ wn19 wn18 wn17 wn16 wn15 wn14 wn13 wn12 wn11 wn10 wn9 wn8 wn7 wn6 wn5 wn4 wn3 wn2 wn1 wn0]
+ logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n)
.ends logic_io
