* top_dut: putpulse from power-down, clocked, with its block supplies probed; the strobe and
* data sources (strobe_in, data_in) are the bench's own

.include analog/putpulse.sp
.include benches/bench_io.sp

.param tpd=50n clkon=1

* Tight truncation error lets the step grow in idle stretches and stay fine in a burst.
.option trtol=1

* controls, 100 ps edges through kit buffers
Vclk clk_in 0 pulse(0 {vdd*clkon} 0 100p 100p {tclk/2-100p} {tclk})
Vpd pd_in 0 pwl(0 {vdd} {tpd} {vdd} {tpd+100p} 0)
Xbclk clk clk_in vbench 0 sg13g2_buf_1
Xbstrobe strobe strobe_in vbench 0 sg13g2_buf_1
Xbdata data data_in vbench 0 sg13g2_buf_1
Xbpd pd pd_in vbench 0 sg13g2_buf_1

* Each block's supply pin through its own probe, for the energy and leakage shares
Vseq vdd vdd_seq 0
Vook vdd vdd_ook 0
Vbank vdd vdd_bank 0
Vline vdd vdd_line 0
Vdrv vdd vdd_drv 0
Vcomb vdd vdd_comb 0

* Idle levels of the taps, a hint for the operating point. The cells' weak devices
* hold them also in pd, while the tapers' inner nodes float, so those get no hint.
.nodeset v(xdut.xcore.x0)={vdd} v(xdut.xcore.x1)=0 v(xdut.xcore.x2)={vdd}
+ v(xdut.xcore.x3)=0 v(xdut.xcore.x4)={vdd} v(xdut.xcore.x5)=0 v(xdut.xcore.x6)={vdd}
+ v(xdut.xcore.x7)=0 v(xdut.xcore.x8)={vdd} v(xdut.xcore.x9)=0 v(xdut.xcore.x10)={vdd}
+ v(xdut.xcore.x11)=0 v(xdut.xcore.x12)={vdd} v(xdut.xcore.x13)=0 v(xdut.xcore.x14)={vdd}
+ v(xdut.xcore.x15)=0 v(xdut.xcore.x16)={vdd} v(xdut.xcore.x17)=0 v(xdut.xcore.x18)={vdd}
+ v(xdut.xcore.x19)=0 v(xdut.xcore.x20)={vdd} v(xdut.xcore.x21)=0 v(xdut.xcore.x22)={vdd}
+ v(xdut.xcore.x23)=0 v(xdut.xcore.x24)={vdd}

* device under test
Xdut clk strobe data code0 code1 code2 code3 range pd iref ant
+ vdd_seq vdd_ook vdd_bank vdd_line vdd_drv vdd_comb 0 pp_top
