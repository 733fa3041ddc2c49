threshold
.include ../spice/mahpor.sp
.options method=gear reltol=1e-4 num_threads=1

* RAIL TRIANGLE
* The rail starts below both thresholds, so the operating point can only be in reset.
* It moves at 10 mV/us between the windows and at 2 mV/us through them, to keep the
* comparator delay under a millivolt.
Vrail source 0 PWL(0 1.85 10u 1.85 23u 1.98 123u 2.18 125u 2.20 130u 2.20 138u 2.12 249u 1.90 255u 1.90)
Rsource source VRAIL 1k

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
tran 0.1u 255u
let half = v(NRST) - 0.5*v(VRAIL)
meas tran t_release when half=0 rise=1
meas tran t_reset when half=0 fall=1
meas tran rise_x find v(VRAIL) at=t_release
meas tran fall_x find v(VRAIL) at=t_reset
let fall_v = fall_x
let hyst_mv = 1000*(rise_x - fall_x)
print fall_v hyst_mv
write stress.raw
.endc
.end
