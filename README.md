# Mahpor

Mahpor is the power entry of a batteryless UHF sensor tag in IHP SG13G2. A
six-stage full-wave parallel multiplier rectifies the 915 MHz carrier of a
400 ohm differential antenna onto the rail VRAIL. A shunt limiter clamps the
rail near 2.9 V. A Brokaw bandgap comparator watches the rail through a
high-resistance divider and drives the active-low reset NRST through a
hysteresis stage and a Schmitt buffer, with a falling threshold of 2.00 V
untrimmed.

```
            +--------------+  VRAIL
 ANTP o-----|  multiplier  |---+----------+-------------+---------------+-----o VRAIL
            | 6 full-wave  |   |          |             |               |
 ANTN o-----|  stages      | railcap   divider       limiter        brokaw
            +--------------+  100 pF    rhigh    TAPL-> npn cmp    TAPM -> npn 1:8
                 |             |         |       CASL-> cascodes   CASM -> cascodes
 VSS  o----------+-------------+---------+        slew path        bias, start-up
                                         ^        shunt NMOS          | OUTP/OUTN
                                         | HYSG                       v
                                         +---------------------- hysteresis --> Schmitt --o NRST
```

| Port | Direction | Description |
|---|---|---|
| ANTP, ANTN | input | antenna terminals, 915 MHz |
| VRAIL | output | DC rail, 0 to 3.3 V, 2.5 V nominal |
| NRST | output | reset, low while the rail is below the threshold |
| VSS | supply | ground and substrate |

## Results

The macro is on kit transistors. The Brokaw core and the divider are drawn,
and every bench simulates their extracted netlists, while the other blocks
are simulated from the schematic. It powers up from the antenna at 0 dBm and
releases reset once at every corner, and its threshold, hysteresis, start-up,
falling-rail, re-power, weak-feed, quiescent current and the limiter's loop
stability meet their rows. The limiter holds the clamp at carrier speed: at
0 dBm the rail settles at the clamp, and through a 2 us carrier notch at
+10 dBm it stays between 2.5 and 3.0 V. At +10 dBm from a discharged rail it
peaks under 3.3 V but settles too slowly for the run (rail_10dbm) and
overstresses XMSL in the hysteresis stage (hv_rf_10dbm), and mismatch spreads
its clamp beyond its window (doc/clamp_spread.md). Every
figure not met, and every part of the specification not built yet, is listed
in signoff/pending with its reason. The design review is in
doc/design_review.rst and each design failure met so far in doc/notes.rst.

The table is written by `make results` (tools/results.py) from the sign-off
run of CI (`bash .ci/run`) on a clean clone of commit 293f0cf with an empty HOME,
whose last line was SIGNOFF OPEN. Every run in it simulates the Brokaw core
and the divider from their extracted netlists and the other blocks from the
schematic. The sign-off labels such a run "schematic" in the Netlist column,
because part of the macro is not drawn yet. Rows with mismatch samples show the mean minus and plus 3 sigma of
40 runs.

