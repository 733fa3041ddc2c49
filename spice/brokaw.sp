.subckt brokaw VRAIL VSS TAPM CASM OUTP OUTN

* CORE
* Self-heating is off in every unit: at 0.4 uA it moves Vbe by microvolts, and the
* kit's thermal node stalls the solver when a unit is near zero current.
XQA1 c1 TAPM e1 VSS npn13G2 selft=0 ; Q1 unit, Nx = 1 for its own Is draw; 32 hold 3 sigma at ff_hot
XQA2 c1 TAPM e1 VSS npn13G2 selft=0
XQA3 c1 TAPM e1 VSS npn13G2 selft=0
XQA4 c1 TAPM e1 VSS npn13G2 selft=0
XQA5 c1 TAPM e1 VSS npn13G2 selft=0
XQA6 c1 TAPM e1 VSS npn13G2 selft=0
XQA7 c1 TAPM e1 VSS npn13G2 selft=0
XQA8 c1 TAPM e1 VSS npn13G2 selft=0
XQA9 c1 TAPM e1 VSS npn13G2 selft=0
XQA10 c1 TAPM e1 VSS npn13G2 selft=0
XQA11 c1 TAPM e1 VSS npn13G2 selft=0
XQA12 c1 TAPM e1 VSS npn13G2 selft=0
XQA13 c1 TAPM e1 VSS npn13G2 selft=0
XQA14 c1 TAPM e1 VSS npn13G2 selft=0
XQA15 c1 TAPM e1 VSS npn13G2 selft=0
XQA16 c1 TAPM e1 VSS npn13G2 selft=0
XQA17 c1 TAPM e1 VSS npn13G2 selft=0
XQA18 c1 TAPM e1 VSS npn13G2 selft=0
XQA19 c1 TAPM e1 VSS npn13G2 selft=0
XQA20 c1 TAPM e1 VSS npn13G2 selft=0
XQA21 c1 TAPM e1 VSS npn13G2 selft=0
XQA22 c1 TAPM e1 VSS npn13G2 selft=0
XQA23 c1 TAPM e1 VSS npn13G2 selft=0
XQA24 c1 TAPM e1 VSS npn13G2 selft=0
XQA25 c1 TAPM e1 VSS npn13G2 selft=0
XQA26 c1 TAPM e1 VSS npn13G2 selft=0
XQA27 c1 TAPM e1 VSS npn13G2 selft=0
XQA28 c1 TAPM e1 VSS npn13G2 selft=0
XQA29 c1 TAPM e1 VSS npn13G2 selft=0
XQA30 c1 TAPM e1 VSS npn13G2 selft=0
XQA31 c1 TAPM e1 VSS npn13G2 selft=0
XQA32 c1 TAPM e1 VSS npn13G2 selft=0

XQB1 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0 ; Q2 unit of eight emitters, 32 of them; one Is draw each, which costs 28% more sigma than 256 single units and halves the Brokaw's solve time
XQB2 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB3 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB4 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB5 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB6 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB7 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB8 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB9 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB10 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB11 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB12 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB13 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB14 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB15 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB16 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB17 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB18 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB19 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB20 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB21 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB22 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB23 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB24 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB25 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB26 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB27 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB28 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB29 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB30 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB31 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0
XQB32 c2 TAPM e2 VSS npn13G2 Nx=8 selft=0

* Each resistor is drawn as series bars of the length shown (R1 and R2 of 82.95 um, the loads
* of 50 um). One device of the summed length simulates the same value and mismatch, and LVS
* merges the bars.
* Q1 runs at twice Q2's collector current, so delta Vbe is Vt ln 16 and the PTAT gain that
* multiplies every Is draw is 7 instead of 9.3. That cuts the threshold's npn sigma by a
* quarter at no extra instance. Side A is two copies of side B's load, cascode and assist.
XR1 e2 e1 VSS rppd w=1u l=663.6u ; eight bars, Vt ln 16 at 0.42 uA in Q2

XR2 e1 VSS VSS rppd w=1u l=1410.15u ; 17 of the same bars for zero TC on the kit card

* CASCODES AND LOADS
XMC1 la CASM c1 VSS sg13_hv_nmos w=4u l=1u ; weak inversion at 2 uA, Vce under 1.5 V at 3.3 V
XMC2 lb CASM c2 VSS sg13_hv_nmos w=2u l=1u

XRLA1 VRAIL la VSS rppd w=0.5u l=2300u ; two strings of 46 bars, 0.6 Mohm
XRLA2 VRAIL la VSS rppd w=0.5u l=2300u

