* pp_bank: reference, 4-bit PMOS steering bank and line bias

* Idle (bias_en low) cuts every branch and leaves vref, vpb, vbn and vbp floating on
* their gate capacitance, so the next slot only recovers the droop. Each diode is
* broken between drain and gate rather than at its source, so no switch drop sits in
* a mirror. pd overrides bias_en and parks vbn at vdd and vbp at vss.
* Junction areas follow the kit's single-finger rule: a = w*0.34u, p = 2*(w+0.34u).
.subckt pp_bank iref code0 code1 code2 code3 bias_en pd vbn vbp vdd vss

* control
Xpdb pdb pd vdd vss sg13g2_inv_1
Xbeb bias_enb bias_en vdd vss sg13g2_inv_1
Xen en bias_enb pd vdd vss sg13g2_nor2_1
Xenb enb en vdd vss sg13g2_inv_1
Xcb0 codeb0 code0 vdd vss sg13g2_inv_1
Xcb1 codeb1 code1 vdd vss sg13g2_inv_1
Xcb2 codeb2 code2 vdd vss sg13g2_inv_1
Xcb3 codeb3 code3 vdd vss sg13g2_inv_1
Xog0 outg0 code0 en vdd vss sg13g2_nand2_1
Xog1 outg1 code1 en vdd vss sg13g2_nand2_1
Xog2 outg2 code2 en vdd vss sg13g2_nand2_1
Xog3 outg3 code3 en vdd vss sg13g2_nand2_1
Xdg0 dumpg0 codeb0 en vdd vss sg13g2_nand2_1
Xdg1 dumpg1 codeb1 en vdd vss sg13g2_nand2_1
Xdg2 dumpg2 codeb2 en vdd vss sg13g2_nand2_1
Xdg3 dumpg3 codeb3 en vdd vss sg13g2_nand2_1

* reference diode, 10 uA at about 0.2 V overdrive, 8 um2 for matching
XMsi dref en iref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref dref vref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgr_n dref en vref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgr_p dref enb vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* full-scale copy into the PMOS bank diode (10 uA), for a fast vpb
XMnr dnr vref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnrs dpb en dnr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bank diode, ten units and 8% more, which trims the unit to 0.93 uA
* The units are 1u long, so vpb carries about 160 fF and settles in about 2 ns after
* each enable; at 2u it took over 30 ns and was still 1 mV off at launch.
* Sources of the diode and the units stay on vdd: a source switch lets the source
* collapse in idle, and the gate-source charge then drags vpb down by 0.5 V.
XMpb dpb vpb vdd vdd sg13_lv_pmos w=5.4u l=1u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
XMgb_n dpb en vpb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgb_p dpb enb vpb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* units of 1 uA: a base of 12, then 1, 2, 4 and 8
XMubase ubase vpb vdd vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMu0 u0 vpb vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMu1 u1 vpb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu2 u2 vpb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMu3 u3 vpb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering, to the vbn diode or dumped to vss, both open in idle
XMob dn enb ubase vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo0 dn outg0 u0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd0 vss dumpg0 u0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo1 dn outg1 u1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd1 vss dumpg1 u1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2 dn outg2 u2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2 vss dumpg2 u2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo3 dn outg3 u3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd3 vss dumpg3 u3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbn diode, 1/26 of a line starver (12u)
* The ratio puts code 8 of the high range near 5.3 GHz (typ), where the combiner
* still passes its pulses; see the design notes.
XMdn dn vbn vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
XMgn_n dn en vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgn_p dn enb vbn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbp branch, the same current into a diode of 1/26 of a PMOS starver (24u)
XMnb dnb vbn vss vss sg13_lv_nmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u
XMnbs dp en dnb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdp dp vbp vdd vdd sg13_lv_pmos w=0.94u l=0.13u ng=1 as=0.3196p ad=0.3196p ps=2.56u pd=2.56u
XMgp_n dp en vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgp_p dp enb vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down parking, starvers fully on and mirrors at their rails
XMpkn vbn pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpkp vbp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpkr vref pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpkb vpb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends pp_bank
