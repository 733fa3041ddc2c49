full-wave against half-wave multiplier at 0 dBm
.include antenna.sp
.include tune.inc
.include reference/halfwave_multiplier.sp

* FULL-WAVE
XANTF ANTFP ANTFN antenna pav=1m lser={lser}
XFULL ANTFP ANTFN RAILF 0 multiplier
RHOLDF RAILF HOLDF 10
VHOLDF HOLDF 0 2.4

* HALF-WAVE
* The half-wave multiplier returns to one antenna pin, so its rail is held
* from that pin.
XANTH ANTHP ANTHN antenna pav=1m lser={lhalf}
XHALF ANTHP RAILH ANTHN halfwave_multiplier
RHOLDH RAILH HOLDH 10
VHOLDH HOLDH ANTHN 2.4

* Stage nodes start on a straight ramp to the held rail. Both multipliers
* settle within 200 carrier cycles, and the last 20 are averaged.
.ic v(railf)=2.4 v(xfull.s1)=0.4 v(xfull.s2)=0.8 v(xfull.s3)=1.2 v(xfull.s4)=1.6
+ v(xfull.s5)=2.0 v(xfull.p1)=0.2 v(xfull.p2)=0.6 v(xfull.p3)=1.0 v(xfull.p4)=1.4
+ v(xfull.p5)=1.8 v(xfull.p6)=2.2 v(xfull.n1)=0.2 v(xfull.n2)=0.6 v(xfull.n3)=1.0
+ v(xfull.n4)=1.4 v(xfull.n5)=1.8 v(xfull.n6)=2.2
.ic v(railh)=2.4 v(xhalf.s1)=0.4 v(xhalf.s2)=0.8 v(xhalf.s3)=1.2 v(xhalf.s4)=1.6
+ v(xhalf.s5)=2.0 v(xhalf.p1)=0.2 v(xhalf.p2)=0.6 v(xhalf.p3)=1.0 v(xhalf.p4)=1.4
+ v(xhalf.p5)=1.8 v(xhalf.p6)=2.2

.options method=gear reltol=1e-4
.tran 21.86p 273.2n 0 21.86p

.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves i(vholdf) i(vholdh)
run
meas tran ifull avg i(vholdf) from=251.3n to=273.2n
meas tran ihalf avg i(vholdh) from=251.3n to=273.2n
meas tran ifull_early avg i(vholdf) from=207.6n to=229.5n
if ihalf > 0
  let ratio = ifull / ihalf
  let full_ua = ifull * 1e6
  let half_ua = ihalf * 1e6
  let drift_pct = 100 * (ifull - ifull_early) / ifull
  echo "ratio = $&ratio"
  echo "full_ua = $&full_ua"
  echo "half_ua = $&half_ua"
  echo "full_drift_pct = $&drift_pct"
end
rusage time
write stress.raw
.endc
.end
