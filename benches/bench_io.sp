* bench_io: reference mirror shared by the benches

* Only the output device hangs from the measured vdd, so every coulomb the IP draws
* through iref is counted while the mirror's own input branch stays off the books.
.subckt tb_iref iref vdd vbench vss
Iin gate vss 10u
XMin gate gate vbench vbench sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout iref gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends tb_iref
