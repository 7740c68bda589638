// Self-checking testbench and reset test of the calibration logic, against two plant channels

`timescale 1ns / 1ps

module gyrelle_cal_tb;

  localparam realtime PERIOD       = 100ns;
  localparam int      DONE_EDGE    = 56;
  localparam int      HOLD_EDGES   = 4;
  localparam int      RESET_CLOCKS = 50;
  localparam int      CLOCK_LIMIT  = 30000;
  localparam int      RANDOM_CASES = 64;
  localparam int      PRINT_LIMIT  = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       comp_i, comp_q;
  logic [5:0] dac_i, dac_q;
  logic       swap, strobe, short_bb, lo_en, cal_done;

  gyrelle_cal dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .comp_i  (comp_i),
      .comp_q  (comp_q),
      .dac_i   (dac_i),
      .dac_q   (dac_q),
      .swap    (swap),
      .strobe  (strobe),
      .short_bb(short_bb),
      .lo_en   (lo_en),
      .cal_done(cal_done)
  );

  gyrelle_cal_plant plant_i (
      .code  (dac_i),
      .swap  (swap),
      .strobe(strobe),
      .comp  (comp_i)
  );

  gyrelle_cal_plant plant_q (
      .code  (dac_q),
      .swap  (swap),
      .strobe(strobe),
      .comp  (comp_q)
  );

  // results
  int    failures;
  int    unknown_samples;
  int    printed;
  int    cases;
  int    reset_tests;
  int    calibration_clocks;
  int    code_error_max;
  string case_name = "power-up";
  int    case_failures;
  bit    watching;
  bit    reset_settled;

  // codes the current run must end on
  int expected_i, expected_q;
  int ideal_i, ideal_q;
  bit unclipped_i, unclipped_q;
  int held_i, held_q;

  task automatic fail(input string message);
    failures++;
    case_failures++;
    if (printed < PRINT_LIMIT) $display("FAIL %s: %s", case_name, message);
    printed++;
  endtask

  function automatic string describe();
    return $sformatf("dac_i %0d dac_q %0d swap %b strobe %b short_bb %b lo_en %b cal_done %b",
                     dac_i, dac_q, swap, strobe, short_bb, lo_en, cal_done);
  endfunction

  // draws
  int unsigned random_state = 32'h2545f491;

  function automatic real uniform(input real low, input real high);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return low + (high - low) * random_state / 4294967296.0;
  endfunction

  // clock, with the only limit on the bench's length
  int clocks;

  initial begin
    while (clocks < CLOCK_LIMIT) begin
      #(PERIOD / 2) clk = 1'b1;
      clocks++;
      #(PERIOD / 2) clk = 1'b0;
    end
    $display("bench stopped at its limit of %0d clocks", CLOCK_LIMIT);
    $fatal(1);
  end

  // rising edges since reset release
  int      edges;
  realtime last_rise;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) edges <= 0;
    else edges <= edges + 1;

  always @(posedge clk) last_rise = $realtime;

  // unknown outputs, at both clock edges and on every change
  // The reduction XOR is X if any bit is X or Z. Icarus 13 kept returning an earlier result of
  // $isunknown on a concatenation inside an automatic task, so it is not used.
  task automatic sample_unknown(input string where);
    if (watching && ^{dac_i, dac_q, swap, strobe, short_bb, lo_en, cal_done} === 1'bx) begin
      unknown_samples++;
      fail($sformatf("unknown output at %s, %s", where, describe()));
    end
  endtask

  always @(posedge clk) sample_unknown("a rising edge");
  always @(negedge clk) sample_unknown("a falling edge");
  always @(dac_i, dac_q, swap, strobe, short_bb, lo_en, cal_done) sample_unknown("a change");

  // reset values
  task automatic check_reset_values(input string where);
    if (dac_i !== 6'd32 || dac_q !== 6'd32 || swap !== 1'b0 || strobe !== 1'b0 || short_bb !== 1'b1
        || lo_en !== 1'b0 || cal_done !== 1'b0)
      fail($sformatf("%s with RST_N low, %s", where, describe()));
  endtask

  always @(dac_i, dac_q, swap, strobe, short_bb, lo_en, cal_done)
    if (reset_settled && !rst_n) fail($sformatf("output moved with RST_N low, %s", describe()));

  // schedule after rising edge n
  task automatic check_schedule(input int n);
    logic expected_strobe, expected_swap, released;

    expected_strobe = (n >= 4 && n < 28 && (n - 4) % 4 == 3) || (n >= 30 && n < 54 && (n - 30) % 4 == 3);
    expected_swap   = n >= 28 && n < DONE_EDGE;
    released        = n >= DONE_EDGE;
    if ({strobe, swap, short_bb, lo_en, cal_done} !== {expected_strobe, expected_swap, !released, released, released})
      fail($sformatf("after edge %0d, %s", n, describe()));

    if ((n <= 4 || n == 30) && (dac_i !== 6'd32 || dac_q !== 6'd32))
      fail($sformatf("search not at mid code after edge %0d, %s", n, describe()));

    if (n == DONE_EDGE) begin
      cases++;
      held_i = dac_i;
      held_q = dac_q;
      if (dac_i !== expected_i[5:0])
        fail($sformatf("dac_i ends on %0d, expected %0d (ideal code %0d)", dac_i, expected_i, ideal_i));
      if (dac_q !== expected_q[5:0])
        fail($sformatf("dac_q ends on %0d, expected %0d (ideal code %0d)", dac_q, expected_q, ideal_q));
      if (unclipped_i && (dac_i > ideal_i ? dac_i - ideal_i : ideal_i - dac_i) > code_error_max)
        code_error_max = dac_i > ideal_i ? dac_i - ideal_i : ideal_i - dac_i;
      if (unclipped_q && (dac_q > ideal_q ? dac_q - ideal_q : ideal_q - dac_q) > code_error_max)
        code_error_max = dac_q > ideal_q ? dac_q - ideal_q : ideal_q - dac_q;
    end else if (n > DONE_EDGE && (dac_i !== held_i[5:0] || dac_q !== held_q[5:0])) begin
      fail($sformatf("codes moved after release, edge %0d, %s", n, describe()));
    end
  endtask

  always @(negedge clk)
    if (watching) begin
      if (!rst_n) check_reset_values("at a falling edge");
      else check_schedule(edges);
    end

  // CAL_DONE must rise at the 56th rising edge itself
  always @(posedge cal_done)
    if (watching) begin
      realtime risen_at;

      risen_at = $realtime;
      #1;
      calibration_clocks = edges;
      if (!rst_n || edges != DONE_EDGE || risen_at != last_rise)
        fail($sformatf("cal_done rose at %0t after %0d edges", risen_at, edges));
    end

  // Expected codes. On a monotonic DAC a correct search ends on the highest code that its
  // comparator does not call too high, and a tie there decides low as the latch does. The swap
  // cancels the comparator offset only to within one code, DNL leaves more, and a search that stops
  // at code 0 or 63 cancels none of it. The ideal code (output nearest zero, ties to the lower
  // code) is therefore reported but not the pass rule. We accept exactly the rounded mean of the two
  // search results that the plant predicts, and no other code.
  function automatic bit too_high(input bit channel_q, input int code, input logic swapped);
    real  level_mv;
    logic decision;

    level_mv = channel_q ? plant_q.level(code) : plant_i.level(code);
    decision = channel_q ? plant_q.decide(level_mv, swapped) : plant_i.decide(level_mv, swapped);
    return swapped ? !decision : decision;
  endfunction

  function automatic int search_result(input bit channel_q, input logic swapped);
    int result;

    result = 0;
    for (int code = 0; code < 64; code++) if (!too_high(channel_q, code, swapped)) result = code;
    return result;
  endfunction

  function automatic int ideal_code(input bit channel_q);
    real level_mv, best_mv;
    int  best;

    best    = 0;
    best_mv = 1.0e9;
    for (int code = 0; code < 64; code++) begin
      level_mv = channel_q ? plant_q.level(code) : plant_i.level(code);
      if (level_mv < 0.0) level_mv = -level_mv;
      if (level_mv < best_mv) begin
        best    = code;
        best_mv = level_mv;
      end
    end
    return best;
  endfunction

  // plant draw of one channel
  task automatic configure(input bit channel_q, input real tia_mv, input real comparator_mv,
                           input real step_mv, input real dnl_spread, input real major_dnl);
    real value_mv;
    int  first, second, expected;

    for (int index = 1; index < 64; index++) begin
      value_mv = step_mv * (1.0 + uniform(-dnl_spread, dnl_spread) + (index == 32 ? major_dnl : 0.0));
      if (value_mv <= 0.0) fail($sformatf("drawn DAC not monotonic at code %0d", index));
      if (channel_q) plant_q.set_step(index, value_mv);
      else plant_i.set_step(index, value_mv);
    end
    if (channel_q) plant_q.set_offsets(tia_mv, comparator_mv);
    else plant_i.set_offsets(tia_mv, comparator_mv);

    first    = search_result(channel_q, 1'b0);
    second   = search_result(channel_q, 1'b1);
    expected = (first + second + 1) / 2;
    if (channel_q) begin
      expected_q  = expected;
      ideal_q     = ideal_code(1'b1);
      unclipped_q = first > 0 && first < 63 && second > 0 && second < 63;
    end else begin
      expected_i  = expected;
      ideal_i     = ideal_code(1'b0);
      unclipped_i = first > 0 && first < 63 && second > 0 && second < 63;
    end
  endtask

  task automatic assert_reset(input string where);
    rst_n = 1'b0;
    #1;
    check_reset_values(where);
    reset_settled = 1'b1;
  endtask

  // One run: RST_N is low on entry. A stop_edge of 0 or more pulls RST_N low again that many
  // rising edges after release plus stop_delay, otherwise the run ends HOLD_EDGES after release.
  task automatic run(input string name, input real tia_i_mv, input real comparator_i_mv,
                     input real tia_q_mv, input real comparator_q_mv, input real step_mv,
                     input real dnl_spread, input real major_dnl, input realtime release_delay,
                     input int stop_edge, input realtime stop_delay);
    case_name     = name;
    case_failures = 0;

    // new draw while the logic is held
    repeat (10) @(posedge clk);
    configure(1'b0, tia_i_mv, comparator_i_mv, step_mv, dnl_spread, major_dnl);
    configure(1'b1, tia_q_mv, comparator_q_mv, step_mv, dnl_spread, major_dnl);
    repeat (RESET_CLOCKS - 9) @(posedge clk);

    #(release_delay);
    reset_settled = 1'b0;
    rst_n         = 1'b1;

    if (stop_edge >= 0) begin
      wait (edges == stop_edge);
      #(stop_delay);
      reset_tests++;
      assert_reset($sformatf("at edge %0d plus %.1f ns", stop_edge, stop_delay));
    end else begin
      wait (edges == DONE_EDGE + HOLD_EDGES);
      #(release_delay / 2);
      assert_reset("at the end of the run");
    end

    if (case_failures > 0) $display("failing case %s: %0d checks missed", case_name, case_failures);
  endtask

  // stimulus
  realtime release_delays[4] = '{30ns, 45ns, 65ns, 75ns};

  // Reset test points, as rising edges after release and a delay. They cover the settling clocks,
  // a strobe in each search, the swap, the average, the apply and CAL_DONE, then points just after
  // or before an edge and one on the edge itself (edge 12 plus a period). The last two are drawn.
  int      stop_edges[16] = '{2, 0, 15, 28, 29, 41, 54, 55, 56, 9, 20, 33, 47, 12, 0, 0};
  realtime stop_delays[16] = '{30ns, 20ns, 30ns, 30ns, 70ns, 30ns, 30ns, 30ns, 30ns,
                               0.3ns, 99.7ns, 61.7ns, 13.1ns, 100ns, 0ns, 0ns};

  initial begin
    #10;
    assert_reset("at the first reset");
    watching = 1'b1;

    // fixed cases: mid-code ties, the co-simulation's draw, a heavy MSB, the range ends and beyond
    run("fixed 1", 0.0, 0.0, 0.0, 0.0, 1.5, 0.0, 0.0, 30ns, -1, 0ns);
    run("fixed 2", 7.0, 4.0, -11.0, 0.0, 1.5, 0.0, 0.0, 45ns, -1, 0ns);
    run("fixed 3", 0.75, 0.0, -0.75, 0.0, 1.5, 0.0, 0.0, 65ns, -1, 0ns);
    run("fixed 4", -2.25, -0.2, 2.25, 0.2, 1.5, 0.0, 0.45, 75ns, -1, 0ns);
    run("fixed 5", 47.0, 3.0, -47.0, -3.0, 1.5, 0.0, 0.0, 30ns, -1, 0ns);
    run("fixed 6", 45.0, 9.0, -45.0, -9.0, 1.5, 0.0, 0.0, 45ns, -1, 0ns);
    run("fixed 7", 60.0, 5.0, -60.0, -5.0, 1.5, 0.0, 0.0, 65ns, -1, 0ns);
    run("fixed 8", -120.0, -6.0, 120.0, 6.0, 1.5, 0.0, 0.0, 75ns, -1, 0ns);
    run("fixed 9", 20.0, 12.0, -20.0, -12.0, 1.5, 0.0, 0.0, 30ns, -1, 0ns);
    run("fixed 10", 44.0, 8.0, -44.0, -8.0, 1.35, 0.0, 0.0, 45ns, -1, 0ns);
    run("fixed 11", -30.0, 6.0, 30.0, -6.0, 1.65, 0.0, 0.0, 65ns, -1, 0ns);
    run("fixed 12", -0.3, 5.9, 0.3, -5.9, 1.5, 0.2, -0.45, 75ns, -1, 0ns);

    // drawn cases, TIA offsets to 65 mV against a range of about 47 mV
    for (int index = 0; index < RANDOM_CASES; index++)
      run($sformatf("drawn %0d", index), uniform(-65.0, 65.0), uniform(-8.0, 8.0), uniform(-65.0, 65.0),
          uniform(-8.0, 8.0), uniform(1.35, 1.65), 0.4, 0.0, release_delays[index % 4], -1, 0ns);

    // reset part way through a calibration, each followed by a drawn calibration
    for (int index = 14; index < 16; index++) begin
      stop_edges[index]  = int'(uniform(1.0, 56.0));
      stop_delays[index] = uniform(0.2, 99.8) * 1ns;
    end

    for (int index = 0; index < 16; index++) begin
      run($sformatf("reset test %0d", index), uniform(-50.0, 50.0), uniform(-6.0, 6.0),
          uniform(-50.0, 50.0), uniform(-6.0, 6.0), uniform(1.35, 1.65), 0.4, 0.0,
          release_delays[index % 4], stop_edges[index], stop_delays[index]);
      run($sformatf("after reset test %0d", index), uniform(-65.0, 65.0), uniform(-8.0, 8.0),
          uniform(-65.0, 65.0), uniform(-8.0, 8.0), uniform(1.35, 1.65), 0.4, 0.0,
          release_delays[(index + 1) % 4], -1, 0ns);
    end

    if (printed > PRINT_LIMIT) $display("%0d more failed checks not printed", printed - PRINT_LIMIT);
    $display("cases = %0d", cases);
    $display("reset_tests = %0d", reset_tests);
    $display("calibration_clocks = %0d", calibration_clocks);
    $display("code_error_max = %0d", code_error_max);
    $display("unknown_samples = %0d", unknown_samples);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
