* putpulse: IR-UWB pulse generator, top level

* levels above the leaf cells
.include analog/pp_line.sp
.include analog/pp_comb.sp
.include analog/pp_driver.sp

* Wire estimates at 0.15 fF/um from the floorplan: sequencer and bank beside the
* line's input end, combiner along the line, driver at the output pad.
.subckt putpulse clk strobe data code0 code1 code2 code3 range pd iref ant vdd vss
Xseq clk strobe pd bias_en launch vdd vss pp_seq
Xcore launch bias_en data code0 code1 code2 code3 range pd iref ant vdd vss pp_core

* control wires, about 50 um each
Cw_bias_en bias_en vss 7.5f
Cw_launch launch vss 7.5f
.ends putpulse

* Analog core, also driven on its own by the sweep and code8 benches
.subckt pp_core launch bias_en data code0 code1 code2 code3 range pd iref ant vdd vss
Xbank iref code0 code1 code2 code3 bias_en pd vbn vbp vdd vss pp_bank
Xook launch data xin vdd vss pp_ook
Xline xin t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 range vbn vbp vdd vss pp_line
Xcomb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 burst vdd vss pp_comb
Xdrv burst ant vdd vss pp_driver

* line input
Cw_xin xin vss 1.5f
* bias wires run the 150 um length of the line
Cw_vbn vbn vss 25f
Cw_vbp vbp vss 25f
* taps to the combiner, 20 um each
Cw_t0 t0 vss 3f
Cw_t1 t1 vss 3f
Cw_t2 t2 vss 3f
Cw_t3 t3 vss 3f
Cw_t4 t4 vss 3f
Cw_t5 t5 vss 3f
Cw_t6 t6 vss 3f
Cw_t7 t7 vss 3f
Cw_t8 t8 vss 3f
Cw_t9 t9 vss 3f
Cw_t10 t10 vss 3f
Cw_t11 t11 vss 3f
Cw_t12 t12 vss 3f
Cw_t13 t13 vss 3f
Cw_t14 t14 vss 3f
Cw_t15 t15 vss 3f
Cw_t16 t16 vss 3f
Cw_t17 t17 vss 3f
Cw_t18 t18 vss 3f
Cw_t19 t19 vss 3f
Cw_t20 t20 vss 3f
Cw_t21 t21 vss 3f
Cw_t22 t22 vss 3f
Cw_t23 t23 vss 3f
* combiner to driver, 25 um
Cw_burst burst vss 4f

* decoupling, four 29 um MIM squares, 5.1 pF
Xdecap0 vdd vss cap_cmim w=29u l=29u
Xdecap1 vdd vss cap_cmim w=29u l=29u
Xdecap2 vdd vss cap_cmim w=29u l=29u
Xdecap3 vdd vss cap_cmim w=29u l=29u
.ends pp_core
