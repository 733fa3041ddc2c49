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
XR2 E1 VSS VSS rhigh w=1u l=850u ; 42.5 of the same bars; sets the clamp near 2.91 V

* CASCODES AND LOADS
XMC1 D1 CASL C1 VSS sg13_hv_nmos w=2u l=1u ; holds Vce of Q1 near 0.8 V at the clamp
XMC2 D2 CASL C2 VSS sg13_hv_nmos w=2u l=1u ; as XMC1
XCBAL C1 VSS cap_cmim w=9.5u l=9.5u ; 0.14 pF, evens C1 against the Q2 collector load on C2
XCT VRAIL TAPL cap_cmim w=11.3u l=11.3u ; 0.2 pF; the string's capacitance to the substrate reads TAPL 14% low on fast edges, and this restores its ratio
XMP1 D1 D1 VRAIL VRAIL sg13_hv_pmos w=2u l=2u ; long diode load, matches at 0.2 uA
XMP2 D2 D2 VRAIL VRAIL sg13_hv_pmos w=2u l=2u ; as XMP1

* INTEGRATOR
* VH falls while Q1 carries more than Q2, so the drive's knee settles where
* the pair balances.
XMPU VH D2 VRAIL VRAIL sg13_hv_pmos w=4u l=2u ng=2 ; twice the Q2 current lifts VH
XMP4 N1 D1 VRAIL VRAIL sg13_hv_pmos w=4u l=2u ng=2 ; twice the Q1 current into N1
XMN1 N1 N1 VSS VSS sg13_hv_nmos w=1u l=6u ; long diode, matches MND
XMND VH N1 VSS VSS sg13_hv_nmos w=1u l=6u ; twice the Q1 current pulls VH down
XCH VH VSS cap_cmim w=11.3u l=11.3u ; 0.2 pF; with CF, 0.4 pF on VH sets the integrator's zero
XCF VRAIL VH cap_cmim w=11.3u l=11.3u ; 0.2 pF, VH follows half the rail until the hold takes it

* DRIVE
* MDP's source sits on the rail, and CH holds its gate, so a rail edge
* raises its source-gate voltage at once. G mirrors its current into the shunt.
XRS VRAIL S VSS rppd w=1u l=7.7u ; 2 kohm, bounds the gain at 3.5 mA
XMDP G VH S VRAIL sg13_hv_pmos w=20u l=0.5u ng=4 ; weak inversion up to a few uA, for gm at the knee
XMGD G G VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; a hundredth of the shunt
XRG G VSS VSS rhigh w=1u l=220u ; 300 kohm, takes MDP's first 2 uA so the shunt stays off at idle, and keeps the G pole above the crossover

* CEILING
* VH stays below VR1, a replica of MDP's gate at the replica current, so
* MDP idles near 0.1 uA and the knee sits about 0.15 V above the held rail.
XMRP VR1 VR1 VRAIL VRAIL sg13_hv_pmos w=20u l=0.5u ng=4 ; replica of MDP
XMRC VC VC VR1 VRAIL sg13_hv_pmos w=1u l=2u ; replica of MCE
XMREP VC N1 VSS VSS sg13_hv_nmos w=1u l=24u ; a quarter of the N1 current, about 0.1 uA
XMCE VSS VC VH VRAIL sg13_hv_pmos w=1u l=2u ; sinks VH above VR1
XCVC VC VRAIL cap_cmim w=6u l=6u ; 54 fF, keeps MCE off while the rail comes up

* START-UP HOLD
* Until the pair carries about 40 nA, HB is low: VH follows VR1, so the knee
* rides about 0.15 V above the rail, and MGK holds the shunt gate low where
* the rail is too low for MHD.
XMHD VH HB VR1 VRAIL sg13_hv_pmos w=4u l=0.5u ; ties VH to VR1
XMPHB HB D2 VRAIL VRAIL sg13_hv_pmos w=16u l=2u ng=8 ; eight times the Q2 current
XRHB HB VSS VSS rhigh w=0.5u l=3680u ; 10 Mohm
XCHB HB VSS cap_cmim w=4u l=4u ; 30 fF, keeps HB low while the rail comes up
XMPK HK HB VRAIL VRAIL sg13_hv_pmos w=1u l=0.5u ; HK is HB inverted
XMNK HK HB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMGK G HK VSS VSS sg13_hv_nmos w=4u l=0.5u ; holds the shunt gate low during the hold

* WIRE LOADS
XWVH VH VSS cparasitic c=5f ; estimated wire load
XWG G VSS cparasitic c=20f ; estimated wire load
XWS S VSS cparasitic c=5f ; estimated wire load
XWD1 D1 VSS cparasitic c=5f ; estimated wire load
XWD2 D2 VSS cparasitic c=5f ; estimated wire load
XWN1 N1 VSS cparasitic c=5f ; estimated wire load
XWVC VC VSS cparasitic c=5f ; estimated wire load
XWVR1 VR1 VSS cparasitic c=5f ; estimated wire load
XWHB HB VSS cparasitic c=5f ; estimated wire load
XWHK HK VSS cparasitic c=5f ; estimated wire load
XWE1 E1 VSS cparasitic c=10f ; estimated wire load
XWE2 E2 VSS cparasitic c=10f ; estimated wire load
.ends limiter_control

.subckt limiter_shunt VRAIL G VSS
XMSH VRAIL G VSS VSS sg13_hv_nmos w=60u l=0.45u ng=12 ; minimum L; sized in the first cut for 3.45 mA at ss_cold
.ends limiter_shunt
