* Read-mode nodesets of the small-signal benches, both bias directions
* Written by tools/nodesets.py (make nodesets) from the op seed bench at slow_cold; do not edit.
* netlist digest: f359829debe6379d0c469daf858b1b0294ea06ff773d907f11899c3fdc1bd9f0
.nodeset v(vdd_supply)={dir > 0.5 ? 3 : 3}
.nodeset v(boost)={dir > 0.5 ? 0 : 0}
.nodeset v(boost_drive)={dir > 0.5 ? 0 : 0}
.nodeset v(dir)={dir > 0.5 ? 1.6 : 0}
.nodeset v(dir_drive)={dir > 0.5 ? 1.6 : 0}
.nodeset v(elem_n)={dir > 0.5 ? 0.91414 : 0.70239}
.nodeset v(elem_p)={dir > 0.5 ? 0.70239 : 0.91414}
.nodeset v(elem_sig)={dir > 0.5 ? 0.70239 : 0.91414}
.nodeset v(en)={dir > 0.5 ? 1.6 : 1.6}
.nodeset v(en_drive)={dir > 0.5 ? 1.6 : 1.6}
.nodeset v(flex_n)={dir > 0.5 ? 0.91414 : 0.70239}
.nodeset v(flex_p)={dir > 0.5 ? 0.70239 : 0.91414}
.nodeset v(inn)={dir > 0.5 ? 0.91685 : 0.69968}
.nodeset v(inp)={dir > 0.5 ? 0.69968 : 0.91685}
.nodeset v(iref)={dir > 0.5 ? 1.1379 : 1.1379}
.nodeset v(iref_supply)={dir > 0.5 ? 3.3 : 3.3}
.nodeset v(mid)={dir > 0.5 ? 0.80826 : 0.80826}
.nodeset v(outn)={dir > 0.5 ? 2.3274 : 2.3271}
.nodeset v(outp)={dir > 0.5 ? 2.3271 : 2.3274}
.nodeset v(vccd)={dir > 0.5 ? 1.6 : 1.6}
.nodeset v(vccd_supply)={dir > 0.5 ? 1.6 : 1.6}
.nodeset v(vdd)={dir > 0.5 ? 2.9983 : 2.9983}
.nodeset v(vss)={dir > 0.5 ? 0.0016683 : 0.0016683}
.nodeset v(xchan.boost_hv)={dir > 0.5 ? 0.0016683 : 0.0016683}
.nodeset v(xchan.boost_hv_b)={dir > 0.5 ? 2.9983 : 2.9983}
.nodeset v(xchan.dir_hv)={dir > 0.5 ? 2.9983 : 0.0016683}
.nodeset v(xchan.dir_hv_b)={dir > 0.5 ? 0.0016683 : 2.9983}
.nodeset v(xchan.en_hv)={dir > 0.5 ? 2.9983 : 2.9983}
.nodeset v(xchan.en_hv_b)={dir > 0.5 ? 0.0016683 : 0.0016683}
.nodeset v(xchan.g1)={dir > 0.5 ? 1.6521 : 1.8698}
.nodeset v(xchan.g2)={dir > 0.5 ? 1.8698 : 1.6521}
.nodeset v(xchan.ibn_eb)={dir > 0.5 ? 1.055 : 1.055}
.nodeset v(xchan.ibn_is)={dir > 0.5 ? 1.1477 : 1.1477}
.nodeset v(xchan.ibn_ota)={dir > 0.5 ? 0.75857 : 0.75857}
.nodeset v(xchan.ibn_ss)={dir > 0.5 ? 0.76572 : 0.76572}
.nodeset v(xchan.ibp_eb)={dir > 0.5 ? 1.2673 : 1.2673}
.nodeset v(xchan.ibp_is)={dir > 0.5 ? 1.5917 : 1.5917}
.nodeset v(xchan.inject_casc_gate)={dir > 0.5 ? 0.37153 : 0.37153}
.nodeset v(xchan.inject_gate)={dir > 0.5 ? 0.94063 : 0.94063}
.nodeset v(xchan.pair_casc_gate_n)={dir > 0.5 ? 2.259 : 2.0466}
.nodeset v(xchan.pair_casc_gate_p)={dir > 0.5 ? 2.0466 : 2.259}
.nodeset v(xchan.sink_casc_gate)={dir > 0.5 ? 1.5932 : 1.5932}
.nodeset v(xchan.sink_gate)={dir > 0.5 ? 1.1698 : 1.1698}
.nodeset v(xchan.vcm)={dir > 0.5 ? 1.7633 : 1.7633}
.nodeset v(xchan.x)={dir > 0.5 ? 2.4416 : 2.4417}
.nodeset v(xchan.xbias.pref)={dir > 0.5 ? 1.6141 : 1.6141}
.nodeset v(xchan.xelement.bottom_bias)={dir > 0.5 ? 1.2734 : 1.2734}
.nodeset v(xchan.xelement.bottom_casc)={dir > 0.5 ? 1.61 : 1.61}
.nodeset v(xchan.xelement.bottom_casc_leg)={dir > 0.5 ? 2.5348 : 2.5348}
.nodeset v(xchan.xelement.bottom_casc_source)={dir > 0.5 ? 0.47326 : 0.47326}
.nodeset v(xchan.xelement.bottom_leg)={dir > 0.5 ? 2.5281 : 2.5281}
.nodeset v(xchan.xelement.bottom_n_casc_gate)={dir > 0.5 ? 0.0085279 : 1.61}
.nodeset v(xchan.xelement.bottom_n_gate)={dir > 0.5 ? 0.0052859 : 1.2734}
.nodeset v(xchan.xelement.bottom_n_mid)={dir > 0.5 ? 0.030225 : 0.43874}
.nodeset v(xchan.xelement.bottom_n_source)={dir > 0.5 ? 0.0016683 : 0.21108}
.nodeset v(xchan.xelement.bottom_p_casc_gate)={dir > 0.5 ? 1.61 : 0.0085279}
.nodeset v(xchan.xelement.bottom_p_gate)={dir > 0.5 ? 1.2734 : 0.0052859}
.nodeset v(xchan.xelement.bottom_p_mid)={dir > 0.5 ? 0.43874 : 0.030225}
.nodeset v(xchan.xelement.bottom_p_source)={dir > 0.5 ? 0.21108 : 0.0016683}
.nodeset v(xchan.xelement.bottom_rep_mid)={dir > 0.5 ? 0.46525 : 0.46525}
.nodeset v(xchan.xelement.bottom_rep_source)={dir > 0.5 ? 0.21343 : 0.21343}
.nodeset v(xchan.xelement.ref_mid)={dir > 0.5 ? 2.5351 : 2.5351}
.nodeset v(xchan.xelement.ref_p)={dir > 0.5 ? 1.5828 : 1.5828}
.nodeset v(xchan.xelement.sel_boost0)={dir > 0.5 ? 0.0016683 : 0.0016683}
.nodeset v(xchan.xelement.sel_boost0_b)={dir > 0.5 ? 2.9983 : 2.9983}
.nodeset v(xchan.xelement.sel_boost0_mid)={dir > 0.5 ? 2.9982 : 0.96622}
.nodeset v(xchan.xelement.sel_boost1)={dir > 0.5 ? 0.0016683 : 0.0016683}
.nodeset v(xchan.xelement.sel_boost1_b)={dir > 0.5 ? 2.9983 : 2.9983}
.nodeset v(xchan.xelement.sel_boost1_mid)={dir > 0.5 ? 0.96715 : 2.9982}
.nodeset v(xchan.xelement.sel_on0)={dir > 0.5 ? 0.0016683 : 2.9983}
.nodeset v(xchan.xelement.sel_on0_b)={dir > 0.5 ? 2.9983 : 0.0016683}
.nodeset v(xchan.xelement.sel_on0_mid)={dir > 0.5 ? 2.9983 : 2.9983}
.nodeset v(xchan.xelement.sel_on1)={dir > 0.5 ? 2.9983 : 0.0016683}
.nodeset v(xchan.xelement.sel_on1_b)={dir > 0.5 ? 0.0016683 : 2.9983}
.nodeset v(xchan.xelement.sel_on1_mid)={dir > 0.5 ? 2.9983 : 2.9983}
.nodeset v(xchan.xelement.top_bias)={dir > 0.5 ? 0.73392 : 0.73392}
.nodeset v(xchan.xelement.top_casc)={dir > 0.5 ? 0.18046 : 0.18046}
.nodeset v(xchan.xelement.top_casc_source)={dir > 0.5 ? 1.6775 : 1.6775}
.nodeset v(xchan.xelement.top_n_casc_gate)={dir > 0.5 ? 0.18047 : 2.9932}
.nodeset v(xchan.xelement.top_n_gate)={dir > 0.5 ? 0.73393 : 2.9929}
.nodeset v(xchan.xelement.top_n_gate_mid)={dir > 0.5 ? 0.73393 : 2.2394}
.nodeset v(xchan.xelement.top_n_mid)={dir > 0.5 ? 1.7218 : 1.8497}
.nodeset v(xchan.xelement.top_n_source)={dir > 0.5 ? 2.4773 : 2.9983}
.nodeset v(xchan.xelement.top_p_casc_gate)={dir > 0.5 ? 2.9932 : 0.18047}
.nodeset v(xchan.xelement.top_p_gate)={dir > 0.5 ? 2.9929 : 0.73393}
.nodeset v(xchan.xelement.top_p_gate_mid)={dir > 0.5 ? 2.2394 : 0.73393}
.nodeset v(xchan.xelement.top_p_mid)={dir > 0.5 ? 1.8497 : 1.7218}
.nodeset v(xchan.xelement.top_p_source)={dir > 0.5 ? 2.9983 : 2.4773}
.nodeset v(xchan.xelement.top_rep_mid)={dir > 0.5 ? 1.7205 : 1.7205}
.nodeset v(xchan.xelement.top_rep_source)={dir > 0.5 ? 2.4808 : 2.4808}
.nodeset v(xchan.xelement.xfilt_bottom_n.xrfilt.x0.rb)={dir > 0.5 ? 1.2721 : 1.2734}
.nodeset v(xchan.xelement.xfilt_bottom_n_casc.xrfilt.x0.rb)={dir > 0.5 ? 1.6077 : 1.61}
.nodeset v(xchan.xelement.xfilt_bottom_p.xrfilt.x0.rb)={dir > 0.5 ? 1.2734 : 1.2721}
.nodeset v(xchan.xelement.xfilt_bottom_p_casc.xrfilt.x0.rb)={dir > 0.5 ? 1.61 : 1.6077}
.nodeset v(xchan.xelement.xfilt_top_n.xrfilt.x0.rb)={dir > 0.5 ? 0.73393 : 2.2405}
.nodeset v(xchan.xelement.xfilt_top_n_casc.xrfilt.x0.rb)={dir > 0.5 ? 0.18046 : 0.18149}
.nodeset v(xchan.xelement.xfilt_top_n_first.xrfilt.x0.rb)={dir > 0.5 ? 0.73392 : 0.73502}
.nodeset v(xchan.xelement.xfilt_top_p.xrfilt.x0.rb)={dir > 0.5 ? 2.2405 : 0.73393}
.nodeset v(xchan.xelement.xfilt_top_p_casc.xrfilt.x0.rb)={dir > 0.5 ? 0.18149 : 0.18046}
.nodeset v(xchan.xelement.xfilt_top_p_first.xrfilt.x0.rb)={dir > 0.5 ? 0.73502 : 0.73392}
.nodeset v(xchan.xelement.xrcasc_bottom.x0.rb)={dir > 0.5 ? 0.42507 : 0.42507}
.nodeset v(xchan.xelement.xrcasc_top.x0.rb)={dir > 0.5 ? 2.9549 : 2.9549}
.nodeset v(xchan.xelement.xrref_p.x0.rb)={dir > 0.5 ? 1.5783 : 1.5783}
.nodeset v(xchan.xelement.xrrep_bottom.x0.rb)={dir > 0.5 ? 0.15998 : 0.15998}
.nodeset v(xchan.xelement.xrrep_top.x0.rb)={dir > 0.5 ? 2.9442 : 2.9442}
.nodeset v(xchan.xelement.xrs_bottom_n1.x0.rb)={dir > 0.5 ? 0.0016683 : 0.12067}
.nodeset v(xchan.xelement.xrs_bottom_n2.x0.rb)={dir > 0.5 ? 0.0016683 : 0.12067}
.nodeset v(xchan.xelement.xrs_bottom_n3.x0.rb)={dir > 0.5 ? 0.0016683 : 0.12067}
.nodeset v(xchan.xelement.xrs_bottom_n4.x0.rb)={dir > 0.5 ? 0.0016683 : 0.12067}
.nodeset v(xchan.xelement.xrs_bottom_p1.x0.rb)={dir > 0.5 ? 0.12067 : 0.0016683}
.nodeset v(xchan.xelement.xrs_bottom_p2.x0.rb)={dir > 0.5 ? 0.12067 : 0.0016683}
.nodeset v(xchan.xelement.xrs_bottom_p3.x0.rb)={dir > 0.5 ? 0.12067 : 0.0016683}
.nodeset v(xchan.xelement.xrs_bottom_p4.x0.rb)={dir > 0.5 ? 0.12067 : 0.0016683}
.nodeset v(xchan.xelement.xrs_top_n1.x0.rb)={dir > 0.5 ? 2.9094 : 2.9983}
.nodeset v(xchan.xelement.xrs_top_n2.x0.rb)={dir > 0.5 ? 2.9094 : 2.9983}
.nodeset v(xchan.xelement.xrs_top_n3.x0.rb)={dir > 0.5 ? 2.9094 : 2.9983}
.nodeset v(xchan.xelement.xrs_top_n4.x0.rb)={dir > 0.5 ? 2.9094 : 2.9983}
.nodeset v(xchan.xelement.xrs_top_p1.x0.rb)={dir > 0.5 ? 2.9983 : 2.9094}
.nodeset v(xchan.xelement.xrs_top_p2.x0.rb)={dir > 0.5 ? 2.9983 : 2.9094}
.nodeset v(xchan.xelement.xrs_top_p3.x0.rb)={dir > 0.5 ? 2.9983 : 2.9094}
.nodeset v(xchan.xelement.xrs_top_p4.x0.rb)={dir > 0.5 ? 2.9983 : 2.9094}
.nodeset v(xchan.xinput_bias.inject_bias)={dir > 0.5 ? 0.94062 : 0.94062}
.nodeset v(xchan.xinput_bias.inject_casc)={dir > 0.5 ? 0.37152 : 0.37152}
.nodeset v(xchan.xinput_bias.inject_casc_source)={dir > 0.5 ? 1.8786 : 1.8786}
.nodeset v(xchan.xinput_bias.inject_rep_mid)={dir > 0.5 ? 1.8954 : 1.8954}
.nodeset v(xchan.xinput_bias.inject_rep_source)={dir > 0.5 ? 2.431 : 2.431}
.nodeset v(xchan.xinput_bias.pair_casc_n)={dir > 0.5 ? 2.259 : 2.0466}
.nodeset v(xchan.xinput_bias.pair_casc_p)={dir > 0.5 ? 2.0466 : 2.259}
.nodeset v(xchan.xinput_bias.pair_casc_source_n)={dir > 0.5 ? 1.2387 : 1.0253}
.nodeset v(xchan.xinput_bias.pair_casc_source_p)={dir > 0.5 ? 1.0253 : 1.2387}
.nodeset v(xchan.xinput_bias.sink_bias)={dir > 0.5 ? 1.1698 : 1.1698}
.nodeset v(xchan.xinput_bias.sink_casc)={dir > 0.5 ? 1.5932 : 1.5932}
.nodeset v(xchan.xinput_bias.sink_casc_source)={dir > 0.5 ? 0.48168 : 0.48168}
.nodeset v(xchan.xinput_bias.sink_rep_mid)={dir > 0.5 ? 0.46813 : 0.46813}
.nodeset v(xchan.xinput_bias.sink_rep_source)={dir > 0.5 ? 0.14938 : 0.14938}
.nodeset v(xchan.xinput_bias.xfilt_inject.xrfilt.x0.rb)={dir > 0.5 ? 0.94062 : 0.94062}
.nodeset v(xchan.xinput_bias.xfilt_inject_casc_gate.xrfilt.x0.rb)={dir > 0.5 ? 0.37152 : 0.37152}
.nodeset v(xchan.xinput_bias.xfilt_pair_casc_gate_n.xrfilt.x0.rb)={dir > 0.5 ? 2.259 : 2.0466}
.nodeset v(xchan.xinput_bias.xfilt_pair_casc_gate_p.xrfilt.x0.rb)={dir > 0.5 ? 2.0466 : 2.259}
.nodeset v(xchan.xinput_bias.xfilt_sink.xrfilt.x0.rb)={dir > 0.5 ? 1.1698 : 1.1698}
.nodeset v(xchan.xinput_bias.xfilt_sink_casc_gate.xrfilt.x0.rb)={dir > 0.5 ? 1.5932 : 1.5932}
.nodeset v(xchan.xinput_bias.xrcasc_inject.x0.rb)={dir > 0.5 ? 2.9864 : 2.9864}
.nodeset v(xchan.xinput_bias.xrcasc_pair_n.x0.rb)={dir > 0.5 ? 1.2269 : 1.0134}
.nodeset v(xchan.xinput_bias.xrcasc_pair_p.x0.rb)={dir > 0.5 ? 1.0134 : 1.2269}
.nodeset v(xchan.xinput_bias.xrcasc_sink.x0.rb)={dir > 0.5 ? 0.43263 : 0.43263}
.nodeset v(xchan.xinput_bias.xrrep_inject.x0.rb)={dir > 0.5 ? 2.9784 : 2.9784}
.nodeset v(xchan.xinput_bias.xrrep_sink.x0.rb)={dir > 0.5 ? 0.1089 : 0.1089}
.nodeset v(xchan.xmid.amp)={dir > 0.5 ? 1.2085 : 1.2085}
.nodeset v(xchan.xmid.vcm_bias)={dir > 0.5 ? 1.7633 : 1.7633}
.nodeset v(xchan.xmid.vcm_source)={dir > 0.5 ? 0.83812 : 0.83812}
.nodeset v(xchan.xmid.xcore.a)={dir > 0.5 ? 0.76776 : 0.76776}
.nodeset v(xchan.xmid.xcore.b)={dir > 0.5 ? 0.76761 : 0.76761}
.nodeset v(xchan.xmid.xcore.comp)={dir > 0.5 ? 1.2085 : 1.2085}
.nodeset v(xchan.xmid.xcore.e2)={dir > 0.5 ? 0.71706 : 0.71706}
.nodeset v(xchan.xmid.xcore.la)={dir > 0.5 ? 1.1509 : 1.1509}
.nodeset v(xchan.xmid.xcore.pg)={dir > 0.5 ? 1.3352 : 1.3352}
.nodeset v(xchan.xmid.xcore.s)={dir > 0.5 ? 1.8106 : 1.8106}
.nodeset v(xchan.xmid.xcore.st)={dir > 0.5 ? 0.047348 : 0.047348}
.nodeset v(xchan.xmid.xcore.tail)={dir > 0.5 ? 1.9387 : 1.9387}
.nodeset v(xchan.xmid.xcore.tail_top)={dir > 0.5 ? 2.9727 : 2.9727}
.nodeset v(xchan.xmid.xcore.xr0.x0.rb)={dir > 0.5 ? 0.76672 : 0.76672}
.nodeset v(xchan.xmid.xcore.xr1a.x0.rb)={dir > 0.5 ? 0.76642 : 0.76642}
.nodeset v(xchan.xmid.xcore.xr1b.x0.rb)={dir > 0.5 ? 0.76623 : 0.76623}
.nodeset v(xchan.xmid.xcore.xrs.x0.rb)={dir > 0.5 ? 1.8097 : 1.8097}
.nodeset v(xchan.xmid.xcore.xrtail.x0.rb)={dir > 0.5 ? 2.9675 : 2.9675}
.nodeset v(xchan.xmid.xcore.xrz.x0.rb)={dir > 0.5 ? 1.2085 : 1.2085}
.nodeset v(xchan.xmid.xfilt_vcm.xrfilt.x0.rb)={dir > 0.5 ? 1.7633 : 1.7633}
.nodeset v(xchan.xmid.xrvcm.x0.rb)={dir > 0.5 ? 0.82921 : 0.82921}
.nodeset v(xchan.xsecond.nbias)={dir > 0.5 ? 1.258 : 1.258}
.nodeset v(xchan.xsecond.pbias)={dir > 0.5 ? 1.7267 : 1.7267}
.nodeset v(xchan.xsecond.sx)={dir > 0.5 ? 1.273 : 1.273}
.nodeset v(xchan.xsecond.sy)={dir > 0.5 ? 1.273 : 1.273}
.nodeset v(xchan.xsecond.tail)={dir > 0.5 ? 1.1912 : 1.1912}
.nodeset v(xchan.xsecond.wsrc)={dir > 0.5 ? 0.081981 : 0.081981}
.nodeset v(xchan.xsecond.xre1.x0.rb)={dir > 0.5 ? 1.2436 : 1.2436}
.nodeset v(xchan.xsecond.xre2.x0.rb)={dir > 0.5 ? 1.2436 : 1.2436}
.nodeset v(xchan.xsecond.xre3.x0.rb)={dir > 0.5 ? 1.2436 : 1.2436}
.nodeset v(xchan.xsecond.xre4.x0.rb)={dir > 0.5 ? 1.2436 : 1.2436}
.nodeset v(xchan.xsecond.xrl1.x0.rb)={dir > 0.5 ? 2.9455 : 2.9455}
.nodeset v(xchan.xsecond.xrl2.x0.rb)={dir > 0.5 ? 2.9455 : 2.9455}
.nodeset v(xchan.xsecond.xrw.x0.rb)={dir > 0.5 ? 0.078113 : 0.078113}
.nodeset v(xchan.xservo.cmfb_low1)={dir > 0.5 ? 0.63118 : 0.63157}
.nodeset v(xchan.xservo.cmfb_low2)={dir > 0.5 ? 0.63157 : 0.63118}
.nodeset v(xchan.xservo.cmfb_tail1)={dir > 0.5 ? 1.1365 : 1.2451}
.nodeset v(xchan.xservo.cmfb_tail2)={dir > 0.5 ? 1.2451 : 1.1365}
.nodeset v(xchan.xservo.fold1)={dir > 0.5 ? 2.8042 : 2.8051}
.nodeset v(xchan.xservo.fold2)={dir > 0.5 ? 2.8051 : 2.8042}
.nodeset v(xchan.xservo.fold_rep)={dir > 0.5 ? 2.8063 : 2.8063}
.nodeset v(xchan.xservo.ibn_glide)={dir > 0.5 ? 0.75856 : 0.75856}
.nodeset v(xchan.xservo.nbias)={dir > 0.5 ? 0.63568 : 0.63568}
.nodeset v(xchan.xservo.ncas)={dir > 0.5 ? 1.4695 : 1.4695}
.nodeset v(xchan.xservo.ncas_mid)={dir > 0.5 ? 0.63365 : 0.63365}
.nodeset v(xchan.xservo.pcas)={dir > 0.5 ? 1.8456 : 1.8456}
.nodeset v(xchan.xservo.pcas_tap_gate)={dir > 0.5 ? 0.75857 : 0.75857}
.nodeset v(xchan.xservo.pfold)={dir > 0.5 ? 2.1286 : 2.1286}
.nodeset v(xchan.xservo.read_tap)={dir > 0.5 ? 0.75543 : 0.75543}
.nodeset v(xchan.xservo.sink1)={dir > 0.5 ? 0.6327 : 0.63321}
.nodeset v(xchan.xservo.sink2)={dir > 0.5 ? 0.63321 : 0.6327}
.nodeset v(xchan.xservo.tail)={dir > 0.5 ? 1.3882 : 1.3882}
.nodeset v(xchan.xservo.tail_low)={dir > 0.5 ? 0.63201 : 0.63201}
.nodeset v(xchan.xservo.tp_ref)={dir > 0.5 ? 1.9568 : 1.9568}
.nodeset v(xchan.xservo.xrglide.x0.rb)={dir > 0.5 ? 0.75857 : 0.75857}
.nodeset v(xchan.xshift_boost.drv)={dir > 0.5 ? 0.0016683 : 0.0016683}
.nodeset v(xchan.xshift_boost.drv_b)={dir > 0.5 ? 2.9983 : 2.9983}
.nodeset v(xchan.xshift_boost.in_b)={dir > 0.5 ? 1.6 : 1.6}
.nodeset v(xchan.xshift_boost.lat)={dir > 0.5 ? 0.0016683 : 0.0016683}
.nodeset v(xchan.xshift_boost.lat_b)={dir > 0.5 ? 2.9983 : 2.9983}
.nodeset v(xchan.xshift_dir.drv)={dir > 0.5 ? 2.9983 : 0.0016683}
.nodeset v(xchan.xshift_dir.drv_b)={dir > 0.5 ? 0.0016683 : 2.9983}
.nodeset v(xchan.xshift_dir.in_b)={dir > 0.5 ? 0.0016683 : 1.6}
.nodeset v(xchan.xshift_dir.lat)={dir > 0.5 ? 2.9983 : 0.0016683}
.nodeset v(xchan.xshift_dir.lat_b)={dir > 0.5 ? 0.0016683 : 2.9983}
.nodeset v(xchan.xshift_en.drv)={dir > 0.5 ? 2.9983 : 2.9983}
.nodeset v(xchan.xshift_en.drv_b)={dir > 0.5 ? 0.0016683 : 0.0016683}
.nodeset v(xchan.xshift_en.in_b)={dir > 0.5 ? 0.0016683 : 0.0016683}
.nodeset v(xchan.xshift_en.lat)={dir > 0.5 ? 2.9983 : 2.9983}
.nodeset v(xchan.xshift_en.lat_b)={dir > 0.5 ? 0.0016683 : 0.0016683}
.nodeset v(xchan.y)={dir > 0.5 ? 2.4417 : 2.4416}
