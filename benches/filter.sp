loop filter values from its impedance
.include ../ip/loop_filter.sp
xdut vctrl rst 0 loop_filter
vrst rst 0 0
iin 0 vctrl dc 0 ac 1

.control
* C1 + C2 AT 1 KHZ
* The zero branch's resistor is 0.4 % of C1's reactance here
ac lin 1 1k 1k
let admittance = 1/v(vctrl)
let c_total = imag(admittance)/(2*pi*1e3)
set c_total = "$&c_total"

* R AND C2 AT 10 MHZ
* C1 is 2.5 % of R's reactance here and the MIM's series resistance under 1 % of 1/R,
* so the real part is the resistor and the imaginary part C2.
ac lin 1 10meg 10meg
let admittance = 1/v(vctrl)
let omega = 2*pi*1e7
let r_kohm = 1e-3/real(admittance)
let c2_pf = 1e12*imag(admittance)/omega
let c1_pf = 1e12*$c_total - c2_pf
let pole_ratio = 1 + c1_pf/c2_pf
print r_kohm c1_pf c2_pf pole_ratio
rusage time
.endc
.end
