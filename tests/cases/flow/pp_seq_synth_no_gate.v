module pp_seq(clk, strobe, pd, bias_en, clear, fire, launch);
  input clk;
  sg13g2_dfrbpq_1 \awake$_DFF_PP0_  (.CLK(clk), .D(_16_), .Q(awake), .RESET_B(_13_));
  sg13g2_dfrbpq_1 \count[0]$_DFF_PP0_  (.CLK(clk), .D(_10_), .Q(count[0]), .RESET_B(_13_));
endmodule
