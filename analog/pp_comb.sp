* pp_comb: NAND edge combiner, 24 taps to a 12-cycle burst

* Junction areas follow the kit's single-finger rule: a = w*0.34u, p = 2*(w+0.34u).

* Level-1 NAND on a tap pair
* Its pulse starts on the NMOS stack and ends on one PMOS, so the PMOS is wide.
.subckt pp_cnand1 y a b vdd vss
XMpa y a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMpb y b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* stack, 4u each, strong against the merge input and 3 fF of wire
XMna y a mid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnb mid b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends pp_cnand1

* Merge NAND
* The stack is split in two halves with the inputs in opposite order, so a pulse
* sees the same stack whichever input it arrives on.
.subckt pp_cnand y a b vdd vss
* pull-ups start the pulse, three times a stack half
XMpa y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMpb y b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* split stack, 2u halves
XMna1 y a m1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnb1 m1 b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnb2 y b m2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMna2 m2 a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pp_cnand

* Inverter between merge levels, fan-out 2.5 into the next merge
.subckt pp_cinv y a vdd vss
XMp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pp_cinv

* Combiner
* Level 1 pulses are active low, each merge NAND gives active high and its inverter
* restores active low. Merges keep pulses 6T and 3T apart until the last two levels.
* Wires at 0.15 fF/um: level-1 outputs run 20 um to the merge row, merge outputs 4 um
* to their inverter, inverter outputs 8 to 12 um to the next merge.
.subckt pp_comb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 burst vdd vss
* level 1
X1_0 p0 t0 t1 vdd vss pp_cnand1
X1_1 p1 t2 t3 vdd vss pp_cnand1
X1_2 p2 t4 t5 vdd vss pp_cnand1
X1_3 p3 t6 t7 vdd vss pp_cnand1
X1_4 p4 t8 t9 vdd vss pp_cnand1
X1_5 p5 t10 t11 vdd vss pp_cnand1
X1_6 p6 t12 t13 vdd vss pp_cnand1
X1_7 p7 t14 t15 vdd vss pp_cnand1
X1_8 p8 t16 t17 vdd vss pp_cnand1
X1_9 p9 t18 t19 vdd vss pp_cnand1
X1_10 p10 t20 t21 vdd vss pp_cnand1
X1_11 p11 t22 t23 vdd vss pp_cnand1
* level 2, pulses k and k+6
X2_0 a0 p0 p6 vdd vss pp_cnand
X2i_0 an0 a0 vdd vss pp_cinv
X2_1 a1 p1 p7 vdd vss pp_cnand
X2i_1 an1 a1 vdd vss pp_cinv
X2_2 a2 p2 p8 vdd vss pp_cnand
X2i_2 an2 a2 vdd vss pp_cinv
X2_3 a3 p3 p9 vdd vss pp_cnand
X2i_3 an3 a3 vdd vss pp_cinv
X2_4 a4 p4 p10 vdd vss pp_cnand
X2i_4 an4 a4 vdd vss pp_cinv
X2_5 a5 p5 p11 vdd vss pp_cnand
X2i_5 an5 a5 vdd vss pp_cinv
* level 3, pulses 3T apart
X3_0 b0 an0 an3 vdd vss pp_cnand
X3i_0 bn0 b0 vdd vss pp_cinv
X3_1 b1 an1 an4 vdd vss pp_cnand
X3i_1 bn1 b1 vdd vss pp_cinv
X3_2 b2 an2 an5 vdd vss pp_cnand
X3i_2 bn2 b2 vdd vss pp_cinv
* level 4, carrier rate; pulses 2, 5, 8 and 11 pass a NAND with one input tied high
X4_0 c0 bn0 bn1 vdd vss pp_cnand
Xtie high vdd vss sg13g2_tiehi
X4_1 c1 bn2 high vdd vss pp_cnand
X4i_0 cn0 c0 vdd vss pp_cinv
X4i_1 cn1 c1 vdd vss pp_cinv
* level 5, active-high burst
X5 burst cn0 cn1 vdd vss pp_cnand
* wires
Cw_p0 p0 vss 3f
Cw_p1 p1 vss 3f
Cw_p2 p2 vss 3f
Cw_p3 p3 vss 3f
Cw_p4 p4 vss 3f
Cw_p5 p5 vss 3f
Cw_p6 p6 vss 3f
Cw_p7 p7 vss 3f
Cw_p8 p8 vss 3f
Cw_p9 p9 vss 3f
Cw_p10 p10 vss 3f
Cw_p11 p11 vss 3f
Cw_a0 a0 vss 0.6f
Cw_an0 an0 vss 1.8f
Cw_a1 a1 vss 0.6f
Cw_an1 an1 vss 1.8f
Cw_a2 a2 vss 0.6f
Cw_an2 an2 vss 1.8f
Cw_a3 a3 vss 0.6f
Cw_an3 an3 vss 1.8f
Cw_a4 a4 vss 0.6f
Cw_an4 an4 vss 1.8f
Cw_a5 a5 vss 0.6f
Cw_an5 an5 vss 1.8f
Cw_b0 b0 vss 0.6f
Cw_bn0 bn0 vss 1.2f
Cw_b1 b1 vss 0.6f
Cw_bn1 bn1 vss 1.2f
Cw_b2 b2 vss 0.6f
Cw_bn2 bn2 vss 1.2f
Cw_c0 c0 vss 0.6f
Cw_c1 c1 vss 0.6f
Cw_cn0 cn0 vss 1.2f
Cw_cn1 cn1 vss 1.2f
Cw_high high vss 0.6f
.ends pp_comb
