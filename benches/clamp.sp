clamp
.include ../spice/mahpor.sp
.options method=gear reltol=1e-4 num_threads=1
.param ifeed=10u

* RAIL FEED
* 10 uA brings the rail up from discharged, so the monitor releases on the
* way. Once the macro sits at the clamp the feed ramps to ifeed over 200 us
* and holds for 950 us. The boost holds the rail near 3.12 V until OUT has
* slewed, about 0.5 ms, and the compensated loop then settles.
Ifeed 0 VRAIL PWL(0 0 1u 10u 150u 10u 350u {ifeed} 1.3m {ifeed})
Rfeed VRAIL 0 10Meg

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
* A largest step of 0.2 us, because with none given ngspice holds every step
* to the 20 ns print step. The settled clamps came out the same to 1 uV at
* tt and ss_cold, in a sixth of the CPU. At 1 us with KLU ss_cold stalled.
tran 20n 1.3m 0 0.2u uic
rusage time
write stress.raw

* SETTLED CLAMP
* A failed measure keeps an old value, so each one starts from a marker.
let clamp_released_v = -1
meas tran clamp_released_v avg v(vrail) from=1.28m to=1.3m
let rail_early = -1
meas tran rail_early find v(vrail) at=1.25m
let nrst_end = -1
meas tran nrst_end find v(nrst) at=1.3m
let rail_peak_v = -1
meas tran rail_peak_v max v(vrail)
if clamp_released_v < 0 | rail_early < 0 | nrst_end < 0 | rail_peak_v < 0
  echo Error: a clamp measure failed
  quit 1
end
let drift_mv = 1000*abs(clamp_released_v - rail_early)
if drift_mv > 3
  echo Error: the rail has not settled at the clamp
  quit 1
end
if nrst_end < 0.9*clamp_released_v
  echo Error: reset is not released at the clamp
  quit 1
end
print clamp_released_v drift_mv rail_peak_v
.endc
.end
