weak_feed
.include ../spice/mahpor.sp

* First-order gear and 10 pA of absolute tolerance, as in the threshold bench
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11 vntol=1e-5 num_threads=1 klu

* WEAK FEED
* 5.5 V through 220 kohm against a 240 kohm load leaves about 3.6 uA over the
* macro's own draw as the rail passes the rising threshold near 280 us.
Vfeed source 0 PWL(0 0 350u 5.5 420u 5.5)
Rsource source VRAIL 220k
Rload VRAIL 0 240k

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
tran 0.1u 420u 0 0.2u uic
rusage time
write stress.raw
.endc
.end
