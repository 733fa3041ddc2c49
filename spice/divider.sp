.subckt divider VRAIL VSS CASM TAPM CASL TAPL HYSG TRG0 TRG1 TRG2

* BOTTOM LEG
XR1 VSS n1 VSS rhigh w=1u l=8.35u ; 12.5 kohm unit, 200 make 2.5 Mohm
XR2 n1 n2 VSS rhigh w=1u l=8.35u
XR3 n2 n3 VSS rhigh w=1u l=8.35u
XR4 n3 n4 VSS rhigh w=1u l=8.35u
XR5 n4 n5 VSS rhigh w=1u l=8.35u
XR6 n5 n6 VSS rhigh w=1u l=8.35u
XR7 n6 n7 VSS rhigh w=1u l=8.35u
XR8 n7 n8 VSS rhigh w=1u l=8.35u
XR9 n8 n9 VSS rhigh w=1u l=8.35u
XR10 n9 n10 VSS rhigh w=1u l=8.35u
XR11 n10 n11 VSS rhigh w=1u l=8.35u
XR12 n11 n12 VSS rhigh w=1u l=8.35u
XR13 n12 n13 VSS rhigh w=1u l=8.35u
XR14 n13 n14 VSS rhigh w=1u l=8.35u
XR15 n14 n15 VSS rhigh w=1u l=8.35u
XR16 n15 n16 VSS rhigh w=1u l=8.35u
XR17 n16 n17 VSS rhigh w=1u l=8.35u
XR18 n17 n18 VSS rhigh w=1u l=8.35u
XR19 n18 n19 VSS rhigh w=1u l=8.35u
XR20 n19 n20 VSS rhigh w=1u l=8.35u
XR21 n20 n21 VSS rhigh w=1u l=8.35u
XR22 n21 n22 VSS rhigh w=1u l=8.35u
XR23 n22 n23 VSS rhigh w=1u l=8.35u
XR24 n23 n24 VSS rhigh w=1u l=8.35u
XR25 n24 n25 VSS rhigh w=1u l=8.35u
XR26 n25 n26 VSS rhigh w=1u l=8.35u
XR27 n26 n27 VSS rhigh w=1u l=8.35u
XR28 n27 n28 VSS rhigh w=1u l=8.35u
XR29 n28 n29 VSS rhigh w=1u l=8.35u
XR30 n29 n30 VSS rhigh w=1u l=8.35u
XR31 n30 n31 VSS rhigh w=1u l=8.35u
XR32 n31 n32 VSS rhigh w=1u l=8.35u
XR33 n32 n33 VSS rhigh w=1u l=8.35u
XR34 n33 n34 VSS rhigh w=1u l=8.35u
XR35 n34 n35 VSS rhigh w=1u l=8.35u
XR36 n35 n36 VSS rhigh w=1u l=8.35u
XR37 n36 n37 VSS rhigh w=1u l=8.35u
XR38 n37 n38 VSS rhigh w=1u l=8.35u
XR39 n38 n39 VSS rhigh w=1u l=8.35u
XR40 n39 n40 VSS rhigh w=1u l=8.35u
XR41 n40 n41 VSS rhigh w=1u l=8.35u
XR42 n41 n42 VSS rhigh w=1u l=8.35u
XR43 n42 n43 VSS rhigh w=1u l=8.35u
XR44 n43 n44 VSS rhigh w=1u l=8.35u
XR45 n44 n45 VSS rhigh w=1u l=8.35u
XR46 n45 n46 VSS rhigh w=1u l=8.35u
XR47 n46 n47 VSS rhigh w=1u l=8.35u
XR48 n47 n48 VSS rhigh w=1u l=8.35u
XR49 n48 n49 VSS rhigh w=1u l=8.35u
XR50 n49 n50 VSS rhigh w=1u l=8.35u
XR51 n50 n51 VSS rhigh w=1u l=8.35u
XR52 n51 n52 VSS rhigh w=1u l=8.35u
XR53 n52 n53 VSS rhigh w=1u l=8.35u
XR54 n53 n54 VSS rhigh w=1u l=8.35u
XR55 n54 n55 VSS rhigh w=1u l=8.35u
XR56 n55 n56 VSS rhigh w=1u l=8.35u
XR57 n56 n57 VSS rhigh w=1u l=8.35u
XR58 n57 n58 VSS rhigh w=1u l=8.35u
XR59 n58 n59 VSS rhigh w=1u l=8.35u
XR60 n59 n60 VSS rhigh w=1u l=8.35u
XR61 n60 n61 VSS rhigh w=1u l=8.35u
XR62 n61 n62 VSS rhigh w=1u l=8.35u
XR63 n62 n63 VSS rhigh w=1u l=8.35u
XR64 n63 n64 VSS rhigh w=1u l=8.35u
XR65 n64 n65 VSS rhigh w=1u l=8.35u
XR66 n65 n66 VSS rhigh w=1u l=8.35u
XR67 n66 n67 VSS rhigh w=1u l=8.35u
XR68 n67 n68 VSS rhigh w=1u l=8.35u
XR69 n68 n69 VSS rhigh w=1u l=8.35u
XR70 n69 TAPL VSS rhigh w=1u l=8.35u

