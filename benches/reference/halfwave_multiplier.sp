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
XMA1A VSS P1 P1 P1 sg13_hv_pmos w=10u l=0.4u ng=2 ; unit diode of the full-wave stage
XMA1B VSS P1 P1 P1 sg13_hv_pmos w=10u l=0.4u ng=2
XMB1A P1 S1 S1 S1 sg13_hv_pmos w=10u l=0.4u ng=2
XMB1B P1 S1 S1 S1 sg13_hv_pmos w=10u l=0.4u ng=2
XWA1A P1 VSS cparasitic c=12f ; wells, as in the full-wave stage
XWA1B P1 VSS cparasitic c=12f
XWB1A S1 VSS cparasitic c=12f
XWB1B S1 VSS cparasitic c=12f
XBP1A ANT VSS cparasitic c=7.5f ; pump cap bottom plates
XBP1B ANT VSS cparasitic c=7.5f
XLP1 P1 VSS cparasitic c=10f ; pump node wiring, twice the full-wave node
XLS1 S1 VSS cparasitic c=5f ; storage node wiring

* STAGE 2
XCP2A P2 ANT cap_cmim w=26u l=26u ; pump, two units as in the full-wave stage
XCP2B P2 ANT cap_cmim w=26u l=26u
XCS2 S2 VSS cap_cmim w=26u l=26u ; storage, one unit as in the full-wave stage
XMA2A S1 P2 P2 P2 sg13_hv_pmos w=10u l=0.4u ng=2 ; unit diode of the full-wave stage
XMA2B S1 P2 P2 P2 sg13_hv_pmos w=10u l=0.4u ng=2
XMB2A P2 S2 S2 S2 sg13_hv_pmos w=10u l=0.4u ng=2
XMB2B P2 S2 S2 S2 sg13_hv_pmos w=10u l=0.4u ng=2
XWA2A P2 VSS cparasitic c=12f ; wells, as in the full-wave stage
XWA2B P2 VSS cparasitic c=12f
XWB2A S2 VSS cparasitic c=12f
XWB2B S2 VSS cparasitic c=12f
XBP2A ANT VSS cparasitic c=7.5f ; pump cap bottom plates
XBP2B ANT VSS cparasitic c=7.5f
XLP2 P2 VSS cparasitic c=10f ; pump node wiring, twice the full-wave node
XLS2 S2 VSS cparasitic c=5f ; storage node wiring

* STAGE 3
XCP3A P3 ANT cap_cmim w=26u l=26u ; pump, two units as in the full-wave stage
XCP3B P3 ANT cap_cmim w=26u l=26u
XCS3 S3 VSS cap_cmim w=26u l=26u ; storage, one unit as in the full-wave stage
XMA3A S2 P3 P3 P3 sg13_hv_pmos w=10u l=0.4u ng=2 ; unit diode of the full-wave stage
XMA3B S2 P3 P3 P3 sg13_hv_pmos w=10u l=0.4u ng=2
XMB3A P3 S3 S3 S3 sg13_hv_pmos w=10u l=0.4u ng=2
XMB3B P3 S3 S3 S3 sg13_hv_pmos w=10u l=0.4u ng=2
XWA3A P3 VSS cparasitic c=12f ; wells, as in the full-wave stage
XWA3B P3 VSS cparasitic c=12f
XWB3A S3 VSS cparasitic c=12f
XWB3B S3 VSS cparasitic c=12f
XBP3A ANT VSS cparasitic c=7.5f ; pump cap bottom plates
XBP3B ANT VSS cparasitic c=7.5f
XLP3 P3 VSS cparasitic c=10f ; pump node wiring, twice the full-wave node
XLS3 S3 VSS cparasitic c=5f ; storage node wiring

