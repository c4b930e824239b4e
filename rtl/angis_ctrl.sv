module angis_ctrl (
  input  logic       clk4,
  input  logic       rst_n,
  input  logic [2:0] gain,
  output logic       ck_i,
  output logic       ck_ib,
  output logic       ck_q,
  output logic       ck_qb,
  output logic       ck_i_ref,
  output logic [4:0] g
);

  logic i_state, i_state_n;
  logic q_state, q_state_n;

  // johnson counter
  // The flops are kit cells so that each true and complement clock comes from the Q_N
  // and Q of the same flop through equal inverters. Within the dfrbp_1 these two
  // outputs switch within a few picoseconds of each other, closer than a buffer
  // against an inverter after a single output.
  sg13g2_dfrbp_1 i_flop (
    .CLK    (clk4),
    .RESET_B(rst_n),
    .D      (q_state_n),
    .Q      (i_state),
    .Q_N    (i_state_n)
  );

  sg13g2_dfrbp_1 q_flop (
    .CLK    (clk4),
    .RESET_B(rst_n),
    .D      (i_state),
    .Q      (q_state),
    .Q_N    (q_state_n)
  );

  // clock drivers
  sg13g2_inv_4 i_driver     (.A(i_state_n), .Y(ck_i));
  sg13g2_inv_4 ib_driver    (.A(i_state),   .Y(ck_ib));
  sg13g2_inv_4 q_driver     (.A(q_state_n), .Y(ck_q));
  sg13g2_inv_4 qb_driver    (.A(q_state),   .Y(ck_qb));
  sg13g2_inv_2 i_ref_driver (.A(i_state_n), .Y(ck_i_ref));

  // gain decoder
  // Codes 5 to 7 select 0 dB, the least gain.
  always_comb begin
    g = 5'b00001;
    if (gain <= 3'd4)
      g = 5'b00001 << gain;
  end

endmodule
