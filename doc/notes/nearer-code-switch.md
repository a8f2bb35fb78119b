# Nearer-code choice between codes on one side of the target

## Failure
The logic bench around the model's plant, run on the sequencer of commit d1737a3, found the
final codes one LSB or one trade away from the nearest code in a third of its locks. Over 79 locks the bias ended on the nearest code 49
times and the modulation 45 times, and the worst extinction-ratio error was 0.59 dB against the
0.46 dB that the budget gives quantization. At 25 C on nominal tables a lock from codes 8 LSB
off ended at 40/40 instead of 40/41 (9.54 dB).

## Cause
The switch of each nearer-code choice went back to the code before the last step. The search
always moves, so after the last step of one the code is within one LSB of the target, but the
code before that step can lie on the same side. The choice then compared two codes that did
not straddle the target and kept the nearer of the two, which is not always the nearest. A
second window at unchanged conditions could walk off the nearest code in the same way.

## Fix
- The switch moves one more LSB (one trade in the ratio phase) the way its own decision asks.
  The two codes compared then lie either side of the target, and the sum of one period at each
  picks the nearer.
- A phase now ends at a limit only when the switch could not move. Where it did move, the target
  lies between the two codes even if the kept code is 0 or 63.
- LOCKED clears when a window starts, as AT_LIMIT does, so a window cut short leaves it low.

After the fix the logic bench found the nearest bias and modulation codes in 79 of 79 locks, with
at most 0.37 dB of extinction-ratio error (logic bench log of the CI run of d89ed3a).

## Still open
A target beyond the search's reach from the window's start (31 codes in the power phase, 15
trades, then 7 codes in the trim) ends the window off target with AT_LIMIT low. Repeat passes
and a LOCKED that is set only on target later took this over (doc/notes/acquisition-passes.md).
