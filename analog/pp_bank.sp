* pp_bank: reference, 4-bit PMOS steering bank and stacked bias diodes

* Idle (bias_en low) opens the iref path and every branch and breaks each diode between
* drain and gate, so vref, vpb, vbn and vbp hold on their gate capacitance. pd parks vbn
* at vss and vbp at vdd, which turns every starver off.

* Fingers stay near 4u. In the kit's model a single 40u x 2u PMOS finger carried
* less current than a 16u one, so wide long fingers are not trusted.

* Matching at typ, code 8 (sigma of the current, gm/I from the operating point):
*   reference pair, 16u x 8u each: 3.9 mV um x sqrt(2/128 um2) = 0.49 mV, x 10.5/V = 0.51%
*   bank diode 16.3u x 1u against 24 units of 1u x 1u: 2.2 x sqrt(1/16.3 + 1/24) = 0.71 mV,
*   x 10.7/V (gm/I as measured at 2u long, not measured again at 1u) = 0.76%
*   vbn stack, 16 x 16u x 0.13u = 33 um2: 0.68 mV, x 10.5/V at the starver = 0.71%
*   copy stack, the same area: 0.68 mV, x 13/V = 0.88%, PMOS side only
*   vbp stack, 16 x 24u x 0.13u = 50 um2: 0.31 mV, x 8.9/V = 0.28%, PMOS side only
* The common part (1.2%) moves fc by 0.54 of its size at code 8 (k/I over the cell delay),
* 0.63%, and the PMOS side (0.9%) moves half the period, 0.25%. Each cell's starver (2.7 mV
* NMOS, 1.25 mV PMOS) averages over 24 cells to 0.23%. About 0.7% of fc in all, against
* the 3% row, so the bank's units are short for speed rather than long for matching.
.subckt pp_bank iref code0 code1 code2 code3 bias_en pd vbn vbp vdd vss

* enables
Xpdb pdb pd vdd vss sg13g2_inv_1
Xbiasb bias_enb bias_en vdd vss sg13g2_inv_1
Xen en bias_enb pd vdd vss sg13g2_nor2_1
Xenb enb en vdd vss sg13g2_inv_1
Xsel0 selb0 code0 en vdd vss sg13g2_nand2_1
Xsel1 selb1 code1 en vdd vss sg13g2_nand2_1
Xsel2 selb2 code2 en vdd vss sg13g2_nand2_1
Xsel3 selb3 code3 en vdd vss sg13g2_nand2_1

