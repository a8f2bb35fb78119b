# duiker-beam datasheet

duiker-beam is a burst-gated VCSEL driver IP for the illuminator of an indirect time-of-flight
depth sensor, at transistor level on SKY130. It sinks a bias current and a 100 MHz modulation
current from the laser cathode and gates both with BEN, so that the laser lights for each
sub-frame within 1.6 ns of the enable edge. Two digital loops closed through the monitor
photodiode hold the average optical power and the extinction ratio over temperature and laser
aging. One integrating comparator serves both loops, because the monitor error is swapped in
polarity by the transmitted data in the extinction-ratio phase.

- Bias 0 to 3.15 mA in 50 uA steps and modulation 0 to 12.6 mA in 200 uA steps, from two 6-bit
  current DACs on a 10 uA reference
- Burst-on within 1.54 ns and burst-off within 1.14 ns at every corner, at data rates from 20 to
  200 MHz
- Output current held to within 1.1% down to 0.8 V at the pin
- 4 mW of mean light at 10 dB of extinction ratio, held within 0.04 dB and 0.37 dB from -40 to
  85 C with 10% of slope aging (model)
- Standby with SLEEP at most 7.3 uA from the core, output and laser supplies with CLK and the
  data stopped, with the codes kept and a wake of at most 1.76 us
- 1.8 V core, 3.0 to 3.6 V output cascodes, -40 to 85 C

## Block diagram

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

The modulation stage steers its tail current between OUT and OUTB with the data, and the bias
stage sinks a constant current. BEN steers both tails to OUTB rather than switching them off, so
the mirrors keep their operating point between bursts. The sequencer runs in calibration windows
only. It drives the laser with a 12.5 MHz square wave through the predriver, reads the
comparator and writes the two codes. SLEEP turns every bias off between frames and keeps the
codes, and the sequencer's READY lets BEN and CAL through again once the biases have recovered.

## Pins

| Pin | Direction | Domain | Description |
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
| RST_N | in | 1.8 V CMOS | sequencer reset, asserted low asynchronously, released on CLK |
| CAL | in | 1.8 V CMOS | calibration window, raised with BEN and READY high |
| SLEEP | in | 1.8 V CMOS | standby, high turns every bias off and keeps the codes and status |
| BIAS_INIT, MOD_INIT | in | 6 bit each | codes loaded at reset |
| BIAS_CODE, MOD_CODE | out | 6 bit each | codes in use |
| LOCKED | out | 1 bit | the last completed pass ended its ratio and trim phases on target; changes only when a pass commits, cleared by reset |
| AT_LIMIT | out | 1 bit | the ratio or trim phase of the last completed pass ended with a code held at 0 or 63; changes only when a pass commits, cleared by reset |
| READY | out | 1 bit | the driver is awake; BEN and CAL are ignored while it is low |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| VDDIO | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 25 | 85 | C |
| IREF | | 10 | | uA |
| Data rate of DP, DN | 20 | 100 | 200 | MHz |
| CLK from SLEEP falling to READY | | 25 | | MHz |
| CLK in a calibration window | | 25 | | MHz |
| OUT and OUTB | 0.8 | | VDDIO | V |

Every figure below is taken with the laser model of the benches (benches/vcsel.spice): 1.0 mA
threshold and 0.8 W/A at 25 C, a threshold running from 0.8 mA at -40 C to 1.4 mA at 85 C, a
slope 15% lower at 85 C, 40 ohm in series, 1 pF across the junction and a 0.5 pF pad, and a
monitor photodiode of 0.025 A/W with 2 pF. The laser anode and the 50 ohm dump load on OUTB
return to a supply at VDDIO.

## Electrical characteristics

Minimum and maximum are taken over three corners, and typical is tt:

