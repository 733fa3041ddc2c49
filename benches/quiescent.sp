quiescent
.include ../spice/mahpor.sp
.options method=gear reltol=1e-4 num_threads=1

* RAIL
* The rail is ramped to 2.5 V and held, and the current is taken from the
* transient because a failed operating point would leave latches undefined.
Vrail VRAIL 0 PWL(0 0 20u 2.5 200u 2.5)

* MACRO
Rantp ANTP 0 200
Rantn ANTN 0 200
Cnrst NRST 0 100f
xdut ANTP ANTN VRAIL NRST 0 mahpor

.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail) v(nrst) vrail#branch
tran 0.2u 200u
meas tran iavg avg i(Vrail) from=150u to=200u
let iq_ua = -1e6*iavg
print iq_ua
rusage time
write stress.raw
.endc
.end
