# System bench: CPU time

## Failure
The first system bench held a 50 ps maximum time step and ran the 100 MHz data source through
the whole calibration window. One run at tt had used 21 CPU minutes without finishing and was
stopped. The CPU budget is about 6 minutes a run.

## Cause
While CALSEL is high the predriver's input stages still follow DP and DN, so every 5 ns data
edge forced small steps for 2.6 us, on top of the fixed 50 ps ceiling.

## Fix
The data source is idle during the window and starts 50 ns before the burst. ngspice also takes
the print step as its largest step when none is given, so the print steps were raised (0.5 ns in
the system and offset benches, 0.2 ns in the burst bench) and the edges are left to the source
breakpoints and the truncation-error control. One offset-chain run fell from 48 s to 7 s, and
the burst figures at tt moved by less than 0.03 ns. One system run at tt then used 251 s of CPU
(ngspice under /usr/bin/time).