| Corner | Process | VDD (V) | VDDIO (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 3.3 | 25 | typical |
| ss_cold | ss | 1.62 | 3.0 | -40 | high |
| ff_hot | ff | 1.98 | 3.6 | 85 | low |

The source column says where each figure comes from. Ext is the whole circuit with the two
output stages simulated from their extracted layouts and the other blocks from their schematics,
Sch is the schematic alone, and Model is the real-number model with block parameters of the same
corner. Every figure comes from `bash .ci/run` on a clean clone of commit c596590 unless its row
names another run.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| **Output** | | | | | | |
| Bias DAC full scale | code 63, OUT at 1.5 V | 3.09 | 3.16 | 3.20 | mA | Ext, dac bench |
| Modulation DAC full scale | code 63, data high, OUT at 1.5 V | 12.35 | 12.62 | 12.77 | mA | Ext, dac bench |
| Bias DAC step | end points, into the laser | 49.00 | 50.20 | 50.91 | uA | Model records |
| Modulation DAC step | end points, into the laser | 195.2 | 199.8 | 202.6 | uA | Model records |
| Integral nonlinearity, bias / modulation | end points, largest magnitude | | 0.16 / 0.15 | 0.29 / 0.26 | LSB | Model records |
| Differential nonlinearity, bias / modulation | largest magnitude | | 0.12 / 0.12 | 0.18 / 0.17 | LSB | Model records |
| Carry step, code 31 to 32, bias / modulation | 30 mismatch samples, tt | 0.75 / 0.77 | | 1.30 / 1.35 | LSB | Ext, dac bench |
| Output current at 0.8 V | both codes at 63, against OUT at 1.5 V | 98.93 | 99.07 | 99.38 | % | Ext, dac bench |
| Modulation current | code 40, 100 MHz | 7.78 | 7.91 | 7.98 | mA | Ext, burst bench |
| **Switching** | 100 MHz, modulation code 40, bias at the lock point | | | | | |
| Burst-on | BEN edge to within 10% of the high level, first high half-period | 1.30 | 1.41 | 1.54 | ns | Ext, burst bench |
| Burst-off | BEN falling to below 20 uA | 0.87 | 0.94 | 1.14 | ns | Ext, burst bench |
| Rise time | 20 to 80% | 0.12 | 0.14 | 0.15 | ns | Ext, burst bench |
| Fall time | 80 to 20% | 0.20 | 0.21 | 0.22 | ns | Ext, burst bench |
| High pulse width | 5 ns nominal | 4.93 | 4.95 | 4.97 | ns | Ext, burst bench |
| Largest reversal on an edge | settled cycles | | 0.011 | 0.011 | mA | Ext, burst bench |
| **Data rates** | 400 mV peak-to-peak differential on the pins at tt; 1.2 V common mode at 20 MHz, 0.8 V at 200 MHz | | | | | |
| Burst-on | 20 / 200 MHz | 1.31 / 1.27 | 1.43 / 1.40 | 1.60 / 1.53 | ns | Ext, burst bench |
| Rise time | 20 / 200 MHz | 0.13 / 0.12 | 0.15 / 0.14 | 0.16 / 0.15 | ns | Ext, burst bench |
| Fall time | 20 / 200 MHz | 0.21 / 0.20 | 0.21 / 0.20 | 0.22 / 0.21 | ns | Ext, burst bench |
| High pulse width less the half period | 20 / 200 MHz | -0.066 / -0.069 | -0.054 / -0.040 | -0.042 / -0.021 | ns | Ext, burst bench |
| Data-to-light delay | 100 MHz, mean of both edges, see the table below | 0.69 | 0.75 | 0.87 | ns | Ext, make delay |
| **Supply** | | | | | | |
| Supply current, VDD and VDDIO | 100 MHz, 8 mA modulation, laser and dump excluded | 1.58 | 1.71 | 1.80 | mA | Ext, burst bench |
| Dump current while BEN is low | bias at the lock point, modulation code 40 | 9.35 | 9.90 | 10.60 | mA | Ext, burst bench |
| Standby current, VDD, VDDIO and laser supply | SLEEP high, BEN high, CLK and data stopped, host's 10 uA into IREF excluded | 0.070 | 0.094 | 7.27 | uA | Ext, standby bench |
| Sequencer leakage | ff, 100 C, 1.95 V Liberty | | | 4.68 | uA | flow |
| **Wake** | SLEEP falling, BEN held high, CLK at 25 MHz | | | | | |
| Wake time | every bias current within 2% of its final value | 1.25 | 1.48 | 1.75 | us | Ext, wake bench |
| READY | after SLEEP falls, on the 80th rising CLK edge at 25 MHz | 3.16 | | 3.24 | us | Logic bench |
| Laser current before READY | | | 0 | 0 | mA | Ext, wake bench |
| Largest laser current during the wake | against the settled high level | 100.4 | 100.5 | 101.8 | % | Ext, wake bench |
| Burst-on from READY | first high half-period | 1.05 | 1.21 | 1.42 | ns | Ext, wake bench |
| **Calibration** | | | | | | |
| Mean monitor current error after a window | from codes 8 LSB high and low, 64 comparator periods | -0.55 | 0.20 / 0.21 | 0.21 | % | Ext, system bench |
| LOCKED after a window | as above | high | high | high | | Ext, system bench |
| Extinction ratio less 10 dB after a window | as above | -0.16 | -0.02 / -0.02 | 0.04 | dB | Ext, system bench |
| Mean monitor current error after a window | from bias 8 LSB high with modulation 8 LSB low, and the reverse, 64 comparator periods | -0.56 | 0.20 / 0.20 | 0.20 | % | Ext, system bench |
| LOCKED after a window | as above | high | high | high | | Ext, system bench |
| Extinction ratio less 10 dB after a window | as above | -0.16 | -0.02 / -0.02 | 0.04 | dB | Ext, system bench |
| Burst power after a window, against 4 mW | from codes 8 LSB high | -1.13 | -0.49 | -0.49 | % | Ext, system bench |
| Extinction ratio of the 100 MHz burst less 10 dB | after a window from codes 8 LSB high and low | -0.35 | -0.22 / -0.22 | -0.13 | dB | Ext, system bench |
| Static error of the mean monitor current | 3 sigma of 30 mismatch samples, tt | -1.53 | | 1.27 | % | Ext, offset bench |
| Extinction-ratio error from offsets | 3 sigma of 30 mismatch samples, tt | -0.19 | | 0.10 | dB | Ext, offset bench |
| Average power over temperature | -40 to 85 C, slope aged by 0 and 10%, largest deviation from 4 mW | | 0.024 | 0.035 | dB | Model |
| Extinction ratio over temperature | as above, largest deviation from 10 dB | | 0.35 | 0.37 | dB | Model |
| Model against transistors | mean monitor current at the model's locked codes | -0.09 | 0.16 | 0.32 | % | Model and Ext |
| Cold start, CAL rising to LOCKED | from codes 0/0, 63/63, 0/63 and 63/0, -40 to 85 C, aged by 0 and 10% | | 122.3 | 122.3 | comparator periods | Model |
| Mean monitor current error after a cold start | as above, largest magnitude | -0.68 | 0.42 | 0.53 | % | Model |
| Extinction ratio less 10 dB after a cold start | as above, largest magnitude | -0.34 | -0.27 | -0.23 | dB | Model |
| **Monitor TIA** | | | | | | |
| Loop phase margin | 2 pF photodiode | 69.1 | 75.5 | 82.7 | deg | Sch, tia bench |
| Closed-loop bandwidth | 2 pF photodiode | 52.1 | 58.2 | 58.2 | MHz | Sch, tia bench |
| Bias start-up | supplies ramped in 1 us, with the host's 10 uA flowing into IREF from the start, from 90% of the supplies to every bias current within 2% | 0.67 | 0.90 | 1.21 | us | Ext, startup bench |

The typical lock figures give both starts (8 LSB high / 8 LSB low, or the bias high with the
modulation low / the reverse). Min and max of a row are the
extremes over the corners, so a typical value can equal one of them. The rows marked Model records
come from `make model-records` at commit b41e6a5 (doc/runs/model_records.txt). They are the
model's DAC tables, which the model bench simulates through the output stages into the laser at
each corner.

### Data-to-light delay
An iToF system calibrates its phase offset against the delay from the data's differential zero
crossing to the laser current's 50% level. `make delay` took it from the burst bench at 100 MHz
on commit 6359089, whose circuits equal those of 6bc3d48 (doc/runs/delay.txt):

| Corner | Temperature (C) | Mean (ns) | Rising edge (ns) | Falling edge (ns) |
|---|---|---|---|---|
| tt | -40 | 0.721 | 0.747 | 0.695 |
| tt | 25 | 0.750 | 0.778 | 0.721 |
| tt | 85 | 0.772 | 0.802 | 0.742 |
| ss_cold | -40 | 0.868 | 0.910 | 0.826 |
| ff_hot | 85 | 0.688 | 0.707 | 0.669 |

At tt the delay moves by 0.4 ps/C. The rising edge is 0.04 to 0.08 ns slower than the falling one.

## Calibration

A window starts on a CAL rising edge seen while READY is high, with BEN high and CLK running. From
the second rising edge of CLK the sequencer drives the laser with a 12.5 MHz square wave (TXCAL
through the predriver) and makes decisions, each in three comparator periods: one data period is
integrated while CLK is low, the comparator strobes at its end, and the new code loads on the
next falling edge and settles for 40 ns. The extinction-ratio phase sets ERMODE, which swaps the
error on the data's low half, so the integrated error is the difference of the two light levels
from their references instead of their sum.

The decisions run in passes. The first pass of a window searches from the codes in use:

| Phase | Decisions | Moves |
|---|---|---|
| Average power | 7 | bias by 16, 8, 4, 2, 1, then a nearer-code choice |
| Extinction ratio | 6 | trades of one modulation step for two bias steps, by 8, 4, 2, 1, then a nearer-code choice |
| Final bias trim | 5 | bias by 4, 2, 1, then a nearer-code choice |

A nearer-code choice moves one more LSB (or trade) the way the last decision asks, integrates one
period at each of the two codes with the integrator held (HOLD) in the comparator period between
them, and keeps the code that the sign of the sum favours.

Every completed pass commits its codes and writes LOCKED and AT_LIMIT. LOCKED is set when the
ratio and trim phases each saw decisions of both signs and each nearer-code choice could move,
so both ended next to their targets. The power phase does not count, because the trim takes up
what it leaves. AT_LIMIT is set when the ratio or trim phase ended with a code held at 0 or 63
and would have moved further, so the target lies beyond a DAC.

| LOCKED | AT_LIMIT | After the last completed pass |
|---|---|---|
| 1 | 0 | on target; no further pass runs while CAL stays high |
| 0 | 1 | the laser needs more current than a DAC gives at this temperature and aging |
| 0 | 0 | off target, or no pass since reset |

While CAL stays high after a pass without LOCKED, a repeat pass starts from the committed codes.
It first sets the bias against the low light level alone, with TXCAL held low, and then the
modulation against the high level alone, with TXCAL held high and the bias unchanged. Far from the
lock point a decision over both levels saturates the TIA and the integrator, so its sign need not
be that of the summed error, while a decision with one level held through both halves has the
right sign however the chain clips. Short ratio and trim phases then end the pass as in the first one.

| Phase of a repeat pass | Decisions | Moves |
|---|---|---|
| Low level | 6 | bias by 32, 16, 8, 4, 2, 1 |
| High level | 6 | modulation by 32, 16, 8, 4, 2, 1 |
| Extinction ratio | 5 | trades by 4, 2, 1, then a nearer-code choice |
| Final bias trim | 5 | bias by 4, 2, 1, then a nearer-code choice |

| Event | Time after CAL rises |
|---|---|
| First code load | 4.5 to 5.5 comparator periods, by the phase of CAL to CLK |
| First pass commits | 55.5 to 56.5 comparator periods (56.25 periods, 2.25 us, in the system bench) |
| Repeat passes commit | 66 comparator periods after the pass before (122 and 188 periods) |
| CAL may fall | once LOCKED is high; the lock rows hold it for 64 periods |

The committed codes drive the DACs whenever no pass runs. A pass cut short by CAL falling or by
SLEEP commits nothing, so the codes and status of the last completed pass stay.

## Application notes

### Laser supply and dump load
The laser anode and the dump load return to one supply. OUT and OUTB must stay at or above 0.8 V
at the highest current in use, so the supply must exceed 0.8 V plus the laser's drop (the bench
laser drops 1.5 V at 1 mA and 25 C, plus 40 ohm of series resistance). The dump load should be
close to the laser's own impedance (the benches use 50 ohm to the laser supply) so that the
modulation stage's cascodes see the same swing on both sides.

