.subckt hysteresis VRAIL VSS OUTP OUTN HYSG NRST

* LOADS OF THE SECOND STAGE
XMPDP OUTP OUTP VRAIL VRAIL sg13_hv_pmos w=2u l=4u ; long for matching at 0.15 uA
XMPDN OUTN OUTN VRAIL VRAIL sg13_hv_pmos w=2u l=4u

* GAIN STAGE
* The reset side pulls y up through one mirror and the release side pulls it down through two.
* A comparator that wakes with both currents large therefore lands in reset.
XMPY y OUTN VRAIL VRAIL sg13_hv_pmos w=2u l=4u ; 1:1 copy of the reset-side current
XMPX x OUTP VRAIL VRAIL sg13_hv_pmos w=2u l=4u ; 1:1 copy of the release-side current
XMNX x x VSS VSS sg13_hv_nmos w=4u l=4u ; long for matching
XMNY y x VSS VSS sg13_hv_nmos w=4u l=4u

* With no current in OUTP and OUTN the mirrors leak alike, and this off device tips y high.
XMPL y VRAIL VRAIL VRAIL sg13_hv_pmos w=4u l=0.5u ; off, leaks more than MNY
XCYL VRAIL y cap_cmim w=5u l=5u ; holds y at the rail on a fast ramp

* SCHMITT TRIGGER
XMS1 s1 y VRAIL VRAIL sg13_hv_pmos w=1u l=1u ; small, it loads y and switches once a ramp
XMS2 z y s1 VRAIL sg13_hv_pmos w=1u l=1u
XMS3 z y s3 VSS sg13_hv_nmos w=1u l=1u
XMS4 s3 y VSS VSS sg13_hv_nmos w=1u l=1u
XMS5 s1 z VSS VRAIL sg13_hv_pmos w=0.5u l=1u ; feedback sets the trigger window
XMS6 s3 z VRAIL VSS sg13_hv_nmos w=0.5u l=1u
XCZ z VSS cap_cmim w=5u l=5u ; holds z low on a fast ramp

* HYSTERESIS SWITCH DRIVE
XMPH HYSG z VRAIL VRAIL sg13_hv_pmos w=1u l=0.5u ; drives only the switch gate and the reset driver
XMNH HYSG z VSS VSS sg13_hv_nmos w=1u l=0.5u
XCHU VRAIL HYSG cap_cmim w=8u l=8u ; HYSG must follow a fast rail, or MPR would lift NRST near 0.7 V

* RESET DRIVER
XMPR NRST HYSG VRAIL VRAIL sg13_hv_pmos w=2u l=0.5u ; lifts 100 fF of pin load well inside a microsecond
XMNR NRST HYSG VSS VSS sg13_hv_nmos w=4u l=0.5u ; wider than MPR, holds NRST low from 0.5 V

* WIRE AND WELL LOADS
XCY y VSS cparasitic c=3f ; estimated from the planned routes
XCX x VSS cparasitic c=2f
XCZP z VSS cparasitic c=3f
XCH HYSG VSS cparasitic c=10f
XCN NRST VSS cparasitic c=10f
XCW VRAIL VSS cparasitic c=12f ; n-well of the PMOS to substrate
.ends
