# Merged-finger extraction
#
# Magic extracts every finger of the trim array as a device of its own, over 3,000 in all,
# which made every bench of the whole reference run past its time limit. This extraction
# merges parallel fingers of equal length into one instance with M, keeps every coupling
# capacitance and takes its port order from the schematic.

set cell $::env(CELL)

# Read the drawn cell and its port order
gds readonly true
gds read $::env(GDS)
load $cell
readspice $::env(SCHEMATIC)
select top cell

# Extract with parallel fingers merged
extract do local
extract all
ext2spice lvs
ext2spice merge aggressive
ext2spice cthresh 0
ext2spice -o $::env(NETLIST)
quit -noprompt
