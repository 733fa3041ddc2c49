limiter_loop
.include ../spice/divider.sp
.include ../spice/railcap.sp
.include ../spice/limiter.sp
.options method=gear reltol=1e-4 num_threads=1
.param ifeed=10u
.param cext=0

* RAIL FEED
* Norton source: the rail sees 10 Mohm, far above the shunt's 1/gm at 10 uA.
Ifeed 0 VRAIL {ifeed}
Rfeed VRAIL 0 10Meg
Cext VRAIL 0 {cext}

* Started from zero, the operating point can land on a rail near 1 V through
* the transient fallback. The guess near the clamp avoids it, and the checks
* below fail any run that still lands elsewhere.
.nodeset v(VRAIL)=3

* DIVIDER AND RAIL CAPACITOR
* The loop holds only these blocks, at trim code 000 as in the top. HYSG is
* an input here: low as with reset released, then pulled to the rail for the
* clamp with reset asserted, a state the whole macro reaches only in passing.
xdiv VRAIL 0 CASM TAPM CASL TAPL HYSG 0 0 0 divider
xcap VRAIL 0 railcap
Rreset VRAIL HYSG 1T
Rrelease HYSG 0 1k

* LIMITER, BROKEN AT THE SHUNT GATE
* Vinj and Iinj carry no DC, so the operating point is the closed loop's.
Vsensec VRAIL DC 0
xcontrol DC 0 TAPL CASL GD limiter_control
Vinj GS GD dc 0 ac 0
Iinj 0 GS dc 0 ac 0
Vsense VRAIL DS 0
xshunt DS GS 0 limiter_shunt

.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves v(vrail) v(gd) v(gs) vinj#branch vsense#branch vsensec#branch
* Where the operating point fails, ngspice falls back on a 10 us transient,
* which leaves the rail near 1 V at 10 uA (some mismatch samples). A 2 ms
* fallback reaches the clamp.
optran 1 1 1 1u 2m 0
op
let rail_v = v(vrail)
let shunt_ua = 1e6*i(vsense)
let limiter_ua = shunt_ua + 1e6*i(vsensec)
print rail_v shunt_ua limiter_ua
if rail_v < 2.5 | rail_v > 3.3
  echo Error: the operating point is not at the clamp
  quit 1
end
let feed_ua = 1e6*@ifeed[dc]
if limiter_ua < 0.5*feed_ua
  echo Error: the limiter carries under half of the feed
  quit 1
end
write stress.raw

* Tian's double injection: a voltage run, then a current run.
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 1 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
let tv = -ac1.v(gd)/ac1.v(gs)
let ti = vinj#branch/(1 - vinj#branch)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
print tdb[0] tph[0]

* A failed measure keeps an old value, so each one starts from a marker.
let fc = -1
meas ac fc when tdb=0 fall=last
if fc < 0
  echo Error: the loop gain never falls through 0 dB
  quit 1
end
let phc = -1000
meas ac phc find tph at=fc
if phc < -999
  echo Error: no loop phase at the crossover
  quit 1
end
let pm_deg = 180 + phc
print fc pm_deg

* CLAMP WITH RESET ASSERTED
alter Rrelease 1T
alter Rreset 1k
op
rusage time
let clamp_reset_v = v(vrail)
if clamp_reset_v < 2.5 | clamp_reset_v > 3.3
  echo Error: the reset-state operating point is not at the clamp
  quit 1
end
print clamp_reset_v v(hysg)
.endc
.end
