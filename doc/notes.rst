Design notes
============

Each failure met while building the first cut, with its cause and fix. Every
figure is from the schematic, at tt unless a corner is named. Where CI is
named, the figure is from CI's sign-off run of commit 773f797. Every other
figure is from a run of the named bench while the block was built
(``signoff sim signoff/mahpor.toml BENCH --corner CORNER``), several of them in
scratch copies of the tree that was current then, so they are not all
reproducible from the tree as it stands.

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

Trapezoidal integration in the RF decks
   Seen: with trapezoidal steps the power-up showed 4.19 V across the last
   multiplier PMOS 47 ns into the run, with the pump node at -4.19 V while
   the carrier was still a fraction of a volt. Gear integration at the same
   tolerance shows 2.5 V at most. Cause: trapezoidal ringing as the pump
   diodes start to conduct. Fix: every RF deck uses gear, at 1.4 times the
   CPU time.

CPU time of the whole macro
   Seen: a carrier cycle of the whole macro costs about 0.3 s of CPU with the
   16 + 128 unit core (gear, reltol 1e-4, about 54 steps a cycle), and more
   with 32 + 256 units. The power-up at tt took 20.5 minutes with the smaller
   core, and passed 30 minutes with the larger core and the reworked
   limiter while three other runs shared the machine. reltol 1e-3 ran 3.3 times
   faster but moved the early rail by 8% and took it below 0 V. Fix: KLU,
   a step set by the truncation error alone, a power-up that stops at
   2.75 V, rf_0dbm with the Brokaw comparator and hysteresis stage as a
   resistor, and a 60-minute limit on the long benches. CI still takes
   longer than 30 minutes, listed as ci_time.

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

Operating point of the whole macro
   Seen: the threshold bench's operating point failed in 87 of 120 runs
   (singular matrix in the limiter and divider), and a current-fed macro
   fell back to a transient operating point with the rail near 0.96 V. Fix:
   the threshold bench starts from a discharged rail with uic, and the loop
   bench holds only the divider, rail capacitor and limiter, with a nodeset
   and a check that the rail and shunt current are where they belong.

Threshold read low and hysteresis read high
   Seen: the triangle gave 24 mV under the static threshold and 110 mV of
   hysteresis against 80 mV by design. Cause: the 1 kohm rail source let the
   crowbar current at the Schmitt flip dip the rail by 11 mV, and the gain
   stage's 0.15 uA takes about 12 mV of a 2 mV/us ramp to decide. Fix: a
   10 ohm source and 0.2 mV/us through each threshold. The delay error is
   now 2.7 mV at tt.

Stalled threshold run
   Seen: in the first whole sign-off with the 32 + 256 unit core, one of the
   120 threshold runs (ff_hot, sample 1) stopped with "timestep too small"
   in a Brokaw npn at the falling flip. Fix: the largest step went from 1 us
   to 0.5 us, which runs that sample through. A gmin of 1e-11 or a 1e12 ohm
   shunt on every node also ran it, but moved the threshold by 2 to 5 mV, so
   neither was kept.

Stall at the trigger's flip
   Seen: with Q2 as 32 units of eight emitters, 3 to 10 of 40 threshold runs
   at ss_cold and ff_hot stopped with "timestep too small" at an NRST flip,
   over every solver setting tried, and 3 of 48 two-pass threshold runs
   (ff_hot and ss_cold) did the same. The message names the first npn of the
   instance list whichever it is. At the stall the Schmitt trigger's feedback
   node s3 and its output z were moving and no step converged down to 1e-18 s.
   Cause: the trigger's inner feedback nodes (s1 and s3) carried no estimated
   wire load, only the junctions, so its regenerative loop had almost no
   capacitance. Fix: 2 fF on each, which ran all three failing samples
   through, then 48 of 48 at ff_hot and ss_cold with no stall. The reworked
   trigger keeps the load on s1.

Q2 as 32 units of eight emitters
   The kit draws one Is mismatch per npn13G2 instance whatever its Nx, so Q2
   as 32 units of Nx = 8 costs about 28% more threshold sigma than 256 single
   units, by the budget's formula. It cut a carrier cycle of the whole macro
   by about 30%, and it is the form the core is drawn in. The solver stalls
   that first came with it were the trigger's (above), and the three releases
   on the 10 us ramp at ss_cold are gone with the release filter of the
   hysteresis stage.

Threshold spread at ff_hot with N = 16
   Seen: the 40-run set at ff_hot gave a mean of 1.987 V and a sigma of
   23.5 mV, so mean minus 3 sigma was 1.917 V, 3 mV under the window. The
   npn Is draws gave 17.6 mV of sigma and the gain stage's mirrors 7.6 mV.
   Fix: Q1 of 32 and Q2 of 256 units, as the threshold budget requires once
   the worst corner passes 65 mV, with R2 at 45 units to restore zero TC
   (V_B 1.043 V at tt).

