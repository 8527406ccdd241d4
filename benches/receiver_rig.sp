* Batrel receiver rig: supplies, clock, enable, DPSK source and loads
* The including deck sets data_mv, the phase state s0 to s10 of each symbol (+1 or -1),
* and pd_after, the level of pd from 1 ns on.

.include ../circuits/receiver.spice

* carrier phase for samples on zero crossings, ss, ff and tt
* Each value is fitted from the ratio of the zero to the peak samples of bus P in a flipped symbol,
* in 2.1 us runs of this rig on the schematic at data_mv = 100. Check runs final2_ss, final2_tt and
* final_ff read those zero samples at 6.9, 1.3 and 3.2 mV (ss), 8.1, -7.7 and 8.6 mV (tt) and -1.0,
* -1.2 and -0.9 mV (ff) against peaks of 221 to 258 mV, so ss and ff sit within 0.5 deg of the
* crossings and tt 1.8 deg past them. Against the tt crossing, ss needs 18.4 deg more and ff 9.2 deg
* less. Bench preamp_ac's sampled_phase_20mhz_deg gives 13.1 and 10.7 deg of that, and the ph1e
* fall in these runs (32.06, 31.89 and 31.59 ns) takes back 1.3 and adds 2.1, which leaves 6.6 deg
* at ss and 0.6 at ff. At ss the data and interferer swing slows the unit's sampling switches beyond
* their small-signal lag, which an AC figure cannot show.
.param carrier_deg = {vdd < 1.75 ? -17 : (vdd > 1.85 ? -45 : -34)}
.param interferer_gain = 3.98

* integrate by Gear's method
* The trapezoidal rule at the loose tolerance that the decks set (xtrtol=7) took 0.5 ns steps through
* a comparator's regeneration and flipped a decided latch at ff. Gear's method at that tolerance
* agreed with a trapezoidal run at the default tolerance on every decision and trim code within 2.
.option method=gear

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
