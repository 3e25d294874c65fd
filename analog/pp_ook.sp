* pp_ook: on-off keying of launch and fire

* Junction areas follow the kit's single-finger rule: a = w*0.34u, p = 2*(w+0.34u).
* Every device is small because the block leaks in pd (6.2 nA at fast_hot, data high).
.subckt pp_ook launch fire data xin fire_g vdd vss

* data inverse, static while the sequencer runs, so minimum size
XMip datab data vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin datab data vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* launch gate
* wider than the fire gate, since only the launch edge is timed
XMtln launch data launch_g vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtlp launch datab launch_g vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hold-down, only holds a static node
XMhl launch_g datab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fire gate
* It drives fire_g directly, since fire's edges have nanoseconds to spare.
XMtfn fire data fire_g vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtfp fire datab fire_g vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMhf fire_g datab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* xin buffer
* skewed toward the falling launch_b that makes the rising xin
XMb1p launch_b launch_g vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1n launch_b launch_g vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 2u pull-up gives a 73 ps rise (10 to 90%) into the front cell at typ. It is off
* in pd, where it leaks about 3.8 nA at fast_hot by the kit's 1.9 nA/um, so it is not made wider.
XMb2p xin launch_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* return edge only
XMb2n xin launch_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends pp_ook
