# duiker-beam

duiker-beam is a burst-gated VCSEL driver for the illuminator of an indirect time-of-flight depth
sensor, designed at transistor level on SKY130. It sinks a bias current and a 100 MHz modulation
current from the laser cathode, gates both with BEN so that the laser lights for each sub-frame,
and holds average power and extinction ratio with two digital loops closed through the monitor
photodiode. The main figure is burst-on within 4 ns.

The extinction-ratio loop is what sets the design apart from a plain power-control driver. The
monitor error is swapped in polarity by the transmitted data ahead of an integrating comparator,
so one comparator serves both loops. A code trade of one modulation step against two bias steps
then moves the light levels apart while the mean current above threshold stays fixed.

```
 DP,DN ─50Ω─►[predriver]──D,DB───────────────►[mod_stage]──► OUT ◄── laser cathode
                 ▲   └──DATA──┬─►[mon_ref]──► MON          └──► OUTB ◄── dump load
        TXCAL,CALSEL          │                ▲
 BEN ─────────►[burst_ctl]────┼──► steering pairs, OUT clamp
 IREF ─►[bias_gen]─►[dac6 bias]─►[bias_stage]──► OUT, OUTB
             └─────►[dac6 mod]──► mod_stage tail
 MON ─►[tia]─►[swap]◄─DATA,ERMODE ─►[integrator]◄─DATA,CLK,HOLD,INTRST ─►[comparator]◄─CLK
 CLK,RST_N,CAL ─►[sequencer]◄─CMP
                      └─► BIAS_CODE, MOD_CODE, TXCAL, CALSEL, ERMODE, INTRST, HOLD, LOCKED, AT_LIMIT
```

The core runs from VDD (1.62 to 1.98 V) on 1.8 V devices. The output cascodes, the clamp and the
cascode bias run from VDDIO (3.0 to 3.6 V) on g5v0d10v5 devices. The sequencer is synthesisable
SystemVerilog and runs inside the ngspice benches through d_cosim on Icarus.

## Results

All figures below come from one `bash .ci/run` on a clean clone of commit d9f6aec, which ran
`signoff run signoff/duiker_beam.toml`. Every figure is from the schematic with estimated wire
loads, because no block is drawn yet. Rows that need the model, the logic bench or the flow are
not built and stand on signoff/pending.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Burst-on, BEN to within 10% of the high level (ns) | 1.34 | 1.53 | 1.19 | at most 4 (stretch 2) |
| Burst-off, BEN to below 20 uA (ns) | 0.94 | 1.11 | 0.88 | at most 3 |
| Rise, 20 to 80% (ns) | 0.14 | 0.13 | 0.15 | at most 1.5 |
| Fall, 80 to 20% (ns) | 0.22 | 0.21 | 0.29 | at most 1.5 |
| Supply current, VDD and VDDIO, 100 MHz (mA) | 1.39 | | | at most 5 |
| Mean monitor error after 64 periods, codes 8 LSB high / low (%) | -0.37 / -1.35 | -0.15 / -1.15 | 0.36 / 0.36 | within 5 |
| Extinction ratio less 10 dB, codes 8 LSB high / low (dB) | 0.38 / -0.43 | -0.18 / -0.51 | -0.42 / -0.42 | within 1 |
| Burst power after calibration, against 4 mW (%) | -0.84 | -0.78 | 0.01 | within 5 |
| TIA phase margin (deg) | 74.2 | 89.7 | 58.5 | at least 45 |
| Bias start-up, supplies at 90% to all bias currents within 2% (us) | 3.19 | 3.86 | 2.59 | at most 10 |
| Static error, 3 sigma of 30 samples (%) | -1.72 to 1.48 | | | within 4 |
| Extinction-ratio error from offsets, 3 sigma of 30 samples (dB) | -0.14 to 0.21 | | | within 0.24 (project row) |

The burst bench holds the modulation code at 40 (8.0 mA nominal). In the same run the output
mirror gave 7.83 mA at tt, 7.49 mA at ss_cold and 7.97 mA at ff_hot there (figure
modulation_ma). The R3 delay run (`make r3`) moved the extinction ratio by 0.001 dB for 1 ns more
delay in mon_ref's DATA path (doc/runs/r3_delay.txt).

