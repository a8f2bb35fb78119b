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
 BEN,READY ───►[burst_ctl]────┼──► steering pairs, OUT clamp
 IREF ─►[bias_gen]─►[dac6 bias]─►[bias_stage]──► OUT, OUTB
             └─────►[dac6 mod]──► mod_stage tail
 MON ─►[tia]─►[swap]◄─DATA,ERMODE ─►[integrator]◄─DATA,CLK,HOLD,INTRST ─►[comparator]◄─CLK
 SLEEP ─► every bias branch, dac6 outputs, mon_ref
 CLK,RST_N,CAL,SLEEP ─►[sequencer]◄─CMP
                      └─► BIAS_CODE, MOD_CODE, TXCAL, CALSEL, ERMODE, INTRST, HOLD, LOCKED, AT_LIMIT, READY
```

The core runs from VDD (1.62 to 1.98 V) on 1.8 V devices. The output cascodes, the clamp and the
cascode bias run from VDDIO (3.0 to 3.6 V) on g5v0d10v5 devices. The sequencer is synthesisable
SystemVerilog and runs inside the ngspice benches through d_cosim on Icarus.

## Results

All figures below come from one `bash .ci/run` on a clean clone of commit c596590, which ran
`signoff run` on every configuration in signoff/ and ended SIGNOFF PASS on all four. The two
output stages (mod_stage and bias_stage) are drawn, and every bench simulates their extracted
layouts (capacitance only). The other blocks are schematics with estimated wire loads, so the
burst rows are taken with the drawn output and a schematic predriver and burst_ctl. The model
rows come from the real-number model with block parameters simulated at the same corner.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Burst-on, BEN to within 10% of the high level (ns) | 1.41 | 1.54 | 1.30 | at most 4 (stretch 2) |
| Burst-off, BEN to below 20 uA (ns) | 0.94 | 1.14 | 0.87 | at most 3 |
| Rise, 20 to 80% (ns) | 0.14 | 0.12 | 0.15 | at most 1.5 |
| Fall, 80 to 20% (ns) | 0.21 | 0.20 | 0.22 | at most 1.5 |
| Supply current, VDD and VDDIO, 100 MHz (mA) | 1.71 | | | at most 5 |
| Mean monitor error after 64 periods, codes 8 LSB high / low (%) | 0.20 / 0.21 | -0.01 / -0.02 | -0.55 / -0.55 | within 5 |
| Extinction ratio less 10 dB, codes 8 LSB high / low (dB) | -0.02 / -0.02 | 0.04 / 0.04 | -0.16 / -0.16 | within 1 |
| Mean monitor error after 64 periods, bias 8 LSB high with modulation 8 LSB low / the reverse (%) | 0.20 / 0.20 | -0.02 / -0.02 | -0.56 / -0.55 | within 5 (project row) |
| Extinction ratio less 10 dB, bias 8 LSB high with modulation 8 LSB low / the reverse (dB) | -0.02 / -0.02 | 0.04 / 0.04 | -0.16 / -0.16 | within 1 (project row) |
| Burst power after calibration, against 4 mW (%) | -0.49 | -0.94 | -1.13 | within 5 |
| Extinction ratio of the 100 MHz burst less 10 dB, codes 8 LSB high / low (dB) | -0.22 / -0.22 | -0.13 / -0.13 | -0.35 / -0.35 | within 1 (project row) |
| Average power over -40 to 85 C, aged 0 and 10%, largest deviation (dB), model | 0.024 | 0.031 | 0.035 | at most 0.5 |
| Extinction ratio over -40 to 85 C, aged 0 and 10%, largest deviation (dB), model | 0.35 | 0.35 | 0.37 | at most 1.5 (stretch 1) |
| Model against transistors, locked mean monitor current (%) | 0.16 | -0.09 | 0.32 | within 3 |
| LOCKED after 64 periods, codes 8 LSB high / low | high / high | high / high | high / high | high (project row) |
| LOCKED after 64 periods, bias 8 LSB high with modulation 8 LSB low / the reverse | high / high | high / high | high / high | high (project row) |
| Comparator periods from CAL to LOCKED, worst of 24 starts at the code ends, model | 122.33 | 122.33 | 122.33 | at most 192 (project row) |
| Mean monitor error at the end of those acquisitions, largest (%), model | 0.42 | -0.68 | 0.53 | within 5 (project row) |
| Extinction ratio less 10 dB at the end of those acquisitions, largest (dB), model | -0.27 | -0.23 | -0.34 | within 1 (project row) |
| TIA phase margin (deg) | 75.5 | 82.7 | 69.1 | at least 45 |
| TIA closed-loop bandwidth (MHz) | 58.2 | 52.1 | 57.2 | at least 30 (project row) |
| Bias start-up, supplies ramped in 1 us with IREF flowing, at 90% to all bias currents within 2% (us) | 0.90 | 1.21 | 0.67 | at most 10 |
| Bias DAC full scale at OUT = 1.5 V (mA) | 3.16 | 3.09 | 3.20 | 3.15 within 3% (project row) |
| Modulation DAC full scale at OUT = 1.5 V (mA) | 12.62 | 12.35 | 12.77 | 12.6 within 3% (project row) |
| Current at 0.8 V against 1.5 V on OUT, both codes at 63 (%) | 99.07 | 99.38 | 98.93 | at least 98 (project row) |
| Carry step 31 to 32, bias / modulation, every one of 30 samples (LSB) | 0.75 to 1.30 / 0.77 to 1.35 | | | 0.5 to 1.5 (project rows) |
| Static error, 3 sigma of 30 samples (%) | -1.53 to 1.27 | | | within 4 |
| Extinction-ratio error from offsets, 3 sigma of 30 samples (dB) | -0.19 to 0.10 | | | within 0.24 (project row) |

Standby, wake and the data rates are project rows:

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Standby current, VDD, VDDIO and laser supply, CLK and data stopped, IREF excluded (uA) | 0.094 | 0.070 | 7.27 | at most 20 |
| Wake, SLEEP falling to all bias currents within 2% (us) | 1.48 | 1.75 | 1.25 | at most 5 |
| Largest laser current during the wake, BEN held high, against the high level (%) | 100.5 | 101.8 | 100.4 | at most 110 |
| Burst-on from READY after the wake (ns) | 1.21 | 1.42 | 1.05 | at most 4 |
| Burst-on at 20 / 200 MHz (ns) | 1.43 / 1.40 | 1.60 / 1.53 | 1.31 / 1.27 | at most 4 |
| Rise at 20 / 200 MHz (ns) | 0.15 / 0.14 | 0.13 / 0.12 | 0.16 / 0.15 | at most 1.5 |
| Fall at 20 / 200 MHz (ns) | 0.21 / 0.20 | 0.21 / 0.20 | 0.22 / 0.21 | at most 1.5 |
| High pulse width less the half period, 20 / 200 MHz (ns) | -0.054 / -0.040 | -0.066 / -0.069 | -0.042 / -0.021 | within 0.1 |

The 20 MHz rows take the data source at 400 mV peak-to-peak differential on the pins and 1.2 V of
common mode, and the 200 MHz rows 400 mV at 0.8 V. The source swing that gives 400 mV at tt gives
422 and 376 mV at ss_cold and ff_hot, because the on-chip termination moves with its corner. The
100 MHz rows keep their conditions.

The sequencer's rows are taken once, because no analog corner bears on them:

| Row | Figure | Limit |
|---|---|---|
| Logic bench, failed checks | 0 | 0 |
| Logic bench, end states outside the lock limits with LOCKED high | 0 | 0 (project row) |
| Logic bench, end states within the lock limits with LOCKED low | 7 | no row |
| Reset test, output bits X or Z after reset | 0 | 0 |
| Routing DRC and antenna violations after the stock flow | 0 | 0 |
| Worst setup / hold slack, slow Liberty, 5% derate (ns) | 1.447 / 0.334 | at least 0 |
| Worst setup / hold slack, fast Liberty, 5% derate (ns) | 7.366 / 0.097 | at least 0 |
| Leakage at ff, 100 C, 1.95 V (uA) | 4.68 | no row |

The five planted faults of signoff/duiker_beam.toml were caught in the same run: the DAC
reference drawn with eight fingers fails dac_mod_full_scale, mon_ref's base device drawn with half
its units fails stability_er, dac6's standby pull-down drawn on the reference diode's gate instead
of the output fails standby_current, the two first steps of the ratio phase swapped between the
first and the repeat passes fail logic_bench, and LOCKED set at every commit fails
logic_false_locks.
The layout fault of signoff/bias_stage.toml fails its LVS.

The burst bench holds the modulation code at 40, which gave 7.91, 7.78 and 7.98 mA of modulation
at tt, ss_cold and ff_hot (row burst_modulation, within 3% of 8.0 mA). The largest reversal on an
edge of the 100 MHz burst (edge_reversal_ma, doc/notes/edge-reversal.md) was 0.011, 0.004 and
0.011 mA. The data-to-light delay is in the datasheet, from `make delay` (doc/runs/delay.txt).
The R3 delay run (`make r3` on commit 59a7b54) moved the extinction ratio by 0.001 dB for 1 ns more
delay in mon_ref's DATA path (doc/runs/r3_delay.txt). It has not been run again since mon_ref's
data buffer became two NOR gates for standby.

### Crossed corners

signoff/duiker_beam_crossed.toml runs the burst, tia, startup, dac, standby and wake benches at
four crossings of the specification's ranges that the locked corners do not reach: slow devices
at -40 C with fast passives, fast devices at 85 C and 1.62 V with slow passives, slow devices at
85 C and 1.62 V with the aged laser at its lock point, and fast devices at -40 C and 1.98 V. Its
rows are the specification's limits and the standby and wake rows, and it ended SIGNOFF PASS in
the same run. `make crossed` also runs the
system bench at ss_hot from both code offsets, with the modulation code moved with the bias code
and against it, and records every crossed run, with those of the first cut, in
doc/runs/crossed.txt.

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

The PNGs are made from the built GDS by `make layout-png` (scripts/layout_png.py), which also
renders the sequencer from the stock flow's GDS. In the CI run above the flow placed the
sequencer's 873 cells on a 126.0 x 125.1 um die (6,624 um2 of cells and taps, 50% of the core).

Schematic against layout, burst bench, the two output stages' schematics without wire loads
against their extractions:

| Figure (ns) | tt Sch | tt Lay | ss_cold Sch | ss_cold Lay | ff_hot Sch | ff_hot Lay |
|---|---|---|---|---|---|---|
| Burst-on | 1.22 | 1.33 | 1.36 | 1.49 | 1.10 | 1.19 |
| Burst-off | 0.93 | 0.98 | 1.11 | 1.15 | 0.86 | 0.92 |
| Rise | 0.12 | 0.14 | 0.09 | 0.12 | 0.11 | 0.15 |
| Fall | 0.20 | 0.22 | 0.17 | 0.20 | 0.31 | 0.34 |

The Sch columns come from `signoff sim signoff/duiker_beam.toml burst --schematic` at commit
1b5cb9d, whose circuits equal those of f78daf3, and the Lay columns from the clean-clone CI run
of f78daf3. The predriver has changed since, so they compare the two netlists at that commit only.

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
| SLEEP | in | 1.8 V CMOS | standby, high turns every bias off and keeps the codes and status |
| LOCKED, AT_LIMIT | out | 1 bit each | the last completed pass ended its ratio and trim phases on target; its ratio or trim phase ended with a code held at 0 or 63; both change only when a pass commits, and reset clears them |
| READY | out | 1 bit | the driver is awake; BEN and CAL are ignored while it is low |

## Calibration

A window starts on a CAL rising edge seen while READY is high, with BEN high. The sequencer drives the laser with a 12.5 MHz
square wave (TXCAL), and each decision takes three comparator periods: one data period is
integrated while CLK is low, the comparator strobes at its end, the new code loads on the next
falling edge and settles for 40 ns. The decisions run in passes. In the first pass the
average-power phase steps the bias code by 16, 8, 4, 2 and 1, the extinction-ratio phase trades
one modulation step for two bias steps in steps of 8, 4, 2 and 1 trades, and a final bias trim
steps by 4, 2 and 1. After its last step a phase is within one LSB (or one trade) of its target.
It then moves one more the way its decision asks, so that the two codes lie either side of the
target, and keeps the nearer of them from the sign of one period integrated at each, with the
integrator held (HOLD) in the comparator period between them. The first pass commits 56
comparator periods after CAL rises.

Every completed pass commits its codes, which drive the DACs whenever no pass is running, and
writes LOCKED and AT_LIMIT. LOCKED is set when the ratio and trim phases each saw decisions of
both signs and each switch could move. AT_LIMIT is set when the ratio or trim phase ended with a
code held at 0 or 63 and would have moved further. While CAL stays high after a pass without
LOCKED, a repeat pass starts from the committed codes. It sets the bias against the low light
level alone (TXCAL held low) by 32, 16, 8, 4, 2 and 1, then the modulation against the high level
alone (TXCAL held high, bias unchanged) by the same steps, and ends with a ratio phase of 4, 2 and
1 trades and the trim, each with its nearer-code choice. A repeat pass commits 66 periods after
the one before, so a first pass and two repeat passes fit in the 192 comparator periods that a
cold start may take (doc/notes/acquisition-passes.md gives the reasons for the level phases). A
pass cut short (CAL falling, SLEEP rising) commits nothing and leaves the last completed codes in
use, with their status. A reset clears LOCKED and AT_LIMIT.

## Standby

SLEEP parks the driver between frames. In standby every bias branch is off: the DAC reference
sinks and the PMOS distribution hang on a switched copy of the IREF line, the VCM divider opens,
the tail references of the predriver, TIA and integrator are pulled to VSS, VCASN is pulled to
VSS with the VDDIO mirror held off through its own level shifter, both DAC outputs (the
output-stage mirror gates) are pulled to VSS, mon_ref's two branches are switched off and the
predriver's input-stage outputs are pulled to VDD, with its cross-coupled pair's pull-up opened,
so that its logic rests at defined levels without a fight. The
IREF line itself stays biased by the host's 10 uA, so nothing on it recharges at wake. That
current is the host's and is not counted in the standby row.

READY is made in the sequencer by counting CLK. It falls at once when SLEEP rises and rises on
the 80th rising CLK edge after SLEEP falls (3.2 us at 25 MHz, one edge later if SLEEP's release
meets the first edge), and with the reset release when the sequencer is reset with SLEEP low.
The count is about twice the longest wake simulated (1.76 us at the crossed corner ff_hot_lowv).
burst_ctl passes BEN only while READY is high, and a calibration window starts only on a CAL
rising edge seen while READY is high. The host must therefore:

- run CLK from SLEEP falling until READY rises,
- take CAL low and raise it again after READY rises if it held CAL high through standby,
- hold RST_N low after power-up until the supplies and biases are up (the start-up row, 10 us).

The wake row takes every bias current to within 2% of its final value, VCASN last. The VCASN
replica runs at 300 uA so that its 100 pF recharges in about 1.4 us (doc/notes/vcasn-wake.md).
The laser stays dark until READY rises even with BEN held high, so the first burst after READY
meets the burst-on limit.

Two benches hold these rows. The standby bench (benches/standby.spice) runs a 100 MHz burst into
3 us of standby with BEN held high, takes the current of VDD, VDDIO and the laser supply from the
transient over its last microsecond, and prints VCASN, both mirror gates and the four cascode
sources at the end. The wake bench (benches/wake.spice) first runs 300 ns awake from the awake
operating point with READY low, and the mean of each bias current over its last 200 ns is that
current's final value. Its record then starts in standby from the standby operating point, the
state after a long standby, and lowers SLEEP with BEN held high and CLK running. READY rises
half a nanosecond after the 80th rising CLK edge that follows, and lets the burst through. In
both benches READY and the codes are stimuli, because the logic bench checks the sequencer's
READY count and levels, and a wake run with the sequencer in d_cosim took five times the CPU
(doc/notes/ci-time.md, doc/notes/wake-final-values.md).

The sequencer's own leakage is not in the transistor benches, because it runs as RTL there. The
flow prints it from the kit's ff 100 C, 1.95 V Liberty (flow.leakage_ua).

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

## Real-number model

model/duiker_beam_model.sv holds the plant of both loops in real numbers, around the very
rtl/sequencer.sv that the transistor benches run. The light follows the laser model of the
benches (threshold and slope against temperature, the knee, and the aging loss of slope), the
monitor current is 0.025 A/W of it, and the detection chain integrates the error at TOUT while
CLK is low, swapped on the data's low half in the extinction-ratio phase, with the TIA's output
offset added before the swap.

Its parameters come from block runs that the model bench (benches/model.tcl) makes at the same
corner through signoff's header and netlist, and nothing is cached:

| Parameter | Block run |
|---|---|
| Bias and modulation current of every code | each DAC through its output stage into the laser, one DC sweep over the 64 codes (benches/model_dac.spice) |
| mon_ref's two levels, the TIA's transimpedance and output offset | mon_ref and the TIA at DC (benches/offset_dc.spice) |
| TOUT's two clip levels | mon_ref and the TIA at DC, with no light and with the photodiode current swept across the point where the TIA lets go of MON (benches/model_tia.spice) |
| The integrator's gain over one CLK-low half, the share of its charge that it keeps over the next one, and its two clips | swap, integrator and comparator over eight comparator periods with TOUT driven (benches/model_integrator.spice) |

The bench then runs the model. It first locks from codes 8 LSB below and 8 LSB above the lock
point at the corner's temperature. From there the laser temperature runs down to -40 C, up to 85 C
and back down with the slope aged by 10%, in 5 C steps, with one calibration window at each point
from the codes of the point before. After each window a 100 MHz burst is evaluated at the codes in
use. model.power_dev_db is the largest |10 log10(P / 4 mW)| of those bursts and model.er_dev_db
the largest |ER - 10 dB|. Every point's codes and AT_LIMIT are in the bench's log.

model.agreement_pct is defined as follows. The whole transistor circuit is simulated at each code
pair that the model locked to (the two locks usually agree), with calibration data at 12.5 MHz, and
the mean photodiode current is taken over four whole data periods after 160 ns of settling. The
figure is the model's mean monitor current at those codes less the transistors', in % of the
transistors'. Where the two locks differ, the larger disagreement is printed.

The detection chain clips TOUT and the integrator at those levels, and the integrator keeps 0.91
to 0.93 of its charge from one CLK-low half to the next (the model bench at the three corners in
the CI run above). Far from the lock point the clips decide where a pass goes, and the model
follows the transistors' decisions there (doc/runs/acquire.txt).

The bench also runs acquisitions from the code ends: codes 0/0, 63/63, 0/63 and 63/0 at -40, 25
and 85 C, new and aged by 10%, each with CAL held until LOCKED rises (400 comparator periods at
most). model.acquire_periods is the most comparator periods from CAL rising to LOCKED rising,
model.acquire_monitor_pct the end state's mean monitor current error in % of 100 uA with the
largest magnitude, and model.acquire_er_db the extinction ratio less 10 dB with the largest
magnitude. Every start's periods, number of passes and end codes are in the bench's log.

Records too long for CI come from the model and the transistors. `make model-records` runs the
model bench at each corner and then the model in two more modes, for the end-point INL and DNL of
both DACs and for the passes of each acquisition from the code ends, recorded in
doc/runs/model_records.txt. `make acquire` runs the whole circuit at tt from codes 0/0 and 63/63
with CAL held for 192 comparator periods, then a 100 MHz burst, and the model from the same
starts with the parameters of its own model bench run at tt. doc/runs/acquire.txt lists the codes
that each pass committed, LOCKED and AT_LIMIT, on transistors and in the model.

## Sequencer verification and flow

The logic bench (benches/logic_tb.sv, run by benches/logic.tcl) puts rtl/sequencer.sv in closed
loop with the model's plant in Icarus and checks every decision of every pass against the
plant. Each decision must take three comparator periods, load its codes on the falling edge after
the strobe and settle for 40 ns, move by the scheduled step of its pass in the direction of the
plant's error, and end each phase on the nearer code. HOLD, INTRST, CALSEL, TXCAL and ERMODE are
checked at every edge (TXCAL toggling, or held through a level phase). At every commit the bench
rebuilds LOCKED and AT_LIMIT from the decisions it saw, and they may change only there or at a
reset, READY only at a rising CLK edge,
and no output may be unknown. While READY is low, CALSEL, TXCAL, ERMODE and HOLD must be low and
INTRST high. On top of those checks it runs these cases:

| Case | What it does |
|---|---|
| 1 | locks from codes 8 LSB off in all four directions at -40, 25 and 85 C, each within 64 comparator periods to within 5% of mean monitor current and 1 dB of extinction ratio |
| 2 | stops CLK with CAL, in the ratio phase, during HOLD and before CAL falls |
| 3 | resets without CLK, after a window and inside a repeat pass |
| 4 | runs two windows with CLK stopped between them, with the laser moved from 25 to 85 C |
| 5 | cuts windows short at several decisions, which must leave the last completed codes |
| 6 | places targets 1.3 to 2.7 codes from the start, for the nearer-code choice of each phase |
| 7 | counts strobes, loads and HOLD periods of one window |
| 8 | holds a code at 0 and at 63 (AT_LIMIT high, LOCKED low) and shortens a trade near bias code 63 |
| 9 | 40 random targets over temperature, aging, DAC gain and TIA offset, with a fixed seed |
| 10 | raises SLEEP with CLK running, within the wake count, with CLK stopped and just after a falling edge; READY must fall with SLEEP and rise exactly 80 rising CLK edges after SLEEP falls |
| 11 | holds CAL high through SLEEP, with CLK running and stopped; no window when READY rises, and the next CAL rising edge starts a window that locks |
| 12 | raises CAL within the wake count and in standby; no window until CAL falls and rises again with READY high |
| 13 | raises SLEEP in the power phase, the ratio phase, during HOLD with CLK stopped and after the last strobe; the codes and status of the window before stay, and CALSEL falls at once |
| 14 | holds SLEEP high through a reset with and without CLK, and lets it fall inside a reset with and without CLK; READY rises 80 edges after SLEEP falls or with the reset release, and a CAL raised in reset starts nothing |
| 15 | 200 us of standby with CLK stopped after a pass that ended at bias code 0 with AT_LIMIT; codes, LOCKED and AT_LIMIT unchanged, READY after 80 edges |
| 16 | cold starts from codes 0/0, 63/63, 0/63 and 63/0 at -40, 25 and 85 C, new and aged by 10%, with CAL held; LOCKED within 192 comparator periods, within the lock limits |
| 17 | targets beyond the DACs for four passes each; every commit with LOCKED low and AT_LIMIT high |
| 18 | CAL falling inside a repeat pass, in each of its phases and 1 ns before a commit, and SLEEP in the high-level phase; nothing commits |
| 19 | 32-code steps of the level phases cut at both code limits for the bias and the modulation, and an 8-trade step of a first pass cut |
| 20 | 200 random starts over the whole code range, temperature, aging, DAC gain and TIA offset, with a fixed seed and CAL held for 192 periods |

logic.failures counts the failed checks. The bench also judges the end state of every window
against the lock limits (5% of mean monitor current, 1 dB of extinction ratio) on the plant.
logic.false_locks counts end states outside them with LOCKED high, and logic.missed_locks end
states within them with LOCKED low. Each of them prints a MISS line, which is not a failed check.
missed_locks has no row, because a target just beyond a DAC can leave the light within the limits
while AT_LIMIT is high and LOCKED must stay low. The reset test (benches/reset_tb.sv) asserts reset at
power-up with CLK and CAL unknown, with CLK running and with CLK stopped (low and
high), on two sequencers side by side with SLEEP held at 0 and at 1, and counts the output bits
that are X or Z after it (logic.reset_unknowns).

flow/ takes the sequencer through the stock OpenROAD flow for sky130hd: flow/config.mk,
flow/sequencer.sdc (25 MHz, port budgets from the mean clock arrival, CAL, RST_N and SLEEP bounded
to half a period) and flow/post_cts.tcl, run by flow/run.tcl as a command bench. The flow repairs at both
corners (CORNERS = slow fast). The script then reads the routed design's own extraction and times
it with one Liberty loaded at a time and a 5% derate. The slow Liberty is ss at 1.60 V and -40 C,
the nearest below the core supply's 1.62 V floor, and the fast one ff at 1.95 V and -40 C.
flow.violations adds the router's DRC count to the antenna check's. flow.leakage_ua is the routed
design's leakage power from OpenSTA with the kit's ff 100 C, 1.95 V Liberty, over 1.95 V. CAL
clocks the flop that records a CAL edge seen while ready, and RST_N the flop that marks a reset
release as awake. Both settle while the logic that reads them is held or synchronising, so
OpenSTA reports their two clock pins as unclocked and leaves those paths untimed. The flow's odb,
GDS and logs stay in build/flow/.

## Running it

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45
with d_cosim, Icarus Verilog 13, Magic, KLayout, OpenROAD with Yosys and the stock flow under
`$FLOW_HOME`, tclsh with tcltest, make, and the sky130A PDK under `$PDK_ROOT`. The plots need
gnuplot-nox from Debian, which `make plot-tools` installs, and `make ci-time` needs /usr/bin/time
from Debian's time package.

| Command | What it does |
|---|---|
| `make system` | the main job: builds the sequencer and the layouts and runs the system bench at tt from codes 8 LSB off, printing its figures |
| `make layout` | draws mod_stage and bias_stage into build/gds/ and extracts them into build/pex/ |
| `make test` | our own tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make r3` | the R3 delay sensitivity run at tt, recorded in doc/runs/r3_delay.txt |
| `make delay` | the burst bench at 100 MHz at tt, ss_cold and ff_hot and at tt over -40, 25 and 85 C, recorded in doc/runs/delay.txt |
| `make crossed` | the crossed-corner runs and the system bench at ss_hot, recorded in doc/runs/crossed.txt |
| `make layout-png` | the layout pictures in doc/ |
| `make model-records` | the model bench at each corner, then DAC linearity and the passes of each acquisition from the code ends, recorded in doc/runs/model_records.txt |
| `make acquire` | the whole circuit at tt from codes 0/0 and 63/63 with CAL held for 192 comparator periods, beside the model from the same starts, recorded in doc/runs/acquire.txt (about 15 minutes on three cores, not in CI) |
| `make ci-time LOG=file` | every bench of every configuration alone through `signoff sim`, timed, with the wall times of the CI run saved in the file, recorded in doc/runs/ci_time.txt |
| `make plots RUNS=folder` | the datasheet's plots in doc/ from the spec folder of a signoff run (default build/signoff/duiker_beam/spec); `make plot-tools` installs gnuplot-nox first |
| `bash .ci/run` | what CI runs: installs Tcl and make where missing, builds and runs `make test` with an empty HOME, then prints the CPU time of the run |

