# kohstep core extraction for simulation

# Extract capacitance only, one line a finger
crashbackups stop
drc off
gds read lna_core.gds
load lna_core
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
extract no resistance
extract do aliases
extract all
ext2spice -o lna_core.fingers.spice
puts "lna_core: extracted"
quit -noprompt
