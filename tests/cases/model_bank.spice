* pp_bank excerpt for the model bench's diode search: two fingers of the vbn diode's top device
.subckt pp_bank iref code0 code1 code2 code3 bias_en pd vbn vbp vdd vss
X0 sc8 vbn sc9 vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X7 dn vbn sn1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X9 dn vpb vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X12 sn1 vbn dn vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X14 dn en vbn vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
.ends
.subckt pp_line xin x0 vbn vdd vss
X3 dn vbn x0 vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
.ends
