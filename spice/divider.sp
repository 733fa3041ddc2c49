.subckt divider VRAIL VSS CASM TAPM CASL TAPL HYSG TRG0 TRG1 TRG2

* BOTTOM LEG
* The string is drawn as 200 units of 12.5 kohm (8.35 um) and 2.5 Mohm in all. A run of
* units between taps is one device of the summed length here, with the same value and
* mismatch, and LVS merges the drawn units.
XR1_70 VSS TAPL VSS rhigh w=1u l=584.5u ; 70 units

* HYSTERESIS SEGMENT
XR71_78 TAPL hyst VSS rhigh w=1u l=66.8u ; eight units give 80 mV at the rail

* UP TO THE TRIM TAPS
XR79_101 hyst n101 VSS rhigh w=1u l=192.05u ; 23 units, TAPM at 0.52 of the rail at code 000 after a release

* TRIM TAPS
XR102 n101 n102 VSS rhigh w=1u l=8.35u ; one unit apart, about 19 mV at the rail
XR103 n102 n103 VSS rhigh w=1u l=8.35u
XR104 n103 n104 VSS rhigh w=1u l=8.35u
XR105 n104 n105 VSS rhigh w=1u l=8.35u
XR106 n105 n106 VSS rhigh w=1u l=8.35u
XR107 n106 n107 VSS rhigh w=1u l=8.35u
XR108 n107 n108 VSS rhigh w=1u l=8.35u

* TO CASL
XR109_146 n108 CASL VSS rhigh w=1u l=317.3u ; 38 units, CASL at 0.73 of the rail

* TO CASM
XR147_178 CASL CASM VSS rhigh w=1u l=267.2u ; 32 units, CASM at 0.89 of the rail

* TO THE RAIL
XR179_200 CASM VRAIL VSS rhigh w=1u l=183.7u ; 22 units

* DUMMIES
XRD1 VSS VSS VSS rhigh w=1u l=8.35u ; two at each end, so the end units etch like the rest
XRD2 VSS VSS VSS rhigh w=1u l=8.35u
XRD3 VRAIL VRAIL VSS rhigh w=1u l=8.35u
XRD4 VRAIL VRAIL VSS rhigh w=1u l=8.35u

* HYSTERESIS SWITCH
XMH TAPL HYSG hyst VSS sg13_hv_nmos w=10u l=0.5u ; on while reset is asserted, about 1 kohm

* TRIM BIT COMPLEMENTS
XMPI0 trb0 TRG0 VRAIL VRAIL sg13_hv_pmos w=1u l=1u
XMNI0 trb0 TRG0 VSS VSS sg13_hv_nmos w=1u l=1u
XMPI1 trb1 TRG1 VRAIL VRAIL sg13_hv_pmos w=1u l=1u
XMNI1 trb1 TRG1 VSS VSS sg13_hv_nmos w=1u l=1u
XMPI2 trb2 TRG2 VRAIL VRAIL sg13_hv_pmos w=1u l=1u
XMNI2 trb2 TRG2 VSS VSS sg13_hv_nmos w=1u l=1u

* TAP SELECTION
* A tree of pass switches picks node 104 + 4 b2 - 2 b1 - b0 as TAPM, so a positive
* code raises the threshold. Only the Brokaw's base current of a few nA flows through it.
XMS0A sel0 trb0 n104 VSS sg13_hv_nmos w=2u l=0.5u ; near 1 V of source, gate at the rail
XMS0B sel0 TRG0 n103 VSS sg13_hv_nmos w=2u l=0.5u
XMS1A sel1 trb0 n102 VSS sg13_hv_nmos w=2u l=0.5u
XMS1B sel1 TRG0 n101 VSS sg13_hv_nmos w=2u l=0.5u
XMS2A sel2 trb0 n108 VSS sg13_hv_nmos w=2u l=0.5u
XMS2B sel2 TRG0 n107 VSS sg13_hv_nmos w=2u l=0.5u
XMS3A sel3 trb0 n106 VSS sg13_hv_nmos w=2u l=0.5u
XMS3B sel3 TRG0 n105 VSS sg13_hv_nmos w=2u l=0.5u
XMS4A sel4 trb1 sel0 VSS sg13_hv_nmos w=2u l=0.5u
XMS4B sel4 TRG1 sel1 VSS sg13_hv_nmos w=2u l=0.5u
XMS5A sel5 trb1 sel2 VSS sg13_hv_nmos w=2u l=0.5u
XMS5B sel5 TRG1 sel3 VSS sg13_hv_nmos w=2u l=0.5u
XMS6A TAPM trb2 sel4 VSS sg13_hv_nmos w=2u l=0.5u
XMS6B TAPM TRG2 sel5 VSS sg13_hv_nmos w=2u l=0.5u

* LEG CAPACITORS
* Every segment between taps carries 1.2 us of RC, so that the taps hold their ratio
* on fast edges. The hysteresis segment has its own, so the match holds in both reset states.
XC1 TAPL VSS cap_cmim w=30u l=30u ; 1.37 pF across 875 kohm
XCH1 hyst TAPL cap_cmim w=63.2u l=63.2u ; two 6 pF plates make 12 pF across 100 kohm, each under the largest MIM area
XCH2 hyst TAPL cap_cmim w=63.2u l=63.2u
XC2 n104 hyst cap_cmim w=49.6u l=49.6u ; 3.69 pF across 325 kohm
XC3 CASL n104 cap_cmim w=39u l=39u ; 2.29 pF across 525 kohm
XC4 CASM CASL cap_cmim w=44u l=44u ; 3.0 pF across 400 kohm
XC5 VRAIL CASM cap_cmim w=54u l=54u ; 4.36 pF across 275 kohm
.ends
