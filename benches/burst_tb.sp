* burst_tb: analog core with the bias held on, one launch edge

.include analog/putpulse.sp
.include benches/bench_io.sp

* The range plates are cleared until tclear and the stacks connected at tfire, as in
* a slot, but 4 ns before the launch rather than 16, to keep each burst run short. The
* header's kick on the stack gates at fire has settled well within those 4 ns.
.param tclear=0.5n tfire=1n tlaunch=5n

* Tight truncation error lets the step grow in idle stretches and stay fine in a burst.
.option trtol=1

* controls, 100 ps edges through kit buffers
Vlaunch launch_in 0 pwl(0 0 {tlaunch} 0 {tlaunch+100p} {vdd})
Vfire fire_in 0 pwl(0 0 {tfire} 0 {tfire+100p} {vdd})
Vclear clear_in 0 pwl(0 {vdd} {tclear} {vdd} {tclear+100p} 0)
Vbias bias_in 0 {vdd}
Vdata data_in 0 {vdd}
Vpd pd_in 0 0
Xblaunch launch launch_in vbench 0 sg13g2_buf_1
Xbfire fire fire_in vbench 0 sg13g2_buf_1
Xbclear clear clear_in vbench 0 sg13g2_buf_1
Xbbias bias_en bias_in vbench 0 sg13g2_buf_1
Xbdata data data_in vbench 0 sg13g2_buf_1
Xbpd pd pd_in vbench 0 sg13g2_buf_1

* Idle levels of the taps and stack gates, a hint for the operating point
.nodeset v(xdut.x0)={vdd} v(xdut.g0)=0 v(xdut.x1)=0 v(xdut.g1)={vdd} v(xdut.x2)={vdd}
+ v(xdut.g2)=0 v(xdut.x3)=0 v(xdut.g3)={vdd} v(xdut.x4)={vdd} v(xdut.g4)=0 v(xdut.x5)=0
+ v(xdut.g5)={vdd} v(xdut.x6)={vdd} v(xdut.g6)=0 v(xdut.x7)=0 v(xdut.g7)={vdd}
+ v(xdut.x8)={vdd} v(xdut.g8)=0 v(xdut.x9)=0 v(xdut.g9)={vdd} v(xdut.x10)={vdd}
+ v(xdut.g10)=0 v(xdut.x11)=0 v(xdut.g11)={vdd} v(xdut.x12)={vdd} v(xdut.g12)=0
+ v(xdut.x13)=0 v(xdut.g13)={vdd} v(xdut.x14)={vdd} v(xdut.g14)=0 v(xdut.x15)=0
+ v(xdut.g15)={vdd} v(xdut.x16)={vdd} v(xdut.g16)=0 v(xdut.x17)=0 v(xdut.g17)={vdd}
+ v(xdut.x18)={vdd} v(xdut.g18)=0 v(xdut.x19)=0 v(xdut.g19)={vdd} v(xdut.x20)={vdd}
+ v(xdut.g20)=0 v(xdut.x21)=0 v(xdut.g21)={vdd} v(xdut.x22)={vdd} v(xdut.g22)=0
+ v(xdut.x23)=0 v(xdut.g23)={vdd} v(xdut.x24)={vdd} v(xdut.g24)=0

* device under test
Xdut launch fire clear bias_en data code0 code1 code2 code3 range pd iref ant vdd vdd vdd vdd vdd 0 pp_core
