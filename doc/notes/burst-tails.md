# Burst extinction ratio: the tail after each falling edge and the tilt of the high level

## Finding
The calibration sets the extinction ratio from levels integrated over the second half of each
40 ns half period at 12.5 MHz. At 100 MHz the laser current after each falling edge takes about
4 ns to come down to its low level, and the high level rises through its half period, so the
burst's levels differ from those the calibration saw. The system bench now prints the burst's own
ratio (burst_er_error_db, from the sixteen burst data periods it already uses for the burst power,
with the levels of measure::square), and the row burst_er holds it within 1 dB of 10 dB.

| Corner, code offset | lock_er (dB) | burst_er (dB) | burst_er less lock_er (dB) |
|---|---|---|---|
| tt, +8 | -0.022 | -0.222 | -0.200 |
| tt, -8 | -0.521 | -0.703 | -0.182 |
| ss_cold, +8 | 0.035 | -0.132 | -0.167 |
| ss_cold, -8 | 0.035 | -0.132 | -0.167 |
| ff_hot, +8 | 0.295 | 0.079 | -0.216 |
| ff_hot, -8 | -0.162 | -0.361 | -0.199 |

These come from `signoff sim signoff/duiker_beam.toml system --corner C --at code_offset=N` at
commit d876029. No circuit was changed, so there is no second set of figures.

## Cause of the tail
The tail is drawn by the OUT-side mod cascode after its data switch has opened. The switch
leaves the cascode's source (SO) floating, and the cascode keeps conducting until it has charged
SO far enough into subthreshold. Since its current falls by a decade for each 80 mV or so, SO
rises with the logarithm of time and the current it draws from OUT falls as 1/t. Of the current
that enters the cascode's drain, only a sixth is conduction into SO. The rest is the cascode's
gate and bulk charge following SO, which leaves through VCASN and VSS and is also
proportional to the rate at which SO rises.

At tt, with 0 V sources placed in the extracted mod_stage and bias_stage, the cascode draws
0.37 mA from OUT 1 ns after the data edge, 91 uA at 2 ns, 54 uA at 3 ns and 28 uA at 5.25 ns,
while SO rises from 0.70 to 0.79 V. At 3 ns it splits into 9 uA of conduction into SO, 33 uA
into the gate and 13 uA into the bulk. The product of current and time stays near 0.16 pC at tt,
0.14 pC at ss_cold and 0.19 pC at ff_hot. The bias stage's current is within 10 uA of its level
1.5 ns after the edge at every corner.

## Cause of the tilt
The two cascodes of the mod stage see different drain voltages, OUT near 1.29 V and the dump
near 2.9 V, so the on cascode's source sits 15 mV lower when OUT is on (SO at 0.507 V against SB
at 0.522 V at tt). The tail drain (T) follows and steps down by 9 to 13 mV at every rising data
edge and up again at every falling edge. Through the tail's gate-drain capacitance each step
moves the mirror gate (IMOD), by about 1.3 mV at tt, and the mirror diode restores it with a
time constant of 2.3 ns. At tt the tail current rises from 7.85 to 7.97 mA between 1.5 ns into the
high phase and its end, and the laser current from 9.73 to 9.87 mA (1.4%). The kick of IMOD during
the edge itself (12 mV peak to peak at tt, 19 mV at ss_cold, 22 mV at ff_hot) is over within a
nanosecond of the edge at tt and ff_hot, before the levels are taken.

## Share of each in the ratio
The burst bench deck was rerun by hand with ngspice at code 40, once with 100 MHz data and once
with 12.5 MHz data, saving the light (PO). The 100 MHz levels are taken as measure::square does,
and the 12.5 MHz levels as the calibration integrates them (second half of each half period).

| Corner | ER at 100 MHz (dB) | ER at 12.5 MHz (dB) | Low level share (dB) | High level share (dB) |
|---|---|---|---|---|
| tt | 9.682 | 9.845 | -0.140 | -0.023 |
| ss_cold | 10.280 | 10.410 | -0.128 | -0.001 |
| ff_hot | 9.016 | 9.188 | -0.142 | -0.031 |

The low-level tail accounts for 82 to 99% of the loss. The low light is only about 0.75 mW, so
the 30 uA of laser current left in the level window at tt (24 uW of light) costs 0.14 dB.

## What was tried
Each variant below is the tt burst deck at code 40, run by hand at both data rates, with the loss
taken as above.

| Variant | Loss (dB) |
|---|---|
| none | -0.163 |
| VCASN 0.124 V higher (Xrcs of bias_gen 26 um long) | -0.160 |
| VCASN 0.128 V lower (Xrcs 14 um long) | -0.166 |
| 10 pF more on IMOD, in dac6 beside Cw_iout | -0.134 |
| D and DB low level at 0.85 V (ideal source under the predriver's last NMOS), 100 MHz only | not usable |
| ideal 50 uA sink on each of SO and SB in mod_stage | -0.067 |
| ideal 100 uA sink on each of SO and SB in mod_stage | -0.015 |

- The VCASN level does not move the tail, because the 1/t decay of a floating source does not
  depend on where the cascode's gate sits.
- A capacitor on IMOD removes the tilt but not the tail, so it recovers 0.03 dB at most. It
  would also slow every code step of the calibration, which has 40 ns to settle, as it slows the
  mirror gate (2.3 ns now, about 10 ns with 10 pF beside the 3 pF of tail gates). It costs about
  5,000 um2 of MIM.
- Raising the low level of D and DB to 0.85 V left the off switch without a steady current, so
  the tail stayed (72 uA at 3 ns against 54 uA), and it slowed the edges. At 1.0 V the off switch
  carried several mA and the modulation collapsed. The window between the
  two is too narrow to hold at every corner.
- A sink on each cascode source holds it, so the off cascode settles in about nVt C / I (near 1.6 ns
  at 100 uA) instead of as 1/t. It adds the sink current to OUT in both phases, which the power loop removes with
  about two bias LSB, and it must be gated with BEN to keep burst-off below 20 uA.

## Fix
None is kept. The tail can only be shortened at the mod cascodes' sources, inside mod_stage,
which is frozen with its layout, and the tilt, the only part that dac6 or bias_gen can reach, is
worth 0.03 dB at most. Every burst_er figure above is within the row's 1 dB, the worst being
-0.703 dB at tt from 8 LSB low. A later revision of mod_stage can add a BEN-gated 100 uA sink on
SO and on SB, which brings the 100 MHz ratio within 0.02 dB of the calibrated one at tt.

## Runs
| Run | Bench | Corners | Commit |
|---|---|---|---|
| Row figures above | system, `signoff sim` at code_offset = 8 and -8 | tt, ss_cold, ff_hot | d876029 |
| Current split and node voltages | burst deck kept by `signoff sim`, rerun with 0 V sources in the extracted stages and a 0.05 ns step | tt, ss_cold, ff_hot | 325a9fd |
| Share of each level | burst deck kept by `signoff sim`, rerun with 100 and 12.5 MHz data | tt, ss_cold, ff_hot | 325a9fd |
| Variants | the same, with the changes listed | tt | 325a9fd |

The circuits of 325a9fd and d876029 are the same. The hand-run decks are not part of the project.