* STAGE 4
XCP4A P4 ANT cap_cmim w=26u l=26u ; pump, two units as in the full-wave stage
XCP4B P4 ANT cap_cmim w=26u l=26u
XCS4 S4 VSS cap_cmim w=26u l=26u ; storage, one unit as in the full-wave stage
XMA4A S3 P4 P4 P4 sg13_hv_pmos w=10u l=0.4u ng=2 ; unit diode of the full-wave stage
XMA4B S3 P4 P4 P4 sg13_hv_pmos w=10u l=0.4u ng=2
XMB4A P4 S4 S4 S4 sg13_hv_pmos w=10u l=0.4u ng=2
XMB4B P4 S4 S4 S4 sg13_hv_pmos w=10u l=0.4u ng=2
XWA4A P4 VSS cparasitic c=12f ; wells, as in the full-wave stage
XWA4B P4 VSS cparasitic c=12f
XWB4A S4 VSS cparasitic c=12f
XWB4B S4 VSS cparasitic c=12f
XBP4A ANT VSS cparasitic c=7.5f ; pump cap bottom plates
XBP4B ANT VSS cparasitic c=7.5f
XLP4 P4 VSS cparasitic c=10f ; pump node wiring, twice the full-wave node
XLS4 S4 VSS cparasitic c=5f ; storage node wiring

* STAGE 5
XCP5A P5 ANT cap_cmim w=26u l=26u ; pump, two units as in the full-wave stage
XCP5B P5 ANT cap_cmim w=26u l=26u
XCS5 S5 VSS cap_cmim w=26u l=26u ; storage, one unit as in the full-wave stage
XMA5A S4 P5 P5 P5 sg13_hv_pmos w=10u l=0.4u ng=2 ; unit diode of the full-wave stage
XMA5B S4 P5 P5 P5 sg13_hv_pmos w=10u l=0.4u ng=2
XMB5A P5 S5 S5 S5 sg13_hv_pmos w=10u l=0.4u ng=2
XMB5B P5 S5 S5 S5 sg13_hv_pmos w=10u l=0.4u ng=2
XWA5A P5 VSS cparasitic c=12f ; wells, as in the full-wave stage
XWA5B P5 VSS cparasitic c=12f
XWB5A S5 VSS cparasitic c=12f
XWB5B S5 VSS cparasitic c=12f
XBP5A ANT VSS cparasitic c=7.5f ; pump cap bottom plates
XBP5B ANT VSS cparasitic c=7.5f
XLP5 P5 VSS cparasitic c=10f ; pump node wiring, twice the full-wave node
XLS5 S5 VSS cparasitic c=5f ; storage node wiring

* STAGE 6
XCP6A P6 ANT cap_cmim w=26u l=26u ; pump, two units as in the full-wave stage
XCP6B P6 ANT cap_cmim w=26u l=26u
XCS6 VRAIL VSS cap_cmim w=26u l=26u ; storage, one unit as in the full-wave stage
XMA6A S5 P6 P6 P6 sg13_hv_pmos w=10u l=0.4u ng=2 ; unit diode of the full-wave stage
XMA6B S5 P6 P6 P6 sg13_hv_pmos w=10u l=0.4u ng=2
XMB6A P6 VRAIL VRAIL VRAIL sg13_hv_pmos w=10u l=0.4u ng=2
XMB6B P6 VRAIL VRAIL VRAIL sg13_hv_pmos w=10u l=0.4u ng=2
XWA6A P6 VSS cparasitic c=12f ; wells, as in the full-wave stage
XWA6B P6 VSS cparasitic c=12f
XWB6A VRAIL VSS cparasitic c=12f
XWB6B VRAIL VSS cparasitic c=12f
XBP6A ANT VSS cparasitic c=7.5f ; pump cap bottom plates
XBP6B ANT VSS cparasitic c=7.5f
XLP6 P6 VSS cparasitic c=10f ; pump node wiring, twice the full-wave node
XLS6 VRAIL VSS cparasitic c=5f ; storage node wiring

.ends
