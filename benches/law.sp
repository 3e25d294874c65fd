* law: cell delay against diode current, both ranges, bias held on

.include analog/pp_line.sp
.include analog/pp_bank.sp
.include benches/bench_io.sp

.option method=gear reltol=1e-4

* first taper stage of each tap and 2 fF of wire
.subckt tap_rise x vdd vss
XMn o x vss vss sg13_lv_nmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMp o x vdd vdd sg13_lv_pmos w=0.18u l=0.13u ng=1 as=0.0612p ad=0.0612p ps=1.04u pd=1.04u
Co o vss 5f
Cw x vss 2f
.ends tap_rise
.subckt tap_fall x vdd vss
XMn o x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMp o x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Co o vss 5f
Cw x vss 2f
.ends tap_fall

* inputs
Vlaunch launch_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
Xblaunch xin launch_in vbench 0 sg13g2_buf_4
Vclear clear 0 0
Vbias bias_en 0 {vdd}
Vpd pd 0 0

* line and bank
Xbank iref code0 code1 code2 code3 bias_en pd vbn vbp vdd 0 pp_bank
Xline xin range clear x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20 x21 x22 x23 x24 vbn vbp vdd 0 pp_line
Xload0 x0 vdd 0 tap_fall
Xload1 x1 vdd 0 tap_rise
Xload2 x2 vdd 0 tap_fall
Xload3 x3 vdd 0 tap_rise
Xload4 x4 vdd 0 tap_fall
Xload5 x5 vdd 0 tap_rise
Xload6 x6 vdd 0 tap_fall
Xload7 x7 vdd 0 tap_rise
Xload8 x8 vdd 0 tap_fall
Xload9 x9 vdd 0 tap_rise
Xload10 x10 vdd 0 tap_fall
Xload11 x11 vdd 0 tap_rise
Xload12 x12 vdd 0 tap_fall
Xload13 x13 vdd 0 tap_rise
Xload14 x14 vdd 0 tap_fall
Xload15 x15 vdd 0 tap_rise
Xload16 x16 vdd 0 tap_fall
Xload17 x17 vdd 0 tap_rise
Xload18 x18 vdd 0 tap_fall
Xload19 x19 vdd 0 tap_rise
Xload20 x20 vdd 0 tap_fall
Xload21 x21 vdd 0 tap_rise
Xload22 x22 vdd 0 tap_fall
Xload23 x23 vdd 0 tap_rise
Xload24 x24 vdd 0 tap_fall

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
    tran 2p 6n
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
