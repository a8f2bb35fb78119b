# VCASN recharge at wake

## Failure
In standby VCASN is pulled to VSS, because a floating VCASN leaks up toward VDDIO through the
replica PMOS and would put the core devices under the cascodes near 2.6 V. At wake the replica
must then recharge the 100 pF of MIM in mod_stage. With the first cut's replica (100 uA into a
thick-oxide diode on 3.3 kohm), the wake bench at tt gave these replica currents after SLEEP fell
(working tree before d489518, with the sequencer replaced by a READY source):

| After SLEEP falls (us) | 1.0 | 2.0 | 3.0 | 4.0 | 4.5 | 5.0 |
|---|---|---|---|---|---|---|
| VCASN (V) | 0.55 | 1.37 | 1.62 | 1.68 | 1.69 | 1.69 |
| replica current against its final value (%) | 0 | 57 | 90 | 97.9 | 98.9 | 99.5 |

The replica reached 2% of its final value only after about 4.0 us. Every other bias current was
within 2% after 1.1 us. That left 1 us of the 5 us wake limit at tt, before any slow corner.

## Cause
VCASN first slews at 100 uA into about 107 pF (1.7 V in 1.8 us) and then approaches its final
value with the replica's own time constant, 107 pF on about 5.5 kohm (0.6 us), which needs four
time constants for 2%. The chain ahead of the replica (the switched mirror gate, VPB and the
thick-oxide reference) adds about 0.5 us before the slew starts.

## Fix
The replica runs at 300 uA at the same current density: the VDDIO mirror is 1:3 (Xphv2 is three
fingers of Xphv1), the thick-oxide diode Xncr is three fingers of the old one and the resistor is
1.1 kohm, so VCASN keeps its voltage (1.695 V at tt, against 1.69 V before). The slew takes 0.6 us
and the approach 0.2 us a time constant. The extra 240 uA from VDDIO raises the supply row at tt
from 1.51 to 1.74 mA (burst bench at tt, commit d489518), against 5 mA. A comparator-released
boost, which the plan allowed, was not needed.

With the fix the wake bench gave 1.39, 1.64 and 1.18 us at tt, ss_cold and ff_hot, and 1.18 to
1.60 us at the crossed corners, the replica last at each, and the startup bench 0.67 to 1.21 us
against 2.75 to 4.04 us before (clean-clone CI run of 6bc3d48).
