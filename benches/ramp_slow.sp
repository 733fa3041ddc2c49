ramp_slow
.include ../spice/mahpor.sp

* First-order gear and 10 pA of absolute tolerance, as in the threshold bench: with
* second-order gear the npn models stalled at the release. With the step-2
* limiter the sparse solver stalled at the release at ss_cold (2.088 V), and KLU
* does not.
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11 vntol=1e-5 num_threads=1 klu

* RAIL RAMP
* 0 to 2.5 V in 1m through 1 kohm, with the 10 uA load, then held so that
* the bias reaches its value at 2.5 V.
Vramp source 0 PWL(0 0 1m 2.5 1.04m 2.5)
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
tran 1u 1.04m uic
rusage time
write stress.raw
.endc
.end
