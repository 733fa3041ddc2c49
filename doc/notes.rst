Design notes
============

Each failure met while building the first cut, with its cause and fix. Figures
are from the schematic at the typical corner unless a corner is named.

Multiplier
----------

Multiplier is a current source, not a 3.3 kohm source
   Seen: at +10 dBm the multiplier gives about 0.31 mA into the rail with an
   output resistance near 220 kohm, not the 3.45 mA and 3.3 kohm that the
   limiter budget assumed. Cause: the antenna's 400 ohm and the tuned series
   inductor limit the current, and six stages in series divide it. Effect:
   the unclamped rail rises near 3 V/us at +10 dBm and 0.5 to 0.7 V/us at
   0 dBm. The shunt keeps its 3.45 mA sizing, which is now margin.

RF decks that start from an operating point
   Seen: the operating point of a 915 MHz deck failed or landed far from the
   settled state. Cause: the pump and storage nodes are floating in DC. Fix:
   every RF deck sets an initial value on every pump and storage node, or
   starts from a discharged circuit.

Monitor
-------

Weak start-up of the Brokaw bias
   Seen: on slow ramps the bias sat in its zero-current state. Fix: a start-up
   branch that draws no static current once the bias is up.

NRST glitch at 0.6 to 0.9 V of rail
   Seen: NRST followed the rail briefly during fast ramps. Cause: the
   hysteresis switch drive lagged the rail, so the reset pull-up turned on.
   Fix: a capacitor from VRAIL to HYSG makes HYSG follow the rail.

Comparator wakes in the release state
   Seen: with no current in OUTP and OUTN the gain stage could land in
   release. Fix: the mirrors were rebalanced so that a comparator waking
   with both currents large lands in reset, and an off device tips the idle
   node towards reset.

Late release on the 10 us ramp
   Seen: the release came late on the fast ramp. Fix: a 0.18 pF balance
   capacitor evens the two sides of the second stage on fast edges.

Trim step
   Seen: with the trim segments between TAPL and TAPM (second review, case 3)
   a unit moves the threshold by only 9.3 mV, not 20 mV. A 20 mV step there
   needs about 90 units, which moves the clamp out of its window. Open,
   and listed under the trim.

Limiter
-------

Shunt on at a low rail
   Seen: the shunt conducted below the clamp during power-up. Fix: the shunt
   gate is held off whenever the comparator carries no current.

Comparator fooled on a rising rail
   Seen: the capacitance at the Q2 collectors pulled the comparator towards
   trip on a fast rise. Fix: a 135 fF balance capacitor on the other side.

Limit cycle at the clamp
   Seen: the loop oscillated at the clamp. Fix: a series RC on the driver
   output.

Self-heating of the npn13G2 devices
   Seen: ramp_slow stopped at ss_cold with "timestep too small" in a limiter
   npn near 0.85 ms. Cause: the kit's thermal node stalls the solver at very
   low current and cold. Fix: self-heating is turned off in each npn13G2
   instance (selft=0). At the currents of this design (microamps at at most
   1.5 V) the temperature rise is well under 0.1 K.
