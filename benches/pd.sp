* putpulse pd: power-down with the clock stopped

.include benches/top_tb.sp

.control
optran 1 1 1 1n 1u 0
save i(vsup) i(viref) i(vseq) i(vook) i(vbank) i(vline) i(vdrv) i(vcomb)
alterparam tpd=1
alterparam clkon=0
reset
tran 1n 2u
meas tran isup avg i(vsup) from=1.9u to=2u
meas tran iiref avg i(viref) from=1.9u to=2u
meas tran iseq avg i(vseq) from=1.9u to=2u
meas tran iook avg i(vook) from=1.9u to=2u
meas tran ibank avg i(vbank) from=1.9u to=2u
meas tran iline avg i(vline) from=1.9u to=2u
meas tran idrv avg i(vdrv) from=1.9u to=2u
meas tran icomb avg i(vcomb) from=1.9u to=2u
let idd_ua = -isup*1e6
let iref_ua = iiref*1e6
let share_seq_na = iseq*1e9
let share_ook_na = iook*1e9
let share_bank_na = ibank*1e9
let share_line_na = iline*1e9
let share_drv_na = idrv*1e9
let share_comb_na = icomb*1e9
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
echo "share_seq_na = $&share_seq_na"
echo "share_ook_na = $&share_ook_na"
echo "share_bank_na = $&share_bank_na"
echo "share_line_na = $&share_line_na"
echo "share_drv_na = $&share_drv_na"
echo "share_comb_na = $&share_comb_na"
.endc
.end
