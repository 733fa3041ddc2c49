stage diode leakage

* The top stage of the multiplier at a 2.4 V rail, every node held. The
* pump node is swept around the storage node above it, and the current of
* that diode alone is read through VSENSE at its 0 dBm reverse peak and
* forward drop.

* STAGE
* Each anode junction is the kit's pnpMPA (ad = pd = 0 on the PSP device), so
* substrate_ratio is the vertical PNP's share of the forward current. The
* multiplier itself does not carry the PNP yet.
XCP P ANTP cap_cmim w=26u l=26u
XCN N ANTN cap_cmim w=26u l=26u
XCS HIGH 0 cap_cmim w=26u l=26u
XMPA LOW P P P sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQPA 0 P LOW pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
VSENSE P SENSE 0
VSUBC SUBC 0 0 ; collector current of the diode's vertical PNP
XMPB SENSE HIGH HIGH HIGH sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQPB SUBC HIGH SENSE pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNA LOW N N N sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQNA 0 N LOW pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNB N HIGH HIGH HIGH sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQNB 0 HIGH N pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u

* BIAS
VLOW LOW 0 2.0
VHIGH HIGH 0 2.4
VDIODE P HIGH 0
VPUMPN N 0 2.2
RANTP ANTP 0 1k
RANTN ANTN 0 1k

.control
listing e > devices.lst
shell python3 $ROOT/mahpor/stress.py saves devices.lst saves.ctl
source saves.ctl
save $stress_saves i(vsense) i(vsubc)
let vreverse = -1.5
let vforward = 0.8
dc vdiode -1.5 0.9 0.01
meas dc ireverse find i(vsense) at=$&vreverse
meas dc iforward find i(vsense) at=$&vforward
let isubstrate = 0
meas dc isubstrate find i(vsubc) at=$&vforward
if iforward > 0
  let ratio = abs(ireverse) / iforward
  echo "leak_ratio = $&ratio"
  let reverse_na = abs(ireverse) * 1e9
  let forward_ua = iforward * 1e6
  echo "reverse_na = $&reverse_na"
  echo "forward_ua = $&forward_ua"
  let substrate_ratio = isubstrate / iforward
  echo "substrate_ratio = $&substrate_ratio"
end
rusage time
write stress.raw
.endc
.end
