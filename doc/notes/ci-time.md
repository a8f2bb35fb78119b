# CI time

## Failure
The clean-clone `.ci/run` of 901e84f took 307 CPU minutes on a quiet machine and 61 minutes of
wall time on 8 cores. CI runs on the submitting machine, which may have only 2 cores, and stops
at 120 minutes, so a run must stay within 200 CPU minutes, and within 160 before the remaining
blocks are drawn.

## Where the time went
`make ci-time` on 901e84f (the before columns of doc/runs/ci_time.txt as committed in 853044b,
304.6 CPU minutes in all) gave
these benches the most CPU, faults included:

| Bench | Runs | CPU (min) | Cause |
|---|---|---|---|
| offset | 30 | 79.0 | 23 chain transients a sample for two bisections, each a fresh ngspice that loads the deck again |
| system | 6 | 63.9 | the sequencer's 37 port buffers, each a buf_2 of six kit transistors, which nearly doubled the CPU of every time point |
| wake | 3 + 4 crossed | 81.6 | 4.8 us of the whole circuit with the sequencer and its buffers, of which 1.3 us ahead of the wake |
| model | 3 + 3 fault | 21.4 | every point of the two 64-code DC sweeps fell back to gmin stepping, about 540 iterations a point |
| dac | 33 + 4 crossed + 3 fault | 10.6 | the same at each of its 10 DC points |
| standby | 3 + 4 crossed + 3 fault | 18.0 | the 100 MHz data source kept placing edge breakpoints through 3 us of standby |
| burst | 9 + 4 crossed | 14.0 | a 0.2 ns ceiling on the time step between edges |

The configurations also ran one after another, so the cores idled while one configuration
finished its longest runs.

## Fixes
- Offset bench. Each flip point is now found on the bisection's own grid from about four
  decisions instead of twelve and eleven. The integrator's differential output at the strobe
  places each point by a secant, and only the bracket of decisions sets the result, so it is
  the bisection's result exactly. All decisions of a sample run in one ngspice in pipe mode,
  which alters the light levels between transients. The chain's devices and their order are
  unchanged, so every sample keeps its mismatch draw, and the figures of samples 1 to 7 came out
  equal to the digit.
- System bench. Each sequencer port is modeled from the typical Liberty of
  sky130_fd_sc_hd__buf_2 (1.7 fF on an input, the bridge's 100 ps edge through 3.3 kohm on an
  output) instead of its transistors. A run at tt fell from 693 to 322 s of CPU (`signoff sim`
  under /usr/bin/time on 901e84f and on the circuits of b53e26e). Every load of every window
  kept its codes at all three corners, and the extinction-ratio and burst figures
  moved by at most 0.015, but lock_mean, which reads the calibration light that the ports'
  edges shape, moved by +0.03 to +0.09% (tt 0.180 and 0.173% to 0.213 and 0.203%, ss_cold
  -0.153 and -0.149% to -0.065 and -0.066%, ff_hot -0.566 and -0.575% to -0.528 and -0.537%,
  `make ci-time` on 901e84f against the CI run of a6d82b3), against a limit of 5%.
- Wake bench. The record starts in standby and READY is a stimulus (doc/notes/wake-final-values.md).
- DC benches. ngspice in its HSPICE mode solves every point of a DC sweep from zero, and plain
  Newton did not converge from zero on the TIA loop (an iterate with TOUT above VDD turns the
  swap's PMOS switch onto VCM and closes a positive loop), on the replica stacks above the
  output-stage mirror diodes, on the leakage-held off sides of the steering and on the
  predriver's latch. Nodesets on those nodes let every point converge directly in 36 to 66
  iterations, reltol = 1e-6 takes each point to its converged value, and a point that no method
  solves now fails instead of ending on a transient operating point. Every figure is unchanged
  to the last printed digit, except the leakage at code 0 (6 nA), which moves by 3e-6 of itself.
  At ff_cold the DC points still need gmin stepping, because a lone inverter with its input high
  does not converge from zero on the ff models below about -20 C.
- Standby bench. The data sources stop after their last period instead of being gated, so no
  breakpoint holds the step short in standby. A run at tt fell from 154 to 86 s (the same two
  trees), with the same standby current.
- Burst bench. The time step may reach 0.5 ns between edges, as in the system bench. Against
  `make ci-time` on 901e84f, the CI run of a6d82b3 moved burst-on by at most 0.003 ns, the width
  error by at most 0.007 ns (ss_cold, 200 MHz), the modulation current by at most 0.007 mA and
  the edge reversal by at most 0.006 mA.
- scripts/test.tcl runs the configurations side by side. The one with the most benches takes
  every core and each other a quarter of them, so the small ones fill the cores that the large
  one leaves idle near its end.

## Result
The clean-clone `.ci/run` of a6d82b3 ended SIGNOFF PASS on all four configurations in 19 min 45 s
of wall time on 8 cores and 131.8 CPU minutes, against 61 minutes and 307 CPU minutes for
901e84f. A second clean-clone run, of 4095141 with the same benches, took 22 min 3 s and 142.8
CPU minutes, and its figures differed from the first by at most 0.008% on lock_mean and function
and 0.0004 us or ns on the other rows, as the system bench is not exact from run to run.
`make ci-time` on d2feff4, whose benches equal those of a6d82b3, gave 137.7 CPU minutes
bench by bench against 304.6 for 901e84f measured the same way (doc/runs/ci_time.txt as committed
in 853044b):

| Bench | CPU before (min) | CPU after (min) |
|---|---|---|
| offset | 79.0 | 28.8 |
| system | 63.9 | 35.9 |
| wake, crossed included | 81.6 | 19.2 |
| model, fault included | 21.4 | 7.0 |
| dac, crossed and fault included | 10.6 | 3.9 |
| standby, crossed and fault included | 18.0 | 12.9 |
| burst, crossed included | 14.0 | 13.8 |

Both measurements ran four jobs of two simulations side by side on 8 cores. A bench's CPU under
that load is a third or more above its CPU on a quiet machine (the model bench took 158 s at
three corners on d2feff4 with less load beside it, and 209 s here), so the figures compare with each other
and not with a single quiet run. The burst bench's cut does not show at this load; alone at
tt its three runs fell from 239 to 167 s (the same two trees). The 62 CPU minutes left below 200 are for the blocks
still to be drawn.

## After acquisition
Repeat passes, the model bench's chain runs and acquisitions, the larger logic bench and a fifth
planted fault came next. `make ci-time` on 33644a9 (doc/runs/ci_time.txt, one simulation a job
and eight jobs side by side) gave 138.3 CPU minutes in all. The model bench rose to 4.8 CPU minutes
at three corners (a second agreement run where the two locks now differ, and the block runs for
TOUT and the integrator), the logic bench to 0.3, the flow to 11.9 with a sequencer of 855 cells
instead of 721, and the estimated faults to 10.0. The clean-clone run of a0272bc took 126.9 CPU
minutes and 22 min 39 s of wall time, with `make acquire` running beside it on three cores. The run of
6041961 took 167.9 CPU minutes and 26 min 58 s with the same numbers of time points in every
simulation, on a machine that ran the Icarus-only logic bench faults at about half speed.

