Batrel receiver, acquisition from enable at 100 mV
* pd falls and symbols start at t = 0. Symbol 0 is the reference, symbol 1 is left to start-up,
* symbols 2 to 9 carry the counted bits 0 1 1 0 1 0 0 1 (a 0 after a 1 first).

.include ../circuits/receiver.spice

* corner-dependent carrier phase, for samples on zero crossings
.param data_mv = 100
.param interferer_gain = 3.98
.param carrier_deg = {vdd < 1.75 ? -16 : (vdd > 1.85 ? -16 : -16)}

vdd vdd 0 {vdd}

* clock through 50 Ohm, 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clk_src clk16 50

* enable at t = 0
vpd pd_src 0 pwl(0 {vdd} 1n 0)
rpd pd_src pd 50

* DPSK phase state of each symbol, +1 or -1
vstate state 0 pwl(0 1 0.999u 1 1u -1 1.999u -1 2u -1 2.999u -1 3u 1 3.999u 1 4u -1 4.999u -1 5u -1 5.999u -1
+ 6u 1 6.999u 1 7u 1 7.999u 1 8u 1 8.999u 1 9u -1 9.999u -1 10u -1 11u -1)

* data on the carrier plus the power-link interferer at its peak at enable, 500 Ohm a side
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

.tran 0.1n 10.55u
.save v(dout) v(lock) v(xrx.int_p) v(xrx.int_n) v(xrx.ready) v(dclk)

* bits read in the middle of each decision
.meas tran bit2 find v(dout) at=3.5u
.meas tran bit3 find v(dout) at=4.5u
.meas tran bit4 find v(dout) at=5.5u
.meas tran bit5 find v(dout) at=6.5u
.meas tran bit6 find v(dout) at=7.5u
.meas tran bit7 find v(dout) at=8.5u
.meas tran bit8 find v(dout) at=9.5u
.meas tran bit9 find v(dout) at=10.5u
.meas tran supply find v(vdd) at=1u
.meas tran ready_at when v(xrx.ready)={vdd/2} rise=1

.control
run
let h = supply/2
let ready_ns = ready_at*1e9
echo "ready_ns = $&ready_ns"
let correct = (bit2 < h) + (bit3 > h) + (bit4 > h) + (bit5 < h) + (bit6 > h) + (bit7 < h) + (bit8 < h) + (bit9 > h)
echo "correct_bits = $&correct"
.endc
.end
