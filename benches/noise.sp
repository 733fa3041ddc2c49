noise

* Sparse solver, since KLU breaks .noise
.options reltol=1e-4 sparse num_threads=1

* RAIL SERVO
* The operating point is held at the falling threshold by a bench servo that moves
* the rail until the gain stage's output y sits at half the rail. Its 1 G and 1 F
* put the servo's pole near 1e-10 Hz, so it is open at every frequency of .noise.
Vrail VRAIL servo 2.0 ac 1
Eservo servo 0 hold 0 1
Rhold sense hold 1G
Chold hold 0 1
Esense sense 0 xhys.y half 0.1
Ehalf half 0 VRAIL 0 0.5

* MONITOR
* The divider, the core and the gain stage alone: the whole macro's operating point
* does not converge, and neither the limiter nor the multiplier is in the threshold's
* path. HYSG is held low, so the hysteresis segment is in circuit as after a release.
* Trim code 000.
xdiv VRAIL 0 CASM TAPM CASL TAPL HYSG 0 0 0 divider
xbrk VRAIL 0 TAPM CASM OUTP OUTN brokaw
xhys VRAIL 0 OUTP OUTN hysgout NRST hysteresis
Rhysg HYSG 0 10k
Chysg hysgout 0 20f
Cnrst NRST 0 100f

.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail) v(xhys.y)
op
write stress.raw
let servo_rail_v = v(vrail)
print servo_rail_v
delete all

* REFERRAL
* y integrates the difference of its two branch currents, so the noise that moves a
* decision is the rail-referred density averaged over the decision time T. ngspice
* divides the noise at y by the gain from the rail source and integrates it from 1 Hz
* to 100 kHz, which is 1/(2T) for the 5 us the comparator takes at 2 mV/us. A slower
* rail averages longer and sees less, and drift below 1 Hz counts as offset.
noise v(xhys.y) Vrail dec 20 1 100k
rusage time
setplot noise2
let vth_rms_mv = 1000*inoise_total
print vth_rms_mv
.endc
.end
