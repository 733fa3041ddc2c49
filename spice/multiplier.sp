.subckt multiplier ANTP ANTN VRAIL VSS

* Every diode is netlisted d = anode, g = s = b = cathode. The cathode is the
* source whenever the device blocks, so its well stays reverse-biased then,
* and the forward body bias lowers |Vth| while it conducts. A well on the
* anode would forward-bias the drain junction by the whole reverse voltage
* and collapse the multiplier.
*
* Each anode p+ sits in the cathode's n-well over the substrate, a vertical
* PNP that sends most of the anode junction's forward current to VSS. The
* kit's pnpMPA carries that junction and the well's junction to the substrate
* (6.2 x 4.3 um well), so the PSP device is given its source diffusion alone
* (ad = pd = 0) and the junction is not counted twice. Stage 1's wells swing
* a diode drop below VSS every cycle, and pnpMPA forward-biases its
* collector junction there too.
*
* Pump caps have their top plate on the pump node, so the bottom-plate load
* (7.5 fF each) sits on the antenna pins.

* STAGE 1
XCP1 P1 ANTP cap_cmim w=26u l=26u ; 1.02 pF, pump node parasitics stay near 3%
XCN1 N1 ANTN cap_cmim w=26u l=26u ; 1.02 pF, as XCP1
XCS1 S1 VSS cap_cmim w=26u l=26u ; 1.02 pF, 10 mV ripple at 18 uA
XMPA1 VSS P1 P1 P1 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, 10u passes 0.18 mA peaks at 0.8 V
XQPA1 VSS P1 VSS pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u ; anode diffusion of XMPA1 in its well
XMPB1 P1 S1 S1 S1 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA1
XQPB1 VSS S1 P1 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNA1 VSS N1 N1 N1 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA1
XQNA1 VSS N1 VSS pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNB1 N1 S1 S1 S1 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA1
XQNB1 VSS S1 N1 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XBP1 ANTP VSS cparasitic c=7.5f ; bottom plate of XCP1
XBN1 ANTN VSS cparasitic c=7.5f ; bottom plate of XCN1
XLP1 P1 VSS cparasitic c=5f ; pump node wiring
XLN1 N1 VSS cparasitic c=5f ; pump node wiring
XLS1 S1 VSS cparasitic c=5f ; storage node wiring

* STAGE 2
XCP2 P2 ANTP cap_cmim w=26u l=26u ; 1.02 pF, pump node parasitics stay near 3%
XCN2 N2 ANTN cap_cmim w=26u l=26u ; 1.02 pF, as XCP2
XCS2 S2 VSS cap_cmim w=26u l=26u ; 1.02 pF, 10 mV ripple at 18 uA
XMPA2 S1 P2 P2 P2 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, 10u passes 0.18 mA peaks at 0.8 V
XQPA2 VSS P2 S1 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMPB2 P2 S2 S2 S2 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA2
XQPB2 VSS S2 P2 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNA2 S1 N2 N2 N2 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA2
XQNA2 VSS N2 S1 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNB2 N2 S2 S2 S2 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA2
XQNB2 VSS S2 N2 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XBP2 ANTP VSS cparasitic c=7.5f ; bottom plate of XCP2
XBN2 ANTN VSS cparasitic c=7.5f ; bottom plate of XCN2
XLP2 P2 VSS cparasitic c=5f ; pump node wiring
XLN2 N2 VSS cparasitic c=5f ; pump node wiring
XLS2 S2 VSS cparasitic c=5f ; storage node wiring

* STAGE 3
XCP3 P3 ANTP cap_cmim w=26u l=26u ; 1.02 pF, pump node parasitics stay near 3%
XCN3 N3 ANTN cap_cmim w=26u l=26u ; 1.02 pF, as XCP3
XCS3 S3 VSS cap_cmim w=26u l=26u ; 1.02 pF, 10 mV ripple at 18 uA
XMPA3 S2 P3 P3 P3 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, 10u passes 0.18 mA peaks at 0.8 V
XQPA3 VSS P3 S2 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMPB3 P3 S3 S3 S3 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA3
XQPB3 VSS S3 P3 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNA3 S2 N3 N3 N3 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA3
XQNA3 VSS N3 S2 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNB3 N3 S3 S3 S3 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA3
XQNB3 VSS S3 N3 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XBP3 ANTP VSS cparasitic c=7.5f ; bottom plate of XCP3
XBN3 ANTN VSS cparasitic c=7.5f ; bottom plate of XCN3
XLP3 P3 VSS cparasitic c=5f ; pump node wiring
XLN3 N3 VSS cparasitic c=5f ; pump node wiring
XLS3 S3 VSS cparasitic c=5f ; storage node wiring

