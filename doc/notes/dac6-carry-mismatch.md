# dac6: carry step out of range under mismatch

## Failure
The first run of the dac bench with 30 fixed-seed mismatch samples at tt gave a bias carry
step (code 31 to 32) of 0.47 LSB in one sample and a modulation carry step of 1.55 LSB in
another, against 0.5 to 1.5 LSB. The spread had a sigma of 0.24 LSB in both DACs.

## Cause
Each unit source was one 4 um by 2 um finger at about 0.15 V of overdrive. Its current
mismatch, about 3% at one sigma, adds over the 63 units on either side of the carry.

## Fix
Each unit is now a 2 um by 4 um finger, the same gate area at a quarter of the W/L, so it runs at
about 0.3 V of overdrive and its current mismatch halves. The gate capacitance on the mirror net
is unchanged, so start-up is not slower. The next run of the same 30 samples gave 0.68 to 1.24
LSB (bias) and 0.76 to 1.33 LSB (modulation), and the full scales moved by less than 0.3% at the
three locked corners.
