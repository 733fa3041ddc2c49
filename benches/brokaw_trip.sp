brokaw_trip
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11 vntol=1e-5 num_threads=1

* RAIL
* Held at the falling threshold, after a 10 us ramp from a discharged start
Vrail source 0 PWL(0 0 10u 2.0)
Rsource source VRAIL 10

* TAP AND CASCODE GATE
* Each pin sees the divider's source resistance at that tap. The tap follows the rail
* up and then crosses the trip at 1 mV/us, slow against the collector nodes' 0.1 us.
Vtap tapsource 0 PWL(0 0 10u 0.98 30u 0.98 150u 1.10)
Rtap tapsource TAPM 600k
Rcas1 VRAIL CASM 275k
Rcas2 CASM 0 2.2Meg

* CORE AND ITS NEXT STAGE
xbrk VRAIL 0 TAPM CASM OUTP OUTN brokaw
xhys VRAIL 0 OUTP OUTN HYSG NRST hysteresis
Cnrst NRST 0 100f

.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail) v(tapm) v(xbrk.la) v(xbrk.lb)
tran 0.1u 150u 0 1u uic
rusage time

* TRIP
* Equal collector currents, read as equal drops across the matched loads
let unbalance = v(xbrk.la) - v(xbrk.lb)
meas tran t_trip when unbalance=0 fall=1 from=30u
meas tran vb_v find v(tapm) at=t_trip
print vb_v
write stress.raw
.endc
.end
