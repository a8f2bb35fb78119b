# Burst-on window at the cold crossed corners

## Failure
The clean-clone CI run of 6359089 failed the crossed configuration on burst_on: 30.88 ns at
ff_cold and 11.14 ns at ss_cold_fastrc, both with "the first high phase did not settle". The
laser current itself was inside the band through the whole first high phase. At ff_cold it rose
to 9.26 mA 1.5 ns after BEN and stayed between 9.26 and 9.57 mA until its falling edge, against a
settled high level of 9.58 mA and a band of 8.62 to 10.54 mA.

## Cause
The measure closed the first high phase one settled data-to-laser delay after the first falling
data edge, less 10 ps, with the delay taken from the last ten edges of the burst. At ff_cold the
light leaves the 90% level 514 to 521 ps after the first three falling data edges and 537 to
542 ps after the last ten, so the first phase's own edge came 20 ps before the window closed and
the phase counted as unsettled. The delay drifts because VCASN recovers from its 15 mV dip at
burst-on over the first hundreds of nanoseconds. With the replica at 300 uA (doc/notes/vcasn-wake.md)
that recovery falls inside the 200 ns burst, while with the old 100 uA replica it was slower than
the burst and the first and last edges stayed within 10 ps of each other.

## Fix
The measure now closes each phase where that phase's own falling edge leaves the 90% level,
searched from its falling data edge to the settled delay plus a quarter period. A phase whose
current is already below 90% at its data edge has no such crossing, and the settled delay still
closes it, so a sagging first phase still fails. The test burst-on-early-edge in
tests/test_wake.tcl holds a first edge 30 ps ahead of the settled ones, which the old measure
failed. Rerun on the records of that CI run, the measure gives 1.283 ns at ff_cold and
1.556 ns at ss_cold_fastrc, and the same figures as before at every run that had passed (the
burst and wake benches at tt, ss_cold and ff_hot, and the 20 and 200 MHz runs).
