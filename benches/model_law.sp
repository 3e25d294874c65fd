* model_law: line and bank with their tapers, bias held on, for the model's delay law

* The model bench (model/model_bench.py) adds the models, the cells and the control
* section. Unlike benches/law.sp it puts no wire estimates on the taps or bias lines,
* since the drawn line and bank carry their own from the extraction, as in pp_core.

.include analog/pp_line.sp
.include analog/pp_bank.sp
.include analog/pp_driver.sp
.include benches/bench_io.sp

* The bursts' own settings rather than the gear method and reltol 1e-4 of benches/law.sp.
* At typ the mean cell delay moved by at most 0.03% and each point took half the time.
.option klu

* inputs through kit buffers
* clear holds the range plates at their rails for the operating point and lets go
* 1.3 ns before the launch, which leaves the switch gate trunks time to settle.
Vlaunch launch_in 0 pwl(0 0 1.5n 0 1.6n {vdd})
Xblaunch xin launch_in vbench 0 sg13g2_buf_4
Vclear clear_in 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
Xbclear clear clear_in vbench 0 sg13g2_buf_1
Vbias bias_en 0 {vdd}
Vpd pd 0 0

* line and bank, the taps loaded by the real tapers
Xbank iref code0 code1 code2 code3 bias_en pd vbn vbp vdd 0 pp_bank
Xline xin range clear x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20 x21 x22 x23 x24 vbn vbp vdd 0 pp_line
Xdrv x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20 x21 x22 x23 x24
+ pd g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 vdd 0 pp_driver

* stack gate wires of putpulse.sp
Cw_g0 g0 0 2.2f
Cw_g1 g1 0 2.2f
Cw_g2 g2 0 2.2f
Cw_g3 g3 0 2.2f
Cw_g4 g4 0 2.2f
Cw_g5 g5 0 2.2f
Cw_g6 g6 0 2.2f
Cw_g7 g7 0 2.2f
Cw_g8 g8 0 2.2f
Cw_g9 g9 0 2.2f
Cw_g10 g10 0 2.2f
Cw_g11 g11 0 2.2f
Cw_g12 g12 0 2.2f
Cw_g13 g13 0 2.2f
Cw_g14 g14 0 2.2f
Cw_g15 g15 0 2.2f
Cw_g16 g16 0 2.2f
Cw_g17 g17 0 2.2f
Cw_g18 g18 0 2.2f
Cw_g19 g19 0 2.2f
Cw_g20 g20 0 2.2f
Cw_g21 g21 0 2.2f
Cw_g22 g22 0 2.2f
Cw_g23 g23 0 2.2f
Cw_g24 g24 0 2.2f
