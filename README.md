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

The macro is a first cut on transistors, simulated from the schematic. It
powers up from the antenna at 0 dBm and releases reset once, its threshold,
hysteresis, start-up, quiescent current and the limiter's loop stability meet
their rows, and the clamp holds on slow feeds. The limiter does not yet hold
the clamp at carrier speed, so the RF rows on the rail are pending. Every
figure not met, and every part of the specification not built yet, is listed
in signoff/pending with its reason. The design review is in
doc/design_review.rst and each design failure met so far in doc/notes.rst.

The table is written by `make results` (tools/results.py) from the sign-off
run named below it, and every figure in it comes from the schematic.

<!-- RESULTS start -->
<!-- RESULTS end -->

## Set-up

The project needs ngspice, Python 3 with numpy and pytest, make, the IHP
SG13G2 PDK under `PDK_ROOT`, and the sign-off command `signoff`, which
judges every figure against the specification. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which CI prints.

```
make test       # unit tests of the project's measurements
make signoff    # signoff run signoff/mahpor.toml, whole
```

`make check` runs both and prints the pending list, and `.ci/run` installs
what is missing and runs `make check`.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: multiplier, railcap, divider, brokaw, hysteresis, limiter, and the top mahpor |
| benches/ | one ngspice deck a bench, the antenna fixture and the tuned inductor (tune.inc) |
| benches/reference/ | the half-wave multiplier that the full-wave one is compared with |
| mahpor/ | measurements taken from waveforms (release count, settled rail, device stress) |
| tests/ | unit tests of those measurements, with their inputs in tests/cases/ |
| tools/tune.py | tunes the antenna's series inductor at tt (`make tune`) |
| signoff/ | the sign-off configuration, the locked rows and the pending list |
| doc/ | the design review and the design notes |

## Benches

Every bench carries the whole macro unless the table says otherwise, and
every deck prints the highest npn13G2 collector-emitter voltage (vce_max_v)
and the highest voltage across any terminal pair of an sg13_hv device
(hv_max_v).

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| powerup | 0 dBm, 10 uA load, from a discharged rail until the rail passes 2.75 V (at most 5000 cycles) | releases |
| rf_10dbm | +10 dBm with a 1 us envelope rise, no load, from a discharged rail, 3000 cycles | rail_peak_v, once peaked and settled |
| notch | +10 dBm, 10 uA load, from 2.70 V, a 2 us carrier notch at 1 us | rail_min_v, rail_peak_v, nrst_dip_ratio |
| rf_0dbm | multiplier, rail capacitor, divider and limiter, with the Brokaw comparator and hysteresis stage as a 1.40 Mohm resistor; 0 dBm, 10 uA load, from 2.70 V, 2500 cycles | rail_v, once settled to 2 mV/us |
| ramp_fast, ramp_slow | rail ramp 0 to 2.5 V in 10 us and 1 ms through 1 kohm, 10 uA load | releases, nrst_ratio_max, start_v |
| threshold | rail from 0 V, then 0.2 mV/us through each threshold, 10 ohm source | fall_v, hyst_mv |
| quiescent | rail held at 2.5 V | iq_ua |
| limiter_loop | divider, rail capacitor and limiter fed by a current, loop broken at the shunt gate (double injection) | pm_deg, clamp_reset_v |
| clamp | whole macro fed by a current ramped from 10 uA | clamp_released_v |
| halfwave | full-wave and half-wave multipliers at 0 dBm, each behind its own tuned inductor, rail held at 2.4 V | ratio |
| stage | one multiplier diode forward and reverse | leak_ratio |
| brokaw_trip | Brokaw core and hysteresis stage, tap swept at 1 mV/us | vb_v |
| noise | divider, core and gain stage held at the falling threshold by a bench servo, .noise referred to the rail | vth_rms_mv |

The noise bench's servo is made of ideal controlled sources with a pole near
1e-10 Hz. It sits in the bench, outside the macro, and only sets the rail of
the operating point. The threshold noise is therefore an estimate from
.noise, as ngspice's devices are silent in transient.

The series inductor is tuned once at tt for the highest settled rail at
0 dBm with the 10 uA load (`make tune`, which writes benches/tune.inc with
every point it ran). It came out at 258 nH for the full-wave multiplier and
65 nH for the half-wave reference.

RF decks use gear integration with reltol 1e-4 and let the truncation error
set the step. KLU is used in transients. The kit's npn13G2 self-heating is
turned off in every instance, because its thermal node stalled the solver
at ss_cold and the devices dissipate microwatts.

## CPU time

<!-- CPU start -->
<!-- CPU end -->
