fall_fast
.include ../spice/mahpor.sp
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11 vntol=1e-5 num_threads=1 klu

* RAIL
* Up to 2.5 V in 5 us and held until reset has released, then down at
* 1 V/us to 1.5 V and held there for 5 us.
Vrail source 0 PWL(0 0 5u 2.5 12u 2.5 13u 1.5 18u 1.5)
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
save $stress_saves v(vrail) v(nrst)
tran 10n 18u 0 0.1u uic
rusage time
write stress.raw
.endc
.end
