Batrel receiver, first window one sample early or late
* Symbol 0 is the reference and symbol 1 is left to start-up. Symbols 2 to 9 carry the bits
* 0 1 1 0 1 0 0 1 of the receiver bench. Each corner of records/window_offset.toml sets
* window_offset, the first window's offset that the run must show (-1 early, +1 late), and
* carrier_step_deg, the carrier phase from the placement for samples on zero crossings.

.param data_mv = 100
.param s0 = 1 s1 = -1 s2 = -1 s3 = 1 s4 = -1 s5 = -1 s6 = 1 s7 = 1 s8 = 1 s9 = -1 s10 = -1
.param pd_after = 0
.include ../benches/receiver_rig.sp
.csparam placed_deg = {carrier_deg}
.csparam placed_shift_ns = {edge_shift_ns}
.csparam wanted_offset = {window_offset}
.csparam carrier_step = {carrier_step_deg}

.control
set xtrtol=7

* move the symbol edges and the carrier from the rig's placement
* The rig places the edges for offset -1, so each sample later takes the edges 62.5 ns earlier.
let shift_ns = placed_shift_ns - (wanted_offset + 1)*62.5
let deg = placed_deg + carrier_step
alterparam edge_shift_ns = $&shift_ns
alterparam carrier_deg = $&deg
reset

save v(dout) v(dclk) v(xrx.int_p) v(xrx.int_n) v(xrx.trk) v(xrx.th_p) v(xrx.th_n) v(vdd)
+ v(xrx.integ) v(xrx.ph1e) v(shift_level) v(phase_level)
echo "window_offset: running 10.55 us from enable"
tran 1n 10.55u
echo "window_offset: transient done"
rusage time

* show the placement that the run used
meas tran edge_shift_ns find v(shift_level) at=1u
meas tran carrier_deg find v(phase_level) at=1u
echo "window_offset_wanted = $&wanted_offset"
echo "carrier_step_deg = $&carrier_step"

* bits of symbols 2 to 9
compose sent values 0 0 0 1 1 0 1 0 0 1
let first_symbol = 2
let last_symbol = 9

* take the threshold from the taps
meas tran supply find v(vdd) at=1u
let half = supply/2
let taps = v(xrx.th_p) - v(xrx.th_n)
meas tran threshold find taps at=5u
let threshold_mv = 1000*threshold
echo "threshold_mv = $&threshold_mv"

* take each level where the slicer stops tracking, and its margin on the side of its bit
let level = v(xrx.int_p) - v(xrx.int_n)
let k = first_symbol
while k <= last_symbol
  let from = (k + 0.5)*1e-6 + edge_shift_ns*1e-9
  meas tran level_end when v(xrx.trk)=$&half fall=1 td=$&from
  meas tran level_at find level at=level_end
  let level_mv = 1000*level_at
  let margin_mv = (2*sent[k] - 1)*(level_mv - threshold_mv)
  let end_ns = level_end*1e9
  echo "level{$&k}_mv = $&level_mv"
  echo "margin{$&k}_mv = $&margin_mv"
  echo "end{$&k}_ns = $&end_ns"
  let k = k + 1
end
.endc
.include ../benches/read_bits.sp
.end