<!-- RESULTS start -->
| Row | Limit | Typical (tt) | All corners | Netlist | State |
|---|---|---|---|---|---|
| powerup | >= 1, <= 1 | 1 | 1 | schematic | met |
| powerup_tt | >= 1, <= 1 | 1 | 1 | schematic | met |
| rail_10dbm | <= 3.3 V | none | none | none | pending: the rail peaks under 3.3 V at carrier speed, 2.945 V (tt), 3.241 V (ss_cold, 0.9 us after the envelope is up) and 2.866 V (ff_hot) in CI's run of commit f6caeb2, but has not settled by the end of the 3000 cycles, so the post gives no figure: the start-up hold lets the knee go 0.1 to 0.3 V from the clamp and the integrator trims it at 10 to 50 mV/us, and when reset releases near 2.9 us the clamp moves up about 0.11 V as the hysteresis segment leaves the divider. Settling would take about 8 us of carrier, some 1,700 CPU-seconds a run against the budget's 480 (design notes) |
| rail_0dbm | >= 2.4 V | 2.905 | 2.9 to 2.911 | schematic | met |
| threshold_fall | >= 1.92 V, <= 2.08 V | 1.967 to 2.028 | 1.95 to 2.032 | schematic | met |
| hysteresis | >= 50 mV, <= 120 mV | 82.66 | 81.86 to 83.87 | schematic | met |
| release_fast | >= 1, <= 1 | 1 | 1 | schematic | met |
| reset_low_fast | <= 0.1 | 0 | 0 | schematic | met |
| startup_fast | <= 1.8 V | 1.52 | 1.52 to 1.625 | schematic | met |
| release_slow | >= 1, <= 1 | 1 | 1 | schematic | met |
| reset_low_slow | <= 0.1 | 0 | 0 | schematic | met |
| startup_slow | <= 1.8 V | 0.8979 | 0.8979 to 1.206 | schematic | met |
| iq | <= 8 uA | 4.76 | 4.76 | schematic | met |
| model_threshold | <= 15 mV | none | none | none | pending: the model and its bench are not built yet |
| limiter_pm | >= 45 deg | 63.9 to 93.07 | 47.63 to 93.07 | schematic | met |
| vce_rf_0dbm | <= 1.5 V | 0.7866 | 0.727 to 0.8308 | schematic | met |
| vce_rf_10dbm | <= 1.5 V | none | none | none | pending: no figure while rf_10dbm's rail does not settle, as rail_10dbm |
| vce_powerup | <= 1.5 V | 0.7901 | 0.7289 to 0.836 | schematic | met |
| vce_ramp_fast | <= 1.5 V | 0.6786 | 0.6221 to 0.7226 | schematic | met |
| vce_ramp_slow | <= 1.5 V | 0.6811 | 0.6221 to 0.7252 | schematic | met |
| vce_threshold | <= 1.5 V | 0.5822 | 0.5263 to 0.6242 | schematic | met |
| vce_quiescent | <= 1.5 V | 0.6848 | 0.6266 to 0.7286 | schematic | met |
| vce_limiter_loop | <= 1.5 V | 0.7858 | 0.7206 to 0.8322 | schematic | met |
| vce_noise | <= 1.5 V | 0.444 | 0.3737 to 0.4977 | schematic | met |
| hv_rf_0dbm | <= 3.3 V | 2.927 | 2.908 to 2.935 | schematic | met |
| hv_rf_10dbm | <= 3.3 V | none | none | none | pending: fails: as the rail rises at +10 dBm, node sl of the hysteresis stage falls several volts below VSS, so XMSL carries well over 3.3 V at every corner; the post prints no stress figure while the run has not settled |
| hv_powerup | <= 3.3 V | 2.918 | 2.918 to 3.054 | schematic | met |
| hv_ramp_fast | <= 3.3 V | 2.486 | 2.482 to 2.487 | schematic | met |
| hv_ramp_slow | <= 3.3 V | 2.485 | 2.482 to 2.487 | schematic | met |
| hv_threshold | <= 3.3 V | 2.109 | 2.099 to 2.119 | schematic | met |
| hv_quiescent | <= 3.3 V | 2.5 | 2.5 | schematic | met |
| hv_limiter_loop | <= 3.3 V | 2.899 | 2.875 to 2.909 | schematic | met |
| hv_noise | <= 3.3 V | 1.996 | 1.985 to 2.005 | schematic | met |
| hv_halfwave | <= 3.3 V | 1.226 | 1.159 to 1.277 | schematic | met |
| fullwave_gain | >= 1.5 | 1.078 | 0.9971 to 1.182 | schematic | stretch, missed |
| threshold_noise | <= 2 mV | 0.3204 | 0.299 to 0.3377 | schematic | stretch, met |
| diode_leak (project) | <= 0.01 | 1.094e-08 | 1.094e-08 to 1.044e-06 | configured | met |
| limiter_pm_cext (project) | >= 45 deg | 56.69 to 72.78 | 56.69 to 89.25 | schematic | met |
| brokaw_trip (project) | >= 1.025 V, <= 1.055 V | 1.036 | 1.031 to 1.041 | schematic | met |
| clamp_released (project) | >= 2.75 V, <= 3.05 V | 2.903 to 2.924 | 2.799 to 2.935 | schematic | met |
| clamp_reset (project) | >= 2.75 V, <= 3.05 V | 2.786 to 2.804 | 2.763 to 2.818 | schematic | met |
| notch_rail_peak (project) | <= 3.3 V | 2.984 | 2.984 | schematic | met |
| notch_rail_min (project) | >= 2.08 V | 2.529 | 2.529 | schematic | met |
| notch_nrst (project) | >= 0.9 | 0.9704 | 0.9704 | schematic | met |
| vce_notch (project) | <= 1.5 V | 0.8062 | 0.8062 | schematic | met |
| hv_notch (project) | <= 3.3 V | 3.034 | 3.034 | schematic | met |
| vce_clamp (project) | <= 1.5 V | 0.7897 to 0.7933 | 0.7019 to 0.8383 | schematic | met |
| hv_clamp (project) | <= 3.3 V | 2.916 to 2.926 | 2.799 to 2.941 | schematic | met |
| vce_brokaw_trip (project) | <= 1.5 V | 0.5071 | 0.4408 to 0.558 | schematic | met |
| hv_brokaw_trip (project) | <= 3.3 V | 2 | 2 to 2.001 | schematic | met |
| hv_stage (project) | <= 3.3 V | 1.5 | 1.5 | configured | met |
| limiter_peak_10dbm (project) | <= 3.3 V | 3.039 | 3.032 to 3.04 | schematic | met |
| limiter_settle_10dbm (project) | <= 2 us | 1.193 | 0.7748 to 1.291 | schematic | met |
| limiter_peak_start (project) | <= 3.3 V | 2.967 | 2.928 to 3.272 | schematic | met |
| limiter_settle_start (project) | <= 2 us | 1.479 | 1.479 to 3.616 | schematic | pending: +10 dBm from a discharged rail on the Norton equivalent settles within 20 mV in 1.45 us at tt but 3.64 us at ss_cold and 2.16 us at ff_hot (bench norton in CI's run of commit f6caeb2; peaks 2.93 to 3.27 V): the start-up hold lets go when the comparator is biased, at a rail about 1 V apart between the corners, and the integrator then needs about 1.7 us a time constant, which the phase margin at 10 uA with 1 nF outside does not let shrink. Three release schemes are recorded in the design notes |
| limiter_peak_step_up (project) | <= 3.3 V | 2.99 | 2.99 to 2.997 | schematic | met |
| limiter_settle_step_up (project) | <= 2 us | 1.109 | 0.7262 to 1.31 | schematic | met |
| limiter_settle_step_down (project) | <= 2 us | 1.13 | 0.7296 to 1.29 | schematic | met |
| release_weak_feed (project) | >= 1, <= 1 | 1 | 1 | schematic | met |
| vce_weak_feed (project) | <= 1.5 V | 0.6512 | 0.5342 to 0.7306 | schematic | met |
| hv_weak_feed (project) | <= 3.3 V | 2.367 | 2.126 to 2.508 | schematic | met |
| assert_feed_stop (project) | >= 1, <= 1 | 1 | 1 | schematic | met |
| reset_low_feed_stop (project) | <= 0.1 | 0 | 0 | schematic | met |
| vce_fall_feed (project) | <= 1.5 V | 0.7894 | 0.7281 to 0.8356 | schematic | met |
| hv_fall_feed (project) | <= 3.3 V | 2.915 | 2.91 to 2.921 | schematic | met |
| assert_fall_ramp (project) | >= 1, <= 1 | 1 | 1 | schematic | met |
| reset_low_fall_ramp (project) | <= 0.1 | 0 | 0 | schematic | met |
| vce_fall_ramp (project) | <= 1.5 V | 0.6813 | 0.6222 to 0.7376 | schematic | met |
| hv_fall_ramp (project) | <= 3.3 V | 2.487 | 2.484 to 2.488 | schematic | met |
| assert_fall_fast (project) | >= 1, <= 1 | 1 | 1 | schematic | met |
| reset_low_fall_fast (project) | <= 0.1 | 0 | 0 | schematic | met |
| vce_fall_fast (project) | <= 1.5 V | 0.7099 | 0.6223 to 0.8668 | schematic | met |
| hv_fall_fast (project) | <= 3.3 V | 2.494 | 2.493 to 2.494 | schematic | met |
| release_repower (project) | >= 1, <= 1 | 1 | 1 | schematic | met |
| reset_low_repower (project) | <= 0.1 | 0 | 0 | schematic | met |
| vce_repower (project) | <= 1.5 V | 0.6725 | 0.6202 to 0.8195 | schematic | met |
| hv_repower (project) | <= 3.3 V | 2.485 | 2.482 to 2.487 | schematic | met |
| threshold_fall_hot (project) | >= 1.92 V, <= 2.08 V | 1.96 to 2.035 | 1.96 to 2.053 | schematic | met |
<!-- RESULTS end -->

## Set-up

The project needs ngspice, Python 3 with numpy and pytest, make, the IHP
SG13G2 PDK under `PDK_ROOT`, and the sign-off command `signoff`, which
judges every figure against the specification. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which CI prints.

```
make test       # unit tests of the project's measurements
make signoff    # draws and extracts the core, then signoff run on every signoff/*.toml
```

Each installs the Python packages it imports (numpy, pytest) where they are
missing. Outside CI, `make crossings` runs each block's shortest bench at the
crossing corners (doc/crossings.md) and `make clamp-spread` runs 40 mismatch
samples of the limiter bench at each corner (doc/clamp_spread.md).

`make check` runs both and prints the pending list, and `.ci/run` installs
what is missing and runs `make check`. The layout needs KLayout, and the
extraction uses the Magic and Netgen that `signoff` runs.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: multiplier, railcap, divider, brokaw, hysteresis, limiter, and the top mahpor |
| benches/ | one ngspice deck a bench, the antenna fixture and the tuned inductor (tune.inc) |
| benches/reference/ | the half-wave multiplier that the full-wave one is compared with |
| mahpor/ | measurements taken from waveforms (release count, settled rail, device stress) |
| tests/ | unit tests of those measurements, with their inputs in tests/cases/ |
| tools/tune.py | tunes the antenna's series inductor at tt (`make tune`) |
| layout/core.py | draws the Brokaw core and the divider from the kit's cells (`make layout`, GDS in build/gds) |
| layout/core.png | overview of the drawn core (`make layout-png`) |
| tools/pex.py | simulation netlists of the drawn core from the sign-off's extraction (`make pex`) |
| tests/faults/ | planted faults, each a patch that the sign-off applies to a copy |
| signoff/ | the configurations (mahpor.toml for the macro, core.toml for the drawn core), the locked rows and the pending list |
| doc/ | the design review and the design notes |

## Benches

Every bench carries the whole macro unless the table says otherwise, and
every deck prints the highest npn13G2 collector-emitter voltage (vce_max_v)
and the highest voltage across any terminal pair of an sg13_hv device
(hv_max_v). The post drops both from a carrier run that has not settled.

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| powerup | 0 dBm, 10 uA load, from a discharged rail until the rail drifts under about 2.5 mV/us past 2.75 V with reset released (at most 10 us, 9150 cycles) | releases |
| rf_10dbm | +10 dBm with a 1 us envelope rise, no load, from a discharged rail, 3000 cycles | rail_peak_v, once peaked and settled |
| notch | +10 dBm, 10 uA load, from 2.70 V, a 2 us carrier notch at 1 us | rail_min_v, rail_peak_v, nrst_dip_ratio |
| norton | command bench (mahpor/norton.py): the multiplier alone held at 2.7 V and 3.3 V at 0 dBm and +10 dBm gives its Norton equivalent at the corner, which then feeds divider, monitor, rail capacitor and limiter from 2.70 V, from a discharged rail, and in steps between the two powers | peak_*_v, settle_*_us |
| rf_0dbm | multiplier, rail capacitor, divider and limiter, with the Brokaw comparator and hysteresis stage as a 1.40 Mohm resistor; 0 dBm, 10 uA load, from 2.70 V, 3000 cycles | rail_v, once settled to 2 mV/us |
| ramp_fast, ramp_slow | rail ramp 0 to 2.5 V in 10 us and 1 ms through 1 kohm, 10 uA load | releases, nrst_ratio_max, start_v |
| threshold | rail from 0 V to 1.90 V, a coarse rise at 5 mV/us to find the rising crossing, then 0.2 mV/us down through the falling one from 50 mV under the coarse crossing and up through the rising one from 30 mV under it, in one transient; 10 ohm source | fall_v, hyst_mv |
| quiescent | rail held at 2.5 V | iq_ua |
| weak_feed | 5.5 V through 220 kohm, 240 kohm load, rising slowly through the threshold | releases |
| fall_feed | the multiplier's Norton equivalent at 0 dBm (86 uA behind 180 kohm) with the 10 uA load, stopped once the rail is held | asserts, nrst_ratio_max |
| fall_ramp | rail up to 2.5 V, then down to 0 V at 0.25 V/us | asserts, nrst_ratio_max |
| fall_fast | rail up to 2.5 V, then down at 1 V/us to 1.5 V, held 5 us | asserts, nrst_ratio_max |
| repower | rail up to 2.5 V, down at 0.5 V/us to 0.3 V, held 10 us, back up in 10 us | releases, nrst_ratio_max |
| limiter_loop | divider, rail capacitor and limiter fed by a current, loop broken at the shunt gate (double injection) | pm_deg, clamp_reset_v |
| clamp | whole macro fed by a current ramped from 10 uA | clamp_released_v |
| halfwave | full-wave and half-wave multipliers at 0 dBm, each behind its own tuned inductor, rail held at 2.4 V | ratio |
| stage | one multiplier diode forward and reverse | leak_ratio |
| brokaw_trip | Brokaw core and hysteresis stage, tap swept at 1 mV/us | vb_v |
| noise | divider, core and gain stage held at the falling threshold by a bench servo, .noise referred to the rail | vth_rms_mv |
| core (signoff/core.toml) | drawn divider and Brokaw core, extracted, with the hysteresis stage as their load, rail through 100 ohm, slow triangle through both thresholds | fall_v |

The noise bench's servo is made of ideal controlled sources with a pole near
1e-10 Hz. It sits in the bench, outside the macro, and only sets the rail of
the operating point. The threshold noise is therefore an estimate from
.noise, as ngspice's devices are silent in transient.

The series inductor is tuned once at tt for the highest settled rail at
0 dBm with the 10 uA load (`make tune`, which writes benches/tune.inc with
every point it ran). It came out at 258 nH for the full-wave multiplier and
65 nH for the half-wave reference.

RF decks use gear integration with reltol 1e-4 and let the truncation error
set the step, with KLU as the solver. The kit's npn13G2 self-heating is
turned off in every instance, because its thermal node stalled the solver
at ss_cold and the devices dissipate microwatts.

## Drawn core

The Brokaw core and the divider are drawn from the kit's device cells by
layout/core.py. Q1 and Q2 (32 single units and 32 units of eight emitters)
form one mirrored common-centroid array inside a ring of shorted dummies, and
the loads, R1, R2 and the bias resistor are series bars. Q1 runs at twice Q2's
collector current, so its load is two strings of 46 bars beside Q2's one,
placed outermost and innermost about the row's centre with Q2's string
between them, so that the three share a centroid. The divider's 200
rhigh units are interdigitated in mirrored clusters, so each tap's upper and
lower legs share a centroid, with two dummies at each end and the trim
switches and leg capacitors above. The schematic writes each run of bars
between taps as one device of the summed length, which LVS merges.

| Cell | Size | Area |
|---|---|---|
| brokaw | 364.6 x 271.8 um | 99,102 um2 |
| divider | 407.4 x 132.4 um | 53,944 um2 |

![Drawn core: divider (left) and Brokaw core (right)](layout/core.png)

signoff/core.toml checks DRC and LVS of both cells and runs bench core (the
drawn divider and Brokaw core with the hysteresis stage as their load, rail
through 100 ohm) on the extracted netlist that tools/pex.py writes from the
sign-off's extraction. Magic gives each resistor body a net of its own
whose capacitance to the substrate the kit's resistor model already holds,
so pex.py drops that part and moves the body's couplings to the resistor's
terminals (design notes). It also sums the capacitors that Magic writes
between each pair of nets into one (2,551 capacitors in the Brokaw between
81 pairs of nets).

## CPU time

CI took 3666 s of wall time on 8 cores in its run of commit 293f0cf on a clean
clone with an empty HOME (SIGNOFF PASS for core, SIGNOFF OPEN for mahpor), and
its benches took 23,375 CPU-seconds of ngspice analysis, over the 11,000 of the
budget. The table gives ngspice's analysis time from that run, one thread a
run, with up to eight runs sharing the machine. The threshold's tt and ss_cold
columns hold the 80 runs of threshold_fall_hot at 105 C. The machine of that
run was slower than the one of the earlier run of commit f6caeb2 (8,329
CPU-seconds): rf_0dbm, whose circuit did not change, took 2.2 to 2.3 times as
long. On the same machine a nominal threshold run at tt took 27 s with the
current Brokaw against 20 s with the one of commit 95d33f4, and a fall_fast
run 14 s against 19 s. Scaled by rf_0dbm's factor, the run would have taken
about 10,500 CPU-seconds on the earlier machine, of which the threshold's 203
runs are about 2,100 (1,088 for 123 runs before). The carrier benches stay
over their ceilings a run, listed as ci_time.

<!-- CPU start -->
| Bench | tt: runs, CPU (s) | ss_cold: runs, CPU (s) | ff_hot: runs, CPU (s) | All corners (s) |
|---|---|---|---|---|
| brokaw_trip | 1, 5 | 1, 6 | 1, 5 | 16 |
| clamp | 2, 62 | 2, 69 | 2, 60 | 192 |
| fall_fast | 1, 22 | 1, 23 | 1, 21 | 66 |
| fall_feed | 1, 25 | 1, 25 | 1, 22 | 72 |
| fall_ramp | 1, 19 | 1, 25 | 1, 21 | 65 |
| halfwave | 1, 38 | 1, 36 | 1, 33 | 107 |
| limiter_loop | 5, 7 | 5, 9 | 5, 6 | 22 |
| noise | 1, 1 | 1, 1 | 1, 2 | 4 |
| norton | 1, 40 | 1, 44 | 1, 44 | 128 |
| notch | 1, 1212 | none | none | 1212 |
| powerup | 1, 3416 | 1, 3563 | 1, 3096 | 10076 |
| quiescent | 1, 8 | 1, 9 | 1, 8 | 25 |
| ramp_fast | 1, 9 | 1, 9 | 1, 7 | 25 |
| ramp_slow | 1, 12 | 1, 10 | 1, 10 | 33 |
| repower | 1, 34 | 1, 36 | 1, 31 | 101 |
| rf_0dbm | 1, 579 | 1, 545 | 1, 557 | 1680 |
| rf_10dbm | 1, 1616 | 1, 1465 | 1, 1646 | 4728 |
| stage | 1, 0 | 1, 0 | 1, 0 | 0 |
| threshold | 81, 1858 | 81, 2025 | 41, 905 | 4787 |
| weak_feed | 1, 14 | 1, 16 | 1, 8 | 38 |
| all benches | | | | 23375 |
<!-- CPU end -->
