Design review
=============

The plan was reviewed twice before the circuits were built, by reading and hand
calculation only. Each finding below is entered with its failing case, its
severity, what was done about it, and the run of this project that covers it.
Run names are benches of the sign-off configuration (``signoff run
signoff/mahpor.toml``) unless a make target or test is named. The state given
is that of the schematic first cut. Figures quoted here are from the schematic,
from CI's sign-off run of commit 773f797 where a row is named, and otherwise
from runs of the named bench while the block was built, as listed in the
design notes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Multiplier wells on the anode forward-bias each drain junction by the
       whole reverse voltage, so the rail collapses.
     - fatal
     - Every multiplier PMOS is netlisted drain on the anode and gate, source
       and well on the cathode, with its well junction to the substrate as an
       estimated load. The half-wave reference does the same.
     - Rows diode_leak (bench stage, reverse over forward current below 1% at
       every corner), rail_0dbm, hv_halfwave and fullwave_gain.
   * - 2
     - The kit's npn13G2 gives a zero-TC Brokaw trip near 1.04 to 1.09 V, so a
       1.2 V design drifts by tens of mV over temperature and the cascode taps
       over-stress the npn devices.
     - serious
     - G was set for zero TC on the kit's card (V_B 1.041 to 1.046 V at the three corners),
       and every tap of the divider follows from that V_B.
     - Bench brokaw_trip, rows threshold_fall at three corners and every vce
       row.
   * - 3
     - The threshold budget worked at 27 C is exceeded at ff_hot (105 C).
     - serious
     - N = 16 was the first cut. Its ff_hot 40-run set gave mean minus
       3 sigma of 1.917 V, 3 mV under the window, so the core now has Q1 of 32
       and Q2 of 256 units.
     - Row threshold_fall, 40 samples at each corner.
   * - 4
     - At +10 dBm into a discharged rail the limiter is too slow, and the rail
       overshoots 3.3 V.
     - fatal
     - Slew path from VRAIL to the shunt gate with a bounded pull-down,
       capacitors across the divider's legs, shunt sized for 3.45 mA at
       ss_cold, and a boost branch that lifts the shunt gate 0.15 V over the
       clamp. The multiplier turned out to rise at about 3 V/us at +10 dBm
       (see the design notes), below the review's 6 to 35 V/us. A 3.5 mA
       current step at 35 V/us still overshoots, listed as limiter_step. At
       carrier speed the clamp is still not held (design notes), so the case
       is open.
     - Rows rail_10dbm, hv_rf_10dbm, vce_rf_10dbm (pending) and limiter_pm.
   * - 5
     - Hysteresis and trim segments below TAPL raise the clamp while reset is
       asserted.
     - serious
     - The hysteresis segment sits between TAPL and TAPM, so the reset state
       lowers the clamp. The trim segments sit there too (second review,
       case 3).
     - Rows clamp_released (bench clamp, the whole macro fed by 10 uA and
       3.5 mA) and clamp_reset (bench limiter_loop with HYSG at the rail).
   * - 6
     - A carrier notch at heavy clamp drains the rail through the shunt, and
       reset dips.
     - serious
     - The slew path pulls the shunt gate down with the rail.
     - Bench notch, rows notch_nrst, notch_rail_min and notch_rail_peak at
       tt. Open: the clamp is not held at carrier speed, so these rows are
       pending.
   * - 7
     - The release count reaches below 1.0 V, where NRST is undefined, and
       counts phantom releases.
     - serious
     - A release counts only from 1.0 V of rail, and a dip only after NRST has
       reached 90% of the rail. A static pull-down holds NRST low from about
       0.5 V.
     - Rows release_fast, release_slow and powerup, and the unit test of the
       release counter with a blip below 1.0 V.
   * - 8
     - The 915 MHz benches and CI do not fit their CPU budgets.
     - serious
     - Each RF bench runs only the cycles of the plan's table and starts near
       its answer where the row allows, rf_0dbm carries the Brokaw comparator
       and hysteresis stage as a resistor, and RF benches are listed first.
       The sign-off starts runs in the order of the rows, though, so the
       power-up starts after the threshold set. A carrier cycle of the whole
       macro still costs about 0.4 s, so CI takes longer than 30 minutes.
     - CPU times and CI wall time in the README. Open, listed as ci_time.
   * - 9
     - A 1 + 8 limiter pair spreads the clamp by 0.28 V at 3 sigma.
     - minor
     - The limiter pair has 8 single units and 8 units of eight emitters
       (8 and 8 Is draws; 64 single units on Q2 cost a third of a carrier
       cycle, design notes).
     - A clamp mismatch row. Not built yet, listed under corners.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - After a carrier notch at +10 dBm the rail returns faster than a plain
       capacitor can lift the shunt gate, so the rail passes 3.3 V.
     - serious
     - The slew capacitor drives the shunt gate through a current-gain stage
       in the limiter, and the boost branch lifts the gate once the
       comparator is 10% out of balance.
     - Bench notch, rows notch_rail_peak, vce_notch and hv_notch at tt.
       Still open and listed: the rail passed 3.3 V after a notch at tt.
   * - 2
     - A reset that releases far below the threshold passes every ramp and
       power-up row.
     - serious
     - The release counter fails a run in which NRST goes above 10% of the
       rail between 1.0 V and 1.92 V, the lowest falling threshold that the
       specification allows.
     - Unit tests of the release counter (early release and a reset that
       follows the rail), rows release_fast, release_slow and powerup.
   * - 3
     - Trim at the bottom of the string moves the clamp by about 57 mV a step,
       out of its window.
     - serious
     - The trim segments were moved between TAPL and TAPM. There a unit moves
       the threshold by only 9.3 mV, so the step size and the clamp window
       still conflict.
     - Open, listed under trim.
   * - 4
     - The +10 dBm bench can end before the rail reaches the clamp, and its
       row then passes.
     - serious
     - The peak is taken only once the rail has peaked and then drifted by
       less than 2 mV/us for 1 us, and the run fails otherwise. The bench
       runs 3000 cycles rather than 5000 to fit CI, which can only make a
       slow design fail, never pass.
     - Unit tests of the settled-peak measure. Bench rf_10dbm.
   * - 5
     - Limiter mismatch exceeds the clamp window and is never sampled.
     - serious
     - The limiter pair has 8 single units and 8 units of eight emitters. The
       mismatch row on the settled clamp is not built yet.
     - Listed under corners.
   * - 6
     - Limiter stability is shown only without the external rail capacitor.
     - serious
     - The permitted external capacitance on VRAIL is 0 to 1 nF, and the loop
       is run across it at both feed currents. The first cut gave 32 degrees
       at 10 uA with 1 nF. A larger compensation capacitor and resistor
       brought the zero below the crossover, and the row is met at all three
       corners (49.3 degrees at worst, ff_hot, 10 uA, 1 nF).
     - Row limiter_pm_cext.

