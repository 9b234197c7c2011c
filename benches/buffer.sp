replica buffer: loop gain of the dum follower
.include ../ip/cp_core.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
iref vdd ibias 10u

* LOGIC INPUTS
* both sources idle into dum, trim at mid code
vupin upin 0 dc 0
vdnin dnin 0 dc 0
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

* CORE WITH THE LOOP BROKEN
* vprobe injects between the buffer output and its inverting input
vctrl vctrl 0 0.85
vprobe fb dum dc 0 ac 1
xdut vdd 0 ibias up dn hold pre cal half t4 t3 t2 t1 t0 vctrl vcap dum fb cp_core
cl_cmp_vcap vcap 0 10f
cl_cmp_dum dum 0 10f

.control
save v(vdd) v(dum) v(fb)
op
let vs = v(vdd)
set vsup = "$&vs"
set pmv = 180
set ugfv = 0
set gainv = 1000
set points = ( 0.6 0.85 1.1 )
set modes = ( 0 $vsup )

foreach mode $modes
  alter vprein dc = $mode
  foreach point $points
    alter vctrl dc = $point
    ac dec 40 10 10g
    let loop = -v(dum) / v(fb)
    let magnitude = db(loop)
    let phase = 180 / pi * cph(loop)
    let frequency = real(frequency)
    let last = length(magnitude) - 1
    let index = 1
    let found = 0
    while index le last
      if found eq 0
        if magnitude[index] le 0
          let share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
          let crossing = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
          let margin = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
          let found = 1
        end
      end
      let index = index + 1
    end
    if found eq 0
      let margin = 0
      let crossing = 0
    end
    let gain = magnitude[0]
    echo "vctrl $point pre $mode: margin $&margin deg, crossing $&crossing Hz, gain $&gain dB"
    if margin lt $pmv
      set pmv = "$&margin"
    end
    if gain lt $gainv
      set gainv = "$&gain"
    end
    if $point eq 0.85
      if $mode eq 0
        set ugfv = "$&crossing"
      end
    end
  end
end
let pm_deg = $pmv
let ugf_mhz = $ugfv / 1e6
let gain_db = $gainv
print pm_deg ugf_mhz gain_db
rusage time
.endc
.end