Trim step
   Seen: with the trim segments between TAPL and TAPM (second review, case 3)
   a unit moves the threshold by only 9.3 mV, not 20 mV. A 20 mV step there
   needs about 90 units, which moves the clamp out of its window. Open,
   and listed under the trim.

Start-up chatter released reset on the 10 us ramp
   Seen: with Q2 as 32 eight-emitter units and XCC1 at 15 um, ramp_fast
   released three times at ss_cold (first at a 1.51 V rail) and twice at tt.
   Cause: the comparator's output stays wrong for up to 1.5 us as it wakes.
   Fix: the trigger's output z is charged only through MSL's 0.1 uA into
   0.38 pF and discharged at once by MS4, so a release must persist about
   1.5 us (release at 10.4 us at tt), while assertion stays immediate.

Late assertion on a falling rail
   Seen: on the 0.25 V/us fall the first cut asserted at 1.705 V (tt) and
   1.258 V (ss_cold); with the new stage and 256 single Q2 units, at 1.905 to
   1.913 V at tt. Cause: the collectors' displacement currents kept the
   comparator released on a falling rail, and the gain stage's 4 um mirrors
   took 0.9 us to move y. Fix: XCC1 at 20 um, so a moving rail reads low (the
   release filter absorbs the opposite error on a rising rail), and 1.5 um
   mirrors. Assertion is now at 2.02 to 2.03 V at every corner.

Reset held at the rising threshold on a weak feed
   Seen: fed from 5.5 V through 220 kohm with a 240 kohm load, the rail
   stopped at 2.088 V (tt) with reset asserted, and at 2.087 V at ff_hot
   after the first repair. Cause: the hysteresis stage drew 3.6 uA (then the
   1:4 gain stage 1.2 uA) while its nodes passed mid-rail, and the feed
   leaves about 0.3 uA over the macro's 6.5 uA at 105 C. Fix: MSL caps the
   trigger near 0.1 uA, the reset driver and HYSG inverter have 1 uA limits,
   and the gain stage's mirrors are 1:1. weak_feed now releases once at every
   corner.

Single-finger 1:1 mirrors widened the threshold spread
   Seen: five tt samples gave 1.900 to 2.094 V. Fix: four fingers in every
   mirror device of the gain stage, which halves its mismatch.

NRST floating after a partial discharge
   Seen: with the rail held at 0.3 V after a brown-out, NRST sat at 0.42 V,
   and at ss_cold it was 0.43 of the rail at 1.0 V on the way back up. Fix:
   MNH is weak and MPH wide, so HYSG stays near the rail at a few hundred mV
   and MNR holds NRST low from 0.5 V. repower meets its rows at every corner.

Falling rails on the extracted core
   Seen: with the drawn core's extracted netlist in the macro, NRST was still
   at the rail when the rail passed 1.92 V on the 0.25 V/us fall and on the
   feed stop (1.018 and 1.020 of the rail at tt and ss_cold), and at ss_cold
   the 0.5 V/us fall of repower and the 1 V/us fall of fall_fast did not
   assert at all. The schematic core met every one of them except fall_fast
   at ss_cold. Cause: the layout ran c2 between c1 and the emitter tracks
   (109 fF to e1 and e2, against 15 fF from c1), so a falling rail pulled c2
   down with the emitters, the opposite of what XCC1 is there for; and the
   reference bias collapsed as the rail dropped (next note). XCC1 at 26 um
   met the slow falls again, but then the weak feed released three times at
   ss_cold. Fix: the array's tracks run c1, e1, e2, c2, so each collector
   lies beside one emitter (81 fF on c1, 107 fF on c2), and XCC1 is 23 um.
   Every falling-rail row and weak_feed then met at every corner except
   reset_low_fall_fast at ss_cold (1.0175 of the rail, reset about 0.7 us
   late). At ss_cold XCC1 passes only from 22 to 23 um: at 21 um the feed
   stop asserted late, and at 24 and 25 um the weak feed released three
   times. Mismatch was not run on that window.

