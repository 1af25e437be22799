# Hoist input stage core: extraction with wire resistance, for one-off runs

# The resistor network gives every finger its own terminal nodes, so nothing is
# left in parallel and each finger stays its own transistor.
cd build/layout/rc
gds read ../input_stage.gds
load input_stage
flatten input_stage_flat
load input_stage_flat
select top cell
cellname delete input_stage
cellname rename input_stage_flat input_stage
load input_stage
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all
ext2sim labels on
ext2sim

# Local interconnect, tap diffusion and n-well are left out of the network. The li
# runs are short and contacted to metal1 along their length, and the taps and wells
# only parallel the metal1 of the rings. With them in, the network had 168,000
# resistors against 9,200 without, and an ac run had not passed its operating point
# after 7 minutes of CPU.
extresist tolerance 100
extresist skip li
extresist skip mvpsd
extresist skip mvnsd
extresist skip psd
extresist skip nwell
extresist all

ext2spice hierarchy off
ext2spice format ngspice
ext2spice lvs
ext2spice cthresh 0.1
ext2spice extresist on
ext2spice -o input_stage.raw.spice
quit -noprompt
