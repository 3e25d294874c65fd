* pp_driver: tapered inverter driver and coupling capacitor

* Junction areas follow the kit's single-finger rule: a = w*0.34u, p = 2*(w+0.34u).
* The combiner's pulses stay near 75 ps wide whatever the carrier, so at 5 GHz the
* burst has about 40% duty. Odd stages are skewed to a strong NMOS and even stages
* to a strong PMOS, so every stage widens the narrow phase back towards 50%.

.subckt pp_dinv1 y a vdd vss
* first stage, small so the burst net stays light
XMp y a vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMn y a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends pp_dinv1

.subckt pp_dinv2 y a vdd vss
* fan-out 1.5, PMOS-strong
XMp y a vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMn y a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends pp_dinv2

.subckt pp_dinv3 y a vdd vss
* fan-out 1.5, NMOS-strong
XMp y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMn y a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends pp_dinv3

.subckt pp_dinv4 y a vdd vss
* fan-out 1.5, PMOS-strong
XMp y a vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMn y a vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
.ends pp_dinv4

.subckt pp_dinv5 y a vdd vss
* fan-out 1.5, NMOS-strong
XMp y a vdd vdd sg13_lv_pmos w=14u l=0.13u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMn y a vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends pp_dinv5

.subckt pp_dinv6 y a vdd vss
* final stage, well inside the 300 ohm slow_cold budget (a 3.6u NMOS stage measured 210 ohm there)
XMp y a vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMn y a vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends pp_dinv6
* Driver
.subckt pp_driver burst ant vdd vss
Xs1 d1 burst vdd vss pp_dinv1
Xs2 d2 d1 vdd vss pp_dinv2
Xs3 d3 d2 vdd vss pp_dinv3
Xs4 d4 d3 vdd vss pp_dinv4
Xs5 d5 d4 vdd vss pp_dinv5
Xs6 drv d5 vdd vss pp_dinv6
* coupling capacitor
* 0.40 pF puts the high-pass corner near 1.4 GHz with the 50 ohm load in series with
* the final stage, which keeps the step lump about 10 dB under the carrier.
Xcc drv ant cap_cmim w=16.25u l=16.25u
* wires, stages abut in a row; the output runs 20 um to the capacitor plate
Cw_d1 d1 vss 0.6f
Cw_d2 d2 vss 0.75f
Cw_d3 d3 vss 0.9f
Cw_d4 d4 vss 1.2f
Cw_d5 d5 vss 1.5f
Cw_drv drv vss 3.0f
.ends pp_driver
