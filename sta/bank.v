// A small register bank whose flops and latch Yosys maps onto the characterised cells.
module bank (clk, rst_n, set_n, en, gate_n, d, scd, sce, a, b, q);
  input clk, rst_n, set_n, en, gate_n, d, scd, sce, a, b;
  output [7:0] q;

  reg q_reset, q_enable, q_latch, q_plain;
  wire q_setreset;

  // ASYNCHRONOUS RESET, dfrtp_4
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q_reset <= 1'b0;
    else q_reset <= d;

  // ENABLE, edfxtp_1
  always @(posedge clk)
    if (en) q_enable <= d;

  // LOW-ENABLE LATCH, dlxtn_2
  always @*
    if (!gate_n) q_latch = d;

  // PLAIN FLOP, dfrtp_4 with RESET_B tied high
  always @(posedge clk)
    q_plain <= d;

  // BY NAME
  sky130_fd_sc_hd__dfbbp_1 setreset (.CLK(clk), .D(d), .RESET_B(rst_n), .SET_B(set_n), .Q(q_setreset));
  sky130_fd_sc_hd__sdfxtp_1 scan (.CLK(clk), .D(d), .SCD(scd), .SCE(sce), .Q(q[5]));
  sky130_fd_sc_hd__inv_1 inverter (.A(a), .Y(q[6]));
  sky130_fd_sc_hd__nand2_1 gate (.A(a), .B(b), .Y(q[7]));

  assign q[4:0] = {q_plain, q_latch, q_enable, q_setreset, q_reset};
endmodule
