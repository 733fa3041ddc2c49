.subckt halfwave_multiplier ANT VRAIL VSS

* Comparison circuit for the full-wave multiplier, with its 24 unit PMOS and
* the same total pump (12 units) and storage (6 units) capacitance. Each
* diode is two unit PMOS in parallel, every one in its own well, netlisted
* d = anode, g = s = b = cathode as in the full-wave multiplier. The antenna
* return is VSS.

* STAGE 1
XCP1A P1 ANT cap_cmim w=26u l=26u ; pump, two units as in the full-wave stage
XCP1B P1 ANT cap_cmim w=26u l=26u
XCS1 S1 VSS cap_cmim w=26u l=26u ; storage, one unit as in the full-wave stage
XMA1A VSS P1 P1 P1 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; unit diode of the full-wave stage
XQA1A VSS P1 VSS pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMA1B VSS P1 P1 P1 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQA1B VSS P1 VSS pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMB1A P1 S1 S1 S1 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQB1A VSS S1 P1 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMB1B P1 S1 S1 S1 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQB1B VSS S1 P1 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XBP1A ANT VSS cparasitic c=7.5f ; pump cap bottom plates
XBP1B ANT VSS cparasitic c=7.5f
XLP1 P1 VSS cparasitic c=10f ; pump node wiring, twice the full-wave node
XLS1 S1 VSS cparasitic c=5f ; storage node wiring

* STAGE 2
XCP2A P2 ANT cap_cmim w=26u l=26u ; pump, two units as in the full-wave stage
XCP2B P2 ANT cap_cmim w=26u l=26u
XCS2 S2 VSS cap_cmim w=26u l=26u ; storage, one unit as in the full-wave stage
XMA2A S1 P2 P2 P2 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; unit diode of the full-wave stage
XQA2A VSS P2 S1 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMA2B S1 P2 P2 P2 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQA2B VSS P2 S1 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMB2A P2 S2 S2 S2 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQB2A VSS S2 P2 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMB2B P2 S2 S2 S2 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQB2B VSS S2 P2 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XBP2A ANT VSS cparasitic c=7.5f ; pump cap bottom plates
XBP2B ANT VSS cparasitic c=7.5f
XLP2 P2 VSS cparasitic c=10f ; pump node wiring, twice the full-wave node
XLS2 S2 VSS cparasitic c=5f ; storage node wiring

* STAGE 3
XCP3A P3 ANT cap_cmim w=26u l=26u ; pump, two units as in the full-wave stage
XCP3B P3 ANT cap_cmim w=26u l=26u
XCS3 S3 VSS cap_cmim w=26u l=26u ; storage, one unit as in the full-wave stage
XMA3A S2 P3 P3 P3 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; unit diode of the full-wave stage
XQA3A VSS P3 S2 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMA3B S2 P3 P3 P3 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQA3B VSS P3 S2 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMB3A P3 S3 S3 S3 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQB3A VSS S3 P3 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMB3B P3 S3 S3 S3 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQB3B VSS S3 P3 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XBP3A ANT VSS cparasitic c=7.5f ; pump cap bottom plates
XBP3B ANT VSS cparasitic c=7.5f
XLP3 P3 VSS cparasitic c=10f ; pump node wiring, twice the full-wave node
XLS3 S3 VSS cparasitic c=5f ; storage node wiring

* STAGE 4
XCP4A P4 ANT cap_cmim w=26u l=26u ; pump, two units as in the full-wave stage
XCP4B P4 ANT cap_cmim w=26u l=26u
XCS4 S4 VSS cap_cmim w=26u l=26u ; storage, one unit as in the full-wave stage
XMA4A S3 P4 P4 P4 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; unit diode of the full-wave stage
XQA4A VSS P4 S3 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMA4B S3 P4 P4 P4 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQA4B VSS P4 S3 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMB4A P4 S4 S4 S4 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQB4A VSS S4 P4 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMB4B P4 S4 S4 S4 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQB4B VSS S4 P4 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XBP4A ANT VSS cparasitic c=7.5f ; pump cap bottom plates
XBP4B ANT VSS cparasitic c=7.5f
XLP4 P4 VSS cparasitic c=10f ; pump node wiring, twice the full-wave node
XLS4 S4 VSS cparasitic c=5f ; storage node wiring

* STAGE 5
XCP5A P5 ANT cap_cmim w=26u l=26u ; pump, two units as in the full-wave stage
XCP5B P5 ANT cap_cmim w=26u l=26u
XCS5 S5 VSS cap_cmim w=26u l=26u ; storage, one unit as in the full-wave stage
XMA5A S4 P5 P5 P5 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; unit diode of the full-wave stage
XQA5A VSS P5 S4 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMA5B S4 P5 P5 P5 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQA5B VSS P5 S4 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMB5A P5 S5 S5 S5 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQB5A VSS S5 P5 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMB5B P5 S5 S5 S5 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQB5B VSS S5 P5 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XBP5A ANT VSS cparasitic c=7.5f ; pump cap bottom plates
XBP5B ANT VSS cparasitic c=7.5f
XLP5 P5 VSS cparasitic c=10f ; pump node wiring, twice the full-wave node
XLS5 S5 VSS cparasitic c=5f ; storage node wiring

* STAGE 6
XCP6A P6 ANT cap_cmim w=26u l=26u ; pump, two units as in the full-wave stage
XCP6B P6 ANT cap_cmim w=26u l=26u
XCS6 VRAIL VSS cap_cmim w=26u l=26u ; storage, one unit as in the full-wave stage
XMA6A S5 P6 P6 P6 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0 ; unit diode of the full-wave stage
XQA6A VSS P6 S5 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMA6B S5 P6 P6 P6 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQA6B VSS P6 S5 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMB6A P6 VRAIL VRAIL VRAIL sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQB6A VSS VRAIL P6 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XMB6B P6 VRAIL VRAIL VRAIL sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ps=21.36u ad=0 pd=0
XQB6B VSS VRAIL P6 pnpMPA a=1.9p p=10.76u ac=26.7p pc=21u
XBP6A ANT VSS cparasitic c=7.5f ; pump cap bottom plates
XBP6B ANT VSS cparasitic c=7.5f
XLP6 P6 VSS cparasitic c=10f ; pump node wiring, twice the full-wave node
XLS6 VRAIL VSS cparasitic c=5f ; storage node wiring

.ends
