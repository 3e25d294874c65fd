* law: cell delay against diode current, both ranges, bias held on

.include analog/pp_line.sp
.include analog/pp_bank.sp
.include analog/pp_driver.sp
.include benches/bench_io.sp

.option method=gear reltol=1e-4

* inputs, with clear setting the range plates before the launch as the sequencer does in a slot
Vlaunch launch_in 0 pwl(0 0 1.5n 0 1.6n {vdd})
Xblaunch xin launch_in vbench 0 sg13g2_buf_4
Vclear clear_in 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
Xbclear clear clear_in vbench 0 sg13g2_buf_1
Vbias bias_en 0 {vdd}
Vpd pd 0 0

* line and bank, the taps loaded by the real tapers
Xbank iref code0 code1 code2 code3 bias_en pd vbn vbp vdd 0 pp_bank
Xline xin range clear x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20 x21 x22 x23 x24 vbn vbp vdd 0 pp_line
Xdrv x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20 x21 x22 x23 x24
+ pd g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 vdd 0 pp_driver

* wire estimates of putpulse.sp: bias lines, taps and stack gates
Cw_vbn vbn 0 25f
Cw_vbp vbp 0 25f
Cw_x0 x0 0 1.5f
Cw_x1 x1 0 1.5f
Cw_x2 x2 0 1.5f
Cw_x3 x3 0 1.5f
Cw_x4 x4 0 1.5f
Cw_x5 x5 0 1.5f
Cw_x6 x6 0 1.5f
Cw_x7 x7 0 1.5f
Cw_x8 x8 0 1.5f
Cw_x9 x9 0 1.5f
Cw_x10 x10 0 1.5f
Cw_x11 x11 0 1.5f
Cw_x12 x12 0 1.5f
Cw_x13 x13 0 1.5f
Cw_x14 x14 0 1.5f
Cw_x15 x15 0 1.5f
Cw_x16 x16 0 1.5f
Cw_x17 x17 0 1.5f
Cw_x18 x18 0 1.5f
Cw_x19 x19 0 1.5f
Cw_x20 x20 0 1.5f
Cw_x21 x21 0 1.5f
Cw_x22 x22 0 1.5f
Cw_x23 x23 0 1.5f
Cw_x24 x24 0 1.5f
Cw_g0 g0 0 2.2f
Cw_g1 g1 0 2.2f
Cw_g2 g2 0 2.2f
Cw_g3 g3 0 2.2f
Cw_g4 g4 0 2.2f
Cw_g5 g5 0 2.2f
Cw_g6 g6 0 2.2f
Cw_g7 g7 0 2.2f
Cw_g8 g8 0 2.2f
Cw_g9 g9 0 2.2f
Cw_g10 g10 0 2.2f
Cw_g11 g11 0 2.2f
Cw_g12 g12 0 2.2f
Cw_g13 g13 0 2.2f
Cw_g14 g14 0 2.2f
Cw_g15 g15 0 2.2f
Cw_g16 g16 0 2.2f
Cw_g17 g17 0 2.2f
Cw_g18 g18 0 2.2f
Cw_g19 g19 0 2.2f
Cw_g20 g20 0 2.2f
Cw_g21 g21 0 2.2f
Cw_g22 g22 0 2.2f
Cw_g23 g23 0 2.2f
Cw_g24 g24 0 2.2f

.control
optran 1 1 1 1n 1u 0
set num_threads=1
foreach r 1 0
  foreach c 0 3 8 12 15
    alterparam band=$r
    alterparam code=$c
    reset
    op
    let half = v(vsup)/2
    set halfv = $&half
    let idiode = @n.xbank.xmdn0.nsg13_lv_nmos[ids]*1e6
    echo "idiode_r{$r}_c{$c}_ua = $&idiode"
    tran 2p 7n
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
    let rise = rsum/12*1e12
    let fall = fsum/12*1e12
    let delay = (rise + fall)/2
    let fc = 1e3/(rise + fall)
    echo "rise_r{$r}_c{$c}_ps = $&rise"
    echo "fall_r{$r}_c{$c}_ps = $&fall"
    echo "delay_r{$r}_c{$c}_ps = $&delay"
    echo "fc_r{$r}_c{$c}_ghz = $&fc"
    destroy all
  end
end
.endc
.end
