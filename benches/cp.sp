charge pump core: currents, trim step, headroom and turn-on
.include ../ip/cp_core.sp
.options reltol=1e-4 abstol=1e-13 chgtol=1e-17

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
iref vdd ibias 10u

* LOGIC INPUTS
* up alone, then dn alone
vupin upin 0 dc 0 pwl(0 0 10n 0 10.15n {vdd} 13n {vdd} 13.15n 0)
vdnin dnin 0 dc 0 pwl(0 0 30n 0 30.15n {vdd} 33n {vdd} 33.15n 0)
vholdin holdin 0 dc 0
vprein prein 0 dc 0
vcalin calin 0 dc 0
vhalfin halfin 0 dc 0
vt4in t4in 0 dc {vdd}
vt3in t3in 0 dc 0
vt2in t2in 0 dc 0
vt1in t1in 0 dc 0
vt0in t0in 0 dc 0
xbup upin 0 0 vlogic vlogic up sky130_fd_sc_hd__buf_2
xbdn dnin 0 0 vlogic vlogic dn sky130_fd_sc_hd__buf_2
xbhold holdin 0 0 vlogic vlogic hold sky130_fd_sc_hd__buf_1
xbpre prein 0 0 vlogic vlogic pre sky130_fd_sc_hd__buf_1
xbcal calin 0 0 vlogic vlogic cal sky130_fd_sc_hd__buf_1
xbhalf halfin 0 0 vlogic vlogic half sky130_fd_sc_hd__buf_1
xbt4 t4in 0 0 vlogic vlogic t4 sky130_fd_sc_hd__buf_1
xbt3 t3in 0 0 vlogic vlogic t3 sky130_fd_sc_hd__buf_1
xbt2 t2in 0 0 vlogic vlogic t2 sky130_fd_sc_hd__buf_1
xbt1 t1in 0 0 vlogic vlogic t1 sky130_fd_sc_hd__buf_1
xbt0 t0in 0 0 vlogic vlogic t0 sky130_fd_sc_hd__buf_1

* CORE
* vctrl is the instrument: it holds the control voltage and reads the pump current
vctrl vctrl 0 0.85
xdut vdd 0 ibias up dn hold pre cal half t4 t3 t2 t1 t0 vctrl vcap dum dum cp_core
cl_cmp_vcap vcap 0 10f
cl_cmp_dum dum 0 10f

.control
save v(vdd) v(up) v(dn) v(dum) i(vctrl) i(vdd)
op
let idd_ua = (-i(vdd) - 10e-6) * 1e6
print idd_ua
let vs = v(vdd)
set vsup = "$&vs"
let vs = $vsup - 0.02
set vstop = "$&vs"

* UP SOURCE OVER VCTRL
alter vupin dc = $vsup
dc vctrl 0.1 $vstop 0.05
let iup = i(vctrl)
meas dc iu85 find i(vctrl) at=0.85
let threshold = 0.99 * iu85
meas dc vup_edge when i(vctrl)=$&threshold fall=last
let up_headroom_v = $vsup - vup_edge
let icp_up_ua = iu85 * 1e6
set iu85 = "$&iu85"
print icp_up_ua up_headroom_v

* DOWN SOURCE OVER VCTRL
alter vupin dc = 0
alter vdnin dc = $vsup
dc vctrl 0.1 $vstop 0.05
let idn = -i(vctrl)
let iup = dc1.iup
meas dc id85 find i(vctrl) at=0.85
let threshold = 0.99 * id85
meas dc dn_headroom_v when i(vctrl)=$&threshold fall=1
let icp_dn_ua = -id85 * 1e6
set id85 = "$&id85"
print icp_dn_ua dn_headroom_v

* MISMATCH AT MID CODE
let index = 10
let worst = 0
let high = -1
let low = 1
while index le 20
  let diff = 2 * (iup[index] - idn[index]) / (iup[index] + idn[index])
  if abs(diff) gt worst
    let worst = abs(diff)
  end
  if diff gt high
    let high = diff
  end
  if diff lt low
    let low = diff
  end
  let index = index + 2
end
let mismatch_mid_pct = 100 * worst
let mismatch_drift_pct = 100 * (high - low)
print mismatch_mid_pct mismatch_drift_pct

* TRIM STEP AND RANGE
alter vdnin dc = 0
alter vupin dc = $vsup
alter vt0in dc = $vsup
op
let iup17 = i(vctrl)
set iup17 = "$&iup17"
alter vt0in dc = 0
alter vt4in dc = 0
op
let iup0 = i(vctrl)
set iup0 = "$&iup0"
alter vt4in dc = $vsup
alter vt3in dc = $vsup
alter vt2in dc = $vsup
alter vt1in dc = $vsup
alter vt0in dc = $vsup
op
let iup31 = i(vctrl)
let lsb_ua = ($iup17 - $iu85) * 1e6
let code0_pct = -100 * ($iup0 / $id85 + 1)
let code31_pct = -100 * (iup31 / $id85 + 1)
print lsb_ua code0_pct code31_pct

* TURN-ON
alter vt3in dc = 0
alter vt2in dc = 0
alter vt1in dc = 0
alter vt0in dc = 0
alter vupin dc = 0
tran 0.1n 45n
let half = $vsup / 2
meas tran t_up_in when v(up)=$&half rise=1
meas tran i_up_end find i(vctrl) at=12.9n
let threshold = 0.9 * i_up_end
meas tran t_up_on when i(vctrl)=$&threshold rise=1 from=10n
meas tran t_dn_in when v(dn)=$&half rise=1
meas tran i_dn_end find i(vctrl) at=32.9n
let threshold = 0.9 * i_dn_end
meas tran t_dn_on when i(vctrl)=$&threshold fall=1 from=30n
let ton_up_ps = (t_up_on - t_up_in) * 1e12
let ton_dn_ps = (t_dn_on - t_dn_in) * 1e12
print ton_up_ps ton_dn_ps
rusage time
.endc
.end
