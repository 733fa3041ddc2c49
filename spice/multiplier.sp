.subckt multiplier ANTP ANTN VRAIL VSS

* Every diode is netlisted d = anode, g = s = b = cathode. The cathode is the
* source whenever the device blocks, so its well stays reverse-biased then,
* and the forward body bias lowers |Vth| while it conducts. A well on the
* anode would forward-bias the drain junction by the whole reverse voltage
* and collapse the multiplier.
*
* The hv PMOS model has no n-well to substrate junction. Each well carries it
* as an estimated load of 12 fF (6.2 x 4.3 um well, 70 aF/um2 and 0.47 fF/um
* at zero bias), half of them on pump nodes.
*
* Pump caps have their top plate on the pump node, so the bottom-plate load
* (7.5 fF each) sits on the antenna pins.

* STAGE 1
XCP1 P1 ANTP cap_cmim w=26u l=26u ; 1.02 pF, pump node parasitics stay near 3%
XCN1 N1 ANTN cap_cmim w=26u l=26u ; 1.02 pF, as XCP1
XCS1 S1 VSS cap_cmim w=26u l=26u ; 1.02 pF, 10 mV ripple at 18 uA
XMPA1 VSS P1 P1 P1 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, 10u passes 0.18 mA peaks at 0.8 V
XMPB1 P1 S1 S1 S1 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA1
XMNA1 VSS N1 N1 N1 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA1
XMNB1 N1 S1 S1 S1 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA1
XWPA1 P1 VSS cparasitic c=12f ; well of XMPA1
XWPB1 S1 VSS cparasitic c=12f ; well of XMPB1
XWNA1 N1 VSS cparasitic c=12f ; well of XMNA1
XWNB1 S1 VSS cparasitic c=12f ; well of XMNB1
XBP1 ANTP VSS cparasitic c=7.5f ; bottom plate of XCP1
XBN1 ANTN VSS cparasitic c=7.5f ; bottom plate of XCN1
XLP1 P1 VSS cparasitic c=5f ; pump node wiring
XLN1 N1 VSS cparasitic c=5f ; pump node wiring
XLS1 S1 VSS cparasitic c=5f ; storage node wiring

* STAGE 2
XCP2 P2 ANTP cap_cmim w=26u l=26u ; 1.02 pF, pump node parasitics stay near 3%
XCN2 N2 ANTN cap_cmim w=26u l=26u ; 1.02 pF, as XCP2
XCS2 S2 VSS cap_cmim w=26u l=26u ; 1.02 pF, 10 mV ripple at 18 uA
XMPA2 S1 P2 P2 P2 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, 10u passes 0.18 mA peaks at 0.8 V
XMPB2 P2 S2 S2 S2 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA2
XMNA2 S1 N2 N2 N2 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA2
XMNB2 N2 S2 S2 S2 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA2
XWPA2 P2 VSS cparasitic c=12f ; well of XMPA2
XWPB2 S2 VSS cparasitic c=12f ; well of XMPB2
XWNA2 N2 VSS cparasitic c=12f ; well of XMNA2
XWNB2 S2 VSS cparasitic c=12f ; well of XMNB2
XBP2 ANTP VSS cparasitic c=7.5f ; bottom plate of XCP2
XBN2 ANTN VSS cparasitic c=7.5f ; bottom plate of XCN2
XLP2 P2 VSS cparasitic c=5f ; pump node wiring
XLN2 N2 VSS cparasitic c=5f ; pump node wiring
XLS2 S2 VSS cparasitic c=5f ; storage node wiring

* STAGE 3
XCP3 P3 ANTP cap_cmim w=26u l=26u ; 1.02 pF, pump node parasitics stay near 3%
XCN3 N3 ANTN cap_cmim w=26u l=26u ; 1.02 pF, as XCP3
XCS3 S3 VSS cap_cmim w=26u l=26u ; 1.02 pF, 10 mV ripple at 18 uA
XMPA3 S2 P3 P3 P3 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, 10u passes 0.18 mA peaks at 0.8 V
XMPB3 P3 S3 S3 S3 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA3
XMNA3 S2 N3 N3 N3 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA3
XMNB3 N3 S3 S3 S3 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA3
XWPA3 P3 VSS cparasitic c=12f ; well of XMPA3
XWPB3 S3 VSS cparasitic c=12f ; well of XMPB3
XWNA3 N3 VSS cparasitic c=12f ; well of XMNA3
XWNB3 S3 VSS cparasitic c=12f ; well of XMNB3
XBP3 ANTP VSS cparasitic c=7.5f ; bottom plate of XCP3
XBN3 ANTN VSS cparasitic c=7.5f ; bottom plate of XCN3
XLP3 P3 VSS cparasitic c=5f ; pump node wiring
XLN3 N3 VSS cparasitic c=5f ; pump node wiring
XLS3 S3 VSS cparasitic c=5f ; storage node wiring

