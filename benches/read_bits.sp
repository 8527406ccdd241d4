* Batrel receiver bit reading
* The including deck runs the transient with v(dout), v(dclk), v(vdd), v(xrx.integ) and v(xrx.ph1e)
* saved, and sets first_symbol, last_symbol and sent, the bit that each symbol carries.
.control

* read each bit at dclk's rising edge, as a user does
* A symbol's bit must bring exactly one rising edge of dclk within the symbol period after it, so a
* lost, repeated or extra bit counts as an error.
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran shift_ns find v(shift_level) at=1u
let correct = 0
let k = first_symbol
while k <= last_symbol
  let from = (k + 1)*1e-6 + shift_ns*1e-9
  let till = from + 1e-6
  let first = -1
  let last = -1
  meas tran first when v(dclk)=$&half rise=1 from=$&from to=$&till
  meas tran last when v(dclk)=$&half rise=last from=$&from to=$&till
  let read_at = max(first, 0)
  meas tran dout_level find v(dout) at=$&read_at
  let got = dout_level gt half
  let want = sent[k]
  let one_edge = (first gt 0) * (first eq last)
  let correct = correct + one_edge*(got eq want)
  let first_ns = first*1e9
  echo "bit of symbol $&k: sent $&want, read $&got at dclk $&first_ns ns, one edge $&one_edge"
  let k = k + 1
end
echo "correct_bits = $&correct"

* place the first window against the symbol edge, in samples
* integ first rises in the middle of a window, once the array holds a symbol, so the window's own
* rise is the one after the guard slots that follow the previous window. The pair that its first
* integrated slot takes is sampled at the ph1e fall just after that rise, and the premise holds
* when that is the first sample after the edge (offset -1).
let edge_at = (first_symbol + shift_ns*1e-3)*1e-6
let search_from = edge_at - 0.5e-6
meas tran guard_at when v(xrx.integ)=$&half fall=1 td=$&search_from
meas tran integ_at when v(xrx.integ)=$&half rise=1 td=$&guard_at
meas tran sampled_at when v(xrx.ph1e)=$&half fall=1 td=$&integ_at
meas tran after_at when v(xrx.ph1e)=$&half fall=1 td=$&edge_at
let first_window_offset = floor((sampled_at - after_at)/62.5e-9 + 0.5) - 1
echo "first_window_offset = $&first_window_offset"
.endc
