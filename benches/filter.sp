loop filter impedance
.include ../ip/loop_filter.sp
xdut vctrl rst 0 loop_filter
vrst rst 0 0
iin 0 vctrl dc 0 ac 1
.ac dec 20 1k 1g
.control
run
meas ac zref find vdb(vctrl) at=12e6
meas ac zlow find vdb(vctrl) at=1e3
rusage time
.endc
.end
