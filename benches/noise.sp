Hoist noise bench: input-referred noise in read mode
.include ../netlist/hoist_channel.spice
.include fixture.spice

* Read-mode starting point. From ngspice's junction start each op fell back to gmin
* stepping, about 2,700 iterations; from here it takes 12 to 35.
.include nodesets.spice

xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel

* bias direction, 0 unless the row sets it
.param dir = 0

Ven en_drive 0 {vdd_dig}
Vboost boost_drive 0 0
Vdir dir_drive 0 {dir * vdd_dig}
Vsig elem_p elem_sig dc 0 ac 1

.control
set num_threads=1

* Every node stays saved, because a save list leaves .noise without data.
* Single-frequency sweeps, because meas can't read a noise plot.

* contributors at 10 MHz
* sqrnoise keeps every density squared (V^2/Hz), so a generator with negative
* noise power stays negative in the file instead of turning into nan.
set sqrnoise
noise v(outp,outn) vsig lin 1 10e6 10e6 1
let vn_10meg_nv = sqrt(inoise_spectrum) * 1e9
echo "vn_10meg_nv = $&vn_10meg_nv"
set wr_singlescale
set wr_vecnames
wrdata noise_10meg.dat all
unset sqrnoise

noise v(outp,outn) vsig lin 1 500e3 500e3
let vn_500k_nv = inoise_spectrum * 1e9
echo "vn_500k_nv = $&vn_500k_nv"

* spectrum with every contributor, for the datasheet. A swept .noise leaves its
* integrated plot current, so the spectrum is the plot before it.
set sqrnoise
noise v(outp,outn) vsig dec 10 1e3 1e9 1
setplot previous
wrdata noise_sweep.dat all
.endc
.end
