rf_0dbm: settled rail at 0 dBm with a 10 uA load
.include antenna.sp
.include tune.inc
.options method=gear reltol=1e-4 num_threads=1 interp klu

* ANTENNA
XANT ANTP ANTN antenna pav=1m lser={lser}

* POWER PATH AND LIMITER
* The multiplier, rail capacitor, divider and limiter are the product's. The
* Brokaw comparator and hysteresis stage stand as RMONITOR, which draws their
* 1.71 uA at 2.4 V (a run of the two blocks with the rail held, tt), because
* the whole macro costs about 0.4 s a carrier cycle. HYSG is low, as it is once
* reset has released.
xmult ANTP ANTN VRAIL 0 multiplier
xcap VRAIL 0 railcap
xdiv VRAIL 0 CASM TAPM CASL TAPL 0 0 0 0 divider
xlim VRAIL 0 TAPL CASL limiter
RMONITOR VRAIL 0 1.40Meg

* LOAD
* 10 uA at 2.4 V
RLOAD VRAIL 0 240k

* START BELOW THE CLAMP
* The rail and every pump node start at their average with the rail at
* 2.70 V, and the operating point puts the divider and limiter there, with
* the shunt off. The rail then charges into the clamp as it does at the end
* of a power-up. A start above the clamp would leave the limiter's slow
* integrator saturated, with the shunt on for about 0.1 ms.
.ic v(vrail)=2.7000 v(xmult.s1)=0.4500 v(xmult.s2)=0.9000 v(xmult.s3)=1.3500
+ v(xmult.s4)=1.8000 v(xmult.s5)=2.2500 v(xmult.p1)=0.2250 v(xmult.p2)=0.6750
+ v(xmult.p3)=1.1250 v(xmult.p4)=1.5750 v(xmult.p5)=2.0250 v(xmult.p6)=2.4750
+ v(xmult.n1)=0.2250 v(xmult.n2)=0.6750 v(xmult.n3)=1.1250 v(xmult.n4)=1.5750
+ v(xmult.n5)=2.0250 v(xmult.n6)=2.4750

* RUN
* 3000 carrier cycles. The post judges the last microsecond, by which the
* integrator has trimmed the knee to the clamp.
.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail)
tran 54.6p 3.279u 0 72.9p
rusage time
write stress.raw
.endc
.end
