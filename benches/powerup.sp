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

* SETTLING DETECTOR
* Two low-pass copies of the rail, 0.1 us and 0.5 us, differ by under 1 mV
* once the rail drifts less than about 2.5 mV/us. The run stops when that
* holds with the rail past 2.75 V and NRST past 90% of it, so the stress
* figures cover the whole power-up up to the settled clamp. These are
* measuring elements of the bench and draw nothing from the rail.
BCOPY COPY 0 V=v(vrail)
RFAST COPY FAST 100k
CFAST FAST 0 1p
RSLOW COPY SLOW 500k
CSLOW SLOW 0 1p
BSETTLED SETTLED 0 V=(v(vrail) > 2.75) * (v(nrst) > 0.9*v(vrail)) * (abs(v(fast) - v(slow)) < 1m)

* RUN
* Every node starts at 0 V (uic), so the rail is discharged. The run is at
* most 10 us, 9150 carrier cycles. The step is left to the truncation error
* below T/15. Trapezoidal steps would take 60% of the time, but they ring as
* the pump diodes start to conduct and put a false 4.2 V across a multiplier
* PMOS.
.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail) v(nrst) v(settled)
stop when v(settled) > 0.5
tran 54.6p 10u 0 72.9p uic
rusage time
write stress.raw
.endc
.end
