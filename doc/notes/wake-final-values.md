# Wake bench: final values taken before they settled

## Failure
The wake row compares every bias current after SLEEP falls with its final value, the mean over
the last 200 ns of an awake stretch at the start of the record. The first wake bench ran that
stretch with the sequencer in d_cosim and in reset, and its VCASN replica current was still
rising through it: 336.4 uA on average over 100 to 300 ns against 337.8 uA at 300 ns (tt, run of
901e84f). The same current settles at 339.96 uA. The final value was read 1% low, so the replica
entered its 2% band early and the wake row read 1.39 us at tt.

## Cause
VCASN, with its 100 pF, was still rising through the awake stretch (1.687 V on average against
1.690 V at its end), so the operating point that the record started from was not the settled
awake state. The other six currents were within 0.05% of their settled values, so only the
replica, which follows VCASN, was read wrong. Why that operating point was off was not pursued,
because the bench no longer uses it.

## Fix
The wake bench now takes the final values from an awake run of its own (300 ns from the awake
operating point, READY low), in which the replica current is flat: 339.96 uA on average over its
last 200 ns and at its end, against 339.99 uA at the end of the wake record. The wake record then
starts in standby from its operating point, the state after a long standby, and READY is a
stimulus 80 CLK periods after SLEEP falls.

In the clean-clone CI run of a6d82b3 the wake row rose from 1.39 to 1.48 us at tt, 1.64 to 1.71 us
at ss_cold and 1.18 to 1.28 us at ff_hot, and by 0.02 to 0.12 us at the crossed corners, the
longest 1.72 us at ff_hot_lowv, against 5 us (the earlier figures from `make ci-time` on 901e84f).
The same deck with the old stimulus (300 ns awake, 1 us of standby, then the wake) gave 1.479 us
at tt, so the start in standby itself moves the row by less than 2 ns.

READY now rises 0.45 ns after the 80th CLK edge through the sequencer port's 3.3 kohm, where the
co-simulated sequencer's READY crossed half VDD 0.53 ns after it. Burst-on from READY moved by
-0.04 to +0.03 ns and the largest laser current during the wake by -1.2 to +1.4 points of the
high level, against limits of 4 ns and 110%.
