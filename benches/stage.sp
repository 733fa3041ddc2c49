stage diode leakage

* The top stage of the multiplier at a 2.4 V rail, every node held. The
* pump node is swept around the storage node above it, and the current of
* that diode alone is read through VSENSE at its 0 dBm reverse peak and
* forward drop.

* STAGE
XCP P ANTP cap_cmim w=26u l=26u
XCN N ANTN cap_cmim w=26u l=26u
XCS HIGH 0 cap_cmim w=26u l=26u
XMPA LOW P P P sg13_hv_pmos w=10u l=0.4u ng=2
VSENSE P SENSE 0
XMPB SENSE HIGH HIGH HIGH sg13_hv_pmos w=10u l=0.4u ng=2
XMNA LOW N N N sg13_hv_pmos w=10u l=0.4u ng=2
XMNB N HIGH HIGH HIGH sg13_hv_pmos w=10u l=0.4u ng=2
XWPA P 0 cparasitic c=12f
XWPB HIGH 0 cparasitic c=12f
XWNA N 0 cparasitic c=12f
XWNB HIGH 0 cparasitic c=12f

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
save $stress_saves i(vsense)
let vreverse = -1.5
let vforward = 0.8
dc vdiode -1.5 0.9 0.01
meas dc ireverse find i(vsense) at=$&vreverse
meas dc iforward find i(vsense) at=$&vforward
if iforward > 0
  let ratio = abs(ireverse) / iforward
  echo "leak_ratio = $&ratio"
  let reverse_na = abs(ireverse) * 1e9
  let forward_ua = iforward * 1e6
  echo "reverse_na = $&reverse_na"
  echo "forward_ua = $&forward_ua"
end
rusage time
write stress.raw
.endc
.end