## Signals

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.8 V | core supply and ground |
| VDDIO | supply | 3.3 V | output cascodes, clamp and their bias |
| DP, DN | in | 1.8 V | modulation data, 100 ohm differential termination, at least 400 mV peak-to-peak differential, common mode 0.8 to 1.2 V |
| BEN | in | 1.8 V CMOS | burst enable, high lights the laser |
| OUT | out | VDDIO | laser cathode, sinks bias plus modulation down to 0.8 V |
| OUTB | out | VDDIO | dump, sinks the modulation while data is low and both currents while BEN is low |
| MON | in | 1.8 V | monitor photodiode anode, cathode at VDD |
| IREF | in | 1.8 V | reference current, 10 uA into the IP |
| CLK | in | 1.8 V CMOS | 25 MHz comparator and sequencer clock, running in calibration windows |
| RST_N, CAL | in | 1.8 V CMOS | sequencer reset (asynchronous assert) and calibration window |
| BIAS_INIT, MOD_INIT | in | 6 bit each | codes loaded at reset |
| BIAS_CODE, MOD_CODE | out | 6 bit each | codes in use |
| LOCKED, AT_LIMIT | out | 1 bit each | calibration done, a phase ended with a code at 0 or 63 |

## Calibration

A window starts when CAL rises with BEN high. The sequencer drives the laser with a 12.5 MHz
square wave (TXCAL), and each decision takes three comparator periods: one data period is
integrated while CLK is low, the comparator strobes at its end, the new code loads on the next
falling edge and settles for 40 ns. The average-power phase steps the bias code by 16, 8, 4, 2
and 1. The extinction-ratio phase trades one modulation step for two bias steps in steps of 8,
4, 2 and 1 trades. A final bias trim steps by 4, 2 and 1. Each phase ends by picking the nearer
of the two codes it ended between, from the sign of one period integrated at each, with the
integrator held (HOLD) in the comparator period between them. The search ends 56 comparator
periods after CAL rises and then writes the committed codes, which drive the DACs whenever no
search is running. A window cut short therefore leaves the last completed codes in use.

## Budgets

The extinction-ratio lock has 1 dB. We give it these terms:

| Term | dB |
|---|---|
| quantization, nearer code chosen in each phase, at -40 C | 0.46 |
| offsets, mainly the TIA offset, which is not chopped in the power phase and the trim | 0.24 |
| systematic (delay left after the hold, swap charge, DAC steps within a trade) | 0.25 |
| total | 0.95 |

The offset term is checked on every mismatch sample of the offset bench (row offset_er), and
the delay term by `make r3`.

## Running it

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45
with d_cosim, Icarus Verilog 13, tclsh with tcltest, make, and the sky130A PDK under
`$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make system` | the main job: builds the sequencer and runs the system bench at tt from codes 8 LSB off, printing its figures |
| `make test` | our own tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make r3` | the R3 delay sensitivity run at tt, recorded in doc/runs/r3_delay.txt |
| `bash .ci/run` | what CI runs: installs Tcl and make where missing, builds and runs `make test` with an empty HOME |

`signoff` is the project's sign-off and its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that fails stands on signoff/pending, which `make test`
prints at the end, with the reason for each row.

## Files

| View | Files |
|---|---|
| Schematics, one block a file | circuit/*.spice, circuit/duiker_beam.spice wires them |
| Sequencer | rtl/sequencer.sv, rtl/sequencer_cosim.sv, benches/sequencer.spice |
| Laser and photodiode bench model | benches/vcsel.spice |
| Testbenches | benches/burst.spice, system.spice, tia.spice, startup.spice, offset.tcl |
| Measurement code and its tests | benches/lib/*.tcl, tests/test_*.tcl, tests/cases/ |
| Sign-off | signoff/duiker_beam.toml, signoff/duiker_beam.limits.toml (locked copy), signoff/pending |
| Design notes | doc/design_review.rst, doc/notes/ |
