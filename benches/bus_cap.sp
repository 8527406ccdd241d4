Batrel bus P capacitance

.include ../circuits/sc_array.spice

vdd vdd 0 {vdd}
vcommon vcm 0 {vdd/2}

* array, sign comparator and chopper, every unit and the chopper open, the comparator sampling
* Plate B of each sharing unit adds about 4 fF of junctions, which this bench does not see.
xarray vdd 0 pre pre bus_p bus_n vcm 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sc_array
rpre pre vcm 1k
xsign vdd 0 bus_p bus_n vcm vdd 0 0 0 0 0 0 vdd sign signb dp dn cmp
csign sign 0 5f
csignb signb 0 5f
xchop vdd 0 bus_p bus_n vcm vcm vcm dp dn vdd chopper
rhold_p bus_p vcm 1g
rhold_n bus_n vcm 1g
iprobe_p 0 bus_p dc 0 ac 1
iprobe_n 0 bus_n dc 0 ac 1

* one sampling capacitor
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
rcs cs 0 1g
iprobe_cs 0 cs dc 0 ac 1

.control
echo "bus_cap: AC at 1 MHz"
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let admittance_p = 1/v(bus_p)
let admittance_n = 1/v(bus_n)
let admittance_cs = 1/v(cs)
let bus_p_ff = imag(admittance_p)/omega*1e15
let bus_n_ff = imag(admittance_n)/omega*1e15
let cs_ff = imag(admittance_cs)/omega*1e15
echo "bus_p_ff = $&bus_p_ff"
echo "bus_n_ff = $&bus_n_ff"
echo "cs_ff = $&cs_ff"

* share scale 2 Cs / (2 Cs + Cp), with plate B of the two sharing units
let share_scale = 2*cs_ff/(2*cs_ff + (bus_p_ff + bus_n_ff)/2 + 8)
echo "share_scale = $&share_scale"
.endc
.end
