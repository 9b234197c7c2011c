ring start-up from a supply ramp, control at the discharged filter
.include ../ip/vco.sp
.include ../ip/divider.sp

* SUPPLIES
vdd vdd 0 pwl(0 0 1u {vdd})

* RING
* The ring starts from the discharged filter, as in the product. It gets no .ic,
* because its start from the ramp is what is shown here.
vfilter filter 0 0
xvco vdd 0 vdd filter clk vco

* LOADS
vrstn rstn 0 0
xdiv vdd 0 clk rstn div divider
xclk_out clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__buf_4
cclk_out clk_out 0 50f

.save v(vdd) v(clk)
.options bypass=1
.tran 100p 3.6u 0 500p

.control
run
let half = 0.5*v(vdd)[length(v(vdd))-1]

* RING
* Frequency over ten cycles from 2 us after the ramp ends
meas tran ring_period trig v(clk) val=$&half rise=1 td=3u targ v(clk) val=$&half rise=11 td=3u
let ring_mhz = 10/ring_period/1e6
print ring_mhz
rusage time
.endc
.end
