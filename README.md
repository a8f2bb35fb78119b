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

All figures below come from one `bash .ci/run` on a clean clone of commit f78daf3, which ran
`signoff run` on every configuration in signoff/. The two output stages (mod_stage and
bias_stage) are drawn, and every bench simulates their extracted layouts (capacitance only). The
other blocks are schematics with estimated wire loads, so the burst rows are taken with the
drawn output and a schematic predriver and burst_ctl. Rows that need the model, the logic bench
or the flow are not built and stand on signoff/pending.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Burst-on, BEN to within 10% of the high level (ns) | 1.33 | 1.49 | 1.19 | at most 4 (stretch 2) |
| Burst-off, BEN to below 20 uA (ns) | 0.98 | 1.15 | 0.92 | at most 3 |
| Rise, 20 to 80% (ns) | 0.14 | 0.12 | 0.15 | at most 1.5 |
| Fall, 80 to 20% (ns) | 0.22 | 0.20 | 0.34 | at most 1.5 |
| Supply current, VDD and VDDIO, 100 MHz (mA) | 1.51 | | | at most 5 |
| Mean monitor error after 64 periods, codes 8 LSB high / low (%) | 0.16 / 0.17 | -0.13 / -0.16 | 1.17 / -0.55 | within 5 |
| Extinction ratio less 10 dB, codes 8 LSB high / low (dB) | 0.53 / -0.52 | 0.04 / 0.04 | 0.38 / -0.16 | within 1 |
| Burst power after calibration, against 4 mW (%) | -0.46 | -0.97 | 0.57 | within 5 |
| TIA phase margin (deg) | 78.3 | 85.4 | 71.6 | at least 45 |
| TIA closed-loop bandwidth (MHz) | 53.6 | 49.3 | 53.4 | at least 30 (project row) |
| Bias start-up, supplies at 90% to all bias currents within 2% (us) | 3.36 | 4.04 | 2.75 | at most 10 |
| Bias DAC full scale at OUT = 1.5 V (mA) | 3.16 | 3.09 | 3.20 | 3.15 within 3% (project row) |
| Modulation DAC full scale at OUT = 1.5 V (mA) | 12.62 | 12.35 | 12.78 | 12.6 within 3% (project row) |
| Current at 0.8 V against 1.5 V on OUT, both codes at 63 (%) | 99.07 | 99.38 | 98.93 | at least 98 (project row) |
| Carry step 31 to 32, bias / modulation, every one of 30 samples (LSB) | 0.68 to 1.25 / 0.76 to 1.34 | | | 0.5 to 1.5 (project rows) |
| Static error, 3 sigma of 30 samples (%) | -1.99 to 1.65 | | | within 4 |
| Extinction-ratio error from offsets, 3 sigma of 30 samples (dB) | -0.21 to 0.15 | | | within 0.24 (project row) |

The burst bench holds the modulation code at 40, which gave 7.89, 7.76 and 7.97 mA of modulation at tt,
ss_cold and ff_hot (row burst_modulation, within 3% of 8.0 mA). The R3 delay run (`make r3`)
moved the extinction ratio by less than 0.001 dB for 1 ns more delay in mon_ref's DATA path
(doc/runs/r3_delay.txt).

### Crossed corners

signoff/duiker_beam_crossed.toml runs the burst, tia, startup and dac benches at four crossings
of the specification's ranges that the locked corners do not reach: slow devices at -40 C with
fast passives, fast devices at 85 C and 1.62 V with slow passives, slow devices at 85 C and
1.62 V with the aged laser at its lock point, and fast devices at -40 C and 1.98 V. Its rows are
the specification's limits, and it ended SIGNOFF PASS in the same run. `make crossed` also runs the
system bench at ss_hot from both code offsets and records every crossed run, with those of the
first cut, in doc/runs/crossed.txt.

### Layout

Both output stages are drawn in Magic from the PDK's device generators by one Tcl script each
(layout/), with zero DRC errors in the KLayout deck and Magic's full rules and an LVS match
(signoff/mod_stage.toml and signoff/bias_stage.toml, which also hold each block's compliance
row on its extracted netlist). The extracted netlist that the benches simulate is Magic's, with
the parallel fingers of each device merged into one instance (scripts/merge_fingers.tcl). A
burst run at tt then takes 20 s of CPU instead of 92 s (doc/notes/extracted-netlist-cpu.md).

| Block | Size (um) | Area (um2) | Compliance at 0.8 V, tt / ss_cold / ff_hot (%) |
|---|---|---|---|
| mod_stage | 559.1 x 133.0 | 74,383 | 99.08 / 99.40 / 98.93 |
| bias_stage | 34.2 x 57.0 | 1,949 | 99.02 / 99.30 / 98.93 |

