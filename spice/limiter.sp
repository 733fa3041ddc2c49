.subckt limiter VRAIL VSS TAPL CASL

* COMPARATOR PAIR
XQA1 C1 TAPL E1 VSS npn13G2
XQA2 C1 TAPL E1 VSS npn13G2
XQA3 C1 TAPL E1 VSS npn13G2
XQA4 C1 TAPL E1 VSS npn13G2
XQA5 C1 TAPL E1 VSS npn13G2
XQA6 C1 TAPL E1 VSS npn13G2
XQA7 C1 TAPL E1 VSS npn13G2
XQA8 C1 TAPL E1 VSS npn13G2
XQB1 C2 TAPL E2 VSS npn13G2
XQB2 C2 TAPL E2 VSS npn13G2
XQB3 C2 TAPL E2 VSS npn13G2
XQB4 C2 TAPL E2 VSS npn13G2
XQB5 C2 TAPL E2 VSS npn13G2
XQB6 C2 TAPL E2 VSS npn13G2
XQB7 C2 TAPL E2 VSS npn13G2
XQB8 C2 TAPL E2 VSS npn13G2
XQB9 C2 TAPL E2 VSS npn13G2
XQB10 C2 TAPL E2 VSS npn13G2
XQB11 C2 TAPL E2 VSS npn13G2
XQB12 C2 TAPL E2 VSS npn13G2
XQB13 C2 TAPL E2 VSS npn13G2
XQB14 C2 TAPL E2 VSS npn13G2
XQB15 C2 TAPL E2 VSS npn13G2
XQB16 C2 TAPL E2 VSS npn13G2
XQB17 C2 TAPL E2 VSS npn13G2
XQB18 C2 TAPL E2 VSS npn13G2
XQB19 C2 TAPL E2 VSS npn13G2
XQB20 C2 TAPL E2 VSS npn13G2
XQB21 C2 TAPL E2 VSS npn13G2
XQB22 C2 TAPL E2 VSS npn13G2
XQB23 C2 TAPL E2 VSS npn13G2
XQB24 C2 TAPL E2 VSS npn13G2
XQB25 C2 TAPL E2 VSS npn13G2
XQB26 C2 TAPL E2 VSS npn13G2
XQB27 C2 TAPL E2 VSS npn13G2
XQB28 C2 TAPL E2 VSS npn13G2
XQB29 C2 TAPL E2 VSS npn13G2
XQB30 C2 TAPL E2 VSS npn13G2
XQB31 C2 TAPL E2 VSS npn13G2
XQB32 C2 TAPL E2 VSS npn13G2
XQB33 C2 TAPL E2 VSS npn13G2
XQB34 C2 TAPL E2 VSS npn13G2
XQB35 C2 TAPL E2 VSS npn13G2
XQB36 C2 TAPL E2 VSS npn13G2
XQB37 C2 TAPL E2 VSS npn13G2
XQB38 C2 TAPL E2 VSS npn13G2
XQB39 C2 TAPL E2 VSS npn13G2
XQB40 C2 TAPL E2 VSS npn13G2
XQB41 C2 TAPL E2 VSS npn13G2
XQB42 C2 TAPL E2 VSS npn13G2
XQB43 C2 TAPL E2 VSS npn13G2
XQB44 C2 TAPL E2 VSS npn13G2
XQB45 C2 TAPL E2 VSS npn13G2
XQB46 C2 TAPL E2 VSS npn13G2
XQB47 C2 TAPL E2 VSS npn13G2
XQB48 C2 TAPL E2 VSS npn13G2
XQB49 C2 TAPL E2 VSS npn13G2
XQB50 C2 TAPL E2 VSS npn13G2
XQB51 C2 TAPL E2 VSS npn13G2
XQB52 C2 TAPL E2 VSS npn13G2
XQB53 C2 TAPL E2 VSS npn13G2
XQB54 C2 TAPL E2 VSS npn13G2
XQB55 C2 TAPL E2 VSS npn13G2
XQB56 C2 TAPL E2 VSS npn13G2
XQB57 C2 TAPL E2 VSS npn13G2
XQB58 C2 TAPL E2 VSS npn13G2
XQB59 C2 TAPL E2 VSS npn13G2
XQB60 C2 TAPL E2 VSS npn13G2
XQB61 C2 TAPL E2 VSS npn13G2
XQB62 C2 TAPL E2 VSS npn13G2
XQB63 C2 TAPL E2 VSS npn13G2
XQB64 C2 TAPL E2 VSS npn13G2

