Batrel power-down current
* pd stays high with the clock running at the pin. The receiver runs its logic through d_cosim,
* and a copy of the logic as kit cells sits on the same input nodes with a supply of its own.

.param data_mv = 100
.param s0 = 1 s1 = -1 s2 = -1 s3 = 1 s4 = -1 s5 = -1 s6 = 1 s7 = 1 s8 = 1 s9 = -1 s10 = -1
.param pd_after = {vdd}
.include receiver_rig.sp
.include $ROOT/build/logic/batrel_pins.cells.spice

* KLU reaches the operating point of the 2,103 cells in minutes where Sparse 1.3 did not
.option klu

* logic as kit cells, inputs on the receiver's own nodes
vcells vdd_cells 0 {vdd}
xcells vdd_cells 0 xrx.lclk pd xrx.ready xrx.sign xrx.slice
+ cells_high0 cells_high1 cells_high2 cells_high3 cells_high4 cells_high5 cells_high6 cells_high7 cells_high8 cells_high9 cells_high10 cells_high11 cells_high12 cells_high13 cells_high14 cells_high15 cells_high16 cells_high17 cells_high18 cells_high19 cells_high20 cells_low0 cells_low1 cells_low2 cells_low3 cells_low4 cells_low5 cells_low6 cells_low7 cells_low8 cells_low9 cells_low10 cells_low11 cells_low12 cells_low13 cells_low14 cells_low15 cells_low16 cells_low17 cells_low18 cells_low19 cells_low20 cells_low21 cells_low22 cells_low23 cells_low24 cells_low25 cells_low26 cells_low27 cells_low28 cells_low29 cells_low30 cells_low31
+ batrel_pins

.control
set xtrtol=7
save v(vdd) i(vdd) i(vcells) v(xrx.lclk) v(xrx.ready) v(xrx.sign) v(xrx.slice)
echo "powerdown: running 500 ns with pd high"
tran 1n 500n
echo "powerdown: transient done"

* average over four whole clock periods
meas tran analog_a avg i(vdd) from=250n to=500n
meas tran cells_a avg i(vcells) from=250n to=500n
let analog_ua = -analog_a*1e6
let logic_ua = -cells_a*1e6
let pd_ua = analog_ua + logic_ua
echo "analog_ua = $&analog_ua"
echo "logic_ua = $&logic_ua"
echo "pd_ua = $&pd_ua"

* print the highest level of each logic input in power-down
meas tran lclk_max max v(xrx.lclk) from=250n to=500n
meas tran ready_max max v(xrx.ready) from=250n to=500n
meas tran sign_max max v(xrx.sign) from=250n to=500n
meas tran slice_max max v(xrx.slice) from=250n to=500n
echo "lclk_max_v = $&lclk_max"
echo "ready_max_v = $&ready_max"
echo "sign_max_v = $&sign_max"
echo "slice_max_v = $&slice_max"
.endc
.end
