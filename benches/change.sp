* putpulse change: code and range changed between slots with no pd pulse

.include benches/top_tb.sp

.control
optran 1 1 1 1n 1u 0
save v(ant)
let tclk = 1/62.4e6
let on0 = 27*tclk - 8n
let on1 = 27*tclk + 14n

* four one-bit slots: code 15 range 1 after pd, code 0, code 15 again, then range 0
alterparam code=15
alterparam band=1
alterparam code2=0
alterparam code3=15
alterparam code4=15
alterparam band4=0
alterparam data2=1
reset
tran 10p 3.39u 0 100p
wrdata change.txt v(ant)
let s1_0 = 19*tclk - 8n
let s1_1 = 19*tclk + 14n
let s2_0 = 82*tclk - 8n
let s2_1 = 82*tclk + 14n
let s3_0 = 145*tclk - 8n
let s3_1 = 145*tclk + 14n
let s4_0 = 208*tclk - 8n
let s4_1 = 208*tclk + 14n
echo "c15_r1_after_pd $&s1_0 $&s1_1" > change_windows.txt
echo "c0_r1_after_c15 $&s2_0 $&s2_1" >> change_windows.txt
echo "c15_r1_after_c0 $&s3_0 $&s3_1" >> change_windows.txt
echo "c15_r0_after_r1 $&s4_0 $&s4_1" >> change_windows.txt
destroy all

* the same codes with the bias on from pd release, 380 ns before the launch
alterparam ks1=24
alterparam ks2=1000
alterparam ks3=1100
alterparam ks4=1200
alterparam code=0
alterparam band=1
reset
tran 10p 455n 0 100p
wrdata on_c0_r1.txt v(ant)
echo "on_c0_r1 $&on0 $&on1" >> change_windows.txt
destroy all

alterparam code=15
alterparam band=1
reset
tran 10p 455n 0 100p
wrdata on_c15_r1.txt v(ant)
echo "on_c15_r1 $&on0 $&on1" >> change_windows.txt
destroy all

alterparam code=15
alterparam band=0
reset
tran 10p 455n 0 100p
wrdata on_c15_r0.txt v(ant)
echo "on_c15_r0 $&on0 $&on1" >> change_windows.txt
destroy all
.endc
.end