* HYSTERESIS SEGMENT
XR71 TAPL n71 VSS rhigh w=1u l=8.35u ; eight units give 80 mV at the rail
XR72 n71 n72 VSS rhigh w=1u l=8.35u
XR73 n72 n73 VSS rhigh w=1u l=8.35u
XR74 n73 n74 VSS rhigh w=1u l=8.35u
XR75 n74 n75 VSS rhigh w=1u l=8.35u
XR76 n75 n76 VSS rhigh w=1u l=8.35u
XR77 n76 n77 VSS rhigh w=1u l=8.35u
XR78 n77 hyst VSS rhigh w=1u l=8.35u

* UP TO THE TRIM TAPS
XR79 hyst n79 VSS rhigh w=1u l=8.35u ; TAPM at 0.52 of the rail at code 000 after a release
XR80 n79 n80 VSS rhigh w=1u l=8.35u
XR81 n80 n81 VSS rhigh w=1u l=8.35u
XR82 n81 n82 VSS rhigh w=1u l=8.35u
XR83 n82 n83 VSS rhigh w=1u l=8.35u
XR84 n83 n84 VSS rhigh w=1u l=8.35u
XR85 n84 n85 VSS rhigh w=1u l=8.35u
XR86 n85 n86 VSS rhigh w=1u l=8.35u
XR87 n86 n87 VSS rhigh w=1u l=8.35u
XR88 n87 n88 VSS rhigh w=1u l=8.35u
XR89 n88 n89 VSS rhigh w=1u l=8.35u
XR90 n89 n90 VSS rhigh w=1u l=8.35u
XR91 n90 n91 VSS rhigh w=1u l=8.35u
XR92 n91 n92 VSS rhigh w=1u l=8.35u
XR93 n92 n93 VSS rhigh w=1u l=8.35u
XR94 n93 n94 VSS rhigh w=1u l=8.35u
XR95 n94 n95 VSS rhigh w=1u l=8.35u
XR96 n95 n96 VSS rhigh w=1u l=8.35u
XR97 n96 n97 VSS rhigh w=1u l=8.35u
XR98 n97 n98 VSS rhigh w=1u l=8.35u
XR99 n98 n99 VSS rhigh w=1u l=8.35u
XR100 n99 n100 VSS rhigh w=1u l=8.35u
XR101 n100 n101 VSS rhigh w=1u l=8.35u

* TRIM TAPS
XR102 n101 n102 VSS rhigh w=1u l=8.35u ; one unit apart, about 19 mV at the rail
XR103 n102 n103 VSS rhigh w=1u l=8.35u
XR104 n103 n104 VSS rhigh w=1u l=8.35u
XR105 n104 n105 VSS rhigh w=1u l=8.35u
XR106 n105 n106 VSS rhigh w=1u l=8.35u
XR107 n106 n107 VSS rhigh w=1u l=8.35u
XR108 n107 n108 VSS rhigh w=1u l=8.35u

* TO CASL
XR109 n108 n109 VSS rhigh w=1u l=8.35u ; CASL at 0.73 of the rail
XR110 n109 n110 VSS rhigh w=1u l=8.35u
XR111 n110 n111 VSS rhigh w=1u l=8.35u
XR112 n111 n112 VSS rhigh w=1u l=8.35u
XR113 n112 n113 VSS rhigh w=1u l=8.35u
XR114 n113 n114 VSS rhigh w=1u l=8.35u
XR115 n114 n115 VSS rhigh w=1u l=8.35u
XR116 n115 n116 VSS rhigh w=1u l=8.35u
XR117 n116 n117 VSS rhigh w=1u l=8.35u
XR118 n117 n118 VSS rhigh w=1u l=8.35u
XR119 n118 n119 VSS rhigh w=1u l=8.35u
XR120 n119 n120 VSS rhigh w=1u l=8.35u
XR121 n120 n121 VSS rhigh w=1u l=8.35u
XR122 n121 n122 VSS rhigh w=1u l=8.35u
XR123 n122 n123 VSS rhigh w=1u l=8.35u
XR124 n123 n124 VSS rhigh w=1u l=8.35u
XR125 n124 n125 VSS rhigh w=1u l=8.35u
XR126 n125 n126 VSS rhigh w=1u l=8.35u
XR127 n126 n127 VSS rhigh w=1u l=8.35u
XR128 n127 n128 VSS rhigh w=1u l=8.35u
XR129 n128 n129 VSS rhigh w=1u l=8.35u
XR130 n129 n130 VSS rhigh w=1u l=8.35u
XR131 n130 n131 VSS rhigh w=1u l=8.35u
XR132 n131 n132 VSS rhigh w=1u l=8.35u
XR133 n132 n133 VSS rhigh w=1u l=8.35u
XR134 n133 n134 VSS rhigh w=1u l=8.35u
XR135 n134 n135 VSS rhigh w=1u l=8.35u
XR136 n135 n136 VSS rhigh w=1u l=8.35u
XR137 n136 n137 VSS rhigh w=1u l=8.35u
XR138 n137 n138 VSS rhigh w=1u l=8.35u
XR139 n138 n139 VSS rhigh w=1u l=8.35u
XR140 n139 n140 VSS rhigh w=1u l=8.35u
XR141 n140 n141 VSS rhigh w=1u l=8.35u
XR142 n141 n142 VSS rhigh w=1u l=8.35u
XR143 n142 n143 VSS rhigh w=1u l=8.35u
XR144 n143 n144 VSS rhigh w=1u l=8.35u
XR145 n144 n145 VSS rhigh w=1u l=8.35u
XR146 n145 CASL VSS rhigh w=1u l=8.35u

