# Output mirrors: full scale low, and starved at ss and 85 C

## Failure
With both codes at 63, BEN high, data high and OUT held at 1.5 V, the first cut sank 15.28 mA at
tt, 14.58 mA at ss_cold and 15.54 mA at ff_hot against 15.75 mA, and code 40 gave 7.49 mA of
modulation at ss_cold. At the crossed corners the dac bench (`signoff sim
signoff/duiker_beam_crossed.toml dac`, run on the first cut) gave 14.76 mA at ss_hot, 14.83 mA
at ff_hot_lowv and 14.86 mA at ss_cold_fastrc, and both full-scale rows missed there. The
whole circuit at ss_hot, started 8 LSB low, locked 6.7% low in mean power and 2.08 dB high in
extinction ratio (`make crossed`, doc/runs/crossed.txt).

## Cause
The two DACs were within 0.5% of their full scale. The loss was in the 1:100 and 1:50 output
mirrors, whose tails are L = 0.2 um devices at about 0.25 V of drain voltage, close to the edge
of saturation, where 10 mV of drain voltage moved the current by about 1%.
- The diode's drain sat under one narrow device (1 um, gate at VCASN) standing in for the
  steering device and the switch in series. At tt the diode drain sat 15 mV above the mod tail
  drain and 42 mV above the bias tail drain.
- The diode was one 13 um (or 8 um) finger against tail fingers of 10 um, so their current per
  um differed.
- At ss, 85 C and 1.62 V the 100 um switch dropped 0.26 V and the steering device 0.12 V at
  12.6 mA, and the tail drain fell to 0.12 V, deep in triode.

## Fix
- Every device on the on-state path is now an array of whole fingers of its replica: the tail of
  the diode's finger, and the steering device, switch and cascode of the replica stack under the
  diode. The replica's steering and switch gates sit at VDD, the level that drives the real
  gates, so mod_stage and bias_stage gained a VDD port.
- The mod steering device grew from 160 to 300 um and the switches from 100 to 250 um, the bias
  steering devices from 40 to 80 um. The last stages of the predriver taper and of the burst
  drivers grew with them.
- At ss, 85 C and 1.62 V the mod tail drain now sits at 0.33 V. The dac bench gives 15.79 mA at
  tt, 15.63 mA at ss_cold and 15.82 mA at ff_hot, and 15.62 to 15.87 mA at the four crossed
  corners (`signoff sim` of the dac bench on the schematic). Code 40 gives 7.89 to 7.95 mA of
  modulation in the burst bench at the three locked corners on the schematic, and 7.76 to 7.97 mA
  with both stages extracted (CI run of f78daf3). With both stages extracted, the
  whole circuit at ss_hot locked 0.84% and 0.65 dB low from 8 LSB low (`make crossed` at
  1b5cb9d), and 0.11% and 0.44 dB low once the sequencer's nearer-code choice was mended
  (`make crossed` at 133f6b0, doc/notes/nearer-code-switch.md).
