* putpulse code8: code 8 of each range, bias held on

.include benches/burst_tb.sp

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