Review of the first cut
-----------------------

The landed first cut was reviewed again, by reading and by runs outside the
project. Each finding is fixed with the row that shows it, or entered in
signoff/pending under the key named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R2-1
     - The limiter does not hold the clamp at carrier speed: fed by the
       multiplier's Norton equivalent (about 326 uA at +10 dBm, 86 uA at
       0 dBm, 180 kohm) the rail peaks at 3.68 to 3.84 V at +10 dBm.
     - fatal
     - Redesigned: MDP, a PMOS whose source sits on the rail and whose gate
       is held by a capacitor, mirrors its current 1:100 into the shunt, and
       the comparator's integrator only sets its gate at DC, bounded by a
       replica of MDP and held at start-up (design notes). The 3.5 mA step
       of the first cut is about ten times what the multiplier can push at
       +10 dBm, so bench norton, which measures the multiplier's Norton
       equivalent at its corner and feeds the limiter from it, replaces
       limiter_step, and 3.5 mA stays the DC clamp's rating
       (clamp_released, now met at every corner).
     - Rows of bench norton (limiter_settle_start pending) and the carrier
       rows rail_0dbm, rail_10dbm, their vce and hv rows and the notch rows.
   * - R2-2
     - Reset hangs at the rising threshold on a weak feed (5.5 V through
       220 kohm, 240 kohm load): the rail stops at 2.088 V (tt).
     - serious
     - Fixed. The trigger is limited near 0.1 uA, the HYSG inverter and the
       reset driver to about 1 uA, and the gain stage's mirrors are 1:1.
       The rail rises through at 2.078 to 2.105 V.
     - Row weak_feed (bench weak_feed), one release at every corner.
   * - R2-3
     - powerup stops at 2.75 V, so hv_powerup reads its stop value.
     - serious
     - The run now stops once the rail drifts under about 2.5 mV/us past
       2.75 V with reset released, or at 10 us, and the post reports the
       settled rail. In CI's run of commit f6caeb2 it settled at 2.917 V (tt)
       and 2.905 V (ff_hot); at ss_cold the rail was still rising 7.7 mV/us
       at 2.939 V when the run ended.
     - Rows of bench powerup; powerup_settled stays listed until every
       corner settles within the run.
   * - R2-4
     - The multiplier's vertical PNP is not modelled.
     - serious
     - Bench stage carries the kit's pnpMPA on the anode and prints the
       substrate share of the forward current (2.7% at tt, 27.8% at
       ff_hot). In the multiplier it stalled the threshold bench (design
       notes), so it is not there yet.
     - Row diode_leak (bench stage); listed as substrate_pnp.
   * - R2-5
     - Reset asserts late on a falling rail: at 0.25 V/us at 1.26 V
       (ss_cold).
     - serious
     - XCC1 (35 um on the extracted core) makes a moving rail read low, XCB
       holds the reference bias as the rail falls, the gain stage's PMOS
       mirrors are 3 um long, and a release filter in the trigger keeps the rising
       ramps to one release. Assertion at 2.02 to 2.03 V on the 0.25 V/us
       fall and on the feed stop at every corner on the schematic core. On
       the extracted core every fall asserts once at every corner. The 1 V/us
       fall at ss_cold asserted about 0.7 us late, because the collectors
       slewed on the core's 0.1 to 0.2 uA, so a slew assist now takes a
       capacitor's discharge current from both collector nodes while the
       rail falls (design notes).
     - Rows fall_ramp, fall_feed and fall_fast.
   * - R2-6
     - CI does not fit its budget: about 17,000 CPU-seconds.
     - serious
     - The budget is 11,000 CPU-seconds. Q2 is now 32 units of eight emitters
       (the drawn form), every run of series resistor bars is one device in
       the schematic and in the extracted netlist, the extracted capacitors
       between each pair of nets are summed into one, the limiter's Q2 is
       eight units of eight emitters, and the threshold bench finds the
       rising crossing with a coarse pass and then reads both in slow
       windows, with KLU. The redesigned limiter carries 16 npn units and
       settles the carrier runs sooner. CI's run of commit f6caeb2 took
       8,329 CPU-seconds (1423 s on 8 cores), inside the budget, but the
       carrier benches are still over their ceilings a run.
     - CPU table in the README; the ceilings are listed as ci_time.
   * - R2-7
     - NRST floats after a partial discharge: 0.43 of the rail at 1.0 V
       (ss_cold) on the way back up.
     - serious
     - Fixed. MNH is weak and MPH wide, so HYSG stays near the rail at a
       few hundred mV and MNR holds NRST low from 0.5 V.
     - Rows of bench repower, met at every corner on the extracted core.
   * - R2-8
     - At ss and 105 C the falling threshold's mean plus 3 sigma reaches
       2.096 V, and no bench took the statistic there.
     - serious
     - Q1 runs at twice Q2's current, the mirrors match better and R2/R1
       centres the means: 1.978 to 2.053 V there.
     - Row threshold_fall_hot.
   * - small
     - reset_ratio_max ignores up to 50 mV of rail before the release.
     - minor
     - Fixed. It now leaves out only a release edge shorter than 0.5 us.
     - Unit tests of mahpor/waveform.py.
   * - small
     - The post drops vce and hv figures already computed when the rail has
       not settled.
     - minor
     - Not changed yet, because the RF rows' figures would change with it.
     - Rows vce_rf_0dbm and vce_rf_10dbm (pending).
   * - small
     - benches/tune.inc was tuned at an unclamped rail near 7.3 V.
     - minor
     - A tune for the most current into a rail held at 2.4 V gives 168 nH.
       Not taken yet.
     - Listed as tune_operating_point.
   * - small
     - The antenna source is centre-tapped to VSS.
     - minor
     - A floating source made no difference (58.586 against 58.583 uA into
       the held rail, halfwave, tt), so the fixture stays.
     - Design notes, floating antenna.
   * - small
     - divider.sp XC2 is matched to 425 kohm, but the segment is 325 kohm with
       reset asserted; limiter_loop's operating-point checks are one-sided.
     - minor
     - limiter_loop now requires the rail between 2.5 and 3.3 V in both
       reset states, and the limiter to carry at least half of the feed. XC2
       is not changed yet, because the divider is drawn.
     - Bench limiter_loop; XC2 listed under trim.
