.subckt limiter VRAIL VSS TAPL CASL

* The shunt is a subcircuit of its own so that limiter_loop can break the
* loop at its gate.
xcontrol VRAIL VSS TAPL CASL G limiter_control
xshunt VRAIL G VSS limiter_shunt
.ends limiter

.subckt limiter_control VRAIL VSS TAPL CASL G

* COMPARATOR PAIR
XQA1 C1 TAPL E1 VSS npn13G2 selft=0 ; Q1 unit; eight separate instances so their Is draws average; no self-heating, which stalls the solver near zero current
XQA2 C1 TAPL E1 VSS npn13G2 selft=0 ; as XQA1
XQA3 C1 TAPL E1 VSS npn13G2 selft=0 ; as XQA1
XQA4 C1 TAPL E1 VSS npn13G2 selft=0 ; as XQA1
XQA5 C1 TAPL E1 VSS npn13G2 selft=0 ; as XQA1
XQA6 C1 TAPL E1 VSS npn13G2 selft=0 ; as XQA1
XQA7 C1 TAPL E1 VSS npn13G2 selft=0 ; as XQA1
XQA8 C1 TAPL E1 VSS npn13G2 selft=0 ; as XQA1
XQB1 C2 TAPL E2 VSS npn13G2 Nx=8 selft=0 ; Q2 unit of eight emitters, eight of them for the 1:8 ratio and 54 mV of delta Vbe; one Is draw each, which costs clamp spread against 64 single units and a seventh of the solve time
XQB2 C2 TAPL E2 VSS npn13G2 Nx=8 selft=0 ; as XQB1
XQB3 C2 TAPL E2 VSS npn13G2 Nx=8 selft=0 ; as XQB1
XQB4 C2 TAPL E2 VSS npn13G2 Nx=8 selft=0 ; as XQB1
XQB5 C2 TAPL E2 VSS npn13G2 Nx=8 selft=0 ; as XQB1
XQB6 C2 TAPL E2 VSS npn13G2 Nx=8 selft=0 ; as XQB1
XQB7 C2 TAPL E2 VSS npn13G2 Nx=8 selft=0 ; as XQB1
XQB8 C2 TAPL E2 VSS npn13G2 Nx=8 selft=0 ; as XQB1

* EMITTER RESISTORS
XR1 E2 E1 VSS rhigh w=1u l=200u ; ten 20 um bars in one run, 270 kohm: 0.2 uA a side at the trip. One device, since the kit scales its mismatch with area
XR2 E1 VSS VSS rhigh w=1u l=820u ; 41 of the same bars in one run; set V_BL near 1.02 V

* CASCODES AND LOADS
XMC1 D1 CASL C1 VSS sg13_hv_nmos w=2u l=1u ; holds Vce of Q1 near 0.8 V at the clamp
XMC2 D2 CASL C2 VSS sg13_hv_nmos w=2u l=1u ; as XMC1
XCBAL C1 VSS cap_cmim w=9.5u l=9.5u ; 0.14 pF, evens C1 against the Q2 collector load on C2
XMP1 D1 D1 VRAIL VRAIL sg13_hv_pmos w=2u l=2u ; long diode load, matches at 0.2 uA
XMP2 D2 D2 VRAIL VRAIL sg13_hv_pmos w=2u l=2u ; as XMP1

