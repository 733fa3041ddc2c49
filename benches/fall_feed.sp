fall_feed
.include ../spice/mahpor.sp
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11 vntol=1e-5 num_threads=1 klu

* FEED
* The multiplier at 0 dBm as its Norton equivalent, 86 uA behind 180 kohm. The
* current rises over 30 us so that the limiter catches the rail, holds until
* 50 us, and stops within 0.1 us as the carrier does. The 180 kohm stays and
* drains the rail with the load.
Ifeed 0 VRAIL PWL(0 0 30u 86u 50u 86u 50.1u 0 66u 0)
Rfeed VRAIL 0 180k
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
tran 10n 66u 0 0.2u uic
rusage time
write stress.raw
.endc
.end
