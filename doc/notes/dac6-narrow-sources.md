# dac6: sources in triode and a non-monotonic code

## Failure
The first dac6 used a 5 um by 2 um reference diode and 0.5 um unit sources. At tt the
reference needed 1.36 V of source-gate voltage for 10 uA, so the sources had less drain headroom
than overdrive and ran in triode. The modulation DAC gave 116.7 uA at full scale against 126 uA.
After the widths were raised, the narrow low bits still carried up to 57% more current per um
than the wide ones, and the code fell by 0.6 LSB at the 15 to 16 and 31 to 32 transitions.

## Cause
The kit's pfet_01v8 has a threshold near 1.0 V, far higher than the 0.5 V the first sizing
assumed, and its current per um rises sharply below about 4 um of width.

## Fix
Every source is now built of the same 4 um by 2 um finger as a ten-finger reference, at about
0.15 V of overdrive. The steering switches are pfet_01v8_lvt, which hold the source drains near
0.9 V, because a standard PMOS with its gate at VSS would need about 1.2 V there. A sweep of all
64 codes at tt (ngspice, scratch deck of the block with its output held at 0.75 V) gave every
step within 0.2 LSB and full scales of 63.0 uA and 125.8 uA.
