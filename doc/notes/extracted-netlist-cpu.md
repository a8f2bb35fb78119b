# Extracted output stages: ten times the CPU

## Failure
With the two output stages taken from Magic's extraction, the burst bench at tt took 92 s of
CPU against 10 s on the schematics (`signoff sim signoff/duiker_beam.toml burst --corner tt`).
The system bench, five to six runs of about 2.5 CPU minutes each on the schematics, would have
grown past the CI time on its own.

## Cause
Magic extracts every finger as its own transistor, 704 devices in mod_stage. It also puts the
whole junction area of a shared diffusion on one finger and none on the others. Its own merge
(`ext2spice merge`) copies the ad and as of one finger to all M copies, which gave the OUT
cascode 100 times its drain area.

## Fix
`make layout` extracts each block with Magic finger by finger (layout/extract.tcl), and
scripts/merge_fingers.tcl then merges fingers that share model, terminals in the same order, w
and l into one instance with m equal to the finger count and the mean ad, as, pd and ps, so the
junction totals stay Magic's. The configurations take that netlist through their `extracted`
key, and signoff matches it against the schematic and checks its capacitance against its own
extraction. mod_stage fell to 22 instances, and the burst bench at tt to 20 s with burst-on
within 0.03 ns of the unmerged netlist. One system run at tt from codes 8 LSB high took 158 s
of CPU.

Merged fingers share one mismatch draw, so a mismatch run sees the mirror ratio of an extracted
stage with about the spread of a single finger, which is pessimistic. The mismatch rows that
use these blocks (the DAC carry steps and the static error) do not depend on that ratio to
first order.
