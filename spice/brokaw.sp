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

XR1_1 e2 r1_1 VSS rppd w=1u l=55.3u ; 14.3 kohm unit, ten make Vt ln 8 at 0.38 uA
XR1_2 r1_1 r1_2 VSS rppd w=1u l=55.3u
XR1_3 r1_2 r1_3 VSS rppd w=1u l=55.3u
XR1_4 r1_3 r1_4 VSS rppd w=1u l=55.3u
XR1_5 r1_4 r1_5 VSS rppd w=1u l=55.3u
XR1_6 r1_5 r1_6 VSS rppd w=1u l=55.3u
XR1_7 r1_6 r1_7 VSS rppd w=1u l=55.3u
XR1_8 r1_7 r1_8 VSS rppd w=1u l=55.3u
XR1_9 r1_8 r1_9 VSS rppd w=1u l=55.3u
XR1_10 r1_9 e1 VSS rppd w=1u l=55.3u

XR2_1 e1 r2_1 VSS rppd w=1u l=55.3u ; same unit, 45 of them for zero TC on the kit card
XR2_2 r2_1 r2_2 VSS rppd w=1u l=55.3u
XR2_3 r2_2 r2_3 VSS rppd w=1u l=55.3u
XR2_4 r2_3 r2_4 VSS rppd w=1u l=55.3u
XR2_5 r2_4 r2_5 VSS rppd w=1u l=55.3u
XR2_6 r2_5 r2_6 VSS rppd w=1u l=55.3u
XR2_7 r2_6 r2_7 VSS rppd w=1u l=55.3u
XR2_8 r2_7 r2_8 VSS rppd w=1u l=55.3u
XR2_9 r2_8 r2_9 VSS rppd w=1u l=55.3u
XR2_10 r2_9 r2_10 VSS rppd w=1u l=55.3u
XR2_11 r2_10 r2_11 VSS rppd w=1u l=55.3u
XR2_12 r2_11 r2_12 VSS rppd w=1u l=55.3u
XR2_13 r2_12 r2_13 VSS rppd w=1u l=55.3u
XR2_14 r2_13 r2_14 VSS rppd w=1u l=55.3u
XR2_15 r2_14 r2_15 VSS rppd w=1u l=55.3u
XR2_16 r2_15 r2_16 VSS rppd w=1u l=55.3u
XR2_17 r2_16 r2_17 VSS rppd w=1u l=55.3u
XR2_18 r2_17 r2_18 VSS rppd w=1u l=55.3u
XR2_19 r2_18 r2_19 VSS rppd w=1u l=55.3u
XR2_20 r2_19 r2_20 VSS rppd w=1u l=55.3u
XR2_21 r2_20 r2_21 VSS rppd w=1u l=55.3u
XR2_22 r2_21 r2_22 VSS rppd w=1u l=55.3u
XR2_23 r2_22 r2_23 VSS rppd w=1u l=55.3u
XR2_24 r2_23 r2_24 VSS rppd w=1u l=55.3u
XR2_25 r2_24 r2_25 VSS rppd w=1u l=55.3u
XR2_26 r2_25 r2_26 VSS rppd w=1u l=55.3u
XR2_27 r2_26 r2_27 VSS rppd w=1u l=55.3u
XR2_28 r2_27 r2_28 VSS rppd w=1u l=55.3u
XR2_29 r2_28 r2_29 VSS rppd w=1u l=55.3u
XR2_30 r2_29 r2_30 VSS rppd w=1u l=55.3u
XR2_31 r2_30 r2_31 VSS rppd w=1u l=55.3u
XR2_32 r2_31 r2_32 VSS rppd w=1u l=55.3u
XR2_33 r2_32 r2_33 VSS rppd w=1u l=55.3u
XR2_34 r2_33 r2_34 VSS rppd w=1u l=55.3u
XR2_35 r2_34 r2_35 VSS rppd w=1u l=55.3u
XR2_36 r2_35 r2_36 VSS rppd w=1u l=55.3u
XR2_37 r2_36 r2_37 VSS rppd w=1u l=55.3u
XR2_38 r2_37 r2_38 VSS rppd w=1u l=55.3u
XR2_39 r2_38 r2_39 VSS rppd w=1u l=55.3u
XR2_40 r2_39 r2_40 VSS rppd w=1u l=55.3u
XR2_41 r2_40 r2_41 VSS rppd w=1u l=55.3u
XR2_42 r2_41 r2_42 VSS rppd w=1u l=55.3u
XR2_43 r2_42 r2_43 VSS rppd w=1u l=55.3u
XR2_44 r2_43 r2_44 VSS rppd w=1u l=55.3u
XR2_45 r2_44 VSS VSS rppd w=1u l=55.3u