### OUTB while BEN is low
With BEN low both tails flow in OUTB, so the laser supply still delivers the whole bias and
modulation current. At the lock point with modulation code 40 this is 9.9 mA (tt), or 33 mW from
a 3.3 V supply, of which 4.9 mW is in a 50 ohm dump. Keeping the mirrors running is what gives
the 1.5 ns burst-on. A host that idles for longer than the wake time parks the driver with SLEEP
instead.

### Parking the driver between frames
Raise SLEEP whenever the laser stays dark for longer than a few microseconds, for example
between frames. Every bias branch turns off, the output-stage mirror gates and VCASN are pulled
to VSS, and BIAS_CODE, MOD_CODE, LOCKED and AT_LIMIT are kept, so the next frame needs no new
calibration. With CLK and the data stopped, the standby current of the analog blocks from VDD,
VDDIO and the laser supply is at most 7.3 uA at the three corners (ff_hot), and the sequencer's
leakage adds at most 4.7 uA (ff, 100 C and 1.95 V), 12.0 uA in all. The host's 10 uA into IREF
flows on in standby, so that nothing on the IREF line recharges at wake.

Stop CLK and the data while SLEEP is high. With them running, the standby current fails the 20 uA
row at ff_hot.

To wake the driver, lower SLEEP with CLK running. The biases are within 2% of their final values
after at most 1.76 us, and READY rises on the 80th rising CLK edge after SLEEP falls (3.2 us
at 25 MHz). BEN may stay high through the wake: burst_ctl takes it only while READY is high, so
the laser stays dark and the first burst starts at READY, within 1.42 ns. A CAL held high
through standby starts no window. Take it low and raise it again after READY to calibrate.

