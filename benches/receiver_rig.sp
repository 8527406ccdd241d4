* Batrel receiver rig: supplies, clock, enable, DPSK source and loads
* The including deck sets data_mv, the phase state s0 to s10 of each symbol (+1 or -1),
* and pd_after, the level of pd from 1 ns on.

.include ../circuits/receiver.spice

* carrier phase for samples on zero crossings, ss, ff and tt
* The tt value puts the compared samples of a flipped symbol on zero and a peak of bus P in turn in
* a 2.1 us receiver run. ss and ff shift it by the preamp's phase at 20 MHz and the ph1e fall, each
* from bench preamp_ac at that corner on the schematic (ss -20.4 deg and 32.03 ns, tt -13.0 deg and
* 31.84 ns, ff -4.3 deg and 31.72 ns). A 2.1 us run at ss with -28 still read the zero samples at
* -45, 47 and -48 mV between peaks of 225 to 244 mV, about 10 degrees off the crossings, so this
* shift misses part of the lag at ss. ff has no such run yet.
.param carrier_deg = {vdd < 1.75 ? -28 : (vdd > 1.85 ? -42 : -34)}
.param interferer_gain = 3.98

vdd vdd 0 {vdd}

* clock through 50 Ohm, 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clk_src clk16 50

* enable at t = 0, or hold power-down
vpd pd_src 0 pwl(0 {vdd} 1n {pd_after})
rpd pd_src pd 50

* phase state, switched at each symbol edge
vstate state 0 pwl(0 {s0} 0.999u {s0} 1u {s1} 1.999u {s1} 2u {s2} 2.999u {s2} 3u {s3} 3.999u {s3}
+ 4u {s4} 4.999u {s4} 5u {s5} 5.999u {s5} 6u {s6} 6.999u {s6} 7u {s7} 7.999u {s7}
+ 8u {s8} 8.999u {s8} 9u {s9} 9.999u {s9} 10u {s10} 12u {s10})

* data on the carrier plus the interferer at its peak at enable, 500 Ohm a side
bdata data 0 v = {data_mv*1e-3}*v(state)*sin(2*pi*20e6*time + {carrier_deg}*pi/180)
+ + {interferer_gain*data_mv*1e-3}*cos(2*pi*1e6*time)
ep src_p 0 data 0 0.5
en src_n 0 data 0 -0.5
rsp src_p rf_p 500
rsn src_n rf_n 500

* test pins idle, outputs loaded by the next stage
vtest test_en 0 0
vsel0 test_sel0 0 0
vsel1 test_sel1 0 0
catest atest 0 2p
cdout dout 0 20f
cdclk dclk 0 20f
clock lock 0 20f

xrx vdd 0 rf_p rf_n clk16 pd test_en test_sel0 test_sel1 atest dout dclk lock receiver
