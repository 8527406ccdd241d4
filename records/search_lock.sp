Batrel receiver from enable until lock, then data
* Symbol 0 is the reference. Symbols 1 to 12 carry an alternating preamble (1 0 1 0 ...) and
* symbols 13 to 21 the bits 0 1 1 0 1 0 0 1 1, all at 300 mV with the interferer at +12 dB. The
* rig's own phase states reach symbol 10 only, so the deck replaces the state source's points.

.param data_mv = 300
.param s0 = 1 s1 = -1 s2 = -1 s3 = 1 s4 = 1 s5 = -1 s6 = -1 s7 = 1 s8 = 1 s9 = -1 s10 = -1
.param pd_after = 0
.include ../benches/receiver_rig.sp
.csparam edge_s = {edge}

.control
set xtrtol=7

* bits of symbols 0 to 21, and the phase state that carries them
compose sent values 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 1 0 1 0 0 1 1
let symbols = length(sent)
let points = vector(4*symbols)
let state = 1
let k = 0
while k < symbols
  if sent[k] gt 0
    let state = -state
  end
  let points[4*k] = k*1e-6 + edge_s + (k gt 0)*1e-9
  let points[4*k + 1] = state
  let points[4*k + 2] = (k + 1)*1e-6 + edge_s
  let points[4*k + 3] = state
  let k = k + 1
end
let points[0] = 0
alter @vstate[pwl] = points

save v(dout) v(dclk) v(lock) v(xrx.int_p) v(xrx.int_n) v(xrx.integ) v(xrx.ph1e) v(vdd) v(shift_level)
echo "search_lock: running 22 us from enable"
tran 1n 22u
echo "search_lock: transient done"
rusage cputime

* lock from enable, in symbol periods
meas tran supply find v(vdd) at=1u
let half = supply/2
let lock_at = -1
meas tran lock_at when v(lock)=$&half rise=1
let lock_symbols = lock_at*1e6
echo "lock_symbols = $&lock_symbols"

* read the bits whose dclk comes after lock, and place their first window
* With no lock the bits from symbol 2 on are read, so the record still shows them.
if lock_at gt 0
  let first_symbol = floor((lock_at - edge_s)*1e6)
else
  let first_symbol = 2
end
let last_symbol = 20
echo "first_symbol_after_lock = $&first_symbol"
.endc
.include ../benches/read_bits.sp
.end
