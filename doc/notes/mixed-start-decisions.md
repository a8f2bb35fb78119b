# First decisions from mixed starts

## Failure
The lock rows start both codes 8 LSB off in the same direction. From the bias code 8 LSB above the
lock point and the modulation code 8 LSB below it, the whole circuit at ss_cold (lock point 32/35)
did not lock. The system bench with code_offset = 8 and mod_direction = -1 on the circuits of
5cddac3 loaded these codes:

| Time (ns) | Bias / modulation | Step |
|---|---|---|
| 200 | 40 / 27 | start |
| 400 | 24 / 27 | first power decision, 16 codes the wrong way |
| 520 to 1000 | 32, 36, 38, 39, 40 / 27 | 8, 4, 2, 1 back to the start |
| 1240 to 2080 | 23 / 35 to 31 / 34 | ratio phase and trim from the wrong power code |
| 2320 | 33 / 34 | commit with LOCKED low, then a repeat pass |

At the end of the 64 periods the repeat pass was in its low-level phase with TXCAL held low, so
the post-processing found no square wave ("fewer than two whole periods") and the run gave no
lock figures. The same starts at tt and ff_hot locked, and so did the reverse start at ss_cold.

## Cause
In the first power decision the high level was about 31 uA of monitor current below its
reference and the low level about 9 uA above its own, so the sum asked for more bias. The high
half was integrated first, drove the integrator into its clip, and the integrator kept only about
half of that through the low half, which then decided. The integrator bench
(benches/model_integrator.spice) showed where the charge went, at tt:
- The pair-output short and the hold switches overlapped at both ends of the hold. The short's
  PMOS turned on while the hold switches' PMOS was still on, and the hold switches' NMOS turned
  on while the short's NMOS was still on, so the short drained the capacitors.
- The 1 Mohm poly resistors that sensed the common mode are 1000 um long, and their capacitance
  on the pair outputs, shorted during the hold, took about a quarter of the held charge when the
  switches closed.
- The pair's output conductance and the sensing resistors leaked the 130 fF capacitors with a
  time constant near 54 ns, about 29% of the held charge over one integrating half.

The lock rows did not show this, because with both codes off in one direction both halves err
the same way and a clip cannot change the sign of the sum. The logic bench runs the mixed starts
around the model with an ideal chain.

## Attempts
Each step was a run of the integrator bench at tt, ss_cold and ff_hot on the work tree of that
step. The retention is the share of INTP-INTN left after one more integrating half at zero input,
and the gain is INTP-INTN per volt of input after one half.

| Step | Retention tt / ss_cold / ff_hot | Gain per half |
|---|---|---|
| built design | 0.52 / 0.56 / 0.47 | 13.3 / 12.5 / 14.0 |
| non-overlapping hold and short | 0.54 / 0.56 / 0.48 | 13.2 / 12.5 / 13.9 |
| sampled common-mode feedback in place of the resistors | 0.61 / 0.63 / 0.58 | 14.7 / 13.8 / 16.2 |
| 460 fF capacitors in place of 130 fF | 0.84 / 0.86 / 0.81 | 6.3 / 5.7 / 7.0 |
| tails of 20 uA in place of 40 uA | 0.87 / 0.89 / 0.86 | 5.1 / 4.5 / 5.8 |
| loads 15/4 in place of 30/2 | 0.90 / 0.92 / 0.88 | 5.3 / 4.6 / 5.8 |
| capacitors connected and common mode sampled in reset | 0.90 / 0.91 / 0.89 | 5.2 / 4.8 / 5.9 |
| input pair 8/2 in place of 8/1 (built) | 0.92 / 0.93 / 0.91 | 4.4 / 4.1 / 4.7 |

The common-mode sample in reset keeps the loads' gates defined whenever no window runs, because
the sequencer holds INTRST high in reset, in standby and between windows. The burst, dac,
startup, standby and model DAC benches tied INTRST low as their idle level, which left the
loads' gates floating and the integrator tail unsettled in the startup bench. They now hold it
high, as the sequencer does.

## Fix
- Non-overlapping drives for the hold switches and the pair-output short, each waiting for the
  other's gates.
- The loads are diode-connected while the outputs are shorted or reset, and hold their gate
  voltage while integrating. No resistor loads the pair outputs.
- 460 fF MIM capacitors, 20 uA tails, 15/4 loads and an 8/2 input pair, for little shared charge
  and about 0.7 Mohm of output resistance.

With a retention near 0.92, a clipped half keeps its sign through the other half. Within 8 LSB of
the lock point the low level errs by at most about 9 uA of monitor current, which moves INTP-INTN
by about 0.2 V at ss_cold against a held clip of about 0.8 V. Where the two halves nearly cancel,
the earlier half weighs about 8% less than the later one. In the power phase of a mixed start
each level errs by up to about 19 uA at the phase's target, so a decision can take the wrong sign
only where the mean monitor error is below about 0.8 uA, less than one bias LSB.

The gain over a data period fell from about 20 to about 8, below the 20 that the plan gave the
integrator so that the comparator's offset stays small. The offset bench measures that term with
the others in every sample.

## Results
In the clean-clone CI run of c596590 every start locked by period 64 at tt, ss_cold and ff_hot.
From the mixed starts the mean monitor current ended within -0.56 to 0.20% and the extinction
ratio within -0.16 to 0.04 dB of 10 dB, with LOCKED high. At each corner the mixed starts and the
starts with both codes 8 LSB off ended on the same codes. The static error (3 sigma of 30
samples) came out at -1.53 to 1.27% against -1.84 to 1.77% in the run of 6041961, the
extinction-ratio error from offsets at -0.19 to 0.10 dB against -0.22 to 0.15 dB, and the
model's extinction-ratio deviation over temperature at 0.35 to 0.37 dB against 0.60 to 0.71 dB,
because the nearer-code choices now weigh their two periods almost equally.

`make crossed` on b41e6a5 locked all four starts at ss_hot (-0.05 to -0.02%, -0.06 dB).
`make acquire` on b41e6a5 locked from 0/0 and 63/63 at tt in the second pass, and the model
committed the transistors' codes in both passes of both starts (doc/runs/acquire.txt).

