# Hoist input stage core: extraction for simulation, fingers merged

# Each finger of the generators extracts as its own transistor, about 900 in the
# core, which made one wake run some thirteen times slower than the schematic.
# Parallel fingers of equal size merge into one device with m, and the Makefile
# then gives each mult = m so that its one mismatch draw has the sigma of the
# whole array.
cd build/layout/extract
gds read ../input_stage.gds
load input_stage

# Extracted hierarchically, the generator cells' devices put their well and gate
# capacitance on the substrate, not on the isolated p-well pockets around them.
flatten input_stage_flat
load input_stage_flat
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice hierarchy off
ext2spice format ngspice
ext2spice merge conservative
ext2spice cthresh 0
ext2spice -o input_stage.raw.spice
quit -noprompt
