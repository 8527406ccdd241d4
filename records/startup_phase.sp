Batrel receiver, pd released at one point of a clock period
* Each corner of records/startup_phase.toml sets release_offset_ns, the time of pd's fall (its
* mid-point) after the clock's second rising edge (its mid-point at 63 ns).

.include ../circuits/receiver.spice

* integrate by Gear's method and solve by KLU, as the receiver rig does
.option method=gear
.option klu

.param release = {63n + release_offset_ns*1n}
.csparam stop_at = {63n + release_offset_ns*1n + 2.2u}

vdd vdd 0 {vdd}

* clock through 50 Ohm, 1 ns edges, rising edges centred on 0.5 ns and every 62.5 ns after
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clk_src clk16 50

* pd through 50 Ohm, falling over 1 ns centred on the release
vpd pd_src 0 pwl(0 {vdd} {release - 0.5n} {vdd} {release + 0.5n} 0)
rpd pd_src pd 50

* 100 mV of data flipped every microsecond and the interferer at +12 dB, 500 Ohm a side
* The pointer check does not depend on the data, which only loads the signal path as in use.
vstate state 0 pwl(0 1 0.999u 1 1u -1 1.999u -1 2u 1 2.999u 1 3u -1)
bdata data 0 v = 0.1*v(state)*sin(2*pi*20e6*time) + 0.398*cos(2*pi*1e6*time)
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

.control
set xtrtol=7
save v(vdd) v(pd) v(clk16) v(xrx.lclk) v(xrx.ready) v(xrx.ph1e) v(xrx.samp2) v(xrx.integ)
+ v(xrx.wn0) v(xrx.wn1) v(xrx.wn2) v(xrx.wn3) v(xrx.wn4) v(xrx.wn5) v(xrx.wn6) v(xrx.wn7) v(xrx.wn8) v(xrx.wn9) v(xrx.wn10) v(xrx.wn11) v(xrx.wn12) v(xrx.wn13) v(xrx.wn14) v(xrx.wn15) v(xrx.wn16) v(xrx.wn17) v(xrx.wn18) v(xrx.wn19)
+ v(xrx.rn0) v(xrx.rn1) v(xrx.rn2) v(xrx.rn3) v(xrx.rn4) v(xrx.rn5) v(xrx.rn6) v(xrx.rn7) v(xrx.rn8) v(xrx.rn9) v(xrx.rn10) v(xrx.rn11) v(xrx.rn12) v(xrx.rn13) v(xrx.rn14) v(xrx.rn15) v(xrx.rn16) v(xrx.rn17) v(xrx.rn18) v(xrx.rn19)
echo "startup_phase: running from enable to 2.2 us after the release"
tran 1n $&stop_at
echo "startup_phase: transient done"
rusage time

* place the release against the clock, and ready against the logic clock
meas tran supply find v(vdd) at=10n
let half = supply/2
meas tran release_at when v(pd)=$&half fall=1
let near_from = release_at - 31.25e-9
meas tran clock_at when v(clk16)=$&half rise=1 td=$&near_from
let release_to_clock_ns = (release_at - clock_at)*1e9
let release_ns = release_at*1e9
echo "release_ns = $&release_ns"
echo "release_to_clock_ns = $&release_to_clock_ns"
meas tran ready_at when v(xrx.ready)=$&half rise=1
let near_from = ready_at - 31.25e-9
meas tran lclk_at when v(xrx.lclk)=$&half rise=1 td=$&near_from
let ready_ns = (ready_at - release_at)*1e9
let ready_to_lclk_ns = (ready_at - lclk_at)*1e9
echo "ready_ns = $&ready_ns"
echo "ready_to_lclk_ns = $&ready_to_lclk_ns"

