# Flat extraction of one cell

# Read the cell that make names in CELL
drc off
set cell $::env(CELL)
path search [concat ../mag [path search]]
load $cell
select top cell

# Extract devices and every wiring capacitance
# cthresh 0 keeps the small coupling capacitors, so that the total matches
# what the layout holds.
extract path .
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -p . -o $cell.spice
quit -noprompt
