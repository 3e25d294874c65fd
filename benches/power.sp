* putpulse power: slots of ones at the highest code, energy over the second slot

.include benches/top_tb.sp

.control
save i(vsup) i(viref) v(vsup)
alterparam code=15
alterparam band=1
alterparam data2=1
reset
tran 10p 2.2763u 0 100p
let tclk = 1/62.4e6
let start = 79*tclk
let stop = 142*tclk
meas tran charge integ i(vsup) from=$&start to=$&stop
meas tran iref_charge integ i(viref) from=$&start to=$&stop
* energy over 63 clk cycles (1.0096 us) divided by the 1 us slot, in uW
let supply = v(vsup)[0]
let avg_uw = -charge*supply*1e12
let energy_pj = -charge*supply*1e12
let iref_ua = iref_charge/(stop-start)*1e6
echo "avg_uw = $&avg_uw"
echo "slot_energy_pj = $&energy_pj"
echo "iref_ua = $&iref_ua"
.endc
.end
