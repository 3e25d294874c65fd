* pp_driver: 25 skewed five-stage tapers from the line taps to the stack gates

* Tap that rises on the launch edge, so its stack gate falls
* Every stage is skewed for its forward edge. The return device of each stage sits
* behind a header or footer that is off in pd, which cuts the idle leakage path.
* Five stages rather than three. With three, the inner nodes took 52 to 65 ps (20 to 80%,
* slow_cold) and the gates 27 to 31 ps, and a stack needs its gates within about 0.2 V
* of the rail for full current. Five bring the gates to 19 to 23 ps and the swing at
* slow_cold from 69 to 82 mV, for 1.3 pJ a slot.
.subckt pp_taper_rise in out pd pdb vdd vss
* first stage, its ratio trims the window balance
* One trim for both ranges and all corners. 1.35/0.18 was chosen when the high range's
* falling plates still clamped below vss (node walk -52 to -60 mV and +34 to +82 mV at
* typ). With the PMOS range switch the walk reads -60 to -19 mV at typ over both ranges
* (blocks, extracted line and bank, doc/blocks.rst).
XM1n a in vss vss sg13_lv_nmos w=1.35u l=0.13u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XM1p a in h1 vdd sg13_lv_pmos w=0.18u l=0.13u ng=1 as=0.0612p ad=0.0612p ps=1.04u pd=1.04u
* header, small since the return edge has microseconds
XM1h h1 pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* stages 2 to 4, fan-out 3 to 5 each
XM2p b a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2n b a f2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2f f2 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XM3n c b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM3p c b h3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3h h3 pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XM4p d c vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM4n d c f4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM4f f4 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* forward edge, eight fingers into two stack gates
XM5n out d vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
* return, 1u rather than 3u cut the fast_hot return ghost from 10.5 to 7.7 mV
XM5p out d h5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* header, 1u rather than 0.3u so the stack gate recovers within 1 ns of the kick at fire
XM5h h5 pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pp_taper_rise

* Tap that falls on the launch edge, so its stack gate rises
.subckt pp_taper_fall in out pd pdb vdd vss
* forward edge. In the high range the range plates slow the tail of every falling tap,
* and a wide first stage leans on that tail less: 2u rather than 1.15u cut the gap between
* the ranges' window balance from 17 to 13 ps at typ, for about 4% of fc.
XM1p a in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* minimum return, so the stage switches high on the tap's first fall
XM1n a in f1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* footer
XM1f f1 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* stages 2 to 4
XM2n b a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2p b a h2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2h h2 pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XM3p c b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM3n c b f3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3f f3 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

XM4n d c vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4p d c h4 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM4h h4 pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* forward edge, eight fingers
XM5p out d vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* return, 1u as in the rising kind
XM5n out d f5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* footer, 1u as in the rising kind
XM5f f5 pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pp_taper_fall

.subckt pp_driver x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20 x21 x22 x23 x24 pd g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 vdd vss
* pd inverse for the footers, not timed
Xpdb pdb pd vdd vss sg13g2_inv_2

* even taps fall on the launch edge, odd taps rise
Xt0 x0 g0 pd pdb vdd vss pp_taper_fall
Xt1 x1 g1 pd pdb vdd vss pp_taper_rise
Xt2 x2 g2 pd pdb vdd vss pp_taper_fall
Xt3 x3 g3 pd pdb vdd vss pp_taper_rise
Xt4 x4 g4 pd pdb vdd vss pp_taper_fall
Xt5 x5 g5 pd pdb vdd vss pp_taper_rise
Xt6 x6 g6 pd pdb vdd vss pp_taper_fall
Xt7 x7 g7 pd pdb vdd vss pp_taper_rise
Xt8 x8 g8 pd pdb vdd vss pp_taper_fall
Xt9 x9 g9 pd pdb vdd vss pp_taper_rise
Xt10 x10 g10 pd pdb vdd vss pp_taper_fall
Xt11 x11 g11 pd pdb vdd vss pp_taper_rise
Xt12 x12 g12 pd pdb vdd vss pp_taper_fall
Xt13 x13 g13 pd pdb vdd vss pp_taper_rise
Xt14 x14 g14 pd pdb vdd vss pp_taper_fall
Xt15 x15 g15 pd pdb vdd vss pp_taper_rise
Xt16 x16 g16 pd pdb vdd vss pp_taper_fall
Xt17 x17 g17 pd pdb vdd vss pp_taper_rise
Xt18 x18 g18 pd pdb vdd vss pp_taper_fall
Xt19 x19 g19 pd pdb vdd vss pp_taper_rise
Xt20 x20 g20 pd pdb vdd vss pp_taper_fall
Xt21 x21 g21 pd pdb vdd vss pp_taper_rise
Xt22 x22 g22 pd pdb vdd vss pp_taper_fall
Xt23 x23 g23 pd pdb vdd vss pp_taper_rise
Xt24 x24 g24 pd pdb vdd vss pp_taper_fall

* wires, pd inverse along the 150 um row of tapers
Cw_pdb pdb vss 22f
.ends pp_driver
