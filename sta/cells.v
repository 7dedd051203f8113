module cells (clk, d, rst_n, set_n, scd, sce, q0, q1, q2, q3, q4, q5);
  input clk, d, rst_n, set_n, scd, sce;
  output q0, q1, q2, q3, q4, q5;

  sg13g2_dfrbp_1 dfrbp_1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q0), .Q_N());
  sg13g2_dfrbp_2 dfrbp_2 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q1), .Q_N());
  sg13g2_dfrbpq_1 dfrbpq_1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q2));
  sg13g2_dlhrq_1 dlhrq_1 (.GATE(clk), .D(d), .RESET_B(rst_n), .Q(q3));
  sg13g2_dllrq_1 dllrq_1 (.GATE_N(clk), .D(d), .RESET_B(rst_n), .Q(q4));
  sg13g2_sdfbbp_1 sdfbbp_1 (.CLK(clk), .D(d), .RESET_B(rst_n), .SET_B(set_n), .SCD(scd), .SCE(sce), .Q(q5), .Q_N());
endmodule
