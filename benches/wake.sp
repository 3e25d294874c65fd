* putpulse wake: a one-bit slot whose strobe comes 16 ns after pd falls, then a bias-on burst

* pd parks vref, vpb, vbn and vbp at their rails, and this slot launches about 64 ns after
* pd falls, well inside the 200 ns wake-up.

.include benches/top_tb.sp
.param code={code_in_band} band={band_in_band}
.param tpd={ks1*tclk - 16n}

.control
optran 1 1 1 1n 1u 0
save v(ant) v(xdut.xcore.vbn) v(xdut.xcore.vbp)
let tclk = 1/62.4e6

* Strobe at clk 16, launch at clk 19 (c2), stacks cut at clk 20 (c3) and launch falling at
* clk 21 (c4). A starved line can still be running at c3, so the window ends 2 ns before c4.
tran 10p 400n 0 100p
wrdata wake.txt v(ant)
let wake0 = 19*tclk - 8n
let wake1 = 19*tclk + 30n
echo "wake $&wake0 $&wake1" > wake_windows.txt

* bias just before the launch
let at = 19*tclk - 0.2n
meas tran vbn_wake_v find v(xdut.xcore.vbn) at=$&at
meas tran vbp_wake_v find v(xdut.xcore.vbp) at=$&at
destroy all

* same code with the bias on from pd release, 380 ns before the launch, as in slots.sp
alterparam tpd=50n
alterparam ks1=24
alterparam ks2=1000
alterparam ks3=1100
alterparam ks4=1200
reset
tran 10p 455n 0 100p
wrdata bias_on.txt v(ant)
let on0 = 27*tclk - 8n
let on1 = 27*tclk + 14n
echo "bias_on $&on0 $&on1" >> wake_windows.txt
let at = 27*tclk - 0.2n
meas tran vbn_bias_on_v find v(xdut.xcore.vbn) at=$&at
meas tran vbp_bias_on_v find v(xdut.xcore.vbp) at=$&at
.endc
.end
