* Hoist bias filter: RC on a bias line, bypassed while boost is high

.subckt bias_filter vdd vss line gate ret boost_hv boost_hv_b length=2000 units=1 load=0

* length in um of 0p35 poly, about 1 Mohm for each 1000 um
XRfilt line gate vss sky130_fd_pr__res_high_po_0p35 l={length}

* 30 x 30 um units, 1.8 pF each, bottom plate on ret
XCfilt gate ret sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={units} mf={units}

* bypass pair
* 1 um of NMOS for every four units of capacitance it charges, at least 1 um: its own units and
* the load units of a second section behind it. Every line then settles in boost within about
* 80 ns, and the release kick stays at about 0.15 mV on the largest lines.
XMbypass_n gate boost_hv line vss sky130_fd_pr__nfet_g5v0d10v5 w={max(1,(units+load)/4)} l=0.5 nf=1 ad={0.29*max(1,(units+load)/4)} as={0.29*max(1,(units+load)/4)} pd={2*max(1,(units+load)/4)+0.58} ps={2*max(1,(units+load)/4)+0.58}
XMbypass_p gate boost_hv_b line vdd sky130_fd_pr__pfet_g5v0d10v5 w={2*max(1,(units+load)/4)} l=0.5 nf=1 ad={0.58*max(1,(units+load)/4)} as={0.58*max(1,(units+load)/4)} pd={4*max(1,(units+load)/4)+0.58} ps={4*max(1,(units+load)/4)+0.58}

.ends bias_filter
