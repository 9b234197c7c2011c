pump bias start-up from a supply ramp
.include ../ip/cp_core.sp

* SUPPLIES
* Every supply, the bias current's too, ramps from 0 to vdd in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vbias_supply vdd_bias 0 pwl(0 0 1u {vdd})

* BIAS
* The bias source runs out of compliance 100 mV below its supply, as the mirror that
* feeds the pin would. An ideal source would lift the pin far above the low supply
* while the cascode bias is still off.
bibias vdd_bias ibias i = 10u*tanh(max(v(vdd_bias, ibias), 0)/0.1)

* PUMP
* vctrl is the instrument that holds the control at 0.85 V and reads the pump. Both
* sources pump together until 3 us, so that dum stays at rest, then up alone and dn
* alone for 40 ns each.
vhold vctrl 0 0.85
vup up_src 0 pwl(0 0 2.9u 0 2.9002u {vdd} 3.04u {vdd} 3.0402u 0)
vdn dn_src 0 pwl(0 0 2.9u 0 2.9002u {vdd} 3.0u {vdd} 3.0002u 0 3.04u 0 3.0402u {vdd} 3.08u {vdd} 3.0802u 0)
xbuf_up up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xbuf_dn dn_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
vlow low 0 0
xcp vdd 0 ibias up dn low low low low vdd low low low low vctrl vcap dum dum cp_core
ccmp_vcap vcap 0 10f
ccmp_dum dum 0 10f

.save v(vdd) i(vhold) v(dum)
.options bypass=1
.tran 100p 3.1u 0 5n

.control
run

* PUMP CURRENT
* Each source alone, 15 to 35 ns after its switch, 2 us after the ramp ends
meas tran i_up avg i(vhold) from=3.015u to=3.035u
meas tran i_dn avg i(vhold) from=3.055u to=3.075u
let icp_up_ua = 1e6*i_up
let icp_dn_ua = -1e6*i_dn
let icp_error_pct = 100*max(abs(icp_up_ua/50 - 1), abs(icp_dn_ua/50 - 1))
print icp_up_ua icp_dn_ua icp_error_pct
rusage time
.endc
.end
