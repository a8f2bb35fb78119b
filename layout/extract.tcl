# Capacitance-only extraction of one built GDS, finger by finger. The cell name comes from CELL.
# Magic's own merge is not used, because it sums ad and as of unequal fingers and still sets M.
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
ext2spice merge none
ext2spice -o $cell.pex.spice
quit -noprompt
