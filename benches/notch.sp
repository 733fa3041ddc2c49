notch: 2 us carrier notch at +10 dBm with the 10 uA load
.include antenna.sp
.include tune.inc
.include ../spice/mahpor.sp
* No interp. With the maximum step over tstep, ngspice's interpolated output
* falls behind the solver in the notch and then extrapolates from the last two
* points, which showed thousands of volts on the pump nodes when the carrier
* came back. The raw file keeps every solver point instead. With KLU the
* operating point at the 2.70 V start failed at tt and ss_cold; 100 pS across
* each junction (gmin, 70 pA at 0.7 V) lets it converge.
.options method=gear reltol=1e-4 num_threads=1 klu gmin=1e-10

* ANTENNA
* +10 dBm available. The carrier drops to nothing at 1 us for 2 us, with
* 25 ns edges.
XANT ANTP ANTN antenna pav=10m lser={lser} tnotch=1u lnotch=2u tedge=25n

* MACRO
xdut ANTP ANTN VRAIL NRST 0 mahpor
Cnrst NRST 0 100f

* LOAD
* 10 uA at 2.4 V
RLOAD VRAIL 0 240k

* START BELOW THE CLAMP
* The rail and every pump node start at their average with the rail at
* 2.70 V, and the operating point puts the monitor and limiter there, with
* reset released and the shunt off. The rail reaches the clamp within about
* 0.3 us. A start above the clamp would leave the limiter's slow integrator
* saturated, with the shunt on for about 0.1 ms.
.ic v(vrail)=2.7000 v(xdut.xmult.s1)=0.4500 v(xdut.xmult.s2)=0.9000
+ v(xdut.xmult.s3)=1.3500 v(xdut.xmult.s4)=1.8000 v(xdut.xmult.s5)=2.2500
+ v(xdut.xmult.p1)=0.2250 v(xdut.xmult.p2)=0.6750 v(xdut.xmult.p3)=1.1250
+ v(xdut.xmult.p4)=1.5750 v(xdut.xmult.p5)=2.0250 v(xdut.xmult.p6)=2.4750
+ v(xdut.xmult.n1)=0.2250 v(xdut.xmult.n2)=0.6750 v(xdut.xmult.n3)=1.1250
+ v(xdut.xmult.n4)=1.5750 v(xdut.xmult.n5)=2.0250 v(xdut.xmult.n6)=2.4750

* RUN
* 3700 carrier cycles: 1 us into the clamp, the notch, and 1 us after it
.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail) v(nrst)
tran 54.6p 4.044u 0 72.9p
rusage time
write stress.raw
.endc
.end
