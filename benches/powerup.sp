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
* Every node starts at 0 V (uic), so the rail is discharged. The run goes on
* for 1.5 us after the rail passes 2.80 V, near the clamp, so that the rail
* has settled there and the post can judge its last microsecond; the stress
* figures cover the whole power-up. The step is left to the truncation error
* below T/15. Trapezoidal steps would take 60% of the time, but they ring as
* the pump diodes start to conduct and put a false 4.2 V across a multiplier
* PMOS.
.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail) v(nrst)
stop when v(vrail) > 2.8
tran 54.6p 8.743u 0 72.9p uic
let near_clamp = time[length(time) - 1]
if near_clamp > 8.7u
  echo Error: the rail never reached 2.80 V
  quit 1
end
let settle_end = near_clamp + 1.5u
delete all
stop when time > $&settle_end
resume
rusage time
write stress.raw
.endc
.end
