threshold
.include ../spice/mahpor.sp

* First-order gear and 10 pA of absolute tolerance: with trap or second-order gear
* about one run in ten stalled in the npn models at the Schmitt flip. reltol 3e-4
* stalled 3 runs of 120 at the slow fall's flip, which reltol 1e-4 runs through.
.options method=gear maxord=1 reltol=1e-4 abstol=1e-11 vntol=1e-5 num_threads=1 klu

* RAIL
* Rewritten at each pause of the one transient below, so the mismatch sample and
* the circuit's state carry through. The source is stiff so that the crowbar
* current at the flip does not dip the rail being measured.
Vrail source 0 PWL(0 0 10u 1.90)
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

* START
* From a discharged rail to 1.90 V in 10 us, with a corner every 0.5 us so that
* no step crosses the bias start-up, then held in reset. A release before 20 us
* leaves the coarse measure without its rising crossing, which fails the run.
let k = 0
set pwl = ( 0 0 )
repeat 20
  let k = k + 1
  let tk = 0.5e-6*k
  let vk = 1.9*k/20
  set pwl = ( $pwl $&tk $&vk )
end
set pwl = ( $pwl 20e-6 1.9 90e-6 2.25 )
alter @vrail[pwl] = [ $pwl ]
stop when time > 20e-6
tran 0.1u 4000u 0 0.5u uic

* COARSE RISE AND FALL
* 5 mV/us finds each crossing to within about 30 mV, always late
delete all
stop when v(nrst) > 1.6
resume
let tx = time[length(time)-1] + 2e-6
delete all
stop when time > $&tx
resume
let t1 = time[length(time)-1]
let v1 = v(vrail)[length(time)-1]
let tf = t1 + (v1 - 1.85)/5e3
alter @vrail[pwl] = [ 0 $&v1 $&t1 $&v1 $&tf 1.85 ]
delete all
stop when v(nrst) < 0.4
resume
let tx = time[length(time)-1] + 2e-6
delete all
stop when time > $&tx
resume
let t2 = time[length(time)-1]
let v2 = v(vrail)[length(time)-1]
let half = v(nrst) - 0.5*v(vrail)
meas tran coarse_release when half=0 rise=1 from=20u to=$&t1
meas tran coarse_reset when half=0 fall=1 from=$&t1 to=$&t2
meas tran coarse_rise find v(vrail) at=coarse_release
meas tran coarse_fall find v(vrail) at=coarse_reset

* SLOW RISE
* 0.2 mV/us from 30 mV below the coarse crossing, which is about 15 mV late, and
* from 20 mV above it on the way down, where it is about 5 mV late. The
* comparator's delay then reads under 4 mV late. Windows that start 10 mV closer to
* the crossing read within 0.1 mV of these.
let va = coarse_rise - 0.03
let vb = coarse_rise + 0.005
let ta = t2 + (va - v2)/10e3
let tb = ta + (vb - va)/200
let tbx = tb + 20e-6
alter @vrail[pwl] = [ 0 $&v2 $&t2 $&v2 $&ta $&va $&tb $&vb ]
delete all
stop when v(nrst) > 1.6
stop when time > $&tbx
resume
let tx = time[length(time)-1] + 2e-6
delete all
stop when time > $&tx
resume
let t3 = time[length(time)-1]
let v3 = v(vrail)[length(time)-1]

* SLOW FALL
let vc = coarse_fall + 0.02
let vd = coarse_fall - 0.005
let tc = t3 + (v3 - vc)/10e3
let td = tc + (vc - vd)/200
let tdx = td + 20e-6
alter @vrail[pwl] = [ 0 $&v3 $&t3 $&v3 $&tc $&vc $&td $&vd ]
delete all
stop when v(nrst) < 0.4
stop when time > $&tdx
resume
let tx = time[length(time)-1] + 2e-9
delete all
stop when time > $&tx
resume
let t4 = time[length(time)-1]
rusage time

* CROSSINGS
* Each crossing must fall inside its own slow window, or the measure fails the run
let half = v(nrst) - 0.5*v(vrail)
meas tran t_release when half=0 rise=1 from=$&ta to=$&t3
meas tran t_reset when half=0 fall=1 from=$&tc to=$&t4
meas tran rise_x find v(vrail) at=t_release
meas tran fall_x find v(vrail) at=t_reset
let fall_v = fall_x
let hyst_mv = 1000*(rise_x - fall_x)
print fall_v hyst_mv
write stress.raw
.endc
.end
