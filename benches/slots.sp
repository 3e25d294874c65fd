* putpulse slots: pd release, a one, a zero and a one on held bias, then a bias-on burst

.include benches/top_tb.sp

.control
save v(ant)
let tclk = 1/62.4e6

* one-bit slot right after pd, zero-bit slot, one-bit slot on held bias
tran 10p 2.346u 0 100p
wrdata slots.txt v(ant)
let first0 = 16*tclk + 40n
let first1 = 16*tclk + 62n
let zero0 = 79*tclk
let zero1 = 142*tclk - 10n
let held0 = 142*tclk + 40n
let held1 = 142*tclk + 62n
echo "first $&first0 $&first1" > slots_windows.txt
echo "zero $&zero0 $&zero1" >> slots_windows.txt
echo "held $&held0 $&held1" >> slots_windows.txt
destroy all

* same code with the bias on for 330 ns before the launch, many time constants
alterparam ks1=24
alterparam ks2=1000
alterparam ks3=1000
alterparam data2=1
reset
tran 10p 455n 0 100p
wrdata bias_on.txt v(ant)
let on0 = 24*tclk + 40n
let on1 = 24*tclk + 62n
echo "bias_on $&on0 $&on1" >> slots_windows.txt
.endc
.end
