* Pin order of one kit cell for tests/test_seq_verilog.py, as in sg13g2_stdcell.spice
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends sg13g2_dfrbpq_1
