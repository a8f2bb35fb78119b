# mod_stage: both steering devices off at burst-on

## Failure
In the first cut of burst_ctl both steering drivers switched with equal edges. At burst-on the
device toward OUTB turned off before the device toward the switch pair turned on, the tail drain
fell from 0.43 V to 0.13 V, and the mirror gate kicked by 30 mV. That is the tail leaving
saturation, the failure that the steering pair exists to prevent.

## Fix
Every steering driver now rises fast and falls slowly, and the off driver has one stage more,
so the two devices overlap at both burst edges. At tt the burst bench prints a gate excursion
of 9.8 mV and a tail drain that stays above 0.36 V while data runs.
