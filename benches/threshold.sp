threshold
.include ../spice/mahpor.sp

* First-order gear and 10 pA of absolute tolerance: with trap or second-order gear
* about one run in ten stalled in the npn models at the Schmitt flip.
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11 vntol=1e-5 num_threads=1

* RAIL
* Starts discharged with uic, because the whole macro's operating point often fails.
* The rail settles in reset at 1.90 V, crosses each threshold at 0.2 mV/us and moves
* between the windows at 10 mV/us. The comparator's delay reads 12 mV low at 2 mV/us
* and under 4 mV at 0.2 mV/us. The source is stiff so that the crowbar current at the
* flip does not dip the rail being measured.
Vrail source 0 PWL(0 0 10u 1.90 30u 1.90 40u 2.00 940u 2.18 948u 2.10 1948u 1.90)
Rsource source VRAIL 10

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

* Steps of 0.5 us at most, so that no step jumps across a flip. With 1 us, one
* run in 120 (ff_hot, sample 1) stalled in a Brokaw npn at the falling flip.
tran 0.1u 1948u 0 0.5u uic
rusage time

* CROSSINGS
* Each crossing must fall inside its own slow window, or the measure fails the run
let half = v(nrst) - 0.5*v(vrail)
meas tran t_release when half=0 rise=1 from=40u to=940u
meas tran t_reset when half=0 fall=1 from=948u to=1948u
meas tran rise_x find v(vrail) at=t_release
meas tran fall_x find v(vrail) at=t_reset
let fall_v = fall_x
let hyst_mv = 1000*(rise_x - fall_x)
print fall_v hyst_mv
write stress.raw
.endc
.end