Bias collapse on a fast fall
   Seen: on the extracted core at ss_cold, ngate fell from 0.61 to 0.48 V on
   the 1 V/us fall and was still at 0.483 V 5 us after the rail had settled
   at 1.5 V, so the second stage's tail was starved. Cause: ngate holds only
   about 120 fF of its own, and the fall reaches it through pb (13.6 fF of
   wire and MNB1's overlap), which cuts the mirror's current, and the
   self-biased loop runs down. Fix: XCB, 1.4 pF from ngate to VSS, keeps the
   dip near 24 mV. A 20 um capacitor left a 41 mV dip and the tail still
   four times short.

Late assertion on the 1 V/us fall at ss_cold
   Seen: with the bias held, reset asserts on the 1 V/us fall at ss_cold,
   but NRST is still at the rail 1 us after the rail passes 1.92 V
   (reset_low_fall_fast 1.0175, NRST under a tenth of the rail 1.62 us after
   the crossing, fall_fast at commit 62ef005, extracted core). Cause: CASM
   drops 0.86 V within the fall, and the cascodes carry no current until Q1
   and Q2 have discharged c1 and c2 (about 1.1 and 1.0 pF), which takes
   until 1.3 us after the crossing on their 0.1 to 0.2 uA. Meanwhile la and
   lb ride up to 0.19 V above the rail and la less lb stays near 10 mV.
   0.2 pF from CASM to the collectors changed nothing, since the charge must
   still come from Q1 and Q2.

   Fix: a slew assist in the Brokaw. XCF (0.9 pF) holds node held while the
   rail falls, MPF, biased from pb, passes its discharge current, and a
   mirror takes two thirds of it from each collector node, so both cascodes
   keep conducting and the comparator follows the rail. At rest the assist
   draws a few nA a side. fall_fast at commit b5779a5 (extracted core) meets
   reset_low_fall_fast at every corner, with NRST under a tenth of the rail
   0.64 us (ss_cold), 0.10 us (tt) and 0.02 us (ff_hot) after the rail
   passes 1.92 V. The other falling-rail, ramp, re-power and weak-feed rows
   still meet at every corner, iq is 4.134 uA (tt), the 40-run threshold
   sets span 1.944 to 2.055 V (mean and 3 sigma, every corner), the
   hysteresis is 83.0 to 86.8 mV, and the core sign-off passes.

   What was tried first:

   - Matched resistors from c1 and c2 to VSS (rhigh, 0.3 uA a side at
     ss_cold) met fall_fast, but at ff_hot they drew about three times as
     much, la sat near 1.0 V, and fall_ramp and fall_feed failed to hold
     reset at ff_hot, and with XCB at 45 um beside them the weak feed
     released three times at ss_cold.
   - XCB at 45 um cut the bias dip, but the bias then started at 2.11 V on
     the 10 us ramp at ff_hot (startup_fast, limit 1.8 V).
   - A capacitor from la to VSS, so that a falling rail reads low, brought
     the assertion 0.5 us forward, not enough.
   - With the mirror at 1:1 (10 nA a side at rest) the trigger half flipped
     as the comparator woke on the weak feed at ss_cold: HYSG dipped to 0.83
     of the rail with one layout and NRST glitched to 0.35 V (two releases)
     with another. At 2:3 HYSG stays at the rail.

Power-up ended before the release at ff_hot
   Seen: in CI's run of the monitor's repairs, powerup at ff_hot counted no
   release. Cause: the release filter holds NRST low about 1.5 us after the
   rail passes the rising threshold, and the run stopped as soon as the rail
   passed 2.75 V, which at ff_hot comes first. A stop once the rail is past
   2.75 V and NRST past 1.5 V together released in a scratch run, but in
   CI's run of commit b1ec683 NRST was at 1.50 V against a 3.09 V rail at
   the stop, under the half rail where a release counts. Fix: the run stops
   once the rail is past 2.75 V and NRST past 2.5 V. powerup at ff_hot then
   released once, with hv_powerup at 3.108 V (extracted core).

Threshold runs over their CPU budget
   Seen: a threshold run on the extracted core took 20 s at tt, where the
   budget is 5 s, and most of its 3,566 steps fell on the four flips and the
   bias start, not on the slow windows (a largest step of 2 us instead of
   0.5 us saved nothing). A DC sweep of the rail, which would cost about a
   second, found no operating point: gmin and source stepping failed at
   every point. reltol 3e-4 moved the tt thresholds by under 0.01 mV and
   halved the CPU, and ran the 40-run sets at ss_cold and ff_hot with no
   stall before the bias capacitor came in; after it, CI's run of commit
   b1ec683 stalled 3 of 120 runs at the slow fall's flip ("timestep too
   small" in a Q2 unit), and reltol 1e-4 ran those three through (fall_v
   2.008, 2.023 and 2.031 V). Fix, in part: reltol 1e-4 with KLU. The runs
   stay over their budget, listed as ci_time.

   Later, in runs of commit 62ef005 two at a time on the shared machine, a
   run at tt spent 13,849 solver iterations and about 10 to 12 s: 2.7 s on
   the start from a discharged rail, about 4 s on the coarse pass's two
   flips, 1.4 s in the 2 us after the last flip, and the rest in the slow
   windows, whose 0.5 us largest step sets their 450 steps each. The falling
   flips are the dearest, because NRST falls in steps of about 10 ps.
   Second-order gear ran the same deck in 4.3 s with the crossings within
   0.02 mV, but stalled 16 of the 41 runs at ff_hot ("timestep too small" in
   the first npn of the list) and none of the 82 at tt and ss_cold, always
   at a falling flip: z falls over a few microseconds in 0.5 us steps, and
   the step on which HYSG takes off does not converge. Of those 16, itl4 =
   100 ran none through, and trtol = 2 and the default sparse solver left 1
   and 3 stalled. With the deck below, second-order gear still stalled 5 of
   the 16, and PWL breakpoints every 20 ns from the moment HYSG leaves VSS
   left 2 of those 5 stalled. So the bench keeps first-order gear.

   Fix, in part: the coarse pass finds the rising crossing alone. The
   falling crossing is read next, from 50 mV under the coarse rising
   crossing, which leaves the falling crossing about 50 mV into the window,
   and then the rising one, from 30 mV under the coarse crossing. The run
   stops 2 ns after the last flip. This drops the coarse falling flip and
   the last flip's tail. In paired runs the iterations fell by 18 to 22%
   (13,849 to 11,119 at tt) and the CPU from 10.9 to 8.6 s (tt), 11.8 to
   10.2 s (ss_cold) and 9.8 to 7.6 s (ff_hot). All 123 runs of the three
   40-run sets ran with no stall, and every fall_v and hyst_mv came out
   within 2 uV of the old deck's; vce_max_v moved by up to 3 mV, since the
   rail takes another path after the coarse peak. The runs are still over
   the 5 s budget, which needs second-order gear through the falling flip.

