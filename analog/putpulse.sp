* putpulse: IR-UWB pulse generator, top level

* levels above the leaf cells
.include analog/pp_line.sp
.include analog/pp_driver.sp
.include analog/pp_comb.sp

.subckt putpulse clk strobe data code0 code1 code2 code3 range pd iref ant vdd vss
Xtop clk strobe data code0 code1 code2 code3 range pd iref ant vdd vdd vdd vdd vdd vdd vss pp_top
.ends putpulse

* Each block has its own supply pin here, so a testbench can take each block's share
* of the slot energy and of the power-down current. putpulse ties them together.
.subckt pp_top clk strobe data code0 code1 code2 code3 range pd iref ant
+ vdd_seq vdd_ook vdd_bank vdd_line vdd_drv vdd_comb vss
Xseq clk strobe pd bias_en clear fire launch vdd_seq vss pp_seq
Xcore launch fire clear bias_en data code0 code1 code2 code3 range pd iref ant
+ vdd_ook vdd_bank vdd_line vdd_drv vdd_comb vss pp_core

* decoupling, four 29 um MIM squares (5.1 pF) beside the tapers and stacks
Xdecap0 vdd_drv vss cap_cmim w=29u l=29u
Xdecap1 vdd_drv vss cap_cmim w=29u l=29u
Xdecap2 vdd_comb vss cap_cmim w=29u l=29u
Xdecap3 vdd_comb vss cap_cmim w=29u l=29u
.ends pp_top

* Analog core, also driven on its own with the bias held on by the burst benches
* Wire estimates at 0.15 fF/um from the floorplan: sequencer, bank and OOK switch at
* the line's input end, tapers in a row beside the cells, stacks in a row beside the
* tapers, coupling capacitor at the output pad. The line and bank are drawn and abut,
* so their taps and bias wires come from the extraction.
.subckt pp_core launch fire clear bias_en data code0 code1 code2 code3 range pd iref ant
+ vdd_ook vdd_bank vdd_line vdd_drv vdd_comb vss
Xbank iref code0 code1 code2 code3 bias_en pd vbn vbp vdd_bank vss pp_bank
Xook launch fire data xin fire_g vdd_ook vss pp_ook
Xline xin range clear x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19
+ x20 x21 x22 x23 x24 vbn vbp vdd_line vss pp_line
Xdrv x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20 x21 x22 x23 x24
+ pd g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24
+ vdd_drv vss pp_driver
Xcomb g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24
+ fire_g bias_en node ant vdd_comb vss pp_comb

* control wires from the sequencer, about 50 um each
Cw_launch launch vss 7.5f
Cw_fire fire vss 7.5f
Cw_clear clear vss 7.5f
Cw_bias_en bias_en vss 7.5f

* pd runs the 150 um of the taper row to every footer and header
Cw_pd pd vss 22f

* OOK switch to the line's front cell and to the combiner's fire buffer
Cw_xin xin vss 1.5f
Cw_fire_g fire_g vss 7.5f

* taper outputs to their two stack gates, 15 um each
Cw_g0 g0 vss 2.2f
Cw_g1 g1 vss 2.2f
Cw_g2 g2 vss 2.2f
Cw_g3 g3 vss 2.2f
Cw_g4 g4 vss 2.2f
Cw_g5 g5 vss 2.2f
Cw_g6 g6 vss 2.2f
Cw_g7 g7 vss 2.2f
Cw_g8 g8 vss 2.2f
Cw_g9 g9 vss 2.2f
Cw_g10 g10 vss 2.2f
Cw_g11 g11 vss 2.2f
Cw_g12 g12 vss 2.2f
Cw_g13 g13 vss 2.2f
Cw_g14 g14 vss 2.2f
Cw_g15 g15 vss 2.2f
Cw_g16 g16 vss 2.2f
Cw_g17 g17 vss 2.2f
Cw_g18 g18 vss 2.2f
Cw_g19 g19 vss 2.2f
Cw_g20 g20 vss 2.2f
Cw_g21 g21 vss 2.2f
Cw_g22 g22 vss 2.2f
Cw_g23 g23 vss 2.2f
Cw_g24 g24 vss 2.2f

* Output node trunk, 130 um across the 24 stacks and the keeper, at the top of the
* 10 to 20 fF estimate. The coupling capacitor's bottom plate sits on ant, and its
* substrate capacitance, which the schematic cap_cmim leaves out, is taken at the
* top of its 15 to 25 fF estimate.
Cw_node node vss 20f
Cplate_ant ant vss 25f
.ends pp_core
