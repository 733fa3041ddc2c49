repower
.include ../spice/mahpor.sp
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11 vntol=1e-5 num_threads=1 klu

* RAIL
* Up to 2.5 V and held, down at 0.5 V/us to 0.3 V and held for 10 us, so
* that the internal nodes settle where a partial discharge leaves them, then
* back up to 2.5 V in 10 us.
Vrail source 0 PWL(0 0 5u 2.5 7u 2.5 11.4u 0.3 21.4u 0.3 31.4u 2.5 34u 2.5)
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
tran 10n 34u 0 0.2u uic
rusage time
write stress.raw
.endc
.end