Limiter
-------

The notes up to the overshoot on a slow feed concern the first cut's limiter,
which the redesign of step 2 replaced.

Shunt on at a low rail
   Seen: the shunt conducted below the clamp during power-up. Fix: the shunt
   gate is held off whenever the comparator carries no current.

Comparator fooled on a rising rail
   Seen: the capacitance at the Q2 collectors pulled the comparator towards
   trip on a fast rise. Fix: a 135 fF balance capacitor on the other side.

Limit cycle at the clamp
   Seen: the loop oscillated at the clamp. Fix: a series RC on the driver
   output.

Phase margin with 1 nF outside
   Seen: 32 degrees at 10 uA with 1 nF on the rail. Cause: two integrators
   (the driver output and the rail) with the compensation zero at 32 kHz,
   above the 11 kHz crossover. Fix: 27 pF and 1.36 Mohm put the zero near
   4 kHz, and a larger capacitor on the driver output rolls it off before
   the rail pole at 3.5 mA.

Clamp moved 93 mV with shunt current
   Seen: the clamp rose from 10 uA to 3.5 mA by 93 mV, to 3.07 V. Cause: the
   driver output had a gain of only about 30 from TAPL. Fix: longer
   output-stage NMOS (6 um), which brings the move to 28 mV.

Second stable state with a cascoded output stage
   Seen: at ff_hot a cascode on the output stage held the rail at 0.96 V
   with the shunt on. Fix: the cascode was dropped in favour of the long
   output devices.

Overshoot on a slow feed from a discharged rail
   Seen: the compensated driver of the first cut slewed at 2 to 5 mV/us, so
   a 10 uA feed took the rail to 3.43 V before the clamp caught it. A boost
   branch brought it to 3.16 V. Fix: the redesign below replaced driver and
   boost; on the same feed the rail now peaks at 2.925 to 2.955 V (clamp,
   commit a8f9f69).

Clamp not held at carrier speed
   Seen: in rf_0dbm at tt, started at 2.70 V, the rail rose to 3.43 V at
   0 dBm before the shunt took the current, then swung between 3.15 and
   3.30 V. At +10 dBm in the notch bench it reached 3.44 V, and 3.63 V after
   the notch. Cause: the comparator's integrator drove the shunt gate
   through a follower, and it slews at 2 to 5 mV/us; the boost and slew
   paths could not lift the gate past about 1.1 V. Fix: the limiter was
   redesigned around a fast path referenced to the rail. MDP's source sits
   on the rail through 2 kohm, and its gate VH is held by 0.4 pF, so a rail
   edge raises its source-gate voltage at once; its current above the first
   2 uA, which RG takes, is mirrored 1:100 into the shunt. The comparator's
   integrator only moves VH, and a replica of MDP (MRP, MRC and MCE) keeps VH
   below the level where MDP idles near 0.1 uA, so the knee sits about
   0.15 V above wherever the rail was last held. In CI's run of commit
   f6caeb2 (schematic limiter, extracted core), on the multiplier's Norton
   equivalent (bench norton) +10 dBm from 2.70 V peaks at 3.032 to 3.040 V
   and settles within 20 mV in 0.77 to 1.32 us, and the steps between 0 dBm
   and +10 dBm settle in 0.73 to 1.31 us. limiter_loop gives 47.6 to 93.1
   degrees at 10 uA and 3.5 mA with none and 1 nF outside, clamp gives
   2.856 to 2.934 V and limiter_loop 2.763 to 2.818 V with reset asserted,
   and the whole macro draws 3.93 uA at 2.5 V at tt (quiescent; 2.46 to
   6.74 uA over the corners in scratch runs of commit a8f9f69).

