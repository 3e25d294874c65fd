* top_tb: putpulse driven as in a system, from power-down, with four strobes

.include benches/top_dut.sp

* Strobes and data changes sit on the clk edge itself, the shortest input delay.
.param data1=1 data2=0 data3=1 data4=1
Vstrobe strobe_in 0 pwl(0 0 {ks1*tclk} 0 {ks1*tclk+100p} {vdd} {(ks1+1)*tclk} {vdd} {(ks1+1)*tclk+100p} 0
+ {ks2*tclk} 0 {ks2*tclk+100p} {vdd} {(ks2+1)*tclk} {vdd} {(ks2+1)*tclk+100p} 0
+ {ks3*tclk} 0 {ks3*tclk+100p} {vdd} {(ks3+1)*tclk} {vdd} {(ks3+1)*tclk+100p} 0
+ {ks4*tclk} 0 {ks4*tclk+100p} {vdd} {(ks4+1)*tclk} {vdd} {(ks4+1)*tclk+100p} 0)
Vdata data_in 0 pwl(0 {vdd*data1} {ks2*tclk} {vdd*data1} {ks2*tclk+100p} {vdd*data2}
+ {ks3*tclk} {vdd*data2} {ks3*tclk+100p} {vdd*data3} {ks4*tclk} {vdd*data3} {ks4*tclk+100p} {vdd*data4})
