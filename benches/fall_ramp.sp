fall_ramp
.include ../spice/mahpor.sp
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11 vntol=1e-5 num_threads=1 klu

* RAIL
* Up to 2.5 V in 5 us and held until reset has released, then down to 0 V
* at 0.25 V/us, as 25 uA drains the rail capacitor.
Vrail source 0 PWL(0 0 5u 2.5 12u 2.5 22u 0)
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
tran 10n 20u 0 0.1u uic
rusage time
write stress.raw
.endc
.end
