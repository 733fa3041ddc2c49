.subckt mahpor ANTP ANTN VRAIL NRST VSS

* POWER PATH
xmult ANTP ANTN VRAIL VSS multiplier
xcap VRAIL VSS railcap

* MONITOR
* trim code 000
xdiv VRAIL VSS CASM TAPM CASL TAPL HYSG VSS VSS VSS divider
xbrk VRAIL VSS TAPM CASM OUTP OUTN brokaw
xhys VRAIL VSS OUTP OUTN HYSG NRST hysteresis

* LIMITER
xlim VRAIL VSS TAPL CASL limiter

.ends