* CASCODES AND LOADS
XMC1 la CASM c1 VSS sg13_hv_nmos w=2u l=1u ; weak inversion at 1 uA, Vce under 1.5 V at 3.3 V
XMC2 lb CASM c2 VSS sg13_hv_nmos w=2u l=1u

XRLA_1 VRAIL rla_1 VSS rppd w=0.5u l=50u ; 46 bars of 50 um make the 1.2 Mohm load, 0.45 V at the trip current
XRLA_2 rla_1 rla_2 VSS rppd w=0.5u l=50u
XRLA_3 rla_2 rla_3 VSS rppd w=0.5u l=50u
XRLA_4 rla_3 rla_4 VSS rppd w=0.5u l=50u
XRLA_5 rla_4 rla_5 VSS rppd w=0.5u l=50u
XRLA_6 rla_5 rla_6 VSS rppd w=0.5u l=50u
XRLA_7 rla_6 rla_7 VSS rppd w=0.5u l=50u
XRLA_8 rla_7 rla_8 VSS rppd w=0.5u l=50u
XRLA_9 rla_8 rla_9 VSS rppd w=0.5u l=50u
XRLA_10 rla_9 rla_10 VSS rppd w=0.5u l=50u
XRLA_11 rla_10 rla_11 VSS rppd w=0.5u l=50u
XRLA_12 rla_11 rla_12 VSS rppd w=0.5u l=50u
XRLA_13 rla_12 rla_13 VSS rppd w=0.5u l=50u
XRLA_14 rla_13 rla_14 VSS rppd w=0.5u l=50u
XRLA_15 rla_14 rla_15 VSS rppd w=0.5u l=50u
XRLA_16 rla_15 rla_16 VSS rppd w=0.5u l=50u
XRLA_17 rla_16 rla_17 VSS rppd w=0.5u l=50u
XRLA_18 rla_17 rla_18 VSS rppd w=0.5u l=50u
XRLA_19 rla_18 rla_19 VSS rppd w=0.5u l=50u
XRLA_20 rla_19 rla_20 VSS rppd w=0.5u l=50u
XRLA_21 rla_20 rla_21 VSS rppd w=0.5u l=50u
XRLA_22 rla_21 rla_22 VSS rppd w=0.5u l=50u
XRLA_23 rla_22 rla_23 VSS rppd w=0.5u l=50u
XRLA_24 rla_23 rla_24 VSS rppd w=0.5u l=50u
XRLA_25 rla_24 rla_25 VSS rppd w=0.5u l=50u
XRLA_26 rla_25 rla_26 VSS rppd w=0.5u l=50u
XRLA_27 rla_26 rla_27 VSS rppd w=0.5u l=50u
XRLA_28 rla_27 rla_28 VSS rppd w=0.5u l=50u
XRLA_29 rla_28 rla_29 VSS rppd w=0.5u l=50u
XRLA_30 rla_29 rla_30 VSS rppd w=0.5u l=50u
XRLA_31 rla_30 rla_31 VSS rppd w=0.5u l=50u
XRLA_32 rla_31 rla_32 VSS rppd w=0.5u l=50u
XRLA_33 rla_32 rla_33 VSS rppd w=0.5u l=50u
XRLA_34 rla_33 rla_34 VSS rppd w=0.5u l=50u
XRLA_35 rla_34 rla_35 VSS rppd w=0.5u l=50u
XRLA_36 rla_35 rla_36 VSS rppd w=0.5u l=50u
XRLA_37 rla_36 rla_37 VSS rppd w=0.5u l=50u
XRLA_38 rla_37 rla_38 VSS rppd w=0.5u l=50u
XRLA_39 rla_38 rla_39 VSS rppd w=0.5u l=50u
XRLA_40 rla_39 rla_40 VSS rppd w=0.5u l=50u
XRLA_41 rla_40 rla_41 VSS rppd w=0.5u l=50u
XRLA_42 rla_41 rla_42 VSS rppd w=0.5u l=50u
XRLA_43 rla_42 rla_43 VSS rppd w=0.5u l=50u
XRLA_44 rla_43 rla_44 VSS rppd w=0.5u l=50u
XRLA_45 rla_44 rla_45 VSS rppd w=0.5u l=50u
XRLA_46 rla_45 la VSS rppd w=0.5u l=50u

