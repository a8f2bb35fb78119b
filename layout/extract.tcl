crashbackups stop
drc off
set cell $::env(CELL)
gds read $cell.gds
load $cell
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
# Magic's own merge gives all M copies the ad and as of one finger, which is 100 times too much
# where that finger carries a shared diffusion's whole area, so scripts/merge_fingers.tcl merges
# the fingers afterwards.
ext2spice merge none
ext2spice -o $cell.pex.spice
quit -noprompt
