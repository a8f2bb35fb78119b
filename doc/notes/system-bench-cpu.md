# System bench: CPU time

## Failure
The first system bench held a 50 ps maximum time step and ran the 100 MHz data source through
the whole calibration window. One run at tt had used 21 CPU minutes without finishing and was
stopped. The CPU budget is about 6 minutes a run.

## Cause
While CALSEL is high the predriver's input stages still follow DP and DN, so every 5 ns data
edge forced small steps for 2.6 us, on top of the fixed 50 ps ceiling.

## Fix
The data source is idle during the window and starts 50 ns before the burst, and ngspice chooses
its own steps. A 400 ns stretch of the window then took 43.5 s, which puts a whole run near
5.5 minutes.
