* putpulse code8: code 8 of each range, bias held on

.include benches/burst_tb.sp

* Only fc is read here. At the default trtol of 7 a burst takes about 30% less CPU than
* at the burst benches' trtol = 1 and reads fc within 3 MHz of it (doc/design_notes.rst).
.option trtol=7

.control
optran 1 1 1 1n 1u 0
save v(ant)
alterparam code=8
alterparam band=0
reset
tran 10p 11n 4.8n 20p
wrdata burst_low.txt v(ant)
destroy all
alterparam band=1
reset
tran 10p 11n 4.8n 20p
wrdata burst_high.txt v(ant)
.endc
.end