* TO CASM
XR147 CASL n147 VSS rhigh w=1u l=8.35u ; CASM at 0.89 of the rail
XR148 n147 n148 VSS rhigh w=1u l=8.35u
XR149 n148 n149 VSS rhigh w=1u l=8.35u
XR150 n149 n150 VSS rhigh w=1u l=8.35u
XR151 n150 n151 VSS rhigh w=1u l=8.35u
XR152 n151 n152 VSS rhigh w=1u l=8.35u
XR153 n152 n153 VSS rhigh w=1u l=8.35u
XR154 n153 n154 VSS rhigh w=1u l=8.35u
XR155 n154 n155 VSS rhigh w=1u l=8.35u
XR156 n155 n156 VSS rhigh w=1u l=8.35u
XR157 n156 n157 VSS rhigh w=1u l=8.35u
XR158 n157 n158 VSS rhigh w=1u l=8.35u
XR159 n158 n159 VSS rhigh w=1u l=8.35u
XR160 n159 n160 VSS rhigh w=1u l=8.35u
XR161 n160 n161 VSS rhigh w=1u l=8.35u
XR162 n161 n162 VSS rhigh w=1u l=8.35u
XR163 n162 n163 VSS rhigh w=1u l=8.35u
XR164 n163 n164 VSS rhigh w=1u l=8.35u
XR165 n164 n165 VSS rhigh w=1u l=8.35u
XR166 n165 n166 VSS rhigh w=1u l=8.35u
XR167 n166 n167 VSS rhigh w=1u l=8.35u
XR168 n167 n168 VSS rhigh w=1u l=8.35u
XR169 n168 n169 VSS rhigh w=1u l=8.35u
XR170 n169 n170 VSS rhigh w=1u l=8.35u
XR171 n170 n171 VSS rhigh w=1u l=8.35u
XR172 n171 n172 VSS rhigh w=1u l=8.35u
XR173 n172 n173 VSS rhigh w=1u l=8.35u
XR174 n173 n174 VSS rhigh w=1u l=8.35u
XR175 n174 n175 VSS rhigh w=1u l=8.35u
XR176 n175 n176 VSS rhigh w=1u l=8.35u
XR177 n176 n177 VSS rhigh w=1u l=8.35u
XR178 n177 CASM VSS rhigh w=1u l=8.35u

* TO THE RAIL
XR179 CASM n179 VSS rhigh w=1u l=8.35u
XR180 n179 n180 VSS rhigh w=1u l=8.35u
XR181 n180 n181 VSS rhigh w=1u l=8.35u
XR182 n181 n182 VSS rhigh w=1u l=8.35u
XR183 n182 n183 VSS rhigh w=1u l=8.35u
XR184 n183 n184 VSS rhigh w=1u l=8.35u
XR185 n184 n185 VSS rhigh w=1u l=8.35u
XR186 n185 n186 VSS rhigh w=1u l=8.35u
XR187 n186 n187 VSS rhigh w=1u l=8.35u
XR188 n187 n188 VSS rhigh w=1u l=8.35u
XR189 n188 n189 VSS rhigh w=1u l=8.35u
XR190 n189 n190 VSS rhigh w=1u l=8.35u
XR191 n190 n191 VSS rhigh w=1u l=8.35u
XR192 n191 n192 VSS rhigh w=1u l=8.35u
XR193 n192 n193 VSS rhigh w=1u l=8.35u
XR194 n193 n194 VSS rhigh w=1u l=8.35u
XR195 n194 n195 VSS rhigh w=1u l=8.35u
XR196 n195 n196 VSS rhigh w=1u l=8.35u
XR197 n196 n197 VSS rhigh w=1u l=8.35u
XR198 n197 n198 VSS rhigh w=1u l=8.35u
XR199 n198 n199 VSS rhigh w=1u l=8.35u
XR200 n199 VRAIL VSS rhigh w=1u l=8.35u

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
