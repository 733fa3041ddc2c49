powerup: 0 dBm powers the whole macro from a discharged rail
.include antenna.sp
.include tune.inc
.include ../spice/mahpor.sp
.options method=gear reltol=1e-4 num_threads=1 interp klu

* ANTENNA
* 0 dBm available, the carrier envelope rising over 0.2 us as the reader starts
XANT ANTP ANTN antenna pav=1m lser={lser} trise=0.2u

* MACRO
xdut ANTP ANTN VRAIL NRST 0 mahpor
Cnrst NRST 0 100f

* LOAD
* 10 uA at 2.4 V
RLOAD VRAIL 0 240k

* RUN
* Every node starts at 0 V (uic), so the rail is discharged. The run is at most
* 5000 carrier cycles and stops once the rail has passed 2.75 V, well above the
* rising threshold and below the clamp, and NRST has risen past 2.5 V (both
* conditions at once), which is past half the rail, where a release counts. The release filter holds NRST low about 1.5 us after
* the rail passes the rising threshold, so at ff_hot the rail reaches 2.75 V
* first; a run that never releases goes to the end and counts no release. The step is left to the truncation error below
* T/15. Trapezoidal steps would take 60% of the time, but they ring as the
* pump diodes start to conduct and put a false 4.2 V across a multiplier
* PMOS.
.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail) v(nrst)
stop when v(vrail) > 2.75 when v(nrst) > 2.5
tran 54.6p 5.464u 0 72.9p uic
rusage time
write stress.raw
.endc
.end