mod_stage is a core column between two banks of 28 MIM units (the 100 pF on VCASN). From the
bottom it holds the VSS trunk, the tail with the mirror diode and its replica stack at the
centre and a tied-off dummy at each end, the steering row, the switch row, two cascode rows and
the OUT and OUTB trunks, with the OUT side mirrored into the OUTB side. bias_stage follows the
same order on a smaller scale. OUT, OUTB and VSS carry at least 1 um of metal a mA.

![mod_stage layout](doc/mod_stage_layout.png)

![bias_stage layout](doc/bias_stage_layout.png)

The PNGs are made from the built GDS by `make layout-png` (scripts/layout_png.py).

Schematic against layout, burst bench, the two output stages' schematics without wire loads
against their extractions:

| Figure (ns) | tt Sch | tt Lay | ss_cold Sch | ss_cold Lay | ff_hot Sch | ff_hot Lay |
|---|---|---|---|---|---|---|
| Burst-on | 1.22 | 1.33 | 1.36 | 1.49 | 1.10 | 1.19 |
| Burst-off | 0.93 | 0.98 | 1.11 | 1.15 | 0.86 | 0.92 |
| Rise | 0.12 | 0.14 | 0.09 | 0.12 | 0.11 | 0.15 |
| Fall | 0.20 | 0.22 | 0.17 | 0.20 | 0.31 | 0.34 |

The Sch columns come from `signoff sim signoff/duiker_beam.toml burst --schematic` at commit
1b5cb9d, whose circuits equal those of f78daf3, and the Lay columns from the CI run above.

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
| LOCKED, AT_LIMIT | out | 1 bit each | the last window completed its search, a phase of it ended with a code held at 0 or 63; both clear when a window starts |

## Calibration

A window starts when CAL rises with BEN high. The sequencer drives the laser with a 12.5 MHz
square wave (TXCAL), and each decision takes three comparator periods: one data period is
integrated while CLK is low, the comparator strobes at its end, the new code loads on the next
falling edge and settles for 40 ns. The average-power phase steps the bias code by 16, 8, 4, 2
and 1. The extinction-ratio phase trades one modulation step for two bias steps in steps of 8,
4, 2 and 1 trades. A final bias trim steps by 4, 2 and 1. After its last step a phase is within
one LSB (or one trade) of its target. It then moves one more the way its decision asks, so that
the two codes lie either side of the target, and keeps the nearer of them from the sign of one
period integrated at each, with the integrator held (HOLD) in the comparator period between
them. The search ends 56 comparator periods after CAL rises and then writes the committed codes,
which drive the DACs whenever no search is running. A window cut short therefore leaves the last
completed codes in use, with LOCKED low.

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
with d_cosim, Icarus Verilog 13, Magic, KLayout, tclsh with tcltest, make, and the sky130A PDK
under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make system` | the main job: builds the sequencer and the layouts and runs the system bench at tt from codes 8 LSB off, printing its figures |
| `make layout` | draws mod_stage and bias_stage into build/gds/ and extracts them into build/pex/ |
| `make test` | our own tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make r3` | the R3 delay sensitivity run at tt, recorded in doc/runs/r3_delay.txt |
| `make crossed` | the crossed-corner runs and the system bench at ss_hot, recorded in doc/runs/crossed.txt |
| `make layout-png` | the layout pictures in doc/ |
| `bash .ci/run` | what CI runs: installs Tcl and make where missing, builds and runs `make test` with an empty HOME |

`signoff` is the project's sign-off and its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that fails stands on signoff/pending, which `make test`
prints at the end, with the reason for each row.

## Files

| View | Files |
|---|---|
| Schematics, one block a file | circuit/*.spice, circuit/duiker_beam.spice wires them |
| Layout of the output stages | layout/mod_stage.tcl, layout/bias_stage.tcl, layout/extract.tcl, scripts/layout.tcl, scripts/merge_fingers.tcl |
| Sequencer | rtl/sequencer.sv, rtl/sequencer_cosim.sv, benches/sequencer.spice |
| Laser and photodiode bench model | benches/vcsel.spice |
| Testbenches | benches/burst.spice, system.spice, tia.spice, startup.spice, dac.spice, offset.tcl, mod_compliance.spice, bias_compliance.spice |
| Measurement code and its tests | benches/lib/, tests/test_*.tcl, tests/cases/ |
| Planted faults | tests/faults/ |
| Sign-off | signoff/duiker_beam.toml (the IP, kind models), signoff/duiker_beam.limits.toml (locked copy), signoff/duiker_beam_crossed.toml, signoff/mod_stage.toml and signoff/bias_stage.toml (the drawn blocks, kind analog), signoff/pending |
| Design notes and run records | doc/design_review.rst, doc/notes/, doc/runs/ |
