putpulse block bench: pp_line, pp_comb and pp_driver with pp_bank bias

* Corner (typ)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
.temp 27

* Devices under test
.include ../analog/pp_bank.sp
.include ../analog/pp_line.sp
.include ../analog/pp_comb.sp
.include ../analog/pp_driver.sp

* Parameters
.param code=15 range=1
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param tlaunch=0.5n

* Supplies
* The reference runs from its own supply so the mirror input does not see the
* drop on vdd. The zero-volt sources are current probes for the burst energy.
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vref_sup vref_sup 0 {vdd}
Vicomb vdd vdd_comb 0
Vidrv vdd vdd_drv 0

* Controls
Vcode0 code0_in 0 pwl(0 {vdd*bit0} 1u {vdd*bit0})
Vcode1 code1_in 0 pwl(0 {vdd*bit1} 1u {vdd*bit1})
Vcode2 code2_in 0 pwl(0 {vdd*bit2} 1u {vdd*bit2})
Vcode3 code3_in 0 pwl(0 {vdd*bit3} 1u {vdd*bit3})
Vrange range_in 0 pwl(0 {vdd*range} 1u {vdd*range})
Vbias_en bias_en_in 0 pwl(0 {vdd} 1u {vdd})
Vpd pd_in 0 pwl(0 0 1u 0)
Vlaunch launch_in 0 pwl(0 0 {tlaunch} 0 {tlaunch+100p} {vdd})
Xbc0 code0 code0_in vdd 0 sg13g2_buf_1
Xbc1 code1 code1_in vdd 0 sg13g2_buf_1
Xbc2 code2 code2_in vdd 0 sg13g2_buf_1
Xbc3 code3 code3_in vdd 0 sg13g2_buf_1
Xbrange range range_in vdd 0 sg13g2_buf_1
Xbbias bias_en bias_en_in vdd 0 sg13g2_buf_1
Xbpd pd pd_in vdd 0 sg13g2_buf_1

* Launch path, a rising launch makes x0 fall
Xblaunch launch launch_in vdd 0 sg13g2_buf_1
Xilaunch x0 launch vdd 0 sg13g2_inv_1

* Reference current, 10 uA through a PMOS mirror
Iref ref_gate 0 10u
XMrin ref_gate ref_gate vref_sup vref_sup sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrout iref ref_gate vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Blocks
Xbank iref code0 code1 code2 code3 bias_en pd vbn vbp vdd 0 pp_bank
Xline x0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 range vbn vbp vdd 0 pp_line
Xcomb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 burst vdd_comb 0 pp_comb
Xdrv burst ant vdd_drv 0 pp_driver

* Wire estimates between blocks
Cw_t0 t0 0 3f
Cw_t1 t1 0 3f
Cw_t2 t2 0 3f
Cw_t3 t3 0 3f
Cw_t4 t4 0 3f
Cw_t5 t5 0 3f
Cw_t6 t6 0 3f
Cw_t7 t7 0 3f
Cw_t8 t8 0 3f
Cw_t9 t9 0 3f
Cw_t10 t10 0 3f
Cw_t11 t11 0 3f
Cw_t12 t12 0 3f
Cw_t13 t13 0 3f
Cw_t14 t14 0 3f
Cw_t15 t15 0 3f
Cw_t16 t16 0 3f
Cw_t17 t17 0 3f
Cw_t18 t18 0 3f
Cw_t19 t19 0 3f
Cw_t20 t20 0 3f
Cw_t21 t21 0 3f
Cw_t22 t22 0 3f
Cw_t23 t23 0 3f
Cw_burst burst 0 4f

* Antenna
Rant ant 0 50
Cant ant 0 100f

.option method=gear reltol=1e-4

