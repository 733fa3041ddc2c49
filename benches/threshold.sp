threshold
.include ../spice/mahpor.sp

* First-order gear and 10 pA of absolute tolerance. Second-order gear takes about a
* third of the CPU but stalled 16 of 41 runs at ff_hot as HYSG took off at a falling
* flip. reltol 3e-4 stalled 3 runs of 120 at the slow fall's flip, which reltol 1e-4
* runs through.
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

* COARSE RISE
* 5 mV/us finds the rising crossing about 15 mV late
delete all
stop when v(nrst) > 1.6
resume
let tx = time[length(time)-1] + 2e-6
delete all
stop when time > $&tx
resume
let t1 = time[length(time)-1]
let v1 = v(vrail)[length(time)-1]
let half = v(nrst) - 0.5*v(vrail)
meas tran coarse_release when half=0 rise=1 from=20u to=$&t1
meas tran coarse_rise find v(vrail) at=coarse_release

* SLOW FALL
* Down at 10 mV/us to 50 mV under the coarse crossing, then 0.2 mV/us, at which the
* comparator's delay reads under 4 mV late. The window opens about 50 mV ahead of
* the falling crossing, and still 15 mV ahead at the least hysteresis of the rows.
* With under about 35 mV of hysteresis the reset comes before the window and the
* run fails.
let vc = coarse_rise - 0.05
let vd = coarse_rise - 0.25
let tc = t1 + (v1 - vc)/10e3
let td = tc + (vc - vd)/200
alter @vrail[pwl] = [ 0 $&v1 $&t1 $&v1 $&tc $&vc $&td $&vd ]
delete all
stop when v(nrst) < 0.4
stop when time > $&td
resume
let tx = time[length(time)-1] + 2e-6
delete all
stop when time > $&tx
resume
let t2 = time[length(time)-1]
let v2 = v(vrail)[length(time)-1]

* SLOW RISE
* Up at 10 mV/us to 30 mV under the coarse crossing, then 0.2 mV/us, about 15 mV
* ahead of the rising crossing. A window 5 mV shorter read the same crossing to
* 0.01 mV, and one 15 mV shorter read it 1.4 mV late.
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

* The crossing must not be the last step, or the measure misses it
let tx = time[length(time)-1] + 2e-9
delete all
stop when time > $&tx
resume
let t3 = time[length(time)-1]
rusage time

* CROSSINGS
* Each crossing must fall inside its own slow window, or the measure fails the run
let half = v(nrst) - 0.5*v(vrail)
meas tran t_reset when half=0 fall=1 from=$&tc to=$&t2
meas tran t_release when half=0 rise=1 from=$&ta to=$&t3
meas tran rise_x find v(vrail) at=t_release
meas tran fall_x find v(vrail) at=t_reset
let fall_v = fall_x
let hyst_mv = 1000*(rise_x - fall_x)
print fall_v hyst_mv
write stress.raw
.endc
.end
