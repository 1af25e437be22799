Thermal noise of one res_high_po resistor against 4kTR
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* about 2.6 kohm of res_high_po, the kind that loads the input stage
Itest 0 out dc 1m ac 1
XRpoly out 0 0 sky130_fd_pr__res_high_po_1p41 l=10

.control
set num_threads=1
op
let r_poly_ohm = v(out) / 1m
echo "r_poly_ohm = $&r_poly_ohm"
noise v(out) itest lin 1 1e6 1e6
let vn_poly_nv = onoise_spectrum * 1e9
echo "vn_poly_nv = $&vn_poly_nv"
.endc
.end