XRLB_1 VRAIL rlb_1 VSS rppd w=0.5u l=50u
XRLB_2 rlb_1 rlb_2 VSS rppd w=0.5u l=50u
XRLB_3 rlb_2 rlb_3 VSS rppd w=0.5u l=50u
XRLB_4 rlb_3 rlb_4 VSS rppd w=0.5u l=50u
XRLB_5 rlb_4 rlb_5 VSS rppd w=0.5u l=50u
XRLB_6 rlb_5 rlb_6 VSS rppd w=0.5u l=50u
XRLB_7 rlb_6 rlb_7 VSS rppd w=0.5u l=50u
XRLB_8 rlb_7 rlb_8 VSS rppd w=0.5u l=50u
XRLB_9 rlb_8 rlb_9 VSS rppd w=0.5u l=50u
XRLB_10 rlb_9 rlb_10 VSS rppd w=0.5u l=50u
XRLB_11 rlb_10 rlb_11 VSS rppd w=0.5u l=50u
XRLB_12 rlb_11 rlb_12 VSS rppd w=0.5u l=50u
XRLB_13 rlb_12 rlb_13 VSS rppd w=0.5u l=50u
XRLB_14 rlb_13 rlb_14 VSS rppd w=0.5u l=50u
XRLB_15 rlb_14 rlb_15 VSS rppd w=0.5u l=50u
XRLB_16 rlb_15 rlb_16 VSS rppd w=0.5u l=50u
XRLB_17 rlb_16 rlb_17 VSS rppd w=0.5u l=50u
XRLB_18 rlb_17 rlb_18 VSS rppd w=0.5u l=50u
XRLB_19 rlb_18 rlb_19 VSS rppd w=0.5u l=50u
XRLB_20 rlb_19 rlb_20 VSS rppd w=0.5u l=50u
XRLB_21 rlb_20 rlb_21 VSS rppd w=0.5u l=50u
XRLB_22 rlb_21 rlb_22 VSS rppd w=0.5u l=50u
XRLB_23 rlb_22 rlb_23 VSS rppd w=0.5u l=50u
XRLB_24 rlb_23 rlb_24 VSS rppd w=0.5u l=50u
XRLB_25 rlb_24 rlb_25 VSS rppd w=0.5u l=50u
XRLB_26 rlb_25 rlb_26 VSS rppd w=0.5u l=50u
XRLB_27 rlb_26 rlb_27 VSS rppd w=0.5u l=50u
XRLB_28 rlb_27 rlb_28 VSS rppd w=0.5u l=50u
XRLB_29 rlb_28 rlb_29 VSS rppd w=0.5u l=50u
XRLB_30 rlb_29 rlb_30 VSS rppd w=0.5u l=50u
XRLB_31 rlb_30 rlb_31 VSS rppd w=0.5u l=50u
XRLB_32 rlb_31 rlb_32 VSS rppd w=0.5u l=50u
XRLB_33 rlb_32 rlb_33 VSS rppd w=0.5u l=50u
XRLB_34 rlb_33 rlb_34 VSS rppd w=0.5u l=50u
XRLB_35 rlb_34 rlb_35 VSS rppd w=0.5u l=50u
XRLB_36 rlb_35 rlb_36 VSS rppd w=0.5u l=50u
XRLB_37 rlb_36 rlb_37 VSS rppd w=0.5u l=50u
XRLB_38 rlb_37 rlb_38 VSS rppd w=0.5u l=50u
XRLB_39 rlb_38 rlb_39 VSS rppd w=0.5u l=50u
XRLB_40 rlb_39 rlb_40 VSS rppd w=0.5u l=50u
XRLB_41 rlb_40 rlb_41 VSS rppd w=0.5u l=50u
XRLB_42 rlb_41 rlb_42 VSS rppd w=0.5u l=50u
XRLB_43 rlb_42 rlb_43 VSS rppd w=0.5u l=50u
XRLB_44 rlb_43 rlb_44 VSS rppd w=0.5u l=50u
XRLB_45 rlb_44 rlb_45 VSS rppd w=0.5u l=50u
XRLB_46 rlb_45 lb VSS rppd w=0.5u l=50u

* Q2 has 224 more units of collector junction than Q1. This capacitor gives c1 the same
* displacement current on a rising rail, which would otherwise read as a low tap.
XCC1 c1 VSS cap_cmim w=20u l=20u ; 0.6 pF, more than the 0.34 pF of 224 units, so a falling rail reads low and asserts early; the hysteresis stage filters the opposite error on a rising rail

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

* START-UP
* Node q starts at VSS, so MST feeds ngate until the bias mirror lifts q to the rail. No current flows once it is running.
XMST ngate q VRAIL VRAIL sg13_hv_pmos w=0.5u l=4u ; weak, so the bias does not overshoot at start
XMPQ q pb VRAIL VRAIL sg13_hv_pmos w=1u l=4u ; copy of the bias mirror
XMNQ q VSS VSS VSS sg13_hv_nmos w=1u l=1u ; off, only its leakage holds q low on a slow rail
XCQ q VSS cap_cmim w=5u l=5u ; keeps q low against the gate coupling of MST on a fast rail

* SECOND STAGE
XMNA OUTN la tail VSS sg13_hv_nmos w=10u l=4u ; large area for offset
XMNB OUTP lb tail VSS sg13_hv_nmos w=10u l=4u
XMNT tail ngate VSS VSS sg13_hv_nmos w=24u l=2u ; three times the bias, 0.3 uA for a fast output
.ends
