vco with divider and clk_out loads, control stepped from 0 to vdd
.include ../ip/vco.sp
.include ../ip/divider.sp

.param s0=0 s1=0.5 s2=0.6 s3=0.7 s4=0.8 s5=0.9 s6=1.0 s7=1.1 s8=1.2 s9={vdd}

* SUPPLIES
* The ring's supply is on from the start, so its operating point is the
* metastable one. One stage is pinned low there to avoid a start that
* depends on round-off.
vsupply vdd 0 pwl(0 0 2n {vdd})
vsupply_vco vdd_vco 0 {vdd}
.ic v(xvco.r1)=0

* CONTROL
* Steps are 70 ns apart after a 120 ns start at s0. The fine pass rewrites s0 and s1.
vctrl vctrl 0 pwl(0 {s0} 120n {s0} 120.5n {s1} 190n {s1} 190.5n {s2} 260n {s2} 260.5n {s3} 330n {s3}
+ 330.5n {s4} 400n {s4} 400.5n {s5} 470n {s5} 470.5n {s6} 540n {s6} 540.5n {s7} 610n {s7}
+ 610.5n {s8} 680n {s8} 680.5n {s9})

* RESET
vrstn_src rstn_src 0 pwl(0 0 30n 0 30.15n {vdd})
xrstn rstn_src 0 0 vdd vdd rstn sky130_fd_sc_hd__buf_2

* DEVICES UNDER TEST
xvco vdd_vco 0 vdd_vco vctrl clk vco
xdiv vdd 0 clk rstn div divider

* LOADS
xclk_out clk 0 0 vdd vdd clk_out sky130_fd_sc_hd__buf_4
cclk_out clk_out 0 50f
xpfd_in div 0 0 vdd vdd div_b sky130_fd_sc_hd__inv_1

.save v(clk) v(div) v(vctrl) i(vsupply_vco)

.control
set vtop = 0

* COARSE PASS
* A 50 ps step limit is enough to find the bracket. The figures come from the fine pass.
tran 5p 830n 0 50p
meas tran vtop find v(vctrl) at=800n
let thalf = vtop/2
meas tran p0 trig v(clk) val=$&thalf rise=1 td=40n targ v(clk) val=$&thalf rise=3 td=40n
let fr = vector(10)
let vc = vector(10)
let fr[0] = 2/p0
let vc[0] = 0
compose level values 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
let k = 1
while k < 9
  let tk = 120n + (k - 1)*70n + 8n
  meas tran pk trig v(clk) val=$&thalf rise=1 td=$&tk targ v(clk) val=$&thalf rise=2 td=$&tk
  let fr[k] = 1/pk
  let vc[k] = level[k-1]
  let k = k + 1
end
meas tran ptop trig v(clk) val=$&thalf rise=1 td=700n targ v(clk) val=$&thalf rise=17 td=700n
let fr[9] = 16/ptop
let vc[9] = vtop

* BRACKET OF 96 MHZ
let ftarget = 96e6
let vest = 0
if fr[0] ge ftarget
  let vest = 0
end
if fr[9] < ftarget
  let vest = vtop
end
let k = 0
while k < 9
  if fr[k] < ftarget & fr[k+1] ge ftarget
    let vest = vc[k] + (ftarget - fr[k])*(vc[k+1] - vc[k])/(fr[k+1] - fr[k])
  end
  let k = k + 1
end

* DIVIDER AT FMAX
meas tran tdiv_start when v(div)=$&thalf rise=1 td=700n
meas tran tdiv_end when v(div)=$&thalf rise=3 td=700n
let clkhigh = v(clk) gt thalf
let npts = length(time)
let rising = clkhigh[1,npts-1] * (1 - clkhigh[0,npts-2])
let later = time[1,npts-1]
let inside = (later gt tdiv_start) * (later le tdiv_end)
let nclk = mean(rising*inside)*length(rising)
let divides = 0
if nclk = 16
  let divides = 1
end

let f0_mhz = fr[0]/1e6
let fmax_mhz = fr[9]/1e6
set f0_mhz = $&f0_mhz
set fmax_mhz = $&fmax_mhz
set divides = $&divides
set nclk = $&nclk
set thalf = $&thalf
let k = 0
while k < 10
  let fk = fr[k]/1e6
  let vk = vc[k]
  echo "coarse: vctrl $&vk V, $&fk MHz"
  let k = k + 1
end

* FINE PASS
* Two points 50 mV apart around the estimate, 4 periods each at a 10 ps step limit.
let va = vest - 0.025
let vb = vest + 0.025
set va = $&va
set vb = $&vb
alterparam s0 = $va
alterparam s1 = $vb
reset
tran 5p 190n 0 10p
meas tran ta0 when v(clk)=$thalf rise=1 td=60n
meas tran ta1 when v(clk)=$thalf rise=5 td=60n
meas tran tb0 when v(clk)=$thalf rise=1 td=130n
meas tran tb1 when v(clk)=$thalf rise=5 td=130n
meas tran ia avg i(vsupply_vco) from=ta0 to=ta1
meas tran ib avg i(vsupply_vco) from=tb0 to=tb1
let fa = 4/(ta1 - ta0)
let fb = 4/(tb1 - tb0)
let kvco = (fb - fa)/($vb - $va)
let v96 = $va + (96e6 - fa)/kvco
let idd = -(ia + (ib - ia)*(v96 - $va)/($vb - $va))

* FIGURES
let kvco_mhz = kvco/1e6
let idd_ua = idd*1e6
echo "v96_v = $&v96"
echo "kvco_mhz_per_v = $&kvco_mhz"
echo "fmax_mhz = $fmax_mhz"
echo "f0_mhz = $f0_mhz"
echo "divides_at_fmax = $divides"
echo "clk_edges_per_two_div = $nclk"
echo "idd_ua = $&idd_ua"
rusage time
.endc
.end