### Cold start and recalibration
From codes up to 8 LSB from the lock point a window locks in its first pass, in the lock rows on
transistors (both codes 8 LSB high or low, and each 8 LSB off the other way) at every corner, and
in every such case of the logic bench. The model swept the laser from -40 to 85 C in 5 C steps
with one window per step, new and aged by 10%, and stayed within 0.035 dB of power and 0.37 dB of
extinction ratio.

From any other codes, hold CAL high until LOCKED rises. From both codes at 0 or 63, and from each
code at one end, at -40, 25 and 85 C, new and aged by 10%, the model locked by its second pass, at
most 122.3 comparator periods (4.9 us) after CAL rose, at every corner, with end states within
0.68% of mean monitor current and 0.34 dB of extinction ratio. A first pass and two repeat passes
take 188 periods (7.5 us). On transistors at tt, a cold start from codes 0/0 and from 63/63
locked in its second pass, 122.25 periods after CAL rose (doc/runs/acquire.txt). Loading
BIAS_INIT and MOD_INIT near the expected lock point (codes 38 and 41 at 25 C and tt) lets the
first pass lock.

After a pass with AT_LIMIT high, passes go on while CAL is high, and the light stays where the
code at the DAC's end puts it. The laser is then outside what the DACs can serve at that
temperature and aging.

