notch: 2 us carrier notch at +10 dBm with the 10 uA load
.include antenna.sp
.include tune.inc
.include ../spice/mahpor.sp
.options method=gear reltol=1e-4 num_threads=1 interp klu

* ANTENNA
* +10 dBm available. The carrier drops to nothing at 0.8 us for 2 us, with
* 25 ns edges.
XANT ANTP ANTN antenna pav=10m lser={lser} tnotch=0.8u lnotch=2u tedge=25n

* MACRO
xdut ANTP ANTN VRAIL NRST 0 mahpor
Cnrst NRST 0 100f

* LOAD
* 10 uA at 2.4 V
RLOAD VRAIL 0 240k

* START AT THE CLAMP
* The rail and every pump node start at their average with the rail at 2.95 V,
* and the operating point puts the monitor and limiter there too.
.ic v(vrail)=2.9500 v(xdut.xmult.s1)=0.4917 v(xdut.xmult.s2)=0.9833
+ v(xdut.xmult.s3)=1.4750 v(xdut.xmult.s4)=1.9667 v(xdut.xmult.s5)=2.4583
+ v(xdut.xmult.p1)=0.2458 v(xdut.xmult.p2)=0.7375 v(xdut.xmult.p3)=1.2292
+ v(xdut.xmult.p4)=1.7208 v(xdut.xmult.p5)=2.2125 v(xdut.xmult.p6)=2.7042
+ v(xdut.xmult.n1)=0.2458 v(xdut.xmult.n2)=0.7375 v(xdut.xmult.n3)=1.2292
+ v(xdut.xmult.n4)=1.7208 v(xdut.xmult.n5)=2.2125 v(xdut.xmult.n6)=2.7042

* RUN
* 3500 carrier cycles: 0.8 us at the clamp, the notch, and 1 us after it
.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail) v(nrst)
tran 54.6p 3.825u 0 72.9p
rusage time
write stress.raw
.endc
.end