* OUTPUT STAGE
XMP3 OUT D1 VRAIL VRAIL sg13_hv_pmos w=4u l=2u ng=2 ; twice the Q1 current into OUT
XMP4 N2 D2 VRAIL VRAIL sg13_hv_pmos w=4u l=2u ng=2 ; twice the Q2 current into N2
XMN2 N2 N2 VSS VSS sg13_hv_nmos w=1u l=6u ; long diode, matches MN3
XMN3 OUT N2 VSS VSS sg13_hv_nmos w=1u l=6u ; twice the Q2 current; 6u long for the gain at OUT
XCC OUT CZ cap_cmim w=135u l=135u ; 27 pF; with RZ a zero near 4 kHz, for 1 nF outside at ff_hot
XRZ CZ VSS VSS rhigh w=1u l=1000u ; 1.36 Mohm, sets the loop gain above the zero
XMFL VRAIL VREF OUT VSS sg13_hv_nmos w=1u l=1u ; floor on OUT a Vth under VREF, so OUT starts near turn-on
XMPR VREF D1 VRAIL VRAIL sg13_hv_pmos w=0.3u l=12u ; weak copy of the Q1 current for VREF
XMR1 VREF VREF RF1 VSS sg13_hv_nmos w=1u l=1u ; VREF stack, about 1.6 V
XMR2 RF1 RF1 RF2 VSS sg13_hv_nmos w=4u l=0.45u ; as XMR1
XMR3 RF2 RF2 VSS VSS sg13_hv_nmos w=6u l=0.45u ; as XMR1
XCG OUT VSS cap_cmim w=24u l=24u ; 0.86 pF, rolls OUT off below the rail pole at 3.5 mA

* DRIVER
XMF VRAIL OUT G VSS sg13_hv_nmos w=4u l=0.45u ; follower from OUT to the shunt gate
XRPD G VSS VSS rhigh w=1u l=1412u ; 1.9 Mohm, bounds the gate level at idle
XMPD2 G G VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; small diode, limits how far the slew path lifts G

* BOOST
* The compensated path moves OUT a few mV/us, too slow for a rail that rises
* at 0.1 V/us. K wakes about 0.15 V over the clamp and lifts G directly.
XMPK K D1 VRAIL VRAIL sg13_hv_pmos w=4u l=2u ng=2 ; twice the Q1 current, as XMP3
XMNK K N2 VSS VSS sg13_hv_nmos w=1.1u l=6u ; 1.1 times MN3, so K rises only with Q1 10% above Q2
XCK K VSS cap_cmim w=6u l=6u ; 54 fF, holds K low on a fast ramp
XMK VRAIL K G VSS sg13_hv_nmos w=4u l=0.45u ; lifts G while K is up

* SLEW PATH
XCS VRAIL S cap_cmim w=10.8u l=10.8u ; 0.18 pF, 6 uA into S at 35 V/us
XMPB VB D1 VRAIL VRAIL sg13_hv_pmos w=0.3u l=30u ; weak copy of the Q1 current for VB
XMRB1 VB VB VB2 VSS sg13_hv_nmos w=2u l=1u ; VB stack for the S bias
XMRB2 VB2 VB2 VSS VSS sg13_hv_nmos w=4u l=1u ; as XMRB1
XMCL D2 VB S VSS sg13_hv_nmos w=2u l=1u ; small standing current in S, taken from D2
XMNS S S VSS VSS sg13_hv_nmos w=4u l=1u ; bounded pull-down of S
XMNM M S VSS VSS sg13_hv_nmos w=4u l=1u ; 1:1 copy of the S current
XMPM M M VRAIL VRAIL sg13_hv_pmos w=1u l=1u ; diode of the mirror into G
XMPO G M VRAIL VRAIL sg13_hv_pmos w=1u l=1u ; 1:1 copy into G

* WIRE LOADS
XWOUT OUT VSS cparasitic c=5f ; estimated wire load
XWG G VSS cparasitic c=20f ; estimated wire load
XWS S VSS cparasitic c=5f ; estimated wire load
XWM M VSS cparasitic c=5f ; estimated wire load
XWD1 D1 VSS cparasitic c=5f ; estimated wire load
XWD2 D2 VSS cparasitic c=5f ; estimated wire load
XWN2 N2 VSS cparasitic c=5f ; estimated wire load
XWVB VB VSS cparasitic c=5f ; estimated wire load
XWVB2 VB2 VSS cparasitic c=5f ; estimated wire load
XWE1 E1 VSS cparasitic c=10f ; estimated wire load
XWE2 E2 VSS cparasitic c=10f ; estimated wire load
.ends limiter_control

.subckt limiter_shunt VRAIL G VSS
XMSH VRAIL G VSS VSS sg13_hv_nmos w=60u l=0.45u ng=12 ; minimum L; sized in the first cut for 3.45 mA at ss_cold
.ends limiter_shunt
