* putpulse sweep: 32 isolated bursts with the bias held on

.include benches/burst_tb.sp

.control
optran 1 1 1 1n 1u 0
save v(ant)
foreach r 0 1
  foreach c 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    alterparam band=$r
    alterparam code=$c
    reset
    * record from just before the launch, so the fire step stays out of the spectrum
    tran 10p 11n 4.8n 20p
    wrdata burst_r{$r}_c{$c}.txt v(ant)
    destroy all
  end
end
.endc
.end
