* mirror: starving current of one NMOS and one PMOS starver at codes 0, 8 and 15, and the
* current and drain voltage at each step of the chain

.include analog/pp_bank.sp
.include benches/bench_io.sp

* bias on, code from the parameter
Vbias bias_en 0 {vdd}
Vpd pd 0 0
Xbank iref code0 code1 code2 code3 bias_en pd vbn vbp vdd 0 pp_bank

* one starver of each kind, drain held at mid-rail
XMstarven dn vbn 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Vdn dn 0 {vdd/2}
XMstarvep dp vbp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
Vdp dp 0 {vdd/2}

.control
optran 1 1 1 1n 1u 0
set num_threads=1
foreach c 00 08 15
  alterparam code=$c
  reset
  op
  let istarve_n = -i(vdn)*1e6
  let istarve_p = i(vdp)*1e6
  let idiode = @n.xbank.xmdn0.nsg13_lv_nmos[ids]*1e6
  let icopy = @n.xbank.xmcn0.nsg13_lv_nmos[ids]*1e6
  let iref_pin = i(viref)*1e6
  let iref_in = @n.xbank.xmref.nsg13_lv_nmos[ids]*1e6
  let icopy_ref = @n.xbank.xmcopy.nsg13_lv_nmos[ids]*1e6
  let ibank = @n.xbank.xmbank.nsg13_lv_pmos[ids]*1e6
  let ibase = @n.xbank.xmbase.nsg13_lv_pmos[ids]*1e6
  let vsd_bank = v(vdd) - v(xbank.dbank)
  let vsd_base = v(vdd) - v(xbank.ubase)
  let vds_copy = v(xbank.dcopy)
  echo "istarve_n_c{$c}_ua = $&istarve_n"
  echo "istarve_p_c{$c}_ua = $&istarve_p"
  echo "idiode_c{$c}_ua = $&idiode"
  echo "icopy_c{$c}_ua = $&icopy"
  echo "iref_c{$c}_ua = $&iref_pin"
  echo "iref_in_c{$c}_ua = $&iref_in"
  echo "icopy_ref_c{$c}_ua = $&icopy_ref"
  echo "ibank_c{$c}_ua = $&ibank"
  echo "ibase_c{$c}_ua = $&ibase"
  echo "vref_c{$c}_v = $&v(xbank.vref)"
  echo "viref_c{$c}_v = $&v(iref)"
  echo "vds_copy_c{$c}_v = $&vds_copy"
  echo "vsd_bank_c{$c}_v = $&vsd_bank"
  echo "vsd_base_c{$c}_v = $&vsd_base"
  echo "vbn_c{$c}_v = $&v(vbn)"
  echo "vbp_c{$c}_v = $&v(vbp)"
  destroy all
end
.endc
.end
