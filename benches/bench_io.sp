* bench_io: supplies, reference, code and range inputs and antenna load

* Only the reference mirror's output device hangs from the measured vdd, so every
* coulomb the IP draws through iref is counted while the mirror's own input branch
* and the input buffers stay off the books on vbench.
.subckt tb_iref iref vdd vbench vss
Iin gate vss 10u
XMin gate gate vbench vbench sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout iref gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends tb_iref

* Power-down leaves nodes floating behind open switches (range plates, the output
* node, footered taper nodes), and at slow_cold the operating point then went singular.
* A 1 Tohm shunt on every node defines them. It draws about 1 pA a node, a few nA in
* all, which the pd figure includes.
.option rshunt=1e12

* With the tapers' present first stages, ngspice's own search for the operating point
* failed at some codes and mismatch samples (timestep too small at the first point), and
* which ones changed with the tolerance and the node hints. Every deck therefore sets
* 'optran 1 1 1 1n 1u 0' in its control section: where Newton, gmin and source stepping
* fail, a 1 us transient in 1 ns steps finds the point. In the two failing cases compared
* it gave the node levels of a converged run within 0.1 mV.

* code bit k of c
.func bit(c, k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}

* supplies
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vbench vbench 0 {vdd}

* lowest code whose carrier lies in 6.5 to 8.0 GHz, where the held-bias error is largest
* The three corners differ in supply, so the supply picks the code: range 1 code 6 at
* slow_cold (6.54 GHz), range 0 code 9 at typ and range 0 code 0 at fast_hot (6.62 GHz).
.param code_in_band={vdd < 1.14 ? 6 : (vdd < 1.26 ? 9 : 0)}
.param band_in_band={vdd < 1.14 ? 1 : 0}

* code and range, changed only before the strobes of slots 2, 3 and 4
.param code=8 band=1
.param code2={code} code3={code} code4={code} band2={band} band3={band} band4={band}
.param tclk={1/62.4e6} ks1=16 ks2=79 ks3=142 ks4=205
.param tc2={(ks2-2)*tclk} tc3={(ks3-2)*tclk} tc4={(ks4-2)*tclk}
Vcode0 code0_in 0 pwl(0 {vdd*bit(code,0)} {tc2} {vdd*bit(code,0)} {tc2+100p} {vdd*bit(code2,0)}
+ {tc3} {vdd*bit(code2,0)} {tc3+100p} {vdd*bit(code3,0)} {tc4} {vdd*bit(code3,0)} {tc4+100p} {vdd*bit(code4,0)})
Vcode1 code1_in 0 pwl(0 {vdd*bit(code,1)} {tc2} {vdd*bit(code,1)} {tc2+100p} {vdd*bit(code2,1)}
+ {tc3} {vdd*bit(code2,1)} {tc3+100p} {vdd*bit(code3,1)} {tc4} {vdd*bit(code3,1)} {tc4+100p} {vdd*bit(code4,1)})
Vcode2 code2_in 0 pwl(0 {vdd*bit(code,2)} {tc2} {vdd*bit(code,2)} {tc2+100p} {vdd*bit(code2,2)}
+ {tc3} {vdd*bit(code2,2)} {tc3+100p} {vdd*bit(code3,2)} {tc4} {vdd*bit(code3,2)} {tc4+100p} {vdd*bit(code4,2)})
Vcode3 code3_in 0 pwl(0 {vdd*bit(code,3)} {tc2} {vdd*bit(code,3)} {tc2+100p} {vdd*bit(code2,3)}
+ {tc3} {vdd*bit(code2,3)} {tc3+100p} {vdd*bit(code3,3)} {tc4} {vdd*bit(code3,3)} {tc4+100p} {vdd*bit(code4,3)})
Vrange range_in 0 pwl(0 {vdd*band} {tc2} {vdd*band} {tc2+100p} {vdd*band2}
+ {tc3} {vdd*band2} {tc3+100p} {vdd*band3} {tc4} {vdd*band3} {tc4+100p} {vdd*band4})
Xbcode0 code0 code0_in vbench 0 sg13g2_buf_1
Xbcode1 code1 code1_in vbench 0 sg13g2_buf_1
Xbcode2 code2 code2_in vbench 0 sg13g2_buf_1
Xbcode3 code3 code3_in vbench 0 sg13g2_buf_1
Xbrange range range_in vbench 0 sg13g2_buf_1

* reference, with a probe on the iref pin
* The source sits 300 um away on the same die, so the pin carries 45 fF of wire beside the
* source's own 5 fF drain. In idle the source pulls this 50 fF to vdd, and it lands on
* vref when the slot's bias comes on.
Xiref iref_mirror vdd vbench 0 tb_iref
Viref iref_mirror iref 0
Cw_iref iref 0 45f

* antenna and pad
Rant ant 0 50
Cpad ant 0 100f
