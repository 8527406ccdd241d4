Batrel logic pins through d_cosim, walking one
* The stand-in logic raises one named output a clock, in the order of the foreach list below.

.param vdd = 1.8
.include logic_io.spice

* clock through 50 Ohm, 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clk_src lclk 50

* enable at 50 ns, inputs idle
vpd pd_src 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rpd pd_src pd 50
vready ready_src 0 {vdd}
rready ready_src ready 50
rslice slice 0 10k
rsign sign 0 10k

xlogic slice sign ready pd lclk
+ lock_n dclk_n dout_n trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 az_n slc_n trk_n irst_n integ_n
+ rn19 rn18 rn17 rn16 rn15 rn14 rn13 rn12 rn11 rn10 rn9 rn8 rn7 rn6 rn5 rn4 rn3 rn2 rn1 rn0
+ wn19 wn18 wn17 wn16 wn15 wn14 wn13 wn12 wn11 wn10 wn9 wn8 wn7 wn6 wn5 wn4 wn3 wn2 wn1 wn0
+ logic_io

.control
set num_threads=1
tran 1n 5.6u
echo "walk: transient done, checking 53 pins at 53 steps"
linearize

* check each pin: low only in its own step
let placed = 0
let step = 0
foreach pin wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9 wn10 wn11 wn12 wn13 wn14 wn15 wn16 wn17 wn18 wn19 rn0 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 rn16 rn17 rn18 rn19 integ_n irst_n trk_n slc_n az_n trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 dout_n dclk_n lock_n
  let right = 1
  let other = 0
  dowhile other < 53
    let index = 150 + 100*other
    let level = v($pin)[$&index]
    if other = step
      if level > 0.9
        let right = 0
      end
    else
      if level < 0.9
        let right = 0
      end
    end
    let other = other + 1
  end
  if right = 0
    echo "walk: pin $pin is not in its place"
  end
  let placed = placed + right
  let step = step + 1
end
echo "pins_in_place = $&placed"
echo "pins_checked = $&step"
.endc
.end
