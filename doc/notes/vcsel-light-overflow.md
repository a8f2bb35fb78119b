# Laser model: light stuck at 3.6 mW

## Failure
The first system runs that completed at tt read the mean monitor current 52% low, with the
extinction ratio 3.7 dB high. The light output stayed flat at 3.647 mW at every current above
about 5.6 mA. The calibration chased that flat reading and moved the codes the wrong way.

## Cause
The laser model's smooth knee was written as knee times ln(1 + exp(x)), with x the current above
threshold over the 20 uA knee. Far above threshold x is in the hundreds, and ngspice limits
exp(), so the light clipped.

## Fix
The model now takes the asymptote x when x is above 30, and the exact expression below. At 85 C
and 12 mA it gives 7.21 mW, which is 0.68 W/A times 10.6 mA (scratch deck of the model alone). The next
system runs at tt locked within 1.35% of the mean and 0.43 dB of the ratio from both code
offsets.
