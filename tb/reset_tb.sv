// Reset test of the controller from unknown inputs and an unknown state.
`timescale 1ns / 1ps

module reset_tb;

  localparam real ClockPeriod = 100.0;   // 10 MHz
  localparam int  FixLimit    = 600;     // clocks from start, past the longest fix
  localparam int  LevelClock  = 90;      // clocks from start to level in the auto fix

  logic       clk;
  logic       rst_n, start, fast, auto, dec, clip, level;
  logic [7:0] win_e, win_o;
  logic       en, rst, sel, smp, az, arm, cmp_clk;
  logic [4:0] n_i;
  logic       valid, busy, error, bright;
  logic [8:0] expo;

  spotloc_ctrl controller (
    .clk, .rst_n, .start, .fast, .auto, .win_e, .win_o, .dec, .clip, .level,
    .en, .rst, .sel, .smp, .az, .arm, .cmp_clk, .n_i, .valid, .busy, .error, .bright, .expo
  );

  // The clock stays unknown until rst_n is asserted, so every register still
  // holds its power-up X when reset arrives.
  logic clock_on = 1'b0;

  initial begin
    clk = 1'bx;
    wait (clock_on);
    clk = 1'b0;
    forever #(ClockPeriod / 2) clk = ~clk;
  end

  // OUTPUT BITS
  localparam int Bits = 25;

  function automatic logic [Bits-1:0] outputs();
    return {en, rst, sel, smp, az, arm, cmp_clk, n_i, valid, busy, error, bright, expo};
  endfunction

  function automatic string bit_name(input int index);
    case (index)
      24: return "en";
      23: return "rst";
      22: return "sel";
      21: return "smp";
      20: return "az";
      19: return "arm";
      18: return "cmp_clk";
      12: return "valid";
      11: return "busy";
      10: return "error";
      9:  return "bright";
    endcase
    if (index > 12) return $sformatf("n_i[%0d]", index - 13);
    return $sformatf("expo[%0d]", index);
  endfunction

  // COUNTING
  // Every bit that is X or Z at any sample of a phase counts once for that phase.
  int              unknown_outputs = 0;
  logic [Bits-1:0] seen;

  task automatic begin_phase();
    seen = '0;
  endtask

  task automatic sample();
    logic [Bits-1:0] value = outputs();
    for (int index = 0; index < Bits; index++)
      if ($isunknown(value[index])) seen[index] = 1'b1;
  endtask

  task automatic end_phase(input string phase, input bit counted = 1'b1);
    string names = "";
    for (int index = Bits - 1; index >= 0; index--) begin
      if (!seen[index]) continue;
      names = {names, " ", bit_name(index)};
      if (counted) $display("unknown: %s after %s", bit_name(index), phase);
    end
    if (counted) begin
      $display("%-52s %0d unknown output bits", phase, $countones(seen));
      unknown_outputs += $countones(seen);
    end else begin
      $display("%-52s %0d unknown output bits, not counted:%s", phase, $countones(seen), names);
    end
  endtask

  // ONE FIX ON UNKNOWN LINES
  // Sampled up to the clock that registers the result, which takes in the
  // unknown lines. In auto mode level is driven and rises at level_at.
  task automatic fix_phase(input string phase, input bit auto_mode, input int level_at);
    bit decided = 1'b0;

    fast = 1'b0;
    auto = auto_mode;
    if (auto_mode) level = 1'b0;
    start = 1'b1;
    begin_phase();
    for (int k = 1; k <= FixLimit; k++) begin
      @(negedge clk);
      if (k == 2) start = 1'b0;
      if (k == level_at) level = 1'b1;
      if (decided && cmp_clk !== 1'b1) break;
      if (cmp_clk === 1'b1) decided = 1'b1;
      sample();
    end
    if (!decided)
      $fatal(1, "the fix on unknown lines never reached its decision, so its phase proves nothing");
    end_phase(phase);
  endtask

  // PHASES
  initial begin
    {rst_n, start, fast, auto, dec, clip, level, win_e, win_o} = 'x;

    // unknown state
    #(ClockPeriod);
    begin_phase();
    sample();
    end_phase("before reset, every input unknown", 1'b0);

    // asynchronous assertion, no clock edge before the sample
    rst_n = 1'b0;
    #1 begin_phase();
    sample();
    end_phase("rst_n asserted, before any clock edge");

    clock_on = 1'b1;
    begin_phase();
    repeat (5) begin
      @(negedge clk);
      sample();
    end
    end_phase("rst_n held low for 5 clocks");

    // release with start low, the other inputs still unknown
    #(ClockPeriod / 5) rst_n = 1'b1;
    start = 1'b0;
    begin_phase();
    repeat (20) begin
      @(negedge clk);
      sample();
    end
    end_phase("rst_n released, start low, others unknown");

    // fixed mode, in which level may stay unknown
    fix_phase("fix with unknown lines and level, before the result", 1'b0, 0);

    // the result takes in the unknown inputs, and a second reset must clear it
    repeat (5) @(negedge clk);
    begin_phase();
    sample();
    end_phase("result from unknown lines", 1'b0);
    #(ClockPeriod / 4) rst_n = 1'b0;
    #1 begin_phase();
    sample();
    end_phase("rst_n asserted after a result from unknown lines");
    repeat (2) @(negedge clk);

    // auto mode, level known
    #(ClockPeriod / 5) rst_n = 1'b1;
    start = 1'b0;
    repeat (5) @(negedge clk);
    fix_phase("auto fix with unknown lines, before the result", 1'b1, LevelClock);
    repeat (5) @(negedge clk);
    begin_phase();
    sample();
    end_phase("result of the auto fix from unknown lines", 1'b0);
    #(ClockPeriod / 4) rst_n = 1'b0;
    #1 begin_phase();
    sample();
    end_phase("rst_n asserted after the auto fix");
    repeat (2) @(negedge clk);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
