* putpulse slots: pd release, a one, a zero and a one on held bias, then a bias-on burst

.include benches/top_tb.sp
.param code={code_in_band} band={band_in_band}

.control
optran 1 1 1 1n 1u 0
save v(ant) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.xline.plate1) v(xdut.xcore.xline.plate2)
let tclk = 1/62.4e6

* one-bit slot right after pd, zero-bit slot, one-bit slot on held bias
* Strobes at clk 16, 79 and 142; each slot launches at its strobe's clk + 3 (c2), cuts
* the stacks at + 4 (c3), lets the line return from + 5 (c4) and closes the gate at + 6.
tran 10p 2.38u 0 100p
wrdata slots.txt v(ant)
let first0 = 19*tclk - 8n
let first1 = 19*tclk + 14n
let zero0 = 79*tclk
let zero1 = 142*tclk - 10n
let held0 = 145*tclk - 8n
let held1 = 145*tclk + 14n
let return_first0 = 20*tclk - 1n
let return_first1 = 22*tclk + 2n
let return_held0 = 146*tclk - 1n
let return_held1 = 148*tclk + 2n
echo "first $&first0 $&first1" > slots_windows.txt
echo "zero $&zero0 $&zero1" >> slots_windows.txt
echo "held $&held0 $&held1" >> slots_windows.txt
echo "return_first $&return_first0 $&return_first1" >> slots_windows.txt
echo "return_held $&return_held0 $&return_held1" >> slots_windows.txt

* bias and range-plate voltages just before each launch (plate 2 of a falling cell,
* plate 1 of a rising cell)
let at = 19*tclk - 0.2n
meas tran vbn find v(xdut.xcore.vbn) at=$&at
meas tran vbp find v(xdut.xcore.vbp) at=$&at
meas tran plate_fall find v(xdut.xcore.xline.plate2) at=$&at
meas tran plate_rise find v(xdut.xcore.xline.plate1) at=$&at
echo "vbn_first_v = $&vbn"
echo "vbp_first_v = $&vbp"
echo "plate_fall_first_v = $&plate_fall"
echo "plate_rise_first_v = $&plate_rise"
let at = 145*tclk - 0.2n
meas tran vbn find v(xdut.xcore.vbn) at=$&at
meas tran vbp find v(xdut.xcore.vbp) at=$&at
meas tran plate_fall find v(xdut.xcore.xline.plate2) at=$&at
meas tran plate_rise find v(xdut.xcore.xline.plate1) at=$&at
echo "vbn_held_v = $&vbn"
echo "vbp_held_v = $&vbp"
echo "plate_fall_held_v = $&plate_fall"
echo "plate_rise_held_v = $&plate_rise"
destroy all

* same code with the bias on from pd release, 380 ns before the launch
alterparam ks1=24
alterparam ks2=1000
alterparam ks3=1100
alterparam ks4=1200
alterparam data2=1
reset
tran 10p 455n 0 100p
wrdata bias_on.txt v(ant)
let on0 = 27*tclk - 8n
let on1 = 27*tclk + 14n
echo "bias_on $&on0 $&on1" >> slots_windows.txt
let at = 27*tclk - 0.2n
meas tran vbn find v(xdut.xcore.vbn) at=$&at
meas tran vbp find v(xdut.xcore.vbp) at=$&at
meas tran plate_fall find v(xdut.xcore.xline.plate2) at=$&at
meas tran plate_rise find v(xdut.xcore.xline.plate1) at=$&at
echo "vbn_bias_on_v = $&vbn"
echo "vbp_bias_on_v = $&vbp"
echo "plate_fall_bias_on_v = $&plate_fall"
echo "plate_rise_bias_on_v = $&plate_rise"
.endc
.end