* STAGE 4
XCP4 P4 ANTP cap_cmim w=26u l=26u ; 1.02 pF, pump node parasitics stay near 3%
XCN4 N4 ANTN cap_cmim w=26u l=26u ; 1.02 pF, as XCP4
XCS4 S4 VSS cap_cmim w=26u l=26u ; 1.02 pF, 10 mV ripple at 18 uA
XMPA4 S3 P4 P4 P4 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, 10u passes 0.18 mA peaks at 0.8 V
XQPA4 VSS P4 S3 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMPB4 P4 S4 S4 S4 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA4
XQPB4 VSS S4 P4 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNA4 S3 N4 N4 N4 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA4
XQNA4 VSS N4 S3 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNB4 N4 S4 S4 S4 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA4
XQNB4 VSS S4 N4 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XBP4 ANTP VSS cparasitic c=7.5f ; bottom plate of XCP4
XBN4 ANTN VSS cparasitic c=7.5f ; bottom plate of XCN4
XLP4 P4 VSS cparasitic c=5f ; pump node wiring
XLN4 N4 VSS cparasitic c=5f ; pump node wiring
XLS4 S4 VSS cparasitic c=5f ; storage node wiring

* STAGE 5
XCP5 P5 ANTP cap_cmim w=26u l=26u ; 1.02 pF, pump node parasitics stay near 3%
XCN5 N5 ANTN cap_cmim w=26u l=26u ; 1.02 pF, as XCP5
XCS5 S5 VSS cap_cmim w=26u l=26u ; 1.02 pF, 10 mV ripple at 18 uA
XMPA5 S4 P5 P5 P5 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, 10u passes 0.18 mA peaks at 0.8 V
XQPA5 VSS P5 S4 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMPB5 P5 S5 S5 S5 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA5
XQPB5 VSS S5 P5 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNA5 S4 N5 N5 N5 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA5
XQNA5 VSS N5 S4 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNB5 N5 S5 S5 S5 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA5
XQNB5 VSS S5 N5 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XBP5 ANTP VSS cparasitic c=7.5f ; bottom plate of XCP5
XBN5 ANTN VSS cparasitic c=7.5f ; bottom plate of XCN5
XLP5 P5 VSS cparasitic c=5f ; pump node wiring
XLN5 N5 VSS cparasitic c=5f ; pump node wiring
XLS5 S5 VSS cparasitic c=5f ; storage node wiring

* STAGE 6
XCP6 P6 ANTP cap_cmim w=26u l=26u ; 1.02 pF, pump node parasitics stay near 3%
XCN6 N6 ANTN cap_cmim w=26u l=26u ; 1.02 pF, as XCP6
XCS6 VRAIL VSS cap_cmim w=26u l=26u ; 1.02 pF, 10 mV ripple at 18 uA
XMPA6 S5 P6 P6 P6 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, 10u passes 0.18 mA peaks at 0.8 V
XQPA6 VSS P6 S5 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMPB6 P6 VRAIL VRAIL VRAIL sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA6
XQPB6 VSS VRAIL P6 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNA6 S5 N6 N6 N6 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA6
XQNA6 VSS N6 S5 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMNB6 N6 VRAIL VRAIL VRAIL sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; well on cathode, as XMPA6
XQNB6 VSS VRAIL N6 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XBP6 ANTP VSS cparasitic c=7.5f ; bottom plate of XCP6
XBN6 ANTN VSS cparasitic c=7.5f ; bottom plate of XCN6
XLP6 P6 VSS cparasitic c=5f ; pump node wiring
XLN6 N6 VSS cparasitic c=5f ; pump node wiring
XLS6 VRAIL VSS cparasitic c=5f ; storage node wiring

.ends