Shunt latched on at 0.8 to 1.4 V during start-up
   Seen: on the Norton bench from a discharged rail, the first hold (a PMOS
   from the rail to VH) and the second (from VR1) left VH near 0 V while the
   rail passed 0.8 to 1.4 V, MDP turned the shunt on and the rail stayed at
   0.84 V (tt) or 1.33 V (ss_cold). Cause: no PMOS switch conducts at a
   rail that low, and VH starts discharged. Fix: CF (0.2 pF from the rail)
   carries VH up with half of the rail, MHD ties VH to VR1 until the
   comparator carries about 40 nA, and MGK holds the shunt gate low over the
   same interval.

Knee released at the wrong rail from a discharged start
   Seen: released when the comparator is biased, the hold let go at about
   2.1 V at ff_hot and 3.1 V at ss_cold, because the pair's Vbe moves
   0.3 V over temperature. Released early, the knee caught the rail low and
   the integrator walked it up; released late, the rail passed 3.3 V at
   ss_cold (3.327 V with a twice-Q2 release current). A second detector
   that holds VH until Q1 carries 95% of the Q2 current was tried: on a
   fast rise the collector capacitances make the pair read above its trip
   already at 1.4 V, so it released at once, and near the clamp it moved
   the settled clamp up by 70 mV. Three runs of the Norton bench are
   recorded (an eightfold release current with 10 Mohm, the ratio detector,
   and a weak NMOS pull-down, which latched the shunt at 1.3 V). Open:
   with XCT in place the discharged start peaks at 2.93 to 3.27 V and
   settles in 1.45 us (tt), 3.64 us (ss_cold) and 2.16 us (ff_hot) in CI's
   run of commit f6caeb2, listed as limiter_settle_start. The integrator's time
   constant (about 1.7 us) cannot shrink far, since 0.3 pF on VH instead
   of 0.4 pF brings the phase margin at 10 uA with 1 nF outside near
   45 degrees, so the knee itself would have to be released within about
   30 mV of the clamp.

TAPL read low on fast edges
   Seen: in rf_10dbm from a discharged rail (tt, before the fix) the rail
   crept from 2.90 to 3.04 V over 1.5 us with the comparator still reading
   below its trip, and TAPL over the rail was 0.27 to 0.33 against 0.365.
   Cause: the divider's leg capacitors give every segment the same RC, but
   the resistor bodies' capacitance to the substrate and the wiring load
   the taps. An AC run of the extracted divider alone gives TAPL 0.290 of
   the rail at 1 MHz against 0.350 at DC (0.325 on the schematic), and TAPM
   0.447 against 0.520. Fix: XCT, 0.2 pF from the rail to TAPL in the
   limiter, brings TAPL to 0.350 at 1 MHz with reset released and 0.358
   against 0.364 with it asserted. TAPM still reads low on fast edges; the
   Brokaw's slew assist covers the 1 V/us fall, and the divider's own leg
   capacitors are not resized yet.

Solver stalls after the limiter's redesign
   Seen: with the new limiter, ramp_slow stalled at ss_cold at the release
   (2.088 V, "timestep too small" in a Brokaw npn), the notch bench's
   operating point at its 2.70 V start failed at tt and ss_cold with KLU,
   and limiter_loop's operating point fell back on ngspice's 10 us transient
   in some mismatch samples, leaving the rail near 1 V. Fix: ramp_slow runs
   with KLU, which passed at every corner with the same figures (scratch
   runs, commit 38358da); the notch bench sets gmin to 1e-10, about 70 pA
   at 0.7 V; limiter_loop's fallback transient is 2 ms, which reaches the
   clamp. The clamp-spread tool still counts a fallback sample as no clamp.

Rail not settled at +10 dBm within the run
   Seen: rf_10dbm (3000 cycles, scratch runs on the limiter of commit
   38358da) peaks at 2.945 V (tt), 3.242 V (ss_cold) and 2.867 V (ff_hot),
   and is still moving at the end, so the post gives no figure. Cause: the
   integrator trims the knee at 10 to 50 mV/us after the start-up hold, and
   reset releases near 2.9 us, which moves the clamp up about 0.11 V, since
   the hysteresis segment leaves the string. Open under rail_10dbm: a run
   long enough to settle costs about 1,700 CPU-seconds.

