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

  // mirror exchange ring
  // One-hot, stepped on the clk4 edge that starts an I period. Unit 0's flop holds the
  // complement, so that the reset state is 001 from reset-only kit flops.
  logic       i_start;
  logic [2:0] ring, ring_n, ring_next;

  assign i_start   = i_state_n & q_state_n;
  assign ring_next = i_start ? {ring[1:0], ring[2]} : ring;

  sg13g2_dfrbp_1 ring0_flop (
    .CLK    (clk4),
    .RESET_B(rst_n),
    .D      (~ring_next[0]),
    .Q      (ring_n[0]),
    .Q_N    (ring[0])
  );

  sg13g2_dfrbp_1 ring1_flop (
    .CLK    (clk4),
    .RESET_B(rst_n),
    .D      (ring_next[1]),
    .Q      (ring[1]),
    .Q_N    (ring_n[1])
  );

  sg13g2_dfrbp_1 ring2_flop (
    .CLK    (clk4),
    .RESET_B(rst_n),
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
