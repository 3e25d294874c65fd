* pp_line: 24-cell current-starved delay line

* One cell: starved inverter, range cap and tap buffer
* The tap buffer sits on the cell input, so cell k gives tap k-1. A front cell
* makes x0 a starved ramp like every other node, and a 25th cell loads x24.
* Junction areas follow the kit's single-finger rule: a = w*0.34u, p = 2*(w+0.34u).
.subckt pp_cell in out tap rsw vbn vbp vdd vss
* starvers, wide so the top code at slow_cold is not stack-limited
XMps sp vbp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMns sn vbn vss vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* core, 2:1 for equal edges; larger than minimum to swamp the fixed tap, cap and wire load
XMp out in sp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn out in sn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* range load, about 10.5 fF, roughly the cell's own load so the low band sits near 0.7x
Xcr out rc cap_cmim w=2.6u l=2.6u
* range switch, 3u keeps its on-resistance well under 1 kohm against the cap
XMsw rc rsw vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* tap buffer, first stage
* Its threshold sits low, near 1:1 rather than 2:1, because the starved rising ramp
* has a slow tail. The ratio sets the level-1 pulse width: 1.2:1.2 gives +20% and
* 1.4:1.0 gives -23% at code 8 (typ), so it is trimmed to the 10 nm.
XMtap1p tapb in vdd vdd sg13_lv_pmos w=1.27u l=0.13u ng=1 as=0.4318p ad=0.4318p ps=3.22u pd=3.22u
XMtap1n tapb in vss vss sg13_lv_nmos w=1.13u l=0.13u ng=1 as=0.3842p ad=0.3842p ps=2.94u pd=2.94u
* second stage, fan-out 4 into the level-1 NAND input and its wire
XMtap2p tap tapb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMtap2n tap tapb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends pp_cell

* Line: 24 cells, a front cell and a dummy
* Wire estimates at 0.15 fF/um: 6 um of wire on each x plus the range cap plate.
.subckt pp_line xin t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 range vbn vbp vdd vss
* range 0 selects the low band, so the switches take its inverse
Xrange rsw range vdd vss sg13g2_inv_1
Cw_rsw rsw vss 22f
Xc0 xin x0 tfront rsw vbn vbp vdd vss pp_cell
Xc1 x0 x1 t0 rsw vbn vbp vdd vss pp_cell
Xc2 x1 x2 t1 rsw vbn vbp vdd vss pp_cell
Xc3 x2 x3 t2 rsw vbn vbp vdd vss pp_cell
Xc4 x3 x4 t3 rsw vbn vbp vdd vss pp_cell
Xc5 x4 x5 t4 rsw vbn vbp vdd vss pp_cell
Xc6 x5 x6 t5 rsw vbn vbp vdd vss pp_cell
Xc7 x6 x7 t6 rsw vbn vbp vdd vss pp_cell
Xc8 x7 x8 t7 rsw vbn vbp vdd vss pp_cell
Xc9 x8 x9 t8 rsw vbn vbp vdd vss pp_cell
Xc10 x9 x10 t9 rsw vbn vbp vdd vss pp_cell
Xc11 x10 x11 t10 rsw vbn vbp vdd vss pp_cell
Xc12 x11 x12 t11 rsw vbn vbp vdd vss pp_cell
Xc13 x12 x13 t12 rsw vbn vbp vdd vss pp_cell
Xc14 x13 x14 t13 rsw vbn vbp vdd vss pp_cell
Xc15 x14 x15 t14 rsw vbn vbp vdd vss pp_cell
Xc16 x15 x16 t15 rsw vbn vbp vdd vss pp_cell
Xc17 x16 x17 t16 rsw vbn vbp vdd vss pp_cell
Xc18 x17 x18 t17 rsw vbn vbp vdd vss pp_cell
Xc19 x18 x19 t18 rsw vbn vbp vdd vss pp_cell
Xc20 x19 x20 t19 rsw vbn vbp vdd vss pp_cell
Xc21 x20 x21 t20 rsw vbn vbp vdd vss pp_cell
Xc22 x21 x22 t21 rsw vbn vbp vdd vss pp_cell
Xc23 x22 x23 t22 rsw vbn vbp vdd vss pp_cell
Xc24 x23 x24 t23 rsw vbn vbp vdd vss pp_cell
Xc25 x24 x25 t24 rsw vbn vbp vdd vss pp_cell
Cw_x0 x0 vss 1.0f
Cw_x1 x1 vss 1.0f
Cw_x2 x2 vss 1.0f
Cw_x3 x3 vss 1.0f
Cw_x4 x4 vss 1.0f
Cw_x5 x5 vss 1.0f
Cw_x6 x6 vss 1.0f
Cw_x7 x7 vss 1.0f
Cw_x8 x8 vss 1.0f
Cw_x9 x9 vss 1.0f
Cw_x10 x10 vss 1.0f
Cw_x11 x11 vss 1.0f
Cw_x12 x12 vss 1.0f
Cw_x13 x13 vss 1.0f
Cw_x14 x14 vss 1.0f
Cw_x15 x15 vss 1.0f
Cw_x16 x16 vss 1.0f
Cw_x17 x17 vss 1.0f
Cw_x18 x18 vss 1.0f
Cw_x19 x19 vss 1.0f
Cw_x20 x20 vss 1.0f
Cw_x21 x21 vss 1.0f
Cw_x22 x22 vss 1.0f
Cw_x23 x23 vss 1.0f
Cw_x24 x24 vss 1.0f
Cw_x25 x25 vss 1.0f
* dummy tap loads, one NAND input and its wire
Cw_tfront tfront vss 2.5f
Cw_t24 t24 vss 2.5f
.ends pp_line