Clamp spread under mismatch
   Seen: make clamp-spread at commit 4d87315 gave 65 to 87 mV sigma over 40
   samples at each corner (94 to 106 mV at ff_hot at commit 7e9b699, whose
   run is in doc/clamp_spread.md), so mean +/- 3 sigma leaves
   2.75 to 3.05 V in every case. With one device type mismatched at a time
   (tt, 3.5 mA) MOS gives 68 mV, npn13G2 40 mV and resistors 8 mV. Cause:
   the pair's collector currents move only about 10% for 0.17 V of rail, so
   a percent of mismatch in the subthreshold mirrors that copy them into
   the integrator moves the clamp about 17 mV, and Q1 and Q2 have eight Is
   draws each. Longer mirror devices in strong inversion were tried (1 um by
   16 um): their source-gate voltage of about 1.15 V took the cascodes'
   headroom, the clamp fell to 2.58 to 2.70 V and a discharged start peaked
   at 4 to 5 V, so they were taken back. Open under corners.

RF decks that start above the clamp
   Seen: rf_0dbm started at 2.95 V sank to 2.44 V and drifted on. Cause: the
   operating point, with the rail held above the clamp, saturates the
   limiter's integrator with the shunt fully on, and it takes about 0.1 ms to
   come back. Fix: the RF decks start at 2.70 V, below the clamp, and charge
   into it as at the end of a power-up.

Ideal source inside the limiter
   Seen: the first cut carried a 0 V source at the shunt gate to break the
   loop. Fix: the shunt is a subcircuit of its own, and the loop bench breaks
   the loop between the two.

Solve time of the limiter's comparator
   Seen: with the limiter left out, the 0.6 us carrier run above took 133 s
   against 199 s, so the limiter's 72 npn units and 51 resistor bars cost a
   third of a carrier cycle of the whole macro. Fix: Q2 is eight units of
   eight emitters (Nx = 8), and R1 and R2 are one device each, as in the
   Brokaw. The run then took 124 s with the summed extracted capacitors.
   clamp_released (2.930 to 3.107 V), clamp_reset (2.815 to 2.862 V) and the
   phase margins (49 to 87 degrees) came out as before at the three corners,
   from runs of clamp and limiter_loop. The price is a wider clamp spread,
   with 8 Is draws on Q2 instead of 64; the 40-run clamp spread is not built
   yet (listed under limiter_norton).

Clamp bench held to the print step
   Seen: in CI's run of commit b1ec683 the six clamp runs took 1,267 s of
   CPU, about 210 s each, against a budget of 45 s. Cause: with no largest
   step given, ngspice holds every step to the 20 ns print step, 65,000
   steps for the 1.3 ms run. Fix: a largest step of 0.2 us. The settled
   clamps came out the same to 1 uV (3.107035 V at ss_cold and 3.5 mA,
   2.943830 V at tt and 10 uA) in 34 to 38 s. A 1 us step with KLU
   stalled at ss_cold.

False divergence in the notch
   Seen: in the notch run at tt, 1.5 us into the notch with no carrier, the
   antenna-side pump nodes of stages 1 to 4 grew apart by about half at
   every 55 ps step from 0.28 V, until a multiplier PMOS showed 7669 V and
   the rail swung between 0.09 and 3.3 V. The post refuses any run past 50 V,
   so the notch rows had no figure.

   Cause: the solver never diverged. The output did. With ``interp`` ngspice
   45 writes one point on the tstep grid for each solver step that passes it,
   and in the notch every step is the 72.9 ps maximum against a 54.6 ps
   grid, so the grid falls behind the solver (0.49 us by the end of the
   notch). Each written point is then extrapolated backwards from the last
   two solver points, with a weight that grows with that lag. When the
   carrier came back at 3 us of solver time, written as about 2.5 us, the
   carrier's step-to-step change was multiplied into kilovolts. We showed it
   on a multiplier-alone deck (rail held at 3.2 V, the same antenna, options
   and steps). Gear or trap, with or without KLU, the output blew up in the
   notch. Without ``interp`` the same solver steps stayed within 2.6 V
   between n1 and p1. The antenna alone into 1 kohm loads showed 7870 V on
   the node of its ideal source, and replaying ngspice's interpolation on the
   solver points of the run without it gave the blown-up output to within
   1e-12 V. Nothing in the circuit is unstable.

   Fix: the notch bench no longer sets ``interp``, so its raw file holds
   every solver point. The post needs no uniform grid. The run of commit
   14d4018 at tt (schematic power path with the extracted core, run folder
   full1) gives rail_peak_v 3.7647 V (after the notch, the limiter's, as
   above), rail_min_v 3.0001 V, nrst_dip_ratio 0.9737, hv_max_v 3.7647 V
   (the rail itself) and vce_max_v 1.007 V. Replaying ``interp`` on that run
   gives back 7648 V. rf_0dbm, rf_10dbm and powerup keep ``interp`` with the
   same steps. Their carrier never stops, so the lag stays near 20 ps, and
   in the notch run's first microsecond the written points were within
   11 mV of the solution, with the same stress maxima.

