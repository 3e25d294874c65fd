* burst_tb: analog core with the bias held on, one launch edge

.include analog/putpulse.sp
.include benches/bench_io.sp

* parameters
.param code=15 band=1 tlaunch=1n
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* Tight truncation error lets the step grow in idle stretches and stay fine in a burst.
.option trtol=1

* supplies
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vbench vbench 0 {vdd}

* inputs, 100 ps edges through kit buffers
Vlaunch launch_in 0 pwl(0 0 {tlaunch} 0 {tlaunch+100p} {vdd})
Vbias bias_in 0 {vdd}
Vdata data_in 0 {vdd}
Vpd pd_in 0 0
Vcode0 code0_in 0 {vdd*bit0}
Vcode1 code1_in 0 {vdd*bit1}
Vcode2 code2_in 0 {vdd*bit2}
Vcode3 code3_in 0 {vdd*bit3}
Vrange range_in 0 {vdd*band}
Xblaunch launch launch_in vbench 0 sg13g2_buf_1
Xbbias bias_en bias_in vbench 0 sg13g2_buf_1
Xbdata data data_in vbench 0 sg13g2_buf_1
Xbpd pd pd_in vbench 0 sg13g2_buf_1
Xbcode0 code0 code0_in vbench 0 sg13g2_buf_1
Xbcode1 code1 code1_in vbench 0 sg13g2_buf_1
Xbcode2 code2 code2_in vbench 0 sg13g2_buf_1
Xbcode3 code3 code3_in vbench 0 sg13g2_buf_1
Xbrange range range_in vbench 0 sg13g2_buf_1
Xiref iref vdd vbench 0 tb_iref

* device under test, the same wire estimates as inside putpulse
Xdut launch bias_en data code0 code1 code2 code3 range pd iref ant vdd 0 pp_core
Cw_launch launch 0 7.5f
Cw_bias_en bias_en 0 7.5f

* antenna and pad
Rant ant 0 50
Cpad ant 0 100f
