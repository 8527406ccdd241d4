Batrel sampling array, bus P capacitance and one pair transfer

.include ../circuits/sc_array.spice
.include ../circuits/cmp.spice

.param period = 62.5n
.param common = 1.2
.param first = 0.1
.param second = -0.06

vdd vdd 0 {vdd}
vcommon vcm_src 0 {vdd/2}
rcommon vcm_src vcm 100
ccommon vcm 0 2p

* phases at 16 MHz, 50 Ohm and 1 ns edges, timed as in the receiver
* The comparator's sampling phase starts high so that the AC runs see it sampling.
vph1e ph1e_src 0 pulse(0 {vdd} 0.5n 1n 1n 26.5n {period})
vph1 ph1_src 0 pulse(0 {vdd} 1n 1n 1n 28n {period})
vph2 ph2_src 0 pulse(0 {vdd} 32n 1n 1n 28n {period})
vph2_hold ph2_hold ph2_src 0
vsamp samp_src 0 pulse({vdd} 0 46n 1n 1n 48.5n {period})
vstrobe strobe_src 0 pulse(0 {vdd} 48n 1n 1n 12n {period})
rph1e ph1e_src ph1e 50
rph1 ph1_src ph1 50
rph2 ph2_hold ph2 50
rsamp samp_src samp2 50
rstrobe strobe_src strobe 50

* preamp outputs through 3 kOhm a side: the first sample in periods 0 and 1, the second
* from the middle of ph2 in period 1
vpre_p pre_p_src 0 pwl(0 {common+first/2} {period+50n} {common+first/2} {period+51n} {common+second/2})
vpre_n pre_n_src 0 pwl(0 {common-first/2} {period+50n} {common-first/2} {period+51n} {common-second/2})
rpre_p pre_p_src pre_p 3k
rpre_n pre_n_src pre_n 3k

* selects, active low at the drivers, changed at least 11 ns from any phase edge
* Period 1 writes the first sample into keep unit 0, the farthest from the centre, and compare
* unit 19. Period 2 writes the second into keep unit 1 and compare unit 18, and in its ph2
* compare unit 18 and keep unit 0 share bus P.
vwrite1 write1 0 pwl(0 {vdd} 50n {vdd} 51n 0 {period+50n} 0 {period+51n} {vdd})
vwrite2 write2 0 pwl(0 {vdd} {period+50n} {vdd} {period+51n} 0 {2*period+50n} 0 {2*period+51n} {vdd})
vread read_src 0 pwl(0 {vdd} {2*period+19n} {vdd} {2*period+20n} 0)
vread_hold read read_src 0
vidle idle 0 {vdd}
rwn0 write1 wn0 50
rwn19 write1 wn19 50
rwn1 write2 wn1 50
rwn18 write2 wn18 50
rrn0 read rn0 50
rrn18 read rn18 50

xarray vdd 0 pre_p pre_n bus_p bus_n vcm ph1 ph1e ph2
+ wn0 wn1 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle wn18 wn19
+ rn0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle rn18 idle sc_array

* bus P load: the sign comparator's input switches
xsign vdd 0 bus_p bus_n vcm samp2 ph1 strobe 0 0 0 0 vdd sign signb dp dn cmp
csign sign 0 5f
csignb signb 0 5f
cdp dp 0 5f
cdn dn 0 5f

* AC probes on bus P, each side held to vcm in turn, or both driven in antiphase
* The hold sources are 0 V except in the AC run that holds the pair in its share.
rhold_p bus_p vcm 1g
rhold_n bus_n vcm 1g
iprobe_p 0 bus_p dc 0 ac 1
iprobe_n 0 bus_n dc 0 ac 1 180

* one unit's sampling capacitor, the kit device alone
* Cs comes from the device, and Cp from bus P during the share less the two units' 2 Cs,
* so that the ideal holds the plate B junctions and wires of the sharing units too.
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
rcs cs 0 1g
iprobe_cs 0 cs dc 0 ac 1

.csparam supply = {vdd}
.csparam level_first = {first}
.csparam level_second = {second}
.save v(bus_p) v(bus_n) v(samp2) v(cs)

.control
let failed = 0
let omega = 2*pi*1e6

* capacitance at 1 MHz, every unit open and the comparator sampling; the probe on the
* held side drives its short, and the one on bus_n runs in antiphase
echo "sc_array_pair: AC at 1 MHz, bus_n held"
alter rhold_n = 1m
ac lin 1 1meg 1meg
let side = imag(1/v(bus_p))/omega*1e15
let single = imag(1/v(cs))/omega*1e15
set bus_p_value = "$&side"
set cs_value = "$&single"
echo "sc_array_pair: AC at 1 MHz, bus_p held"
alter rhold_n = 1g
alter rhold_p = 1m
ac lin 1 1meg 1meg
let side = -imag(1/v(bus_n))/omega*1e15
set bus_n_value = "$&side"
alter rhold_p = 1g

* the pair's share held at DC: ph2 high, unit 18 and unit 0 selected to read
echo "sc_array_pair: AC at 1 MHz, both sides in antiphase, the pair sharing"
alter vph2_hold = $&supply
alter vread_hold = -$&supply
ac lin 1 1meg 1meg
let side = imag(1/v(bus_p))/omega*1e15
set share_value = "$&side"
alter vph2_hold = 0
alter vread_hold = 0

setplot const
let bus_p_ff = $bus_p_value
let bus_n_ff = $bus_n_value
let cs_ff = $cs_value
let share_ff = $share_value
if bus_p_ff < 1 | bus_n_ff < 1 | cs_ff < 1 | share_ff < 2*cs_ff
  let failed = failed + 1
end

* share scale 2 Cs / (2 Cs + Cp), Cp the parasitic of one side during the share
let cp_ff = share_ff - 2*cs_ff
let scale = 2*cs_ff/(2*cs_ff + cp_ff)

* the pair: the second sample written into compare unit 18, the first read from keep unit 0
echo "sc_array_pair: transient over three periods"
tran 0.1n 180n
let half = supply/2
let shared = 1e9
let bus = v(bus_p) - v(bus_n)
meas tran shared find bus when v(samp2)=$&half fall=3
if shared > 1e8
  let failed = failed + 1
end
let ideal = -(level_second - level_first)/2*scale

if failed > 0
  echo "sc_array_pair: $&failed measures failed, no figures printed"
else
  let worst = max(bus_p_ff, bus_n_ff)
  let shared_mv = shared*1e3
  let ideal_mv = ideal*1e3
  let error_pct = (shared - ideal)/ideal*100
  echo "bus_p_ff = $&bus_p_ff"
  echo "bus_n_ff = $&bus_n_ff"
  echo "bus_p_worst_ff = $&worst"
  echo "cs_ff = $&cs_ff"
  echo "share_cp_ff = $&cp_ff"
  echo "share_scale = $&scale"
  echo "pair_mv = $&shared_mv"
  echo "ideal_mv = $&ideal_mv"
  echo "pair_error_pct = $&error_pct"
end
.endc
.end
