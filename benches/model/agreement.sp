Batrel receiver at 30 mV for the comparison with the model
* Symbol 0 is the reference and symbol 1 is left to start-up. Symbols 2 to 4 carry 1 1 0,
* so the run holds a 1 after a 1 and a 0 after a 1.

.param data_mv = 30
.param s0 = 1 s1 = -1 s2 = 1 s3 = -1 s4 = -1 s5 = -1 s6 = -1 s7 = -1 s8 = -1 s9 = -1 s10 = -1
.param pd_after = 0

.control
set xtrtol=7
save v(xrx.int_p) v(xrx.int_n) v(xrx.trk) v(xrx.ph1e) v(vdd) v(xrx.ready) v(phase_level) v(shift_level)
echo "agreement: running 5 us from enable"
tran 1n 5u
echo "agreement: transient done"
rusage cputime

* take the integrator where the slicer holds it, at the ph1e fall while trk is high
meas tran supply find v(vdd) at=1u
let half = supply/2
let level = v(xrx.int_p) - v(xrx.int_n)
* keep the integrator for the datasheet plot
wrdata integrator.txt level
let window = 1
let searching = 1
let from = 0
while searching
  let tracked = -1
  let held_at = -1
  meas tran tracked when v(xrx.trk)=$&half rise=1 td=$&from
  if tracked gt 0
    meas tran held_at when v(xrx.ph1e)=$&half fall=1 td=$&tracked
  end
  if held_at gt 0
    meas tran held find level at=$&held_at
    let held_mv = 1000*held
    let held_ns = 1e9*held_at
    echo "window $&window held $&held_mv mV at $&held_ns ns"
    let from = held_at + 10e-9
    let window = window + 1
  else
    let searching = 0
  end
end
meas tran carrier_deg find v(phase_level) at=1u
echo "carrier_deg = $&carrier_deg"
meas tran edge_shift_ns find v(shift_level) at=1u
echo "edge_shift_ns = $&edge_shift_ns"
meas tran ready_at when v(xrx.ready)=$&half rise=1
let ready_ns = ready_at*1e9
echo "ready_ns = $&ready_ns"
.endc
.end
