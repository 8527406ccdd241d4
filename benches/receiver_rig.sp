* Batrel receiver rig: supplies, clock, enable, DPSK source and loads
* The including deck sets data_mv, the phase state s0 to s10 of each symbol (+1 or -1),
* and pd_after, the level of pd from 1 ns on.

.include ../circuits/receiver.spice

* carrier phase for samples on zero crossings, ss, ff and tt
* Each value is fitted from bus P in a flipped symbol, whose compared samples alternate between a
* zero and a peak when the samples sit on carrier zero crossings: the zero samples give the angle
* off the crossings as atan(zero/next peak). The values were first fitted on the schematic and
* then moved by 4.7, 2.8 and 3.8 deg at ss, ff and tt for the extracted array and the preamp's
* smaller load capacitor (2.65 us runs out_fit at data_mv = 100, zero samples 3 to 18 mV against
* peaks of 193 to 216 mV before the move). The clock starts 12.5 ns after enable, a quarter of a
* carrier period, which is in these values.
.param carrier_deg = {vdd < 1.75 ? -112 : (vdd > 1.85 ? -138 : -128)}
vphase phase_level 0 {carrier_deg}
.param interferer_gain = 3.98

* integrate by Gear's method
* The trapezoidal rule at the loose tolerance that the decks set (xtrtol=7) took 0.5 ns steps through
* a comparator's regeneration and flipped a decided latch at ff. Gear's method at that tolerance
* agreed with a trapezoidal run at the default tolerance on every decision and trim code within 2.
.option method=gear

* solve by KLU
* Against Sparse 1.3 on the receiver deck at tt, ss and ff (runs out_sparse and out_klu), KLU gave
* every decision the same and every end-of-window level within 3.7 mV in 0.7 of the time.
.option klu

vdd vdd 0 {vdd}

* clock through 50 Ohm, 1 ns edges, starting 12.5 ns after enable
* ready rises 57, 81 and 112 ns after enable at ff, tt and ss. With the clock started at enable the
* logic clock rose 0.3 ns before ready at tt, so the window at tt hung on a fraction of a nanosecond.
* Started 12.5 ns later, every corner's ready sits 12 ns or more from a logic clock edge.
vclk clk_src 0 pulse(0 {vdd} 12.5n 1n 1n 30.25n 62.5n)
rclk clk_src clk16 50

* enable at t = 0, or hold power-down
vpd pd_src 0 pwl(0 {vdd} 1n {pd_after})
rpd pd_src pd 50

* symbol edges at ss, ff and tt, placed from each corner's first window
* The logic leaves reset on the first logic clock edge after ready, one period later at ss than at
* tt and ff. Each corner's edges sit on clock periods so that the window's guard slot takes the
* last sample before the edge and its first integrated slot the first sample after it. The deck
* prints first_window_offset, -1 when that holds.
.param edge_shift_ns = {vdd < 1.75 ? 12.5 : (vdd > 1.85 ? -50 : -50)}
.param edge = {edge_shift_ns*1n}
vshift shift_level 0 {edge_shift_ns}

* phase state, switched at each symbol edge
vstate state 0 pwl(0 {s0} {0.999u+edge} {s0} {1u+edge} {s1} {1.999u+edge} {s1} {2u+edge} {s2} {2.999u+edge} {s2}
+ {3u+edge} {s3} {3.999u+edge} {s3} {4u+edge} {s4} {4.999u+edge} {s4} {5u+edge} {s5} {5.999u+edge} {s5}
+ {6u+edge} {s6} {6.999u+edge} {s6} {7u+edge} {s7} {7.999u+edge} {s7} {8u+edge} {s8} {8.999u+edge} {s8}
+ {9u+edge} {s9} {9.999u+edge} {s9} {10u+edge} {s10} 12u {s10})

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
