module angis_ctrl (
  input  logic       clk4,
  input  logic       rst_n,
  input  logic [2:0] gain,
  output logic       ck_i,
  output logic       ck_ib,
  output logic       ck_q,
  output logic       ck_qb,
  output logic       ck_i_ref,
  output logic [4:0] g,
  output logic [2:0] ex
);

  logic i_state, i_state_n;
  logic q_state, q_state_n;

  // reset synchroniser
  // rst_n clears both stages at once, so every flop below is reset without a clk4 edge.
  // reset_sync_n rises a clock-to-Q delay after the second clk4 edge of a release, which is
  // the removal margin of the flops below on the shared clk4 net. They act first on the
  // third edge, the one that raises ck_i.
  logic tie_high, reset_first, reset_sync_n;

  sg13g2_tiehi reset_tie (.L_HI(tie_high));

  sg13g2_dfrbp_1 reset_first_flop (
    .CLK    (clk4),
    .RESET_B(rst_n),
    .D      (tie_high),
    .Q      (reset_first),
    .Q_N    ()
  );

  sg13g2_dfrbp_1 reset_sync_flop (
    .CLK    (clk4),
    .RESET_B(rst_n),
    .D      (reset_first),
    .Q      (reset_sync_n),
    .Q_N    ()
  );

  // johnson counter
  // The flops are kit cells so that each true and complement clock comes from the Q_N
  // and Q of the same flop through equal inverters. Within the dfrbp_1 these two
  // outputs switch within a few picoseconds of each other, closer than a buffer
  // against an inverter after a single output.
  sg13g2_dfrbp_1 i_flop (
    .CLK    (clk4),
    .RESET_B(reset_sync_n),
    .D      (q_state_n),
    .Q      (i_state),
    .Q_N    (i_state_n)
  );

  sg13g2_dfrbp_1 q_flop (
    .CLK    (clk4),
    .RESET_B(reset_sync_n),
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

  // mirror exchange ring
  // One-hot, stepped on the clk4 edge that starts an I period. Unit 0's flop holds the
  // complement, so that the reset state is 001 from reset-only kit flops.
  // Unit 0 is loaded only when units 0 and 1 are both clear, rather than from unit 2. A lost
  // word is then refilled and extra ones shift out at unit 2, so every state is one-hot again
  // within two steps and the legal states step as a plain rotation.
  logic       i_start;
  logic [2:0] ring, ring_n, ring_next;

  assign i_start   = i_state_n & q_state_n;
  assign ring_next = i_start ? {ring[1:0], ~(ring[1] | ring[0])} : ring;

  sg13g2_dfrbp_1 ring0_flop (
    .CLK    (clk4),
    .RESET_B(reset_sync_n),
    .D      (~ring_next[0]),
    .Q      (ring_n[0]),
    .Q_N    (ring[0])
  );

  sg13g2_dfrbp_1 ring1_flop (
    .CLK    (clk4),
    .RESET_B(reset_sync_n),
    .D      (ring_next[1]),
    .Q      (ring[1]),
    .Q_N    (ring_n[1])
  );

  sg13g2_dfrbp_1 ring2_flop (
    .CLK    (clk4),
    .RESET_B(reset_sync_n),
    .D      (ring_next[2]),
    .Q      (ring[2]),
    .Q_N    (ring_n[2])
  );

  // exchange drivers, each into the gates of six switches
  sg13g2_inv_4 ex0_driver (.A(ring_n[0]), .Y(ex[0]));
  sg13g2_inv_4 ex1_driver (.A(ring_n[1]), .Y(ex[1]));
  sg13g2_inv_4 ex2_driver (.A(ring_n[2]), .Y(ex[2]));

  // gain decoder
  // Codes 5 to 7 select 0 dB, the least gain.
  always_comb begin
    g = 5'b00001;
    if (gain <= 3'd4)
      g = 5'b00001 << gain;
  end

endmodule
