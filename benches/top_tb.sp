* top_tb: putpulse driven as in a system, from power-down

.include analog/putpulse.sp
.include benches/bench_io.sp

* parameters
* Strobes and data changes sit on the clk edge itself, the shortest input delay.
.param tclk={1/62.4e6} tpd=50n clkon=1
.param ks1=16 ks2=79 ks3=142
.param data1=1 data2=0 data3=1
.param code=8 band=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* Tight truncation error lets the step grow in idle stretches and stay fine in a burst.
.option trtol=1

* supplies
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vbench vbench 0 {vdd}

* inputs, 100 ps edges through kit buffers
Vclk clk_in 0 pulse(0 {vdd*clkon} 0 100p 100p {tclk/2-100p} {tclk})
Vstrobe strobe_in 0 pwl(0 0 {ks1*tclk} 0 {ks1*tclk+100p} {vdd} {(ks1+1)*tclk} {vdd} {(ks1+1)*tclk+100p} 0
+ {ks2*tclk} 0 {ks2*tclk+100p} {vdd} {(ks2+1)*tclk} {vdd} {(ks2+1)*tclk+100p} 0
+ {ks3*tclk} 0 {ks3*tclk+100p} {vdd} {(ks3+1)*tclk} {vdd} {(ks3+1)*tclk+100p} 0)
Vdata data_in 0 pwl(0 {vdd*data1} {ks2*tclk} {vdd*data1} {ks2*tclk+100p} {vdd*data2}
+ {ks3*tclk} {vdd*data2} {ks3*tclk+100p} {vdd*data3})
Vpd pd_in 0 pwl(0 {vdd} {tpd} {vdd} {tpd+100p} 0)
Vcode0 code0_in 0 {vdd*bit0}
Vcode1 code1_in 0 {vdd*bit1}
Vcode2 code2_in 0 {vdd*bit2}
Vcode3 code3_in 0 {vdd*bit3}
Vrange range_in 0 {vdd*band}
Xbclk clk clk_in vbench 0 sg13g2_buf_1
Xbstrobe strobe strobe_in vbench 0 sg13g2_buf_1
Xbdata data data_in vbench 0 sg13g2_buf_1
Xbpd pd pd_in vbench 0 sg13g2_buf_1
Xbcode0 code0 code0_in vbench 0 sg13g2_buf_1
Xbcode1 code1 code1_in vbench 0 sg13g2_buf_1
Xbcode2 code2 code2_in vbench 0 sg13g2_buf_1
Xbcode3 code3 code3_in vbench 0 sg13g2_buf_1
Xbrange range range_in vbench 0 sg13g2_buf_1

* reference, with a probe on the iref pin
Xiref iref_mirror vdd vbench 0 tb_iref
Viref iref_mirror iref 0

* device under test
Xdut clk strobe data code0 code1 code2 code3 range pd iref ant vdd 0 putpulse

* antenna and pad
Rant ant 0 50
Cpad ant 0 100f
