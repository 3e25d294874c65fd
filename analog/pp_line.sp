* pp_line: skewed current-starved delay line with range caps

* Each cell is skewed for the edge its output takes at launch, never by index.

* Falling cell: output falls on the launch edge
.subckt pp_cell_fall in out plate rswb vbn vdd vss
* starver, 4 times the core so full drive gives t0 of 35.8 ps at slow_cold
XMstarve tail vbn vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* core, the forward pull-down
XMcore out in tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* weak unstarved return device, it only restores the idle level between slots
XMweak out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* range cap, about 11.5 fF, sets the low range about 1.46 times slower at typ
* Its bottom plate sits on the switch, so the plate parasitic is shorted in the low range.
Xrange out plate cap_cmim w=2.77u l=2.77u
* switch to vdd, so a floating plate pushed down by the falling output stays above vss
* and no junction or channel clamps it in the high range. Twice the NMOS width for the same resistance.
XMrange plate rswb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends pp_cell_fall

* Rising cell: output rises on the launch edge
.subckt pp_cell_rise in out plate rsw vbp vdd vss
* starver and core at 1.5 times the falling cell's widths for the PMOS mobility
XMstarve tail vbp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMcore out in tail vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* weak unstarved return device
XMweak out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* range cap and switch to vss, so a floating plate pushed up by the rising output stays below vdd
Xrange out plate cap_cmim w=2.77u l=2.77u
XMrange plate rsw vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
.ends pp_cell_rise

* Line: front cell, 24 cells and a dummy on x24
.subckt pp_line xin range clear x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20 x21 x22 x23 x24 vbn vbp vdd vss

* range switch gate, on in the low range and while clear is high
* clear grounds every plate before each launch, so a held-bias launch in the high range
* starts from the same plate voltage as a bias-on launch.
Xrangegate rsw clear range vdd vss sg13g2_nand2b_2
Xrangegateb rswb rsw vdd vss sg13g2_inv_2

* front cell, 24 cells and the dummy load on x24
Xcell0 xin x0 plate0 rswb vbn vdd vss pp_cell_fall
Xcell1 x0 x1 plate1 rsw vbp vdd vss pp_cell_rise
Xcell2 x1 x2 plate2 rswb vbn vdd vss pp_cell_fall
Xcell3 x2 x3 plate3 rsw vbp vdd vss pp_cell_rise
Xcell4 x3 x4 plate4 rswb vbn vdd vss pp_cell_fall
Xcell5 x4 x5 plate5 rsw vbp vdd vss pp_cell_rise
Xcell6 x5 x6 plate6 rswb vbn vdd vss pp_cell_fall
Xcell7 x6 x7 plate7 rsw vbp vdd vss pp_cell_rise
Xcell8 x7 x8 plate8 rswb vbn vdd vss pp_cell_fall
Xcell9 x8 x9 plate9 rsw vbp vdd vss pp_cell_rise
Xcell10 x9 x10 plate10 rswb vbn vdd vss pp_cell_fall
Xcell11 x10 x11 plate11 rsw vbp vdd vss pp_cell_rise
Xcell12 x11 x12 plate12 rswb vbn vdd vss pp_cell_fall
Xcell13 x12 x13 plate13 rsw vbp vdd vss pp_cell_rise
Xcell14 x13 x14 plate14 rswb vbn vdd vss pp_cell_fall
Xcell15 x14 x15 plate15 rsw vbp vdd vss pp_cell_rise
Xcell16 x15 x16 plate16 rswb vbn vdd vss pp_cell_fall
Xcell17 x16 x17 plate17 rsw vbp vdd vss pp_cell_rise
Xcell18 x17 x18 plate18 rswb vbn vdd vss pp_cell_fall
Xcell19 x18 x19 plate19 rsw vbp vdd vss pp_cell_rise
Xcell20 x19 x20 plate20 rswb vbn vdd vss pp_cell_fall
Xcell21 x20 x21 plate21 rsw vbp vdd vss pp_cell_rise
Xcell22 x21 x22 plate22 rswb vbn vdd vss pp_cell_fall
Xcell23 x22 x23 plate23 rsw vbp vdd vss pp_cell_rise
Xcell24 x23 x24 plate24 rswb vbn vdd vss pp_cell_fall
Xdummy x24 xdummy plate25 rsw vbp vdd vss pp_cell_rise

.ends pp_line
