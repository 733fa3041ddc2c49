.subckt hysteresis VRAIL VSS OUTP OUTN HYSG NRST

* LOADS OF THE SECOND STAGE
XMPDP OUTP OUTP VRAIL VRAIL sg13_hv_pmos w=2u l=3u ; moderate inversion: at 1 by 6 um the 1 V/us fall asserted 0.13 us later, at 4 by 1.5 um the weak feed released three times (ss_cold)
XMPDN OUTN OUTN VRAIL VRAIL sg13_hv_pmos w=2u l=3u

* GAIN STAGE
* The mirrors are kept short, because y must reach the trigger soon after the comparator's
* crossing. On a rail falling at 0.25 V/us, 4 um mirrors of four fingers took 0.9 us.
* A comparator that wakes with both currents large lands in reset, because the release
* side pulls y down through two mirrors.
* At balance the pair below draws twice the second stage's half current, and more than
* about 0.3 uA at the rising threshold held the weak feed's rail there at ff_hot.
XMPY y OUTN VRAIL VRAIL sg13_hv_pmos w=2u l=3u ; 1:1, as MPDN
XMPX x OUTP VRAIL VRAIL sg13_hv_pmos w=2u l=3u ; 1:1, as MPDP
XMNX x x VSS VSS sg13_hv_nmos w=1u l=12u ; narrow and long, in strong inversion, so its Vt mismatch moves the current ratio a third as much
XMNY y x VSS VSS sg13_hv_nmos w=1u l=12u ; balances MPY at equal currents

* With no current in OUTP and OUTN the mirrors leak alike, and this off device tips y high.
XMPL y VRAIL VRAIL VRAIL sg13_hv_pmos w=4u l=0.5u ; off, leaks more than MNY

* SCHMITT TRIGGER
* MSL caps the trigger's current near 0.1 uA. A weak feed leaves only a few uA over the
* macro's draw at the rising threshold, and a larger crowbar while y passes through the
* window held the rail below the flip.
XMSL sl VSS VRAIL VRAIL sg13_hv_pmos w=0.5u l=40u ; current limit of the pull-up side
XMS1 s1 y sl VRAIL sg13_hv_pmos w=0.5u l=1u ; narrow, little load on y
XMS2 z y s1 VRAIL sg13_hv_pmos w=0.5u l=1u
XMS4 z y VSS VSS sg13_hv_nmos w=2u l=0.5u ; single device, trips at one threshold above VSS
XMS5 s1 z VSS VRAIL sg13_hv_pmos w=0.5u l=1u ; feedback sets the trigger window
* Release filter. XCZ is charged only through MSL's 0.1 uA and discharged at once by MS4,
* so a release must persist for about 1.5 us before HYSG falls, while assertion stays
* immediate. The comparator chatters for up to 1.5 us as it wakes on a 10 us ramp at ss_cold.
XCZ z VSS cap_cmim w=16u l=16u ; 0.38 pF

* HYSTERESIS SWITCH DRIVE
* MNH is weak and MPH wide, so that HYSG stays near the rail while the rail is held at a
* few hundred mV after a brown-out, and MNR holds NRST low on the way back up.
XMPH HYSG z VRAIL VRAIL sg13_hv_pmos w=4u l=0.5u
XMNH HYSG z hl VSS sg13_hv_nmos w=0.5u l=2u
XMNHL hl VRAIL VSS VSS sg13_hv_nmos w=0.5u l=20u ; about 1 uA, the crowbar of this inverter
XCHU VRAIL HYSG cap_cmim w=8u l=8u ; HYSG must follow a fast rail, or MPR would lift NRST near 0.7 V

* HYSG's edge reaches the Brokaw's tap through the switch gate and pulls the comparator
* back for about 0.1 us, which flipped the trigger back once on a weak feed. XCHP puts the
* same edge on OUTP with the opposite sign, and it speeds both flips.
XCHP HYSG OUTP cap_cmim w=2u l=2u ; 6 fF, a larger one stalled the solver at the flip of a 1 ms ramp

* RESET DRIVER
XMPRL rl VSS VRAIL VRAIL sg13_hv_pmos w=0.5u l=10u ; about 1 uA, the crowbar of the driver on a weak feed
XMPR NRST HYSG rl VRAIL sg13_hv_pmos w=2u l=0.5u
XMNR NRST HYSG VSS VSS sg13_hv_nmos w=4u l=0.5u ; holds NRST low from 0.5 V

* WIRE AND WELL LOADS
XCY y VSS cparasitic c=3f ; estimated from the planned routes
XCX x VSS cparasitic c=2f
XCS sl VSS cparasitic c=1f
XCS1 s1 VSS cparasitic c=2f ; with no load here the solver stalled at the trigger's flip
XCHL hl VSS cparasitic c=1f
XCRL rl VSS cparasitic c=2f
XCZP z VSS cparasitic c=3f
XCH HYSG VSS cparasitic c=10f
XCN NRST VSS cparasitic c=10f
XCW VRAIL VSS cparasitic c=14f ; n-well of the PMOS to substrate
.ends
