`timescale 1ns / 1ps

module angis_ctrl_tb;

  logic       clk4 = 1'b0;
  logic       rst_n = 1'b1;
  logic [2:0] gain = 3'd0;
  logic       ck_i, ck_ib, ck_q, ck_qb, ck_i_ref;
  logic [4:0] g;
  logic [2:0] ex;

  angis_ctrl dut (.*);

  wire [12:0] outputs = {ck_i, ck_ib, ck_q, ck_qb, ck_i_ref, g, ex};

  int      checks = 0;
  int      failed = 0;
  int      unknown = 0;
  bit      reset_seen = 0;
  bit      measuring = 0;
  realtime period = 250.0;
  realtime i_rise = -1.0;
  int      feedback_periods[3];

  // checking
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failed++;
      $display("FAIL at %0t ns: %s (ck_i %b ck_ib %b ck_q %b ck_qb %b ck_i_ref %b g %b ex %b)",
               $realtime, what, ck_i, ck_ib, ck_q, ck_qb, ck_i_ref, g, ex);
    end
  endtask

  task automatic check_known(input string where);
    if (reset_seen && $isunknown(outputs)) begin
      unknown++;
      $display("UNKNOWN at %0t ns, %s: outputs %b", $realtime, where, outputs);
    end
  endtask

  // Sample 10 ps after a change, once the zero-delay cell models have settled.
  always @(outputs) begin
    #0.01 check_known("output change");
  end

  task automatic check_pairs();
    check_known("sample");
    check(ck_ib === ~ck_i, "ck_ib is the complement of ck_i");
    check(ck_qb === ~ck_q, "ck_qb is the complement of ck_q");
    check(ck_i_ref === ck_i, "ck_i_ref follows ck_i");
    check($countones(ex) == 1, "the exchange word is one-hot");
  endtask

  task automatic check_reset_state(input string when);
    check(ck_i === 1'b0 && ck_q === 1'b0, {"I and Q low ", when});
    check(ex === 3'b001, {"unit 0 feeds back ", when});
    check_pairs();
  endtask

  // edge timing
  function automatic bit near(input realtime value, input realtime target);
    return value > target - 0.01 && value < target + 0.01;
  endfunction

  always @(posedge ck_i) begin
    if (measuring && i_rise >= 0.0)
      check(near($realtime - i_rise, 4.0 * period), "I period is four clk4 periods");
    i_rise = $realtime;
  end

  always @(negedge ck_i) begin
    if (measuring && i_rise >= 0.0)
      check(near($realtime - i_rise, 2.0 * period), "I is high for half its period");
  end

  always @(posedge ck_q) begin
    if (measuring && i_rise >= 0.0)
      check(near($realtime - i_rise, period), "Q rises one clk4 period after I");
  end

  // stimulus
  task automatic rising_edge();
    clk4 = 1'b1;
    #(period / 4.0);
  endtask

  task automatic falling_edge();
    #(period / 4.0);
    clk4 = 1'b0;
    #(period / 2.0);
  endtask

  // The exchange ring steps only on the edge that starts an I period, so every unit serves
  // every role for whole I periods.
  task automatic run_divider(input int cycles, input string label);
    bit expected_i, expected_q, last_i;
    logic [2:0] expected_ex, last_ex;
    expected_i = 1'b0;
    expected_q = 1'b0;
    expected_ex = 3'b001;
    feedback_periods = '{0, 0, 0};
    for (int edge_count = 0; edge_count < 4 * cycles; edge_count++) begin
      last_i = ck_i;
      last_ex = ex;
      rising_edge();
      if (!expected_i && !expected_q)
        expected_ex = {expected_ex[1:0], expected_ex[2]};
      {expected_i, expected_q} = {~expected_q, expected_i};
      check(ck_i === expected_i, {label, ": I follows the divider sequence"});
      check(ck_q === expected_q, {label, ": Q follows the divider sequence"});
      check(ck_q === last_i, {label, ": Q is I one clk4 period later"});
      check(ex === expected_ex, {label, ": the exchange ring steps where an I period starts"});
      check(ex === last_ex || (ck_i && !last_i), {label, ": the exchange ring holds within an I period"});
      for (int unit = 0; unit < 3; unit++)
        if (ex[unit])
          feedback_periods[unit]++;
      check_pairs();
      falling_edge();
    end
    if (cycles % 3 == 0)
      for (int unit = 0; unit < 3; unit++)
        check(feedback_periods[unit] == 4 * cycles / 3,
              $sformatf("%s: unit %0d feeds back for a third of the clk4 periods", label, unit));
  endtask

  task automatic release_and_run(input realtime new_period, input int cycles, input string label);
    period = new_period;
    i_rise = -1.0;
    rst_n = 1'b1;
    #(period / 4.0);
    check_reset_state("after release, before the next clk4 edge");
    measuring = 1;
    run_divider(cycles, label);
    measuring = 0;
  endtask

  // Two clk4 edges from the reset state leave I and Q high, and reset is then asserted
  // between edges, so the clocks must fall without one.
  task automatic reset_while_high(input string label);
    rising_edge();
    falling_edge();
    rising_edge();
    check(ck_i === 1'b1 && ck_q === 1'b1, {"I and Q high before the asynchronous reset ", label});
    rst_n = 1'b0;
    #1;
    check_reset_state({"at once on an asynchronous reset ", label});
    falling_edge();
  endtask

  task automatic check_gain_decoder(input string when);
    logic [4:0] expected;
    for (int code = 0; code < 8; code++) begin
      gain = code[2:0];
      #1;
      case (code)
        1:       expected = 5'b00010;
        2:       expected = 5'b00100;
        3:       expected = 5'b01000;
        4:       expected = 5'b10000;
        default: expected = 5'b00001;
      endcase
      check(g === expected, $sformatf("gain code %0d selects g = %b %s", code, expected, when));
      check($countones(g) == 1, $sformatf("g is one-hot for gain code %0d %s", code, when));
      check_known("gain decoder");
    end
    gain = 3'd0;
  endtask

  initial begin
    #(period);

    // reset with clk4 stopped
    rst_n = 1'b0;
    reset_seen = 1;
    #1;
    check_reset_state("as soon as reset is asserted");
    check_gain_decoder("in reset with clk4 stopped");

    // reset with clk4 running
    repeat (3) begin
      rising_edge();
      check_reset_state("on clk4 edges in reset");
      falling_edge();
    end

    // release at 1 MHz
    release_and_run(250.0, 6, "f0 1 MHz");
    reset_while_high("at 1 MHz");
    repeat (2) begin
      rising_edge();
      check_reset_state("while reset is held");
      falling_edge();
    end

    // release at both ends of the f0 range
    release_and_run(125.0, 6, "f0 2 MHz");
    reset_while_high("at 2 MHz");
    release_and_run(2500.0, 3, "f0 100 kHz");
    reset_while_high("at 100 kHz");
    check_gain_decoder("with clk4 stopped after a run");

    $display("checks = %0d failed = %0d unknown = %0d", checks, failed, unknown);
    $finish;
  end

endmodule