Self-heating of the npn13G2 devices
   Seen: ramp_slow stopped at ss_cold with "timestep too small" in a limiter
   npn near 0.85 ms. Cause: the kit's thermal node stalls the solver at very
   low current and cold. Fix: self-heating is turned off in each npn13G2
   instance (selft=0). The whole limiter draws under 1 uA at 2.4 V and the
   Brokaw core about 1.2 uA, so each unit carries well under a microamp and
   the heating left out is a few millikelvin.

Changes tried and taken back
----------------------------

These were built and run in scratch copies of the tree (``signoff sim
signoff/mahpor.toml BENCH --corner CORNER``, schematic unless named) and are
not in the tree. Each is kept here with what it showed.

Degenerated mirrors in the limiter
   Each mirror device of the limiter's comparator and integrator was given a
   source resistor with 0.1 V across it (500 kohm at 0.2 uA, and MREP's
   scaled to match), with 0.3 pF instead of 0.2 pF on VH to keep the phase
   margin at 10 uA when slow and cold (43.8 degrees without it, 52 with it).
   make clamp-spread on it (branch mirror, commit 463466e) gave 35 to 45 mV
   sigma against 65 to 106 mV, two cases of twelve inside the window, and on
   the Norton bench peaks of 2.95 to 3.01 V. It stayed out because CI's run
   of that commit failed: rf_0dbm drifted 2.36 mV/us (tt) and 4.73 mV/us at
   the end of its 3000 cycles, over the 2 mV/us its post allows, since the
   larger VH capacitor slows the integrator's last trim. The next step is a
   longer rf_0dbm run or a start nearer the clamp with this limiter.

Vertical PNP in every multiplier diode
   Seen: with the kit's pnpMPA on each anode (and the PSP drain junction
   set to zero, so it is not counted twice) bench stage gives 2.7% (tt) and
   27.8% (ff_hot) of the forward current at 0.8 V in the substrate, and
   halfwave gives 58.6 uA (tt) and 54.8 uA (ff_hot) into the 2.4 V rail
   against 71.4 and 75.5 uA without it. In the threshold bench the idle
   multiplier's pump and storage nodes are held only by junctions, which
   carry almost nothing at -40 C, and the PNP's inner nodes made the solver
   report singular matrices and stall at ss_cold. Taken back in the
   multiplier; bench stage keeps it. Open under substrate_pnp.

Floating antenna
   Seen: the antenna fixture drives ANTP and ANTN from two sources split
   around ground. One source across the pair with 1 Gohm to ground gave
   58.586 uA against 58.583 uA into the held 2.4 V rail (halfwave, tt, with
   the PNP above), so the centre tap makes no difference and stays.

Drawn core
----------

Resistor bodies in the extracted netlist
   Seen: Magic's extraction of the drawn Brokaw and divider carried every
   npn13G2 without selft=0, so self-heating came back and the threshold bench
   stalled at ss_cold; 48 dummies of the npn ring, each with all terminals on
   VSS; and every resistor body as a net of its own, held only by a 1e15 ohm
   resistor (155 in the Brokaw, 204 in the divider, 1114 fF of the Brokaw's
   2239 fF). With that netlist the threshold bench ran about 2.3 times
   slower, limiter_loop 14 times, and 5 of 40 threshold runs still stalled
   at ss_cold once selft=0 was set and the dummies left out.
   Cause: the body's capacitance to the substrate is already in the kit's
   resistor model (r3_cmc, ca and cp on its body terminal, about 8 fF for a
   55 um rppd bar, as Magic finds), and Magic ties the body to no terminal.
   Fix: tools/pex.py (``make pex``) takes the sign-off's extraction with
   Magic's own device list, drops each body's capacitance to VSS (1017 fF in
   the Brokaw, 252 fF in the divider) and moves its couplings to other nets
   half to each terminal of its resistor (72 and 29 fF). signoff/core.toml
   simulates that netlist.

Parallel capacitors in the extracted netlist
   Seen: a 0.6 us run of rf_10dbm's deck (+10 dBm from a discharged rail, tt)
   took 199 s of CPU with the extracted core, against 159 s with the
   schematic core, in runs side by side on a shared machine. Cause: Magic
   writes a capacitor for every overlap and fringe it finds, so the Brokaw
   held 2,551 capacitors between only 81 pairs of nets and the divider 4,350
   between 292, and each costs a stamp at every step. Fix: tools/pex.py sums
   the capacitors between each pair of nets into one, which is exact. The
   same run then took 168 s.

Series bars as one device
   Seen: with the loads, R1 and R2 of the Brokaw written as 147 series bars and
   the divider as 200 units, the drawn core's schematic made a carrier cycle
   of the whole macro 14% (Brokaw) and about 8% more (divider) dearer than
   one device a run of bars, in paired 0.2 us carrier runs at tt on a shared
   machine. The kit's resistor mismatch scales with area (one 200 um rppd bar
   0.200%, four 50 um bars in series 0.220%, 12 samples), and LVS merges
   series bars, so each run between taps is one device of the summed length
   in the schematic, and the layout keeps the bars.