`signoff` is the project's sign-off and its last line is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that fails stands on signoff/pending, which `make test`
prints at the end, with the reason for each row.

### CI time

CI runs on the submitting machine, which may have only 2 cores, and stops at 120 minutes, so a
run must stay within 200 CPU minutes. `make test` runs the four configurations side by side: the
one with the most benches takes every core and each other a quarter of them, so the cores stay
busy while the largest one finishes its longest runs. The clean-clone run of a6d82b3 took
19 min 45 s of wall time on 8 cores and 131.8 CPU minutes (130.1 user, 1.7 system), against 61
minutes and 307 CPU minutes for 901e84f. With repeat passes, the model's chain runs and
acquisitions and the larger logic bench, the clean-clone run of a0272bc took 22 min 39 s and
126.9 CPU minutes (125.1 user, 1.8 system) with `make acquire` running beside it. The run of
6041961, whose sequencer differs only in how the level phases' moves are written, took 26 min
58 s and 167.9 CPU minutes (165.8 user, 2.1 system). Its simulations took the same numbers of
time points as those of a0272bc, and the two logic bench faults, which run only Icarus, took 22
and 27 s of wall time against 12 and 13 s, so the machine ran slower through that run.
The rows from mixed starts add six runs of the system bench, about 31 CPU minutes by
doc/runs/ci_time.txt. The clean-clone run of c596590, which has them, took 20 min 30 s and 138.8
CPU minutes (137.3 user, 1.5 system). duiker_beam took 1184 s of wall time in it (its faults 122
s), the crossed configuration 739 s, mod_stage 129 s and bias_stage 48 s.
doc/runs/ci_time.txt, from `make ci-time` on 33644a9, holds the CPU of every bench over its
corners and samples (138.3 CPU minutes in all, each bench timed alone) and the wall time of each
configuration and stage of the run of a0272bc. A new bench or drawn block is planned against it
(doc/notes/ci-time.md).

