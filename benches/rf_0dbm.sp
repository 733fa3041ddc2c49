rf_0dbm: settled rail at 0 dBm with a 10 uA load
.include antenna.sp
.include tune.inc

* ANTENNA
XANT ANTP ANTN antenna pav=1m lser={lser}

* MACRO
* The monitor and limiter are not in this cut, so the macro is carried as the
* multiplier and rail capacitor with RMONITOR for the monitor's 8 uA at 2.4 V.
* With no limiter the rail settles far above the clamp.
XMULT ANTP ANTN VRAIL 0 multiplier
XCAP VRAIL 0 railcap
RMONITOR VRAIL 0 300k

* LOAD
RLOAD VRAIL 0 240k

* Start within a few mV of the settled rail, from a run with the rail held
* at the answer. The rail time constant is near 10 us, so a start from 0 V
* would not settle within the CPU budget.
.ic v(vrail)=7.2647 v(xmult.s1)=1.2109 v(xmult.s2)=2.4217 v(xmult.s3)=3.6326
+ v(xmult.s4)=4.8435 v(xmult.s5)=6.0544 v(xmult.p1)=-0.6589 v(xmult.p2)=0.5520
+ v(xmult.p3)=1.7629 v(xmult.p4)=2.9738 v(xmult.p5)=4.1846 v(xmult.p6)=5.3955
+ v(xmult.n1)=1.8697 v(xmult.n2)=3.0805 v(xmult.n3)=4.2914 v(xmult.n4)=5.5023
+ v(xmult.n5)=6.7131 v(xmult.n6)=7.9240

.options method=gear reltol=1e-4
.tran 2.1858e-11 1.2022e-06 0 2.1858e-11

.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail)
run
meas tran rail avg v(vrail) from=1.0929e-06 to=1.2022e-06
if rail > 0
  echo "rail_mean_v = $&rail"
end
write stress.raw
.endc
.end
