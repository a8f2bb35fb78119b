# Acquisition from any code

## Failure
LOCKED used to say only that a search had completed. The whole circuit at tt from codes 0/0 ended
its window at bias 30 and modulation 5 with LOCKED high and AT_LIMIT low, and the 100 MHz burst
after it was 79.7% short of 4 mW. A host could not tell that window from a good one.

## LOCKED and repeat passes
LOCKED now rises at the commit of a pass only when its ratio and trim phases each saw decisions of
both signs and each switch could move. The power phase is left out, because at 85 C from 8 LSB
low it ends at 63 with every decision low and the trim still recovers. AT_LIMIT is set when the
ratio or trim phase ends with a code held at 0 or 63, so the target lies beyond a DAC. While CAL
stays high after a pass without LOCKED, another pass starts from the committed codes. The first
pass keeps the 56-period schedule of the lock rows.

Every case of the lock rows shows LOCKED at the 64th period on transistors, at tt, ss_cold and
ff_hot from codes 8 LSB high and low (system bench runs of the work tree before this commit).

## Repeat passes with wide steps
The plan gave repeat passes the first pass's phases with first steps of 32 codes and 16 trades.
A system bench run at tt from 0/0 with that schedule and CAL held for 192 periods (the work tree
before 1abb72d) committed 30/5, 24/26 and 34/42 and never locked: the last trim needed 12 codes
and reaches 8. The model with the detection chain's saturation (below) committed the same three
passes. Model runs of the same tree, with the parameters of its model bench runs at tt, ss_cold
and ff_hot, gave these worst cases over the 24 cold starts (codes 0/0, 63/63, 0/63 and 63/0 at
-40, 25 and 85 C, new and aged by 10%):

| Repeat pass (power, ratio, trim first steps) | Worst periods to LOCKED | End states off the lock limits with LOCKED high |
|---|---|---|
| 32 codes, 16 trades, 4 codes | 237 | 1 (ss_cold parameters, 1.02 dB) |
| 32 codes, 16 trades, 8 codes | 246 to 309 | 1 to 2 |
| 32 codes, 32 trades, 8 or 16 codes | 255 to 264 | 2 to 3 |
| ratio phase moving the modulation alone | 237 to 400 | up to 16 |
| halves of every repeat decision in a fixed order | 237 to 372 | up to 5 |

## Cause
Far from the lock point one data level is far from its reference while the other is near its
own or on the other side. TOUT then clips near +830 and -760 mV, the integrator clips near +1.7
and -1.38 V, and the integrator keeps about half of its charge from one CLK-low half to the next
(the model bench's block runs). A decision that sums a high and a low half therefore follows the
half that is integrated second and the one that clips less, not the sum. Trades that take the
bias under the laser's threshold make every ratio decision of this kind, so each pass gained
only 15 to 21 modulation codes, and the 2:1 trades left the bias of a corrupted power phase in
place for the trim.

The integrator has since been changed to keep about 0.92 of its charge from one half to the next
(doc/notes/mixed-start-decisions.md). The clips of TOUT and the integrator remain.

## Fix
A repeat pass first sets the bias against the low level alone (TXCAL held low for both halves,
steps 32 to 1) and then the modulation against the high level alone (TXCAL held high, the bias
unchanged, steps 32 to 1). One level held through a decision gives both halves the same sign, so
the decision is right however the chain clips. The low level's target does not depend on the
modulation, so the two searches land near the lock point, and the ratio phase (4, 2, 1 trades)
and the trim (4, 2, 1 codes) then end it with chopped decisions and the LOCKED rule of the first
pass. A repeat pass takes 22 decisions and 66 periods, so a first pass and two repeat passes fit
in 188 of the 192 periods.

The offsets of the TIA and the gm stage are not chopped while a level is held. They move the
level searches by about a bias code, which the ratio phase and the trim take up.

## Results
On transistors at tt, `make acquire` at a0272bc locked from 0/0 and from 63/63 in the second pass,
after 122.25 periods, at 38/41 and 37/41, and the model committed the same codes in both passes
(doc/runs/acquire.txt). A run of the system bench at ss_cold from 63/63 with CAL held for 192
periods, at the same tree, committed 33/58 and then 32/36 with LOCKED. The model at the ss_cold
parameters commits 37/56 and then the same 32/36 (doc/runs/model_records.txt). The first passes
differ there. The model leaves out two effects of the TIA that may account for it: its recovery in
the half after a clipped one, which is not monotonic in the size of the step, and the fold-back
of TOUT beyond about 160 uA of net input current, where the TIA lets go of MON.

## Faults found while building
- The model's detection chain was linear and unbounded, so from 0/0 at tt its first window ended
  at 8/16 where the transistors' ended at 30/5. Block runs in the model bench now give TOUT's
  clips, the integrator's gain, clips and the share of its charge kept over the next half, and
  the model commits the transistors' codes decision by decision in both passes from 0/0 and
  63/63 at tt (doc/runs/acquire.txt).
- After a pass that set LOCKED, TXCAL missed one toggle: at that edge the search was still
  running, and the phase after the trim is the low-level phase, which holds TXCAL low. The logic
  bench's TXCAL check found it in every first-pass lock. TXCAL is now held only while the search
  goes on past the commit.
- The first record of `make acquire` (1abb72d) listed no model pass from 63/63, because the
  script's parse of the model's pass lines overwrote the window length that the next model run
  used. The parse has its own names, and the record was made again at a0272bc.

