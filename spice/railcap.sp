.subckt railcap VRAIL VSS
* 20 units of 57.7 x 57.7 um, 5.00 pF each with fringe, 100 pF in all
XC1 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC2 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC3 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC4 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC5 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC6 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC7 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC8 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC9 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC10 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC11 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC12 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC13 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC14 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC15 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC16 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC17 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC18 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC19 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
XC20 VRAIL VSS cap_cmim w=57.7u l=57.7u ; 5 pF unit
.ends