* STAGE 4
XCP4 P4 ANTP cap_cmim w=26u l=26u ; 1.02 pF, pump node parasitics stay near 3%
XCN4 N4 ANTN cap_cmim w=26u l=26u ; 1.02 pF, as XCP4
XCS4 S4 VSS cap_cmim w=26u l=26u ; 1.02 pF, 10 mV ripple at 18 uA
XMPA4 S3 P4 P4 P4 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, 10u passes 0.18 mA peaks at 0.8 V
XMPB4 P4 S4 S4 S4 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA4
XMNA4 S3 N4 N4 N4 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA4
XMNB4 N4 S4 S4 S4 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA4
XWPA4 P4 VSS cparasitic c=12f ; well of XMPA4
XWPB4 S4 VSS cparasitic c=12f ; well of XMPB4
XWNA4 N4 VSS cparasitic c=12f ; well of XMNA4
XWNB4 S4 VSS cparasitic c=12f ; well of XMNB4
XBP4 ANTP VSS cparasitic c=7.5f ; bottom plate of XCP4
XBN4 ANTN VSS cparasitic c=7.5f ; bottom plate of XCN4
XLP4 P4 VSS cparasitic c=5f ; pump node wiring
XLN4 N4 VSS cparasitic c=5f ; pump node wiring
XLS4 S4 VSS cparasitic c=5f ; storage node wiring

* STAGE 5
XCP5 P5 ANTP cap_cmim w=26u l=26u ; 1.02 pF, pump node parasitics stay near 3%
XCN5 N5 ANTN cap_cmim w=26u l=26u ; 1.02 pF, as XCP5
XCS5 S5 VSS cap_cmim w=26u l=26u ; 1.02 pF, 10 mV ripple at 18 uA
XMPA5 S4 P5 P5 P5 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, 10u passes 0.18 mA peaks at 0.8 V
XMPB5 P5 S5 S5 S5 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA5
XMNA5 S4 N5 N5 N5 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA5
XMNB5 N5 S5 S5 S5 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA5
XWPA5 P5 VSS cparasitic c=12f ; well of XMPA5
XWPB5 S5 VSS cparasitic c=12f ; well of XMPB5
XWNA5 N5 VSS cparasitic c=12f ; well of XMNA5
XWNB5 S5 VSS cparasitic c=12f ; well of XMNB5
XBP5 ANTP VSS cparasitic c=7.5f ; bottom plate of XCP5
XBN5 ANTN VSS cparasitic c=7.5f ; bottom plate of XCN5
XLP5 P5 VSS cparasitic c=5f ; pump node wiring
XLN5 N5 VSS cparasitic c=5f ; pump node wiring
XLS5 S5 VSS cparasitic c=5f ; storage node wiring

* STAGE 6
XCP6 P6 ANTP cap_cmim w=26u l=26u ; 1.02 pF, pump node parasitics stay near 3%
XCN6 N6 ANTN cap_cmim w=26u l=26u ; 1.02 pF, as XCP6
XCS6 VRAIL VSS cap_cmim w=26u l=26u ; 1.02 pF, 10 mV ripple at 18 uA
XMPA6 S5 P6 P6 P6 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, 10u passes 0.18 mA peaks at 0.8 V
XMPB6 P6 VRAIL VRAIL VRAIL sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA6
XMNA6 S5 N6 N6 N6 sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA6
XMNB6 N6 VRAIL VRAIL VRAIL sg13_hv_pmos w=10u l=0.4u ng=2 ; well on cathode, as XMPA6
XWPA6 P6 VSS cparasitic c=12f ; well of XMPA6
XWPB6 VRAIL VSS cparasitic c=12f ; well of XMPB6
XWNA6 N6 VSS cparasitic c=12f ; well of XMNA6
XWNB6 VRAIL VSS cparasitic c=12f ; well of XMNB6
XBP6 ANTP VSS cparasitic c=7.5f ; bottom plate of XCP6
XBN6 ANTN VSS cparasitic c=7.5f ; bottom plate of XCN6
XLP6 P6 VSS cparasitic c=5f ; pump node wiring
XLN6 N6 VSS cparasitic c=5f ; pump node wiring
XLS6 VRAIL VSS cparasitic c=5f ; storage node wiring

.ends
