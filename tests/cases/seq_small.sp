* Small cell netlist for tests/test_seq_verilog.py: an inverter into a reset flop
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends sg13g2_inv_1

.subckt small a clk rst_n
+ y vdd vss
Xu0 a_n a vdd vss sg13g2_inv_1
Xstage y clk a_n rst_n vdd vss sg13g2_dfrbpq_1
.ends small
