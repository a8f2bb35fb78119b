# mon_ref: the monitor reference one mirror from IREF

## Failure
The first offset runs (two fixed-seed samples at tt) put mon_ref's mean sink current 6.0% and
6.6% below 100 uA, far outside the 1.5% that the static-error budget gives the reference. Without
mismatch it was 2.2% low.

## Cause
The reference current passed through three mirrors before mon_ref's own: the IREF diode, an
NMOS copy into a PMOS diode, and a PMOS output into mon_ref's diode. The short, narrow bias
devices (2 um by 2 um and 8 um by 2 um) each added about 1% of mismatch at one sigma, and the
PMOS output ran at a lower source-drain voltage than its diode.

## Fix
bias_gen's IREF diode is now eleven 1 um by 8 um fingers, the same finger as mon_ref's outputs,
and its gate net (IREF) drives mon_ref's mirror directly. mon_ref lost its own diode and its
IMREF bias input, and its mirror input is now the IREF net. Every NMOS in bias_gen uses the same
finger, so the DAC references match the monitor reference too.
