rf_10dbm: highest rail at +10 dBm with no external load
.include antenna.sp
.include tune.inc
.include ../spice/mahpor.sp
.options method=gear reltol=1e-4 num_threads=1 interp klu

* ANTENNA
* +10 dBm available, the envelope rising over 1 us, the fastest reader
* power-up of the EPC UHF Gen2 air interface
XANT ANTP ANTN antenna pav=10m lser={lser} trise=1u

* MACRO
xdut ANTP ANTN VRAIL NRST 0 mahpor
Cnrst NRST 0 100f

* RUN
* Every node starts at 0 V (uic), so the rail is discharged. 3000 carrier
* cycles: the envelope's 1 us, about 1.3 us of rise into the clamp, and 1 us
* in which the post requires the rail to have peaked and settled. A run that
* has not settled gives no figure.
.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail) v(nrst)
tran 54.6p 3.279u 0 72.9p uic
rusage time
write stress.raw
.endc
.end