* EMITTER RESISTORS
XR1_1 E2 R1N1 VSS rhigh w=1u l=20u
XR1_2 R1N1 R1N2 VSS rhigh w=1u l=20u
XR1_3 R1N2 R1N3 VSS rhigh w=1u l=20u
XR1_4 R1N3 R1N4 VSS rhigh w=1u l=20u
XR1_5 R1N4 R1N5 VSS rhigh w=1u l=20u
XR1_6 R1N5 R1N6 VSS rhigh w=1u l=20u
XR1_7 R1N6 R1N7 VSS rhigh w=1u l=20u
XR1_8 R1N7 R1N8 VSS rhigh w=1u l=20u
XR1_9 R1N8 R1N9 VSS rhigh w=1u l=20u
XR1_10 R1N9 E1 VSS rhigh w=1u l=20u
XR2_1 E1 R2N1 VSS rhigh w=1u l=20u
XR2_2 R2N1 R2N2 VSS rhigh w=1u l=20u
XR2_3 R2N2 R2N3 VSS rhigh w=1u l=20u
XR2_4 R2N3 R2N4 VSS rhigh w=1u l=20u
XR2_5 R2N4 R2N5 VSS rhigh w=1u l=20u
XR2_6 R2N5 R2N6 VSS rhigh w=1u l=20u
XR2_7 R2N6 R2N7 VSS rhigh w=1u l=20u
XR2_8 R2N7 R2N8 VSS rhigh w=1u l=20u
XR2_9 R2N8 R2N9 VSS rhigh w=1u l=20u
XR2_10 R2N9 R2N10 VSS rhigh w=1u l=20u
XR2_11 R2N10 R2N11 VSS rhigh w=1u l=20u
XR2_12 R2N11 R2N12 VSS rhigh w=1u l=20u
XR2_13 R2N12 R2N13 VSS rhigh w=1u l=20u
XR2_14 R2N13 R2N14 VSS rhigh w=1u l=20u
XR2_15 R2N14 R2N15 VSS rhigh w=1u l=20u
XR2_16 R2N15 R2N16 VSS rhigh w=1u l=20u
XR2_17 R2N16 R2N17 VSS rhigh w=1u l=20u
XR2_18 R2N17 R2N18 VSS rhigh w=1u l=20u
XR2_19 R2N18 R2N19 VSS rhigh w=1u l=20u
XR2_20 R2N19 R2N20 VSS rhigh w=1u l=20u
XR2_21 R2N20 R2N21 VSS rhigh w=1u l=20u
XR2_22 R2N21 R2N22 VSS rhigh w=1u l=20u
XR2_23 R2N22 R2N23 VSS rhigh w=1u l=20u
XR2_24 R2N23 R2N24 VSS rhigh w=1u l=20u
XR2_25 R2N24 R2N25 VSS rhigh w=1u l=20u
XR2_26 R2N25 R2N26 VSS rhigh w=1u l=20u
XR2_27 R2N26 R2N27 VSS rhigh w=1u l=20u
XR2_28 R2N27 R2N28 VSS rhigh w=1u l=20u
XR2_29 R2N28 R2N29 VSS rhigh w=1u l=20u
XR2_30 R2N29 R2N30 VSS rhigh w=1u l=20u
XR2_31 R2N30 R2N31 VSS rhigh w=1u l=20u
XR2_32 R2N31 R2N32 VSS rhigh w=1u l=20u
XR2_33 R2N32 R2N33 VSS rhigh w=1u l=20u
XR2_34 R2N33 R2N34 VSS rhigh w=1u l=20u
XR2_35 R2N34 R2N35 VSS rhigh w=1u l=20u
XR2_36 R2N35 R2N36 VSS rhigh w=1u l=20u
XR2_37 R2N36 R2N37 VSS rhigh w=1u l=20u
XR2_38 R2N37 R2N38 VSS rhigh w=1u l=20u
XR2_39 R2N38 R2N39 VSS rhigh w=1u l=20u
XR2_40 R2N39 R2N40 VSS rhigh w=1u l=20u
XR2_41 R2N40 VSS VSS rhigh w=1u l=20u

