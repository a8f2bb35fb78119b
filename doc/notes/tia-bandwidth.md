# tia: closed-loop bandwidth short of 30 MHz

## Failure
The tia bench (`signoff sim signoff/duiker_beam.toml tia`) printed a closed-loop bandwidth of
26.2 MHz at tt, 21.3 MHz at ss_cold and 32.5 MHz at ff_hot. The crossed corners
(`signoff sim signoff/duiker_beam_crossed.toml tia`) gave 25.2 MHz at ss_hot and 19.6 MHz at
ff_hot_lowv. The specification asks for at least 30 MHz, because the integrator window opens
20 ns after each data edge and a slow TIA leaves a settling residue in the extinction-ratio
measurement.

## Cause
C_F (0.98 pF) put the R_F C_F pole near 33 MHz, but the loop gain was only about 1 there. Above
the input pole the feedback factor falls to C_F/(C_F + C_in), about 0.3 with the 2 pF photodiode,
so an amplifier with 80 MHz of gain-bandwidth crossed over near 30 MHz (31 MHz at tt). The Rz-Cc
zero sat near 26 MHz, which held the loop gain between 0.5 and 1 from 30 to 100 MHz. The closed
loop therefore fell off below the R_F C_F pole. At ff_hot_lowv both R_F and the MIM are high,
which also moved the R_F C_F pole itself down to 25 MHz.

## Fix
We now let the loop crossover set the bandwidth rather than R_F C_F. The Rz-Cc zero is moved
onto the input pole of R_F with the photodiode and the pair (near 12 MHz), so the loop gain falls
at a single pole from a few MHz through the crossover, and the closed loop follows the crossover
(49 MHz at tt). C_F is cut to 0.25 pF, where it only damps the closed loop. Rz is the same poly as
R_F, so the zero tracks that pole over the resistor corners.

| Device | Before | After | Reason |
|---|---|---|---|
| Xinm, Xinp | 40/2 | 80/1 | gm 0.45 to 0.61 mS at 30 uA, same 80 um2 for offset |
| Xldm, Xldp | 16/2 | 24/1.33 | same 32 um2, Vsg now matches the output units, gm 0.16 to 0.23 mS for the mirror pole |
| Xout1 to Xout6 | 4/0.5 | 6/0.5 | gm 0.97 to 1.18 mS at 180 uA |
| Xrz | 7.9 kohm | 10.9 kohm | zero near 12 MHz |
| Xcc | 0.90 pF | 1.37 pF | gain-bandwidth near 70 MHz |
| Xcf | 0.98 pF | 0.25 pF | R_F C_F pole near 130 MHz, damping only |

R_F, the tail (60 uA) and the sink (180 uA) are unchanged, so the supply current is too. The
matched load also brings the pair's drains to the same voltage, which lowers the systematic offset.
The offset bench at tt with 30 samples (`signoff sim signoff/duiker_beam.toml offset --schematic`)
gives a 3-sigma static error of -1.93 to 1.52% and an extinction-ratio error of -0.21 to 0.15 dB.
With the old TIA on the same tree it gave -1.89 to 1.58% and -0.13 to 0.21 dB.

The tia bench now also prints the loop phase margin with a 4 pF photodiode
(phase_margin_4pd_deg) and the current into the block's VDD pin (supply_ua), which leaves out the
10 uA reference on ITIA from bias_gen. The table gives the bench figures after the fix. Rows tt,
ss_cold and ff_hot are from `signoff sim signoff/duiker_beam.toml tia`, the others from
`signoff sim signoff/duiker_beam_crossed.toml tia`, at the corner named.

| Corner | Bandwidth (MHz) | Phase margin (deg) | Phase margin, 4 pF (deg) | Transimpedance (kohm) | Supply (uA) |
|---|---|---|---|---|---|
| tt | 53.6 | 78.3 | 72.9 | 4.98 | 238 |
| ss_cold | 49.3 | 85.4 | 81.6 | 5.47 | 227 |
| ff_hot | 53.4 | 71.6 | 63.7 | 4.42 | 244 |
| ss_cold_fastrc | 63.3 | 74.9 | 68.0 | 4.10 | 227 |
| ff_hot_lowv | 42.2 | 81.6 | 77.1 | 5.89 | 236 |
| ss_hot | 48.3 | 76.9 | 71.0 | 5.10 | 234 |
| ff_cold | 65.5 | 75.0 | 68.4 | 4.17 | 241 |

Before the fix the same benches gave 58.5 degrees at ff_hot, and 47.5 degrees there with 4 pF.
