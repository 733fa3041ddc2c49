ramp_fast
.include ../spice/mahpor.sp
.options method=gear reltol=1e-4 num_threads=1

* RAIL RAMP
* 0 to 2.5 V in 10u through 1 kohm, with the 10 uA load, then held so that
* the bias reaches its value at 2.5 V.
Vramp source 0 PWL(0 0 10u 2.5 14u 2.5)
Rsource source VRAIL 1k
Rload VRAIL 0 250k

* MACRO
Rantp ANTP 0 200
Rantn ANTN 0 200
Cnrst NRST 0 100f
xdut ANTP ANTN VRAIL NRST 0 mahpor

.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail) v(nrst) v(xdut.xbrk.nbias)
tran 10n 14u uic
rusage time
write stress.raw
.endc
.end
