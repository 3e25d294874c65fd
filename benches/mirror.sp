* mirror: starving current of one NMOS and one PMOS starver at codes 0, 8 and 15

.include analog/pp_bank.sp
.include benches/bench_io.sp

.param code=15
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* supplies
Vsup vdd 0 {vdd}
Vbench vbench 0 {vdd}

* bias on, code from the parameter
Vbias bias_en 0 {vdd}
Vpd pd 0 0
Vcode0 code0 0 {vdd*bit0}
Vcode1 code1 0 {vdd*bit1}
Vcode2 code2 0 {vdd*bit2}
Vcode3 code3 0 {vdd*bit3}
Xiref iref vdd vbench 0 tb_iref
Xbank iref code0 code1 code2 code3 bias_en pd vbn vbp vdd 0 pp_bank

* one starver of each kind, drain held at mid-rail
XMstarven dn vbn 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Vdn dn 0 {vdd/2}
XMstarvep dp vbp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
Vdp dp 0 {vdd/2}

.control
set num_threads=1
foreach c 00 08 15
  alterparam code=$c
  reset
  op
  let istarve_n = -i(vdn)*1e6
  let istarve_p = i(vdp)*1e6
  let idiode = @n.xbank.xmdn0.nsg13_lv_nmos[ids]*1e6
  let icopy = @n.xbank.xmcn0.nsg13_lv_nmos[ids]*1e6
  echo "istarve_n_c{$c}_ua = $&istarve_n"
  echo "istarve_p_c{$c}_ua = $&istarve_p"
  echo "idiode_c{$c}_ua = $&idiode"
  echo "icopy_c{$c}_ua = $&icopy"
  echo "vbn_c{$c}_v = $&v(vbn)"
  echo "vbp_c{$c}_v = $&v(vbp)"
  destroy all
end
.endc
.end
