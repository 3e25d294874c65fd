* core: the drawn line and bank alone, bias held on, one launch edge at each code of both ranges

.include analog/pp_line.sp
.include analog/pp_bank.sp
.include analog/pp_driver.sp
.include benches/bench_io.sp

* reltol 1e-3 rather than the 1e-4 of the burst benches: on the extracted core it moved
* single cell delays by at most 0.6 ps (less in the mean of 24) and costs 13 s a code
* instead of 19 s. The smallest code step at typ is 0.8 ps (range 1, code 14 to 15).
.option method=gear reltol=1e-3

* inputs, launch through a kit buffer as in the whole circuit
* clear holds every range plate at its rail for the operating point and lets go well
* before the launch, as the sequencer does in each slot. With floating plates the
* operating point needs the transient fallback, about 30 s a code. The switch gate
* trunks take about 0.8 ns to settle after clear falls, so the launch waits 1.4 ns.
Vlaunch launch_in 0 pwl(0 0 1.5n 0 1.6n {vdd})
Xblaunch xin launch_in vbench 0 sg13g2_buf_4
Vclear clear 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
Vbias bias_en 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* core
Xbank iref code0 code1 code2 code3 bias_en pd vbn vbp vdd 0 pp_bank
Xline xin range clear x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20 x21 x22 x23 x24 vbn vbp vdd 0 pp_line

* each tap drives its own taper, even taps fall on the launch edge
Xt0 x0 g0 pd pdb vdd 0 pp_taper_fall
Xt1 x1 g1 pd pdb vdd 0 pp_taper_rise
Xt2 x2 g2 pd pdb vdd 0 pp_taper_fall
Xt3 x3 g3 pd pdb vdd 0 pp_taper_rise
Xt4 x4 g4 pd pdb vdd 0 pp_taper_fall
Xt5 x5 g5 pd pdb vdd 0 pp_taper_rise
Xt6 x6 g6 pd pdb vdd 0 pp_taper_fall
Xt7 x7 g7 pd pdb vdd 0 pp_taper_rise
Xt8 x8 g8 pd pdb vdd 0 pp_taper_fall
Xt9 x9 g9 pd pdb vdd 0 pp_taper_rise
Xt10 x10 g10 pd pdb vdd 0 pp_taper_fall
Xt11 x11 g11 pd pdb vdd 0 pp_taper_rise
Xt12 x12 g12 pd pdb vdd 0 pp_taper_fall
Xt13 x13 g13 pd pdb vdd 0 pp_taper_rise
Xt14 x14 g14 pd pdb vdd 0 pp_taper_fall
Xt15 x15 g15 pd pdb vdd 0 pp_taper_rise
Xt16 x16 g16 pd pdb vdd 0 pp_taper_fall
Xt17 x17 g17 pd pdb vdd 0 pp_taper_rise
Xt18 x18 g18 pd pdb vdd 0 pp_taper_fall
Xt19 x19 g19 pd pdb vdd 0 pp_taper_rise
Xt20 x20 g20 pd pdb vdd 0 pp_taper_fall
Xt21 x21 g21 pd pdb vdd 0 pp_taper_rise
Xt22 x22 g22 pd pdb vdd 0 pp_taper_fall
Xt23 x23 g23 pd pdb vdd 0 pp_taper_rise
Xt24 x24 g24 pd pdb vdd 0 pp_taper_fall

.control
optran 1 1 1 1n 1u 0
set num_threads=1
save v(vsup) v(x0) v(x1) v(x2) v(x3) v(x4) v(x5) v(x6) v(x7) v(x8) v(x9) v(x10) v(x11) v(x12)
+ v(x13) v(x14) v(x15) v(x16) v(x17) v(x18) v(x19) v(x20) v(x21) v(x22) v(x23) v(x24)
let delays = vector(32)
let k = 0
foreach r 0 1
  foreach c 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    alterparam band=$r
    alterparam code=$c
    reset
    tran 5p 5.5n
    let half = v(vsup)[0]/2
    set halfv = $&half
    let rsum = 0
    let fsum = 0
    let i = 1
    while i <= 24
      let j = i - 1
      if i % 2 = 1
        meas tran dcell trig v(x$&j) val=$halfv fall=1 targ v(x$&i) val=$halfv rise=1
        let rsum = rsum + dcell
      else
        meas tran dcell trig v(x$&j) val=$halfv rise=1 targ v(x$&i) val=$halfv fall=1
        let fsum = fsum + dcell
      end
      let i = i + 1
    end
    let delay = (rsum + fsum)/24*1e12
    let delays[k] = delay
    echo "delay_r{$r}_c{$c}_ps = $&delay"
    let k = k + 1
    destroy all
  end
end
* a code step that does not shorten the cell is a reversal
let reversals = 0
let n = 1
while n < 32
  if n % 16 > 0
    if delays[n] >= delays[n-1]
      let reversals = reversals + 1
    end
  end
  let n = n + 1
end
echo "reversals = $&reversals"
.endc
.end
