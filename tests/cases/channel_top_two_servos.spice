* small channel top with two servo instances
.subckt hoist_channel vdd vccd vss iref en boost inp inn outp outn
xinput vdd vss inp inn g1 g2 x y vcm ibn_is ibp_is en_hv en_hv_b boost_hv boost_hv_b input_stage
xservo vdd vss x y g1 g2 g1 g2 vcm ibn_ota en_hv en_hv_b boost_hv boost_hv_b servo_ota
xservo2 vdd vss x y g1 g2 g1 g2 vcm ibn_ota en_hv en_hv_b boost_hv boost_hv_b servo_ota
.ends
