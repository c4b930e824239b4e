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
  bit      sweeping = 0;
  realtime release_offsets[] = '{-187.5, -125.0, -62.5, -0.001, 0.0, 0.001, 31.25, 62.5, 124.999,
                                 125.0, 125.001, 187.5};
  realtime sweep_rise = -1.0;
  logic [2:0] forced_word;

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

  task automatic check_clocks();
    check_known("sample");
    check(ck_ib === ~ck_i, "ck_ib is the complement of ck_i");
    check(ck_qb === ~ck_q, "ck_qb is the complement of ck_q");
    check(ck_i_ref === ck_i, "ck_i_ref follows ck_i");
  endtask

  task automatic check_pairs();
    check_clocks();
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

  always @(posedge ck_i) begin
    if (sweeping && sweep_rise < 0.0)
      sweep_rise = $realtime;
  end

  always @(ex) begin
    if (sweeping)
      #0.01 check($countones(ex) == 1, "the exchange word stays one-hot across a release");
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

  function automatic logic [2:0] rotated(input logic [2:0] word);
    return {word[1:0], word[2]};
  endfunction

  // release through the synchroniser
  // rst_n rises with clk4 low. The first two clk4 edges pass the release through the two
  // stages and the logic holds its reset state, so ck_i rises on the third.
  task automatic release_reset();
    rst_n = 1'b1;
    #(period / 4.0);
    check_reset_state("after release, before the next clk4 edge");
    for (int edge_count = 1; edge_count <= 2; edge_count++) begin
      rising_edge();
      check_reset_state($sformatf("on clk4 edge %0d after release", edge_count));
      falling_edge();
    end
  endtask

  task automatic release_and_run(input realtime new_period, input int cycles, input string label);
    period = new_period;
    i_rise = -1.0;
    release_reset();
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

  // forced ring states
  // The word is forced onto the D pins of the ring flops over one clk4 edge inside an I
  // period, where the ring holds, so the flops keep it once the pins are released. The
  // instance names are those of the RTL, which the netlist keeps.
  task automatic force_ring(input logic [2:0] word);
    forced_word = word;
    force dut.ring0_flop.D = ~forced_word[0];
    force dut.ring1_flop.D = forced_word[1];
    force dut.ring2_flop.D = forced_word[2];
    rising_edge();
    release dut.ring0_flop.D;
    release dut.ring1_flop.D;
    release dut.ring2_flop.D;
  endtask

  task automatic ring_recovery(input logic [2:0] word);
    string label;
    int steps;
    bit last_i, started;
    logic [2:0] last_ex;
    label = $sformatf("ring forced to %b", word);
    period = 250.0;
    rst_n = 1'b0;
    #1;
    release_reset();
    rising_edge();
    check(ck_i === 1'b1 && ex === 3'b010, {label, ": I period started before the force"});
    falling_edge();

    force_ring(word);
    check(ex === word, {label, ": the forced word reaches the exchange lines"});
    check_clocks();
    falling_edge();

    steps = 0;
    for (int edge_count = 0; edge_count < 24; edge_count++) begin
      last_i = ck_i;
      last_ex = ex;
      rising_edge();
      started = ck_i && !last_i;
      if (started)
        steps++;
      if (!started)
        check(ex === last_ex, {label, ": the ring holds within an I period"});
      else if ($countones(last_ex) == 1)
        check(ex === rotated(last_ex), {label, ": a one-hot word steps in the legal order"});
      if (steps >= 2)
        check($countones(ex) == 1, {label, ": one-hot within two I periods"});
      check_clocks();
      falling_edge();
    end
    check(steps == 6, {label, ": the divider kept running"});

    rst_n = 1'b0;
    #1;
    check_reset_state({"at once on an asynchronous reset, ", label});
  endtask

  // release at any clk4 phase
  // clk4 rises at start + n * period and rst_n at start + period + offset. Outputs are
  // sampled a quarter period after each rising edge and checked once the run is over.
  task automatic release_at(input realtime offset, input string label);
    localparam int EDGES = 24;
    realtime start, release_time;
    int first_after, first_rise;
    logic i_sample[EDGES], q_sample[EDGES];
    logic [2:0] ex_sample[EDGES];
    logic [2:0] expected_ex;
    int phase;

    period = 250.0;
    clk4 = 1'b0;
    rst_n = 1'b0;
    #(period);
    start = $realtime;
    release_time = start + period + offset;
    sweep_rise = -1.0;
    sweeping = 1;
    fork
      begin
        #(period + offset);
        rst_n = 1'b1;
        #0.01;
        check_reset_state({"at the release ", label});
      end
      for (int edge_index = 0; edge_index < EDGES; edge_index++) begin
        #(start + edge_index * period - $realtime);
        clk4 = 1'b1;
        #(period / 4.0);
        check(!$isunknown(outputs), {"no output is unknown after a release ", label});
        check_clocks();
        i_sample[edge_index] = ck_i;
        q_sample[edge_index] = ck_q;
        ex_sample[edge_index] = ex;
        #(period / 4.0);
        clk4 = 1'b0;
      end
    join
    sweeping = 0;

    // A release on a rising clk4 edge falls in the first stage's recovery window. Silicon
    // resolves it to either side of the edge, and the zero-delay models by event order, so
    // ck_i can rise on the second or the third edge after that one. Either is accepted, and
    // the sequence is then checked from the edge where ck_i rose. Icarus takes the later.
    first_after = 0;
    while (start + first_after * period < release_time + 0.0005)
      first_after++;
    first_rise = first_after + 2;
    if (near(release_time, start + (first_after - 1) * period)
        && near(sweep_rise, start + (first_rise - 1) * period))
      first_rise--;
    check(near(sweep_rise, start + first_rise * period),
          {"ck_i first rises on the third clk4 edge after a release ", label});

    expected_ex = 3'b001;
    for (int edge_index = 0; edge_index < EDGES; edge_index++) begin
      phase = edge_index - first_rise;
      if (phase >= 0 && phase % 4 == 0)
        expected_ex = rotated(expected_ex);
      check(i_sample[edge_index] === (phase >= 0 && phase % 4 < 2),
            $sformatf("I follows the divider sequence on edge %0d after a release %s",
                      edge_index, label));
      check(q_sample[edge_index] === (phase >= 0 && (phase % 4 == 1 || phase % 4 == 2)),
            $sformatf("Q follows the divider sequence on edge %0d after a release %s",
                      edge_index, label));
      check(ex_sample[edge_index] === expected_ex,
            $sformatf("the exchange ring is %b on edge %0d after a release %s", expected_ex,
                      edge_index, label));
    end

    rst_n = 1'b0;
    #1;
    check_reset_state({"at once on an asynchronous reset after a release ", label});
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

    // every ring state, legal or not
    for (int word = 0; word < 8; word++)
      ring_recovery(word[2:0]);

    // release across one clk4 period at 1 MHz, clk4 high from 0 to 125 ns
    foreach (release_offsets[index])
      release_at(release_offsets[index],
                 $sformatf("%0.3f ns from a rising clk4 edge", release_offsets[index]));

    $display("checks = %0d failed = %0d unknown = %0d", checks, failed, unknown);
    $finish;
  end

endmodule