.control
set noaskquit
* swept over both ranges, slow and fast code
foreach rng 1 0
  foreach cod 0 15
    alterparam range=$rng
    alterparam code=$cod
    reset
    tran 1p 4.5n 0 2p
    rusage trantime
    set tag = "range{$rng}_code{$cod}"

    * carrier period from the taps
    let vmid = 0.5*v(vsup)[0]
    let vlo = 0.1*v(vsup)[0]
    let vhi = 0.9*v(vsup)[0]
    meas tran tap_first when v(t0)=$&vmid rise=1
    meas tran tap_last when v(t22)=$&vmid rise=1
    let period = (tap_last - tap_first)/11
    let half = period/2
    let period_ps = period*1e12
    let fc_ghz = 1e-9/period
    echo "{$tag}_period_ps = $&period_ps"
    echo "{$tag}_fc_ghz = $&fc_ghz"

    * level 1, one active-low pulse on each of p0 to p11
    let worst = 0
    let k = 0
    while k < 12
      let lead = -1
      let trail = -1
      meas tran lead when v(xcomb.p$&k)=$&vmid fall=1
      meas tran trail when v(xcomb.p$&k)=$&vmid rise=1
      let width = trail - lead
      let dev = abs(width - half)/half*100
      if dev > worst
        let worst = dev
      end
      if k = 0
        let first_ps = width*1e12
      end
      if k = 11
        let last_ps = width*1e12
      end
      let k = k + 1
    end
    echo "{$tag}_l1_p0_width_ps = $&first_ps"
    echo "{$tag}_l1_p11_width_ps = $&last_ps"
    echo "{$tag}_l1_worst_dev_pct = $&worst"

    * levels 2 to 5, the nets of each level and their pulse count
    foreach level 2 3 4 5
      if $level = 2
        set nets = ( xcomb.a0 xcomb.a1 xcomb.a2 xcomb.a3 xcomb.a4 xcomb.a5 )
        let count = 2
        let high = 1
      end
      if $level = 3
        set nets = ( xcomb.b0 xcomb.b1 xcomb.b2 )
        let count = 4
        let high = 0
      end
      if $level = 4
        set nets = ( xcomb.c0 xcomb.c1 )
        let count = 8
        let high = 1
      end
      if $level = 5
        set nets = ( burst )
        let count = 12
        let high = 0
      end
      let worst = 0
      let first = 1
      foreach net $nets
        let n = 1
        while n <= count
          let up = -1
          let down = -1
          meas tran up when v($net)=$&vmid rise=$&n
          meas tran down when v($net)=$&vmid fall=$&n
          if high = 1
            let width = down - up
          else
            let width = up - down
          end
          let dev = abs(width - half)/half*100
          if dev > worst
            let worst = dev
          end
          if first = 1
            if n = 1
              let first_ps = width*1e12
            end
            let last_ps = width*1e12
          end
          let n = n + 1
        end
        let first = 0
        if $level = 4
          let count = 4
        end
      end
      echo "{$tag}_l{$level}_{$nets[1]}_first_ps = $&first_ps"
      echo "{$tag}_l{$level}_{$nets[1]}_last_ps = $&last_ps"
      echo "{$tag}_l{$level}_worst_dev_pct = $&worst"
    end

    * full-swing pulses at the driver input
    let bv = v(burst)
    let points = length(bv)
    let last = points - 1
    let before = points - 2
    let below = bv lt vlo
    let above = bv gt vhi
    let edges = below[1,$&last] - below[0,$&before]
    let lows = mean(edges gt 0)*length(edges)
    let edges = above[1,$&last] - above[0,$&before]
    let highs = mean(edges gt 0)*length(edges)
    let pulses = lows
    if highs < lows
      let pulses = highs
    end
    echo "{$tag}_burst_full_swing_pulses = $&pulses"

    * swing of each driver stage, per cycle, worst cycle
    let stage = 1
    foreach node xdrv.d1 xdrv.d2 xdrv.d3 xdrv.d4 xdrv.d5 xdrv.drv
      let swing = 1e3
      let n = 1
      while n <= 12
        let edge = -1
        if stage - 2*floor(stage/2) = 1
          meas tran edge when v($node)=$&vmid rise=$&n
        else
          meas tran edge when v($node)=$&vmid fall=$&n
        end
        if edge < 0
          let swing = 0
        else
          let stop = edge + period
          meas tran top max v($node) from=$&edge to=$&stop
          meas tran bottom min v($node) from=$&edge to=$&stop
          if top - bottom < swing
            let swing = top - bottom
          end
        end
        let n = n + 1
      end
      let swing_pct = swing/v(vsup)[0]*100
      echo "{$tag}_driver_stage{$&stage}_swing_pct = $&swing_pct"
      let stage = stage + 1
    end

    * antenna
    meas tran ant_top max v(ant)
    meas tran ant_bottom min v(ant)
    let ant_mvpp = (ant_top - ant_bottom)*1e3
    echo "{$tag}_ant_mvpp = $&ant_mvpp"

    * burst energy
    meas tran comb_charge integ i(vicomb) from=0.4n to=4.5n
    meas tran drv_charge integ i(vidrv) from=0.4n to=4.5n
    let comb_pj = comb_charge*v(vsup)[0]*1e12
    let drv_pj = drv_charge*v(vsup)[0]*1e12
    echo "{$tag}_comb_energy_pj = $&comb_pj"
    echo "{$tag}_driver_energy_pj = $&drv_pj"
  end
end
.endc

.end