* reference, 10 uA, long for matching and a low drain-voltage drift
XMrefsw iref en dref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref dref vref vss vss sg13_lv_nmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMrefn dref tg vref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrefp dref tgb vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pin absorber
* In idle the source pulls iref and its wire to vdd, and at c0 that charge (45 fC with
* 50 fF on the pin) would land on vref and set every bias node ringing (held-bias slot 5.7%
* fast at fast_hot, schematic). For the first 1.5 to 4 ns of the slot the pin therefore
* discharges into its own diode, and the reference diode closes on the pin only after.
Xlate1 late1 en vdd vss sg13g2_dlygate4sd3_1
Xlate2 late2 late1 vdd vss sg13g2_dlygate4sd3_1
Xlate3 late3 late2 vdd vss sg13g2_dlygate4sd3_1
Xlate4 late4 late3 vdd vss sg13g2_dlygate4sd3_1
Xlate5 late5 late4 vdd vss sg13g2_dlygate4sd3_1
Xlate6 late6 late5 vdd vss sg13g2_dlygate4sd3_1
Xlate7 late7 late6 vdd vss sg13g2_dlygate4sd3_1
Xlate8 late late7 vdd vss sg13g2_dlygate4sd3_1
Xtgb tgb en late vdd vss sg13g2_nand2_1
Xtg tg tgb vdd vss sg13g2_inv_1
Xabsorb absorb enb late vdd vss sg13g2_nor2_1
* wide enough that the pin is within 50 mV of dref by the end of the window at typ
XMabssw dref absorb dabs vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* settles near the reference's own gate voltage at 10 uA, so little charge is left to share
XMabs dabs dabs vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* full copy into the bank diode; the bank diode sets the unit, 0.6 uA at slow_cold
XMcopy dcopy vref vss vss sg13_lv_nmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcopysw dbank en dcopy vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbank dbank vpb vdd vdd sg13_lv_pmos w=16.3u l=1u ng=4 as=4.3195p ad=3.097p ps=26.57u pd=17.82u
XMbankn dbank en vpb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbankp dbank enb vpb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* units of 1u x 1u: a base of 16 units, then 1, 2, 4 and 8
* Units 1u long keep vpb near 0.45 pF with its wire. Each idle lets the bank diode's drain and
* the units' drains float to vdd, and at c0 their charge kicks vpb. At 2u long the vpb
* loop took too long to recover in the 32 ns before launch once the drawn drains carried
* their wire (held-bias slot 2.5% slow at slow_cold, extracted); at 1u a scratch copy of
* the held slot put vpb back within 0.1 mV by the launch (doc/design_notes.rst).
XMbase ubase vpb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMunit0 unit0 vpb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunit1 unit1 vpb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMunit2 unit2 vpb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMunit3 unit3 vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* steering into the vbn diode; an unselected unit is cut and draws nothing
XMbasesw dn enb ubase vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunitsw0 dn selb0 unit0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunitsw1 dn selb1 unit1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunitsw2 dn selb2 unit2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMunitsw3 dn selb3 unit3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbn diode, 16 falling-cell starvers in series, so its current tracks the starver's
* over corners (1.26 times from slow_cold to fast_hot at the starver)
XMdn0 dn vbn sn1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn1 sn1 vbn sn2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn2 sn2 vbn sn3 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn3 sn3 vbn sn4 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn4 sn4 vbn sn5 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn5 sn5 vbn sn6 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn6 sn6 vbn sn7 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn7 sn7 vbn sn8 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn8 sn8 vbn sn9 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn9 sn9 vbn sn10 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn10 sn10 vbn sn11 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn11 sn11 vbn sn12 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn12 sn12 vbn sn13 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn13 sn13 vbn sn14 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn14 sn14 vbn sn15 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdn15 sn15 vbn vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdnn dn en vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdnp dn enb vbn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* copy of the vbn current for the vbp diode, the same stack
XMcn0 dc vbn sc1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn1 sc1 vbn sc2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn2 sc2 vbn sc3 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn3 sc3 vbn sc4 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn4 sc4 vbn sc5 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn5 sc5 vbn sc6 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn6 sc6 vbn sc7 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn7 sc7 vbn sc8 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn8 sc8 vbn sc9 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn9 sc9 vbn sc10 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn10 sc10 vbn sc11 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn11 sc11 vbn sc12 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn12 sc12 vbn sc13 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn13 sc13 vbn sc14 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn14 sc14 vbn sc15 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcn15 sc15 vbn vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcsw dp en dc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vbp diode, 16 rising-cell starvers in series
XMdp0 sp1 vbp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp1 sp2 vbp sp1 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp2 sp3 vbp sp2 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp3 sp4 vbp sp3 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp4 sp5 vbp sp4 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp5 sp6 vbp sp5 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp6 sp7 vbp sp6 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp7 sp8 vbp sp7 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp8 sp9 vbp sp8 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp9 sp10 vbp sp9 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp10 sp11 vbp sp10 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp11 sp12 vbp sp11 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp12 sp13 vbp sp12 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp13 sp14 vbp sp13 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp14 sp15 vbp sp14 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdp15 dp vbp sp15 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMdpn dp en vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdpp dp enb vbp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down levels, starvers and mirrors off
XMpdn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpdp vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpdref vref pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpdbank vpb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends pp_bank