Circuit fault in a drawn cell
   Seen: the planted fault that netlisted the Brokaw's R1 a bar short made
   brokaw_trip error instead of fail, once the Brokaw was simulated from its
   layout. Cause: a patch to the schematic alone leaves the extraction and
   the schematic apart, so LVS and the extracted netlist no longer agree.
   Fix: the circuit fault now sits in the hysteresis stage, which is not
   drawn (the reset pull-down's gate on VSS, caught by assert_fall_ramp),
   and the layout fault stays in the divider.

Corners
-------

Crossing runs
   doc/crossings.md was written by ``make crossings`` on the circuits of
   commit 2d29a14 (stage, brokaw_trip, limiter_loop, ramp_fast and the
   threshold bench without mismatch at ss and 105 C, ff and -40 C, and each
   transistor corner against the other passive corner). The threshold bench
   ran there with nominal devices, so threshold_fall was not judged at those
   corners. Every other row of those benches was met there.

Falling threshold at 105 C
   Seen: at ss and 105 C (the ss_cold corner at 105 C) the 40-run set of the
   threshold bench (extracted core, commit 95d33f4) gave mean plus 3 sigma
   of 2.079 V, and 2.096 and 2.081 V with two other seeds (sigma 17 to 21
   mV, nominal 2.027 V), against the 2.08 V limit. A DC sweep of divider,
   core and gain stage (a scratch deck with the extracted divider and the
   schematic core and gain stage, 40 samples, mismatch left on in one group
   of devices at a time) put the sigma at ss and 105 C at 15.4 mV from the
   npn Is draws, 5.8 mV from the gain stage's NMOS mirror, 5.5 mV from its
   PMOS mirrors, 4.1 mV from the slew assist's mirror, 3.3 mV from the
   second stage and 2.8 mV from the resistors. Cause: the PTAT gain G = (V_B
   - Vbe) / (Vt ln 8), about 9.3, multiplies every Is draw, and those draws
   scale with absolute temperature. The assist's resting current rises to 17
   to 32 nA at 105 C, so its mirror error reads as a collector current
   error. The mean sits 25 mV above ff's at 105 C, mostly from the wcs HBT
   card's Is. More npn instances would cost CPU: 32 more Q1 units made 0.6
   us of rf_10dbm at tt 23% slower (scratch deck, extracted core), which the
   budget does not hold.

   Fix: Q1 runs at twice Q2's collector current, with side A built as two
   copies of side B (two load strings, a cascode twice as wide, XMNS1 twice
   XMNS2). Delta Vbe is then Vt ln 16 and G about 7, which cuts the npn
   sigma by about a quarter. R1 and R2 are 8 and 17 bars of 82.95 um, which
   centres the corners' means near 2.00 V. The assist's mirror is 8 um long,
   the gain stage's NMOS mirror runs in strong inversion (1 by 12 um) and
   its PMOS mirrors at 2 by 3 um. XCC1 went from 23 to 35 um, since side A
   reads c1's displacement current on half the load. The threshold bench
   (extracted core, CI's run of commit 293f0cf) gave mean minus and plus 3
   sigma of 1.967 to 2.028 V (tt), 1.980 to 2.032 V (ss_cold), 1.950 to
   2.024 V (ff_hot), 1.960 to 2.035 V (tt at 105 C) and 1.978 to 2.053 V (ss
   at 105 C), sigma 8.7 to 12.4 mV. Another seed gave 2.058 V at ss and 105
   C and 1.946 V at ff_hot (signoff sim with --seed 1). The DC sweep now
   gives 11.2 mV from the npn draws, 4.6 mV from the PMOS mirrors, 3.0 mV
   from the second stage, 1.9 mV from the NMOS mirror, 1.1 mV from the
   assist and 2.2 mV from the resistors. iq rose from 3.93 to 4.76 uA (tt,
   schematic, CI's runs of commits f6caeb2 and 293f0cf).

   Tried on the way (fall_fast, weak_feed, fall_feed and fall_ramp in
   signoff sim, extracted core): PMOS mirrors of 1 by 6 um made the 1 V/us
   fall at ss_cold assert 0.13 us later (1.0 us after the crossing), because
   their larger Vsg took the second stage's headroom at 1.5 V. With the
   former 4 by 1.5 um PMOS mirrors the weak feed released three times at
   ss_cold with XCC1 from 33 to 35 um. XCC1 at 32 um let the feed stop and
   the 0.25 V/us fall assert late at every corner (with the 1 by 6 um
   mirrors). With the new core the 1 V/us fall at ss_cold asserts 0.87 us
   after the rail passes 1.92 V (extracted core, signoff sim of fall_fast),
   against 0.64 us at commit b5779a5.
