Hoist model bench: loop capacitors of the servo
* values.spice holds the servo's MIM capacitors with a plate on g1 or g2, their other plates grounded
.include values.spice

Vg1 g1 0 dc 0 ac 0
Vg2 g2 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential drive
alter vg1 acmag = 0.5
alter vg2 acmag = 0.5
alter vg2 acphase = 180
ac lin 1 $&f_cap $&f_cap
let c_loop = -imag(i(vg1)) / (2 * pi * real(frequency))
wrdata loop.dat c_loop

* common drive
alter vg2 acphase = 0
alter vg1 acmag = 1
alter vg2 acmag = 1
ac lin 1 $&f_cap $&f_cap
let c_common = -imag(i(vg1)) / (2 * pi * real(frequency))
wrdata common.dat c_common
.endc
.end