## Files

| View | Files |
|---|---|
| Schematics, one block a file | circuit/*.spice, circuit/duiker_beam.spice wires them |
| Layout of the output stages | layout/mod_stage.tcl, layout/bias_stage.tcl, layout/extract.tcl, scripts/layout.tcl, scripts/merge_fingers.tcl |
| Sequencer | rtl/sequencer.sv, rtl/sequencer_cosim.sv, benches/sequencer.spice |
| Real-number model | model/duiker_beam_model.sv, benches/model.tcl, benches/model_sweep.sv, benches/model_dac.spice, benches/model_agreement.spice |
| Logic bench, reset test and flow | benches/logic_tb.sv, benches/reset_tb.sv, benches/logic.tcl, flow/ |
| Datasheet and its plots | doc/datasheet.md, scripts/plots.gp, scripts/plots.tcl |
| Laser and photodiode bench model | benches/vcsel.spice |
| Testbenches | benches/burst.spice, system.spice, tia.spice, startup.spice, standby.spice, wake.spice, dac.spice, offset.tcl, mod_compliance.spice, bias_compliance.spice |
| Measurement code and its tests | benches/lib/, scripts/lib/, tests/test_*.tcl, tests/cases/ |
| CI time | scripts/ci_time.tcl, doc/runs/ci_time.txt |
| Planted faults | tests/faults/ |
| Sign-off | signoff/duiker_beam.toml (the IP, kind models), signoff/duiker_beam.limits.toml (locked copy), signoff/duiker_beam_crossed.toml, signoff/mod_stage.toml and signoff/bias_stage.toml (the drawn blocks, kind analog), signoff/pending |
| Design notes and run records | doc/design_review.rst, doc/notes/, doc/runs/ |