XRLB VRAIL lb VSS rppd w=0.5u l=2300u ; 46 bars make 1.2 Mohm, 0.5 V at the trip current

* Q2 has 224 more units of collector junction than Q1, and side A reads its displacement
* current on half the load. This capacitor gives c1 more than twice c2's charge, so a
* moving rail reads low.
XCC1 c1 VSS cap_cmim w=35u l=35u ; 1.85 pF: at 32 um (with 1 by 6 um gain-stage mirrors) the feed stop and the 0.25 V/us fall asserted late

* REFERENCE BIAS
XMPB1 pb pb VRAIL VRAIL sg13_hv_pmos w=2u l=4u ; long for output resistance
XMPB2 ngate pb VRAIL VRAIL sg13_hv_pmos w=2u l=4u ; equal branches, 0.1 uA each
XMNB1 pb ngate nbias VSS sg13_hv_nmos w=32u l=2u ng=4 ; four times MNB2 in weak inversion
XMNB2 ngate ngate VSS VSS sg13_hv_nmos w=8u l=2u ; weak inversion at 0.1 uA
XRB_1 nbias rb_1 VSS rhigh w=1u l=42.5u ; eight bars make n Vt ln 4 over 0.1 uA
XRB_2 rb_1 rb_2 VSS rhigh w=1u l=42.5u
XRB_3 rb_2 rb_3 VSS rhigh w=1u l=42.5u
XRB_4 rb_3 rb_4 VSS rhigh w=1u l=42.5u
XRB_5 rb_4 rb_5 VSS rhigh w=1u l=42.5u
XRB_6 rb_5 rb_6 VSS rhigh w=1u l=42.5u
XRB_7 rb_6 rb_7 VSS rhigh w=1u l=42.5u
XRB_8 rb_7 VSS VSS rhigh w=1u l=42.5u

* A falling rail pulls ngate down through the gate and wire capacitance of pb.
* This capacitor holds ngate within 25 mV at 1 V/us and ss_cold, so the second stage keeps its tail.
XCB ngate VSS cap_cmim w=30u l=30u ; 1.4 pF, 20 um let ngate dip 40 mV at ss_cold

* START-UP
* Node q starts at VSS, so MST feeds ngate until the bias mirror lifts q to the rail. No current flows once it is running.
XMST ngate q VRAIL VRAIL sg13_hv_pmos w=0.5u l=4u ; weak, so the bias does not overshoot at start
XMPQ q pb VRAIL VRAIL sg13_hv_pmos w=1u l=4u ; copy of the bias mirror
XMNQ q VSS VSS VSS sg13_hv_nmos w=1u l=1u ; off, only its leakage holds q low on a slow rail
XCQ q VSS cap_cmim w=5u l=5u ; keeps q low against the gate coupling of MST on a fast rail

* SLEW ASSIST
* On a 1 V/us fall CASM drops 0.86 V, and the cascodes stayed off until Q1 and Q2 had
* discharged c1 and c2, which made reset 0.7 us late at ss_cold. XCF holds node held
* while the rail falls, so MPF, biased by the reference mirror, passes the capacitor's
* discharge current, and MNS1 and MNS2 take it from both collector nodes alike.
* The resting current lowers la and lb. With MNS at 2 um it tipped the trigger while the
* comparator woke on the weak feed at ss_cold, and HYSG dipped or NRST glitched.
XMPF slew pb held VRAIL sg13_hv_pmos w=1u l=4u ; a few nA at rest, set by the drop on XRH
XRH VRAIL held VSS rhigh w=0.5u l=400u ; eight bars of 50 um, about 1.1 Mohm
XCF held VSS cap_cmim w=25u l=25u ; 0.9 pF; at 30 um held still lagged the power-up and reset came later
XMNS slew slew VSS VSS sg13_hv_nmos w=6u l=8u ; side B gets 2/3 of MPF's current, side A 4/3
XMNS1 c1 slew VSS VSS sg13_hv_nmos w=8u l=8u ; twice MNS2 for side A; long, since their mismatch at rest reads as a collector current error
XMNS2 c2 slew VSS VSS sg13_hv_nmos w=4u l=8u

* SECOND STAGE
XMNA OUTN la tail VSS sg13_hv_nmos w=10u l=4u ; large area for offset
XMNB OUTP lb tail VSS sg13_hv_nmos w=10u l=4u
XMNT tail ngate VSS VSS sg13_hv_nmos w=24u l=2u ; three times the bias, 0.3 uA for a fast output
.ends