* index and count of the selected units, selects active low
let keep_written = 0*(v(xrx.wn0) lt half) + 1*(v(xrx.wn1) lt half) + 2*(v(xrx.wn2) lt half) + 3*(v(xrx.wn3) lt half) + 4*(v(xrx.wn4) lt half) + 5*(v(xrx.wn5) lt half) + 6*(v(xrx.wn6) lt half) + 7*(v(xrx.wn7) lt half) + 8*(v(xrx.wn8) lt half) + 9*(v(xrx.wn9) lt half) + 10*(v(xrx.wn10) lt half) + 11*(v(xrx.wn11) lt half) + 12*(v(xrx.wn12) lt half) + 13*(v(xrx.wn13) lt half) + 14*(v(xrx.wn14) lt half) + 15*(v(xrx.wn15) lt half) + 16*(v(xrx.wn16) lt half) + 17*(v(xrx.wn17) lt half)
let keep_written_count = (v(xrx.wn0) lt half) + (v(xrx.wn1) lt half) + (v(xrx.wn2) lt half) + (v(xrx.wn3) lt half) + (v(xrx.wn4) lt half) + (v(xrx.wn5) lt half) + (v(xrx.wn6) lt half) + (v(xrx.wn7) lt half) + (v(xrx.wn8) lt half) + (v(xrx.wn9) lt half) + (v(xrx.wn10) lt half) + (v(xrx.wn11) lt half) + (v(xrx.wn12) lt half) + (v(xrx.wn13) lt half) + (v(xrx.wn14) lt half) + (v(xrx.wn15) lt half) + (v(xrx.wn16) lt half) + (v(xrx.wn17) lt half)
let pair_written = (v(xrx.wn19) lt half)
let pair_written_count = (v(xrx.wn18) lt half) + (v(xrx.wn19) lt half)
let keep_read = 0*(v(xrx.rn0) lt half) + 1*(v(xrx.rn1) lt half) + 2*(v(xrx.rn2) lt half) + 3*(v(xrx.rn3) lt half) + 4*(v(xrx.rn4) lt half) + 5*(v(xrx.rn5) lt half) + 6*(v(xrx.rn6) lt half) + 7*(v(xrx.rn7) lt half) + 8*(v(xrx.rn8) lt half) + 9*(v(xrx.rn9) lt half) + 10*(v(xrx.rn10) lt half) + 11*(v(xrx.rn11) lt half) + 12*(v(xrx.rn12) lt half) + 13*(v(xrx.rn13) lt half) + 14*(v(xrx.rn14) lt half) + 15*(v(xrx.rn15) lt half) + 16*(v(xrx.rn16) lt half) + 17*(v(xrx.rn17) lt half)
let keep_read_count = (v(xrx.rn0) lt half) + (v(xrx.rn1) lt half) + (v(xrx.rn2) lt half) + (v(xrx.rn3) lt half) + (v(xrx.rn4) lt half) + (v(xrx.rn5) lt half) + (v(xrx.rn6) lt half) + (v(xrx.rn7) lt half) + (v(xrx.rn8) lt half) + (v(xrx.rn9) lt half) + (v(xrx.rn10) lt half) + (v(xrx.rn11) lt half) + (v(xrx.rn12) lt half) + (v(xrx.rn13) lt half) + (v(xrx.rn14) lt half) + (v(xrx.rn15) lt half) + (v(xrx.rn16) lt half) + (v(xrx.rn17) lt half)
let pair_read = (v(xrx.rn19) lt half)
let pair_read_count = (v(xrx.rn18) lt half) + (v(xrx.rn19) lt half)

* read the selects once a period, writes at the ph1e fall and reads at the next samp2 fall
* Write selects move in the middle of ph2 and read selects in the middle of ph1, so both are
* settled at these instants.
let periods = floor((stop_at - release_at)/62.5e-9) - 1
let written = vector(periods)
let errors = 0
let first_write = -1
let first_read = -1
let first_write_ns = -1
let first_read_ns = -1
let last_pair = -1
let reads = 0
let writes = 0
let j = 0
let t = release_at
while j < periods
  meas tran sampled when v(xrx.ph1e)=$&half fall=1 td=$&t
  meas tran compared when v(xrx.samp2)=$&half fall=1 td=$&sampled
  meas tran kw find keep_written at=$&sampled
  meas tran kwc find keep_written_count at=$&sampled
  meas tran pw find pair_written at=$&sampled
  meas tran pwc find pair_written_count at=$&sampled
  meas tran kr find keep_read at=$&compared
  meas tran krc find keep_read_count at=$&compared
  meas tran pr find pair_read at=$&compared
  meas tran prc find pair_read_count at=$&compared
  let written[j] = -1
  if kwc + pwc > 0
    * one keep and one compare unit, the keep unit one on from the last period's
    let written[j] = kw
    if first_write < 0
      let first_write = j
      let first_write_ns = sampled*1e9
    end
    let good = (kwc eq 1) * (pwc eq 1)
    if writes > 0
      let good = good * (kw eq (written[j - 1] + 1 - 18*(written[j - 1] eq 17))) * (pw eq (1 - last_pair))
    end
    let last_pair = pw
    let writes = writes + 1
    if good eq 0
      let errors = errors + 1
      echo "pointer error in the writes of period $&j at $&sampled s: keep $&kw ($&kwc selected), compare $&pw ($&pwc selected)"
    end
  end
  if krc + prc > 0
    * the compare unit written in this period and the keep unit written 16 periods before
    if first_read < 0
      let first_read = j
      let first_read_ns = compared*1e9
    end
    let good = (krc eq 1) * (prc eq 1) * (pr eq pw) * (j ge 16)
    if good
      let good = (kr eq written[j - 16])
    end
    let reads = reads + 1
    if good eq 0
      let errors = errors + 1
      echo "pointer error in the reads of period $&j at $&compared s: keep $&kr ($&krc selected), compare $&pr ($&prc selected)"
    end
  end
  let t = sampled + 1e-9
  let j = j + 1
end
echo "periods_written = $&writes"
echo "periods_read = $&reads"
echo "pointer_errors = $&errors"
let reads_after_writes = first_read - first_write
echo "first_write_period = $&first_write"
echo "first_read_after_writes = $&reads_after_writes"
echo "first_write_ns = $&first_write_ns"
echo "first_read_ns = $&first_read_ns"

* show the first window starting, integ's first rise
meas tran integ_at when v(xrx.integ)=$&half rise=1
let first_integ_ns = integ_at*1e9
echo "first_integ_ns = $&first_integ_ns"
let integ_after_reads = floor((integ_at - first_read_ns*1e-9)/62.5e-9 + 0.5)
echo "first_integ_after_reads = $&integ_after_reads"
.endc
.end
