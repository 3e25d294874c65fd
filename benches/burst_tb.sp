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

* device under test
Xdut launch fire clear bias_en data code0 code1 code2 code3 range pd iref ant vdd vdd vdd vdd vdd 0 pp_core
