* putpulse steady: twelve one-bit slots in a row from pd release, then a bias-on burst

* The slots bench measures its held slot after one zero slot. Here a strobe comes every
* 63 clk cycles (1.0096 us, the slot of the power bench) and every bit is a one, so the
* bias nodes and range plates run into their periodic state: each slot's fc against the
* bias-on burst of the same code shows how far the held error grows over many slots.

.include benches/top_dut.sp

* strobe k at clk ks1 + 63 k, one clk cycle wide, on the clk edge as in top_tb.sp
.param speriod=63
Vstrobe strobe_in 0 pulse(0 {vdd} {ks1*tclk} 100p 100p {tclk-100p} {speriod*tclk})
Vdata data_in 0 {vdd}

.control
optran 1 1 1 1n 1u 0
save v(ant) v(xdut.xcore.vbn) v(xdut.xcore.vbp)
let tclk = 1/62.4e6

* twelve slots: the last launch is at clk 16 + 63*11 + 3 = 712, 11.410 us
tran 10p 11.44u 0 100p
wrdata steady.txt v(ant)
echo "" > steady_windows.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let launch = (16 + 63*$k + 3)*tclk
  let w0 = launch - 8n
  let w1 = launch + 14n
  echo "slot_$k $&w0 $&w1" >> steady_windows.txt
  let at = launch - 0.2n
  meas tran vbn find v(xdut.xcore.vbn) at=$&at
  meas tran vbp find v(xdut.xcore.vbp) at=$&at
  echo "vbn_slot_$k = $&vbn"
  echo "vbp_slot_$k = $&vbp"
end
destroy all

* same code with the bias on from pd release, 380 ns before the launch, as in slots.sp
alterparam ks1=24
alterparam speriod=1000
reset
tran 10p 455n 0 100p
wrdata bias_on.txt v(ant)
let on0 = 27*tclk - 8n
let on1 = 27*tclk + 14n
echo "bias_on $&on0 $&on1" >> steady_windows.txt
let at = 27*tclk - 0.2n
meas tran vbn find v(xdut.xcore.vbn) at=$&at
meas tran vbp find v(xdut.xcore.vbp) at=$&at
echo "vbn_bias_on = $&vbn"
echo "vbp_bias_on = $&vbp"
.endc
.end
