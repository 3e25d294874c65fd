* putpulse power: slots of ones at the highest code, energy over the second slot

.include benches/top_tb.sp

.control
optran 1 1 1 1n 1u 0
save i(vsup) i(viref) v(vsup) i(vseq) i(vook) i(vbank) i(vline) i(vdrv) i(vcomb)
alterparam code=15
alterparam band=1
alterparam data2=1
reset
tran 10p 2.2763u 0 100p

* from the second strobe to the third, 63 clk cycles (1.0096 us)
let tclk = 1/62.4e6
let start = 79*tclk
let stop = 142*tclk
let supply = v(vsup)[0]
meas tran charge integ i(vsup) from=$&start to=$&stop
meas tran iref_charge integ i(viref) from=$&start to=$&stop
meas tran seq_charge integ i(vseq) from=$&start to=$&stop
meas tran ook_charge integ i(vook) from=$&start to=$&stop
meas tran bank_charge integ i(vbank) from=$&start to=$&stop
meas tran line_charge integ i(vline) from=$&start to=$&stop
meas tran drv_charge integ i(vdrv) from=$&start to=$&stop
meas tran comb_charge integ i(vcomb) from=$&start to=$&stop

* The slot energy is charged to one 1 us slot, so avg_uw reads 1% high.
let slot_energy_pj = -charge*supply*1e12
let avg_uw = slot_energy_pj
let iref_ua = iref_charge/(stop-start)*1e6
let share_seq_pj = seq_charge*supply*1e12
let share_ook_pj = ook_charge*supply*1e12
let share_bank_pj = bank_charge*supply*1e12
let share_iref_pj = iref_charge*supply*1e12
let share_line_pj = line_charge*supply*1e12
let share_drv_pj = drv_charge*supply*1e12
let share_comb_pj = comb_charge*supply*1e12
echo "avg_uw = $&avg_uw"
echo "slot_energy_pj = $&slot_energy_pj"
echo "iref_ua = $&iref_ua"
echo "share_seq_pj = $&share_seq_pj"
echo "share_ook_pj = $&share_ook_pj"
echo "share_bank_pj = $&share_bank_pj"
echo "share_iref_pj = $&share_iref_pj"
echo "share_line_pj = $&share_line_pj"
echo "share_drv_pj = $&share_drv_pj"
echo "share_comb_pj = $&share_comb_pj"
.endc
.end
