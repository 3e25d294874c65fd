* simulated sequencer
.subckt pp_seq clk strobe pd bias_en clear fire launch vdd vss
Xu0 n10 count_2 vdd vss sg13g2_inv_1
Xu9 awake gated_clk n16 n13 vdd vss sg13g2_dfrbpq_1
Xu10 count_0 gated_clk n10 n13 vdd vss sg13g2_dfrbpq_1
Xclock_gate gated_clk clk n17 vdd vss sg13g2_lgcp_1
.ends pp_seq
