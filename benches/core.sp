core: falling threshold of the drawn Brokaw comparator and divider
.include ../spice/hysteresis.sp
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11 vntol=1e-5 num_threads=1

* RAIL
* From a discharged start the rail settles in reset at 1.90 V, rises through the
* rising threshold and falls through the falling one at 0.2 mV/us, and moves
* between the windows at 10 mV/us.
Vrail source 0 PWL(0 0 10u 1.90 30u 1.90 40u 2.00 940u 2.18 948u 2.10 1948u 1.90)
Rsource source VRAIL 100

* CORE AND ITS LOAD
* Trim code 000
xdiv VRAIL 0 CASM TAPM CASL TAPL HYSG 0 0 0 divider
xbrk VRAIL 0 TAPM CASM OUTP OUTN brokaw
xhys VRAIL 0 OUTP OUTN HYSG NRST hysteresis
Cnrst NRST 0 100f

.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail) v(nrst)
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