* CASCODES AND LOADS
XMC1 D1 CASL C1 VSS sg13_hv_nmos w=2u l=1u
XMC2 D2 CASL C2 VSS sg13_hv_nmos w=2u l=1u
XCBAL C1 VSS cap_cmim w=9.5u l=9.5u
XMP1 D1 D1 VRAIL VRAIL sg13_hv_pmos w=2u l=2u
XMP2 D2 D2 VRAIL VRAIL sg13_hv_pmos w=2u l=2u

* OUTPUT STAGE
XMP3 OUT D1 VRAIL VRAIL sg13_hv_pmos w=4u l=2u ng=2
XMP4 N2 D2 VRAIL VRAIL sg13_hv_pmos w=4u l=2u ng=2
XMN2 N2 N2 VSS VSS sg13_hv_nmos w=1u l=2u
XMN3 OUT N2 VSS VSS sg13_hv_nmos w=1u l=2u
XCC OUT CZ cap_cmim w=70u l=70u
XRZ CZ VSS VSS rhigh w=1u l=500u
XMFL VRAIL VREF OUT VSS sg13_hv_nmos w=1u l=1u
XMPR VREF D1 VRAIL VRAIL sg13_hv_pmos w=0.3u l=12u
XMR1 VREF VREF RF1 VSS sg13_hv_nmos w=1u l=1u
XMR2 RF1 RF1 RF2 VSS sg13_hv_nmos w=4u l=0.45u
XMR3 RF2 RF2 VSS VSS sg13_hv_nmos w=6u l=0.45u
XCG OUT VSS cap_cmim w=16u l=16u

* DRIVER
XMF VRAIL OUT G VSS sg13_hv_nmos w=4u l=0.45u
XRPD G VSS VSS rhigh w=1u l=1412u
XMPD2 G G VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* SLEW PATH
XCS VRAIL S cap_cmim w=10.8u l=10.8u
XMPB VB D1 VRAIL VRAIL sg13_hv_pmos w=0.3u l=30u
XMRB1 VB VB VB2 VSS sg13_hv_nmos w=2u l=1u
XMRB2 VB2 VB2 VSS VSS sg13_hv_nmos w=4u l=1u
XMCL D2 VB S VSS sg13_hv_nmos w=2u l=1u
XMNS S S VSS VSS sg13_hv_nmos w=4u l=1u
XMNM M S VSS VSS sg13_hv_nmos w=4u l=1u
XMPM M M VRAIL VRAIL sg13_hv_pmos w=1u l=1u
XMPO G M VRAIL VRAIL sg13_hv_pmos w=1u l=1u

* SHUNT
Vloop G GS 0
XMSH VRAIL GS VSS VSS sg13_hv_nmos w=60u l=0.45u ng=12

* WIRE LOADS
XWOUT OUT VSS cparasitic c=5f
XWG G VSS cparasitic c=20f
XWS S VSS cparasitic c=5f
XWM M VSS cparasitic c=5f
XWD1 D1 VSS cparasitic c=5f
XWD2 D2 VSS cparasitic c=5f
XWN2 N2 VSS cparasitic c=5f
XWVB VB VSS cparasitic c=5f
XWVB2 VB2 VSS cparasitic c=5f
XWE1 E1 VSS cparasitic c=10f
XWE2 E2 VSS cparasitic c=10f
.ends limiter
