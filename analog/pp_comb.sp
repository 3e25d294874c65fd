* pp_comb: output-node combiner, 24 window stacks, keeper and coupling capacitor

* pull-down window, near gate on the device next to the node
.subckt pp_stack_n node near far foot vss
* 16u with eight fingers. 20u/50u stacks with last taper stages 1.25 times wider raised
* the swing at slow_cold from 86 to 93 mV but took the power at typ to 20.0 uW.
XMs node near mid vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* same as the node-side device, so one window's current is set by both
XMe mid far foot vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
.ends pp_stack_n

* pull-up window
.subckt pp_stack_p node near far head vdd
* 40u, about the NMOS current at 2.5 times the width
XMs node near mid vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* same as the node-side device
XMe mid far head vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
.ends pp_stack_p

* stack footer and header, closed only around the launch
.subckt pp_footer foot on vss
* nine stack widths. At 48u the foot rose 25 mV under a conducting stack at slow_cold,
* and three times that width raised the swing there by 6% for 0.75 pJ a slot.
XMf foot on vss vss sg13_lv_nmos w=144u l=0.13u ng=16 as=30.06p ad=27.36p ps=168.7u pd=150.1u
.ends pp_footer

.subckt pp_header head onb vdd
* nine stack widths, as the footer
XMh head onb vdd vdd sg13_lv_pmos w=360u l=0.13u ng=32 as=71.78p ad=68.4p ps=395.3u pd=372.2u
.ends pp_header

* footer and header rails pulled towards the node while fire is low
* On the return edge neighbouring stacks conduct together for a moment and join the
* node to the floating rails, and rails left at vss and vdd put 16 mV (typ) and 28 mV
* (fast_hot) on ant. Both devices are weak and long, so the charge that the rails bring
* at c3 reaches ant as a step of 2 to 4 mV. A 3u PMOS pulled the head down further but
* made that step 5.6 mV at typ. The ties are also on in pd, where the header and footer
* then hold the full rail and leak 177 nA more at fast_hot.
.subckt pp_rail_tie node foot head on onb vdd vss
XMtn foot onb node vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* five times the NMOS width, since the head rail carries the header and every PMOS far device
XMtp head on node vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends pp_rail_tie

* fire to the footer (on) and header (onb)
.subckt pp_fire_buf fire on onb vdd vss
* about 3 fF on fire
XM1n fireb fire vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1p fireb fire vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* footer gate, on within 0.2 ns
XM2n on fireb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2p on fireb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* header gate, on within 0.2 ns
XM3n onb on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3p onb on vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends pp_fire_buf

* mid-rail keeper, off when bias_en is low
.subckt pp_keeper node bias_en vdd vss
* enable inverse, minimum
XMin bias_enb bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip bias_enb bias_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* self-biased inverter, long so it is weak (2.3, 11 and 25 uA at slow_cold, typ, fast_hot)
XMkn node node kn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMkp node node kp vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* enable switches as wide as the keeper devices
XMfn kn bias_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhp kp bias_enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pp_keeper

* dummy gate loads for the end taps
.subckt pp_gate_load_n g vss
* one NMOS stack gate, so g24 sees the load of every other gate
XMd vss g vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
.ends pp_gate_load_n

.subckt pp_gate_load_p g vdd
* one PMOS stack gate, for g0
XMd vdd g vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
.ends pp_gate_load_p

.subckt pp_comb g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 fire bias_en node ant vdd vss
Xfire fire on onb vdd vss pp_fire_buf
Xfoot foot on vss pp_footer
Xhead head onb vdd pp_header
Xtie node foot head on onb vdd vss pp_rail_tie

* windows, even ones pull down
* A node-side device left on while its partner is off loads the node, and with every
* start gate there the load grew by about 0.9 pF over the burst and halved the swing at
* typ. Pull-ups and windows 2, 10 and 18 therefore take the end gate, which keeps the
* load about even. Those stacks dump their middle node onto the floating node on the
* return edge, which raised return_vpp_mv at typ from 4.5 to 14.3 mV.
Xw0 node g0 g1 foot vss pp_stack_n
Xw1 node g2 g1 head vdd pp_stack_p
Xw2 node g3 g2 foot vss pp_stack_n
Xw3 node g4 g3 head vdd pp_stack_p
Xw4 node g4 g5 foot vss pp_stack_n
Xw5 node g6 g5 head vdd pp_stack_p
Xw6 node g6 g7 foot vss pp_stack_n
Xw7 node g8 g7 head vdd pp_stack_p
Xw8 node g8 g9 foot vss pp_stack_n
Xw9 node g10 g9 head vdd pp_stack_p
Xw10 node g11 g10 foot vss pp_stack_n
Xw11 node g12 g11 head vdd pp_stack_p
Xw12 node g12 g13 foot vss pp_stack_n
Xw13 node g14 g13 head vdd pp_stack_p
Xw14 node g14 g15 foot vss pp_stack_n
Xw15 node g16 g15 head vdd pp_stack_p
Xw16 node g16 g17 foot vss pp_stack_n
Xw17 node g18 g17 head vdd pp_stack_p
Xw18 node g19 g18 foot vss pp_stack_n
Xw19 node g20 g19 head vdd pp_stack_p
Xw20 node g20 g21 foot vss pp_stack_n
Xw21 node g22 g21 head vdd pp_stack_p
Xw22 node g22 g23 foot vss pp_stack_n
Xw23 node g24 g23 head vdd pp_stack_p

* end taps, keeper, coupling to the antenna
Xload0 g0 vdd pp_gate_load_p
Xload24 g24 vss pp_gate_load_n
Xkeep node bias_en vdd vss pp_keeper
* 3.0 pF, top plate on the node so the bottom plate's substrate load is on ant
Xcc node ant cap_cmim w=44.7u l=44.7u

* wires, footer and header rails 130 um across the stacks
Cw_foot foot vss 20f
Cw_head head vss 20f
* fire buffer to footer and header, 20 um each
Cw_on on vss 3f
Cw_onb onb vss 3f
.ends pp_comb
