* putpulse pd: power-down with the clock stopped

.include benches/top_tb.sp

.control
save i(vsup) i(viref)
alterparam tpd=1
alterparam clkon=0
reset
tran 1n 2u
meas tran isup avg i(vsup) from=1.9u to=2u
meas tran iiref avg i(viref) from=1.9u to=2u
let idd_ua = -isup*1e6
let iref_ua = iiref*1e6
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
