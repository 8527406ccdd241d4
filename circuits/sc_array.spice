* Batrel sampling array
.include sc_unit.spice
.include driver.spice
.subckt sc_array vdd vss pre_p pre_n bus_p bus_n vcm ph1 ph1e ph2
+ wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19
+ rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19

* select drivers, inverting
xdw0 vdd vss wn0 w0 driver
xdw1 vdd vss wn1 w1 driver
xdw2 vdd vss wn2 w2 driver
xdw3 vdd vss wn3 w3 driver
xdw4 vdd vss wn4 w4 driver
xdw5 vdd vss wn5 w5 driver
xdw6 vdd vss wn6 w6 driver
xdw7 vdd vss wn7 w7 driver
xdw8 vdd vss wn8 w8 driver
xdw9 vdd vss wn9 w9 driver
xdw10 vdd vss wn10 w10 driver
xdw11 vdd vss wn11 w11 driver
xdw12 vdd vss wn12 w12 driver
xdw13 vdd vss wn13 w13 driver
xdw14 vdd vss wn14 w14 driver
xdw15 vdd vss wn15 w15 driver
xdw16 vdd vss wn16 w16 driver
xdw17 vdd vss wn17 w17 driver
xdw18 vdd vss wn18 w18 driver
xdw19 vdd vss wn19 w19 driver
xdr0 vdd vss rn0 r0 driver
xdr1 vdd vss rn1 r1 driver
xdr2 vdd vss rn2 r2 driver
xdr3 vdd vss rn3 r3 driver
xdr4 vdd vss rn4 r4 driver
xdr5 vdd vss rn5 r5 driver
xdr6 vdd vss rn6 r6 driver
xdr7 vdd vss rn7 r7 driver
xdr8 vdd vss rn8 r8 driver
xdr9 vdd vss rn9 r9 driver
xdr10 vdd vss rn10 r10 driver
xdr11 vdd vss rn11 r11 driver
xdr12 vdd vss rn12 r12 driver
xdr13 vdd vss rn13 r13 driver
xdr14 vdd vss rn14 r14 driver
xdr15 vdd vss rn15 r15 driver
xdr16 vdd vss rn16 r16 driver
xdr17 vdd vss rn17 r17 driver
xdr18 vdd vss rn18 r18 driver
xdr19 vdd vss rn19 r19 driver

* keep units join bus P crossed
xu0 vdd vss pre_p pre_n bus_n bus_p vcm w0 r0 ph1 ph1e ph2 sc_unit
xu1 vdd vss pre_p pre_n bus_n bus_p vcm w1 r1 ph1 ph1e ph2 sc_unit
xu2 vdd vss pre_p pre_n bus_n bus_p vcm w2 r2 ph1 ph1e ph2 sc_unit
xu3 vdd vss pre_p pre_n bus_n bus_p vcm w3 r3 ph1 ph1e ph2 sc_unit
xu4 vdd vss pre_p pre_n bus_n bus_p vcm w4 r4 ph1 ph1e ph2 sc_unit
xu5 vdd vss pre_p pre_n bus_n bus_p vcm w5 r5 ph1 ph1e ph2 sc_unit
xu6 vdd vss pre_p pre_n bus_n bus_p vcm w6 r6 ph1 ph1e ph2 sc_unit
xu7 vdd vss pre_p pre_n bus_n bus_p vcm w7 r7 ph1 ph1e ph2 sc_unit
xu8 vdd vss pre_p pre_n bus_n bus_p vcm w8 r8 ph1 ph1e ph2 sc_unit
xu9 vdd vss pre_p pre_n bus_n bus_p vcm w9 r9 ph1 ph1e ph2 sc_unit
xu10 vdd vss pre_p pre_n bus_n bus_p vcm w10 r10 ph1 ph1e ph2 sc_unit
xu11 vdd vss pre_p pre_n bus_n bus_p vcm w11 r11 ph1 ph1e ph2 sc_unit
xu12 vdd vss pre_p pre_n bus_n bus_p vcm w12 r12 ph1 ph1e ph2 sc_unit
xu13 vdd vss pre_p pre_n bus_n bus_p vcm w13 r13 ph1 ph1e ph2 sc_unit
xu14 vdd vss pre_p pre_n bus_n bus_p vcm w14 r14 ph1 ph1e ph2 sc_unit
xu15 vdd vss pre_p pre_n bus_n bus_p vcm w15 r15 ph1 ph1e ph2 sc_unit
xu16 vdd vss pre_p pre_n bus_n bus_p vcm w16 r16 ph1 ph1e ph2 sc_unit
xu17 vdd vss pre_p pre_n bus_n bus_p vcm w17 r17 ph1 ph1e ph2 sc_unit

* compare units join bus P straight
xu18 vdd vss pre_p pre_n bus_p bus_n vcm w18 r18 ph1 ph1e ph2 sc_unit
xu19 vdd vss pre_p pre_n bus_p bus_n vcm w19 r19 ph1 ph1e ph2 sc_unit

.ends sc_array