## Layout

Both output stages are drawn in Magic from the PDK's device generators, with zero DRC errors and
an LVS match (signoff/mod_stage.toml and signoff/bias_stage.toml). The sequencer is placed and
routed by the stock OpenROAD flow for sky130hd (flow/).

| Block | Size (um) | Area (um2) | Notes |
|---|---|---|---|
| mod_stage | 559.1 x 133.0 | 74,383 | mostly the 100 pF on VCASN in two MIM banks |
| bias_stage | 34.2 x 57.0 | 1,949 | |
| sequencer | 126.0 x 125.1 | 15,765 | 873 cells after synthesis, 6,624 um2 of cells and taps at 50% of the core after floorplan, no routing or antenna violation, worst setup slack 1.45 ns (ss, 1.60 V, -40 C) and hold slack 0.10 ns (ff, 1.95 V, -40 C) with a 5% derate |

The output stages' pictures are made from `make layout` by `make layout-png`, and the
sequencer's from the GDS of the flow run in the CI run above.

![mod_stage layout](mod_stage_layout.png)

![bias_stage layout](bias_stage_layout.png)

![sequencer layout](sequencer_layout.png)

## Plots

The plots are made by `make plots` (scripts/plots.gp) from the run folders of the CI run above.

![Burst edges](burst_edges.png)

Laser current at the BEN edges at the three corners (burst bench, Ext).

![Calibration window](calibration_window.png)

Codes at each load and laser light through a calibration window at tt from codes 8 LSB high,
followed by the 100 MHz burst (system bench, Ext).

![Wake](wake.png)

VCASN from SLEEP falling, and the laser current around READY with BEN held high through the
wake, at the three corners (wake bench, Ext).

![Model over temperature](model_temperature.png)

Burst power and extinction ratio after the window at each temperature, for each corner's block
parameters, with a new laser and one aged by 10% (model bench, Model).
