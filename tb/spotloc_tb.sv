// Self-checking testbench of the controller inside the model of the slice.
`timescale 1ns / 1ps

`define CTRL dut.ctrl

module spotloc_tb;

  // FIX SEQUENCE
  localparam int WakeClocks   = 20;
  localparam int ResetClocks  = 5;
  localparam int ExposeClocks = 100;
  localparam int FastClocks   = 50;
  localparam int MaxClocks    = 400;  // longest auto exposure
  localparam int AzClocks     = 2;
  localparam int ShortClocks  = 1;
  localparam int HoldClocks   = 10;
  localparam int DecideClocks = 2;
  localparam int StartClocks  = 3;    // start to the first clock of WAKE, two of them in the synchronizer
  localparam int ArmedClock   = StartClocks + 1 + WakeClocks + ResetClocks + AzClocks + 1;   // first with arm high
  localparam int ErrorCode    = 31;

  // MODEL AT ITS DESIGN VALUES
  localparam real LevelTrip   = 0.12 * 1.8;
  localparam real StopDelayNs = 50.0;
  localparam real PeakSlew    = 0.040;     // V/us on pd per unit light
  localparam real DarkSlew    = 0.00012;   // V/us on pd
  localparam real ReadoutGain = 0.8;       // follower times CDS

  // BENCH LIMITS
  localparam real ClockPeriod    = 100.0;   // 10 MHz
  localparam real FixLimitUs     = 20.0;
  localparam real FastLimitUs    = 10.0;    // 100k fixes/s
  localparam int  TraceClocks    = 480;
  localparam int  WatchdogClocks = 300000;

  // LINE VECTOR
  localparam int Lines = 9;
  localparam int En = 0, Rst = 1, Sel = 2, Smp = 3, Az = 4, Arm = 5, CmpClk = 6, Busy = 7, Valid = 8;
  localparam logic [Lines-1:0] SleepLines = 9'b0_0000_0010;
  string line_names [Lines] = '{"en", "rst", "sel", "smp", "az", "arm", "cmp_clk", "busy", "valid"};

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       fast = 1'b0;
  logic       auto = 1'b0;
  real        spot = 7.3;
  real        light = 1.0;
  logic [4:0] n_i;
  logic       valid, busy, error, bright;
  logic [8:0] expo;

  spotloc_macro dut (
    .clk, .rst_n, .start, .fast, .auto, .spot, .light,
    .n_i, .valid, .busy, .error, .bright, .expo
  );

  always #(ClockPeriod / 2) clk = ~clk;

  // WATCHDOG
  // A controller that hangs must end the run with an error, never with a count.
  int clocks = 0;
  always @(posedge clk) begin
    clocks++;
    if (clocks > WatchdogClocks)
      $fatal(1, "watchdog: no end after %0d clocks", WatchdogClocks);
  end

  realtime valid_time;
  always @(posedge valid) valid_time = $realtime;

  // LEVEL AND STOP
  // edge_level is the controller's level as its first synchronizer stage takes
  // it. The times are those of the last edge of each kind.
  logic    edge_level;
  realtime az_time, arm_time, smp_time, level_time, level_fall_time, held_time;

  always @(posedge clk) edge_level = `CTRL.level;
  always @(negedge `CTRL.az) az_time = $realtime;
  always @(posedge `CTRL.arm) arm_time = $realtime;
  always @(negedge `CTRL.smp) smp_time = $realtime;
  always @(posedge dut.slice.level) level_time = $realtime;
  always @(negedge dut.slice.level) level_fall_time = $realtime;
  always @(negedge dut.slice.sampling) held_time = $realtime;

  // CHECKS
  int    failures = 0;
  int    checks = 0;
  int    fixes = 0;
  string case_name = "power-on";

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s", case_name, message);
  endtask

  function automatic logic [Lines-1:0] sample_lines();
    return {valid, busy, `CTRL.cmp_clk, `CTRL.arm, `CTRL.az, `CTRL.smp, `CTRL.sel, `CTRL.rst, `CTRL.en};
  endfunction

  function automatic string describe_lines(input logic [Lines-1:0] lines);
    string text = "";
    for (int line = 0; line < Lines; line++)
      text = {text, $sformatf("%s%s %b", line ? " " : "", line_names[line], lines[line])};
    return text;
  endfunction

  // Levels of every line k clocks after start rose (start set on a falling clock
  // edge, lines sampled on the following falling edges). valid is not judged before
  // the fix starts, where it still holds the last result.
  function automatic logic [Lines-1:0] expected_lines(input int k, input int expose, input bit auto_mode);
    int  c          = k - StartClocks - 1;   // clocks since en rose
    int  exposing   = WakeClocks + ResetClocks;
    int  sampled    = exposing + expose;
    int  deciding   = sampled + HoldClocks;
    int  latched    = deciding + DecideClocks;
    logic [Lines-1:0] lines;

    lines[En]     = c >= 0 && c <= latched;
    lines[Rst]    = !(c >= exposing && c <= latched);
    lines[Sel]    = c >= 0 && c <= latched;
    lines[Smp]    = c >= 0 && c < sampled;
    lines[Az]     = c >= 0 && c < exposing + AzClocks;
    lines[Arm]    = auto_mode && c > exposing + AzClocks && c <= sampled;
    lines[CmpClk] = c >= deciding && c < latched;
    lines[Busy]   = c >= -1 && c < latched;
    lines[Valid]  = c >= latched;
    return lines;
  endfunction

  task automatic expect_sleep(input string when);
    logic [Lines-1:0] lines = sample_lines();
    checks++;
    if (lines !== SleepLines || n_i !== 5'd0 || error !== 1'b0 || bright !== 1'b0 || expo !== 9'd0)
      fail($sformatf("%s: %s n_i %0d error %b bright %b expo %0d, expected the sleep levels", when,
                     describe_lines(lines), n_i, error, bright, expo));
  endtask

  // RESULT OF THE LAST FIX
  logic [4:0] fix_n_i;
  logic       fix_error, fix_bright;
  logic [8:0] fix_expo;
  logic [7:0] fix_win_e, fix_win_o;   // controller inputs when the result was registered
  logic       fix_dec, fix_clip;
  real        fix_us;
  int         fix_expose;             // clocks in EXPOSE that the bench expects
  int         fix_reading;            // expo that the bench expects
  bit         fix_short;              // level seen inside the short window
  int         fix_valid_at;           // clocks from start to valid

  // outputs that must hold from one fix to the next start
  logic [4:0] held_n_i = '0;
  logic       held_valid = 1'b0, held_error = 1'b0, held_bright = 1'b0;
  logic [8:0] held_expo = '0;

  task automatic expect_result(input int expected_n_i, input bit expected_error, input bit expected_bright);
    checks++;
    if (fix_n_i !== 5'(expected_n_i) || fix_error !== expected_error || fix_bright !== expected_bright)
      fail($sformatf("n_i %0d error %b bright %b, expected n_i %0d error %b bright %b",
                     fix_n_i, fix_error, fix_bright, expected_n_i, expected_error, expected_bright));
  endtask

  // The ideal bin, or error and bright with n_i = 31 when level came inside the short window.
  task automatic expect_auto(input int ideal);
    if (fix_short)
      expect_result(ErrorCode, 1, 1);
    else
      expect_result(ideal, 0, 0);
  endtask

  // The ideal bin, one bin off, or error with n_i = 31.
  task automatic expect_near(input int ideal);
    if (fix_error === 1'b1 && fix_n_i === 5'(ErrorCode))
      return;
    checks++;
    if (fix_error !== 1'b0 || $isunknown(fix_n_i) || int'(fix_n_i) > ideal + 1 || int'(fix_n_i) < ideal - 1)
      fail($sformatf("n_i %0d error %b, expected %0d within one bin or error with n_i %0d",
                     fix_n_i, fix_error, ideal, ErrorCode));
  endtask

  // FORCED LEVEL
  // level is forced on the controller's input. Icarus forces the model's output
  // with it, as one collapsed net, and the stop check watches the model's own
  // level so that it holds either way. level_after steps it beside a running fix.
  logic forced_level;
  bit   level_forced = 1'b0;

  task automatic force_level(input logic value);
    forced_level = value;
    level_forced = 1'b1;
    force `CTRL.level = forced_level;
  endtask

  task automatic release_level();
    release `CTRL.level;
    level_forced = 1'b0;
  endtask

  task automatic level_after(input int k, input logic value);
    repeat (k) @(negedge clk);
    forced_level = value;
  endtask

  // ONE FIX
  // Starts a fix on a falling clock edge and follows every line clock by clock until
  // three clocks after valid, or until period clocks after start for back-to-back fixes.
  // start can be raised again, and fast toggled, at given clocks of the fix.
  task automatic run_fix(input string label, input real at, input real gain, input bit fast_mode,
                         input bit auto_mode = 1'b0, input int period = 0, input int restart_at = -1,
                         input int toggle_at = -1);
    int               longest = fast_mode ? FastClocks : auto_mode ? MaxClocks : ExposeClocks;
    logic [Lines-1:0] lines [TraceClocks];
    logic [15:0]      results [TraceClocks];   // n_i, error, bright, expo
    logic [17:0]      inputs [TraceClocks];
    logic             levels [TraceClocks];
    int               valid_at = -1;
    int               last = TraceClocks - 1;
    bit               judged [Lines];
    realtime          start_time;
    real              limit_us;

    case_name = $sformatf("%s, spot %.2f light %.1f fast %0d auto %0d", label, at, gain, fast_mode, auto_mode);
    fixes++;

    // Icarus keeps an automatic array's contents from the last call, so it is cleared here.
    foreach (judged[line]) judged[line] = 1'b0;

    checks++;
    if ({n_i, valid, error, bright, expo} !== {held_n_i, held_valid, held_error, held_bright, held_expo})
      fail($sformatf("before start n_i %0d valid %b error %b bright %b expo %0d, the last fix left %0d %b %b %b %0d",
                     n_i, valid, error, bright, expo, held_n_i, held_valid, held_error, held_bright, held_expo));

    spot = at;
    light = gain;
    fast = fast_mode;
    auto = auto_mode;
    start = 1'b1;
    start_time = $realtime;
    valid_time = 0;
    lines[0] = sample_lines();
    results[0] = {n_i, error, bright, expo};

    // trace
    for (int k = 1; k < TraceClocks; k++) begin
      @(negedge clk);
      lines[k] = sample_lines();
      results[k] = {n_i, error, bright, expo};
      inputs[k] = {`CTRL.win_e, `CTRL.win_o, `CTRL.dec, `CTRL.clip};
      levels[k] = edge_level;

      if (k == 2 || k == restart_at + 2) start = 1'b0;
      if (k == restart_at) start = 1'b1;
      if (k == toggle_at) fast = ~fast;

      if (valid_at < 0 && k > StartClocks && lines[k][Valid] === 1'b1) valid_at = k;
      if (valid_at >= 0 && k >= valid_at + 3 && k >= period) begin
        last = k;
        break;
      end
    end
    start = 1'b0;
    fast = fast_mode;
    auto = auto_mode;
    fix_valid_at = valid_at;

    if (valid_at < 0) begin
      fail($sformatf("valid never rose within %0d clocks of start", TraceClocks));
      {fix_n_i, fix_error, fix_bright, fix_expo} = 'x;
      {fix_win_e, fix_win_o, fix_dec, fix_clip} = 'x;
      fix_us = -1.0;
    end else begin
      {fix_n_i, fix_error, fix_bright, fix_expo} = results[valid_at];
      {fix_win_e, fix_win_o, fix_dec, fix_clip} = inputs[valid_at - 1];
      fix_us = (valid_time - start_time) / 1000.0;
    end

    // exposure
    // In auto mode EXPOSE ends two clocks after the first rising edge that
    // samples level high, counted from the edge on which arm rises. It is too
    // short when that edge is among the first ShortClocks + 1.
    // expo reads the clocks from az opening to smp falling, or to the edge
    // that first sampled level high.
    fix_expose = longest;
    fix_reading = longest - AzClocks;
    fix_short = 1'b0;
    if (auto_mode)
      for (int edge_index = 0; ArmedClock + edge_index <= last; edge_index++)
        if (levels[ArmedClock + edge_index] === 1'b1) begin
          if (AzClocks + 4 + edge_index <= longest) begin
            fix_expose = AzClocks + 4 + edge_index;
            fix_reading = edge_index + 1;
            fix_short = edge_index <= ShortClocks;
          end
          break;
        end
    checks++;
    if (valid_at >= 0 && fix_expo !== 9'(fix_reading))
      fail($sformatf("expo %0d, expected %0d", fix_expo, fix_reading));

    // sequence, one report for each line at its first wrong clock
    for (int k = 1; k <= last; k++) begin
      logic [Lines-1:0] expected = expected_lines(k, fix_expose, auto_mode);
      for (int line = 0; line < Lines; line++) begin
        if (line == Valid && k < StartClocks) continue;
        checks++;
        if (!judged[line] && lines[k][line] !== expected[line]) begin
          judged[line] = 1'b1;
          fail($sformatf("%s is %b at clock %0d after start, expected %b",
                         line_names[line], lines[k][line], k, expected[line]));
        end
      end
    end

    // error and bright cleared while the fix runs, result held after it
    for (int k = StartClocks; k < valid_at; k++) begin
      checks++;
      if (results[k][10:9] !== 2'b00) begin
        fail($sformatf("error %b bright %b at clock %0d after start, expected both cleared",
                       results[k][10], results[k][9], k));
        break;
      end
    end
    for (int k = valid_at + 1; valid_at >= 0 && k <= last; k++) begin
      checks++;
      if (results[k] !== results[valid_at]) begin
        fail($sformatf("result changed at clock %0d after start, %0d clocks after valid", k, k - valid_at));
        break;
      end
    end

    // fix time
    // A dim or forced auto exposure may run to MaxClocks, which the sequence check covers.
    limit_us = fast_mode ? FastLimitUs : FixLimitUs;
    checks++;
    if (valid_at >= 0 && fix_us > limit_us && !(auto_mode && !fast_mode && (gain < 1.0 || level_forced)))
      fail($sformatf("start to valid %.2f us, limit %.1f us", fix_us, limit_us));

    expect_stop(auto_mode);
    if (!level_forced && gain <= 30.0) expect_level(at, gain);

    {held_n_i, held_valid, held_error, held_bright, held_expo} = {n_i, valid, error, bright, expo};

    $display("%-32s spot %5.2f light %5.1f fast %0d auto %0d: n_i %2d error %b bright %b expo %3d lines %b %b dec %b clip %b, %5.2f us",
             label, at, gain, fast_mode, auto_mode, fix_n_i, fix_error, fix_bright, fix_expo,
             fix_win_e, fix_win_o, fix_dec, fix_clip, fix_us);
  endtask

  // MODEL STOP AND LEVEL
  // The model's sample switch opens as smp falls, or in auto mode StopDelayNs after
  // level once arm is high, whichever comes first.
  task automatic expect_stop(input bit auto_mode);
    realtime expected = smp_time;
    realtime stop;

    if (auto_mode && level_time < smp_time && (level_fall_time < level_time || level_fall_time > smp_time)) begin
      stop = level_time + StopDelayNs;
      if (stop < arm_time) stop = arm_time;
      if (stop < expected) expected = stop;
    end
    checks++;
    if (held_time < az_time || held_time - expected > 0.002 || expected - held_time > 0.002)
      fail($sformatf("model sample held at %.3f ns, expected %.3f ns (smp fell at %.3f, level rose at %.3f)",
                     held_time, expected, smp_time, level_time));
  endtask

  // Below the CDS ceiling the brightest output rises at a steady rate from az
  // opening, and level follows within the soft maximum's lift, under 2 %.
  task automatic expect_level(input real at, input real gain);
    real peak = 0.0, rate, trip_ns, margin_ns;

    for (int pixel = 0; pixel < 16; pixel++)
      if ($exp(-(pixel - at) * (pixel - at) / 2.0) > peak) peak = $exp(-(pixel - at) * (pixel - at) / 2.0);
    rate = ReadoutGain * (PeakSlew * gain * peak + DarkSlew);
    trip_ns = 1000.0 * LevelTrip / rate;
    margin_ns = 0.02 * trip_ns + 1.0;

    if (az_time + trip_ns + margin_ns < smp_time) begin
      checks++;
      if (level_time < az_time || level_time - az_time > trip_ns + margin_ns || level_time - az_time < trip_ns - margin_ns)
        fail($sformatf("model level rose %.1f ns after az opened, expected %.1f ns", level_time - az_time, trip_ns));
    end else if (az_time + trip_ns - margin_ns > smp_time) begin
      checks++;
      if (level_time > az_time)
        fail($sformatf("model level rose %.1f ns after az opened, expected none before smp fell at %.1f ns",
                       level_time - az_time, smp_time - az_time));
    end
  endtask

  // RESET DURING A FIX
  // rst_n falls between clock edges, k clocks after start, and the outputs must
  // reach their sleep levels at once, with no clock edge in between.
  task automatic reset_fix(input string label, input int k, input bit fast_mode, input bit auto_mode = 1'b0);
    case_name = label;
    spot = 5.3;
    light = fast_mode ? 2.0 : 1.0;
    fast = fast_mode;
    auto = auto_mode;
    start = 1'b1;
    for (int j = 1; j <= k; j++) begin
      @(negedge clk);
      if (j == 2) start = 1'b0;
    end

    #(ClockPeriod / 4) rst_n = 1'b0;
    start = 1'b0;
    #1 expect_sleep("as rst_n falls");
    repeat (3) @(negedge clk);
    expect_sleep("with rst_n held low");
    #(ClockPeriod / 5) rst_n = 1'b1;
    repeat (10) @(negedge clk);
    expect_sleep("10 clocks after rst_n rises");

    auto = 1'b0;
    {held_n_i, held_valid, held_error, held_bright, held_expo} = '0;
    $display("%-32s reset %0d clocks after start", label, k);
  endtask

  // FORCED MODEL OUTPUTS
  // Patterns that light alone cannot give are forced on the controller's inputs.
  logic [7:0] forced_win_e, forced_win_o;
  logic       forced_dec, forced_clip;

  task automatic force_lines(input logic [7:0] even, input logic [7:0] odd, input logic decision);
    forced_win_e = even;
    forced_win_o = odd;
    forced_dec = decision;
    force `CTRL.win_e = forced_win_e;
    force `CTRL.win_o = forced_win_o;
    force `CTRL.dec = forced_dec;
  endtask

  task automatic release_lines();
    release `CTRL.win_e;
    release `CTRL.win_o;
    release `CTRL.dec;
  endtask

  task automatic force_clip(input logic clipped);
    forced_clip = clipped;
    force `CTRL.clip = forced_clip;
  endtask

  function automatic int expected_code(input int even, input int odd, input bit decision);
    int n_c = even + odd;
    return 2 * n_c + ((n_c % 2) ^ decision);
  endfunction

  // Result from the hot pixels, even line k being pixel 2k and odd line k pixel 2k + 1.
  // One spot lights a run of two neighbouring pixels, or three around a pixel centre,
  // and n_C is the first pixel of the run. Anything else must end in error.
  function automatic int expected_from_pixels(input logic [7:0] even, input logic [7:0] odd,
                                              input bit decision);
    logic [15:0] pixels;
    int          first = -1, last = -1;

    for (int k = 0; k < 8; k++) begin
      pixels[2 * k] = even[k];
      pixels[2 * k + 1] = odd[k];
    end
    for (int pixel = 0; pixel < 16; pixel++)
      if (pixels[pixel]) begin
        if (first < 0) first = pixel;
        last = pixel;
      end

    if (first < 0 || last - first < 1 || last - first > 2 || $countones(pixels) != last - first + 1)
      return ErrorCode;
    return 2 * first + (last - first == 2 ? 1 : (first % 2) ^ decision);
  endfunction

  task automatic expect_pixels(input logic [7:0] even, input logic [7:0] odd, input bit decision);
    int code = expected_from_pixels(even, odd, decision);
    expect_result(code, code == ErrorCode, 0);
  endtask

  // CASES
  task automatic run_cases();

    // power-on reset
    #10 rst_n = 1'b0;
    #1 expect_sleep("as rst_n falls at power-on");
    repeat (3) @(negedge clk);
    expect_sleep("with rst_n held low at power-on");
    #(ClockPeriod / 5) rst_n = 1'b1;
    repeat (5) @(negedge clk);
    expect_sleep("after power-on reset");

    // whole range, every position more than 0.15 pixel from a bin edge
    for (int mode = 0; mode < 2; mode++) begin
      for (int tenths = 10; tenths <= 140; tenths++) begin
        if (tenths % 5 != 2 && tenths % 5 != 3) continue;
        run_fix($sformatf("range, fast %0d", mode), tenths / 10.0, mode ? 2.0 : 1.0, mode);
        expect_result(2 * tenths / 10, 0, 0);
        repeat (3) @(negedge clk);
      end
    end

    // spot on a pixel centre: two neighbouring hot lines, the lower one taken
    for (int pixel = 2; pixel <= 13; pixel++) begin
      logic [7:0] tie;
      run_fix("pixel centre", real'(pixel), 1.0, 0);
      tie = pixel % 2 ? fix_win_e : fix_win_o;
      checks++;
      if ($countones(tie) != 2)
        fail($sformatf("model gave %0d hot lines in the group of the tie, expected 2", $countones(tie)));
      expect_result(2 * pixel - 1, 0, 0);
      repeat (3) @(negedge clk);
    end

    // dark: no hot line
    for (int mode = 0; mode < 2; mode++) begin
      run_fix($sformatf("dark, fast %0d", mode), 7.5, 0.0, mode);
      checks++;
      if ($countones(fix_win_e) != 0 || $countones(fix_win_o) != 0)
        fail("model gave a hot line in the dark");
      expect_result(ErrorCode, 1, 0);
      repeat (3) @(negedge clk);
    end

    // an error result is cleared by the next fix
    run_fix("after an error", 6.8, 1.0, 0);
    expect_result(13, 0, 0);
    repeat (3) @(negedge clk);

    // every one-hot pair and decision, valid only for neighbouring pixels
    for (int even = 0; even < 8; even++)
      for (int odd = 0; odd < 8; odd++)
        for (int decision = 0; decision < 2; decision++) begin
          force_lines(8'(1 << even), 8'(1 << odd), decision);
          run_fix($sformatf("one-hot %0d %0d dec %0d", even, odd, decision), 7.3, 2.0, 1);
          if (even == odd || even == odd + 1)
            expect_result(expected_code(even, odd, decision), 0, 0);
          else
            expect_result(ErrorCode, 1, 0);
          release_lines();
          repeat (2) @(negedge clk);
        end

    // a pair in one group against every line of the other, valid only when it straddles that line
    for (int pair = 0; pair < 7; pair++)
      for (int line = 0; line < 8; line++)
        for (int decision = 0; decision < 2; decision++) begin
          if (decision == 1 && line != pair && line != pair + 1) continue;

          force_lines(8'(3 << pair), 8'(1 << line), decision);
          run_fix($sformatf("even pair %0d-%0d odd %0d dec %0d", pair, pair + 1, line, decision), 7.3, 2.0, 1);
          if (line == pair)
            expect_result(4 * pair + 1, 0, 0);
          else
            expect_result(ErrorCode, 1, 0);
          expect_pixels(forced_win_e, forced_win_o, forced_dec);

          force_lines(8'(1 << line), 8'(3 << pair), decision);
          run_fix($sformatf("odd pair %0d-%0d even %0d dec %0d", pair, pair + 1, line, decision), 7.3, 2.0, 1);
          if (line == pair + 1)
            expect_result(2 * (line + pair) + 1, 0, 0);
          else
            expect_result(ErrorCode, 1, 0);
          expect_pixels(forced_win_e, forced_win_o, forced_dec);

          release_lines();
          repeat (2) @(negedge clk);
        end

    // a pair in both groups
    for (int even = 0; even < 7; even++)
      for (int odd = 0; odd < 7; odd++) begin
        force_lines(8'(3 << even), 8'(3 << odd), 1'((even + odd) % 2));
        run_fix($sformatf("even pair %0d-%0d odd pair %0d-%0d", even, even + 1, odd, odd + 1), 7.3, 2.0, 1);
        expect_result(ErrorCode, 1, 0);
        release_lines();
        repeat (2) @(negedge clk);
      end

    // patterns other than one line or two neighbours
    begin
      logic [7:0] patterns [8] = '{8'b0000_0101, 8'b1000_0001, 8'b0100_0100, 8'b0000_0111,
                                   8'b0110_1000, 8'b1111_1111, 8'b1010_1010, 8'b0000_0000};
      foreach (patterns[index]) begin
        force_lines(patterns[index], 8'b0000_1000, 1'b1);
        run_fix($sformatf("even lines %b", patterns[index]), 7.3, 2.0, 1);
        expect_result(ErrorCode, 1, 0);
        force_lines(8'b0000_1000, patterns[index], 1'b0);
        run_fix($sformatf("odd lines %b", patterns[index]), 7.3, 2.0, 1);
        expect_result(ErrorCode, 1, 0);
        release_lines();
        repeat (2) @(negedge clk);
      end
    end

    // clipped winner with a valid line pattern from the model
    for (int mode = 0; mode < 2; mode++) begin
      force_clip(1'b1);
      run_fix($sformatf("clipped winner, fast %0d", mode), 5.3, mode ? 2.0 : 1.0, mode);
      checks++;
      if (!($countones(fix_win_e) == 1 && $countones(fix_win_o) == 1))
        fail($sformatf("model lines %b %b, expected one hot line in each group under the forced clip",
                       fix_win_e, fix_win_o));
      expect_result(ErrorCode, 1, 1);
      release `CTRL.clip;
      repeat (3) @(negedge clk);
      run_fix("bright cleared by the next fix", 5.3, mode ? 2.0 : 1.0, mode);
      expect_result(10, 0, 0);
      repeat (3) @(negedge clk);
    end

    // from dark to ten times the nominal light
    for (int position = 0; position < 2; position++) begin
      real at = position ? 7.8 : 4.2;
      real gains [10] = '{0.0, 0.1, 0.3, 0.5, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0};
      foreach (gains[index]) begin
        run_fix("light", at, gains[index], 0);
        expect_near(int'($floor(2.0 * at)));
        repeat (3) @(negedge clk);
      end
    end

    // strong light with the clip flag held low, so the encoder alone guards the result
    begin
      real positions [6] = '{3.35, 5.25, 5.3, 7.7, 9.1, 9.7};
      force_clip(1'b0);
      foreach (positions[index])
        for (int gain = 1; gain <= 10; gain++) begin
          run_fix("light, clip held low", positions[index], real'(gain), 0);
          expect_near(int'($floor(2.0 * positions[index])));
          repeat (3) @(negedge clk);
        end
      release `CTRL.clip;
    end

    // start raised again during a fix, up to its last clocks, then nothing until the next start
    begin
      int clocks_in [4] = '{60, 133, 137, 138};
      foreach (clocks_in[index]) begin
        run_fix($sformatf("start again at clock %0d", clocks_in[index]), 9.7, 1.0, 0, 0, 0, clocks_in[index]);
        expect_result(19, 0, 0);
        for (int k = 0; k < 30; k++) begin
          @(negedge clk);
          checks++;
          if (busy !== 1'b0 || `CTRL.en !== 1'b0) begin
            fail($sformatf("busy %b en %b %0d clocks after the fix, expected no new fix", busy, `CTRL.en, k + 1));
            break;
          end
        end
      end
    end

    // fast is taken at start only
    run_fix("fast raised during the fix", 3.7, 1.0, 0, 0, 0, -1, 10);
    expect_result(7, 0, 0);
    repeat (3) @(negedge clk);
    run_fix("fast dropped during the fix", 3.7, 2.0, 1, 0, 0, -1, 10);
    expect_result(7, 0, 0);
    repeat (3) @(negedge clk);

    // reset in every state, then a normal fix
    begin
      int clocks_in [10] = '{1, 2, 10, 26, 60, 130, 138, 140, 141, 150};
      foreach (clocks_in[index]) begin
        reset_fix($sformatf("reset at clock %0d", clocks_in[index]), clocks_in[index], 0);
        run_fix("fix after reset", 11.2, 1.0, 0);
        expect_result(22, 0, 0);
        repeat (3) @(negedge clk);
      end
      reset_fix("reset at clock 60, fast", 60, 1);
      run_fix("fix after reset", 11.2, 2.0, 1);
      expect_result(22, 0, 0);
      repeat (3) @(negedge clk);
    end

    // back to back at 100k fixes/s
    begin
      real positions [10] = '{2.2, 3.7, 5.3, 6.8, 8.3, 9.7, 11.2, 12.8, 1.3, 13.7};
      for (int round = 0; round < 2; round++)
        foreach (positions[index]) begin
          run_fix("100k fixes/s", positions[index], 2.0, 1, 0, 100);
          expect_result(int'($floor(2.0 * positions[index])), 0, 0);
        end
    end

    auto_cases();

  endtask

  // AUTOMATIC EXPOSURE
  task automatic auto_cases();

    // from the longest exposure to the top of the light range
    begin
      real positions [8] = '{2.2, 3.7, 5.3, 6.8, 8.3, 9.7, 11.2, 12.8};
      real gains [6] = '{0.1, 0.3, 1.0, 3.0, 10.0, 30.0};
      foreach (gains[light_index])
        foreach (positions[index]) begin
          run_fix("auto", positions[index], gains[light_index], 0, 1);
          expect_result(int'($floor(2.0 * positions[index])), 0, 0);
          checks++;
          if (gains[light_index] < 0.2 && fix_expose != MaxClocks)
            fail($sformatf("exposure %0d clocks, expected the longest, %0d", fix_expose, MaxClocks));
          repeat (3) @(negedge clk);
        end
    end

    // fast limits the exposure to FastClocks
    begin
      real gains [3] = '{1.0, 3.0, 10.0};
      foreach (gains[index]) begin
        run_fix("auto, fast", 6.8, gains[index], 1, 1);
        expect_result(13, 0, 0);
        checks++;
        if (gains[index] < 2.0 && fix_expose != FastClocks)
          fail($sformatf("exposure %0d clocks, expected %0d", fix_expose, FastClocks));
        repeat (3) @(negedge clk);
      end
    end

    // dark: level never rises, and no line is hot
    for (int mode = 0; mode < 2; mode++) begin
      run_fix($sformatf("auto, dark, fast %0d", mode), 7.5, 0.0, mode, 1);
      expect_result(ErrorCode, 1, 0);
      checks++;
      if (fix_expose != (mode ? FastClocks : MaxClocks))
        fail($sformatf("exposure %0d clocks, expected the longest", fix_expose));
      repeat (3) @(negedge clk);
    end

    // beyond the top of the range level comes inside the short window
    begin
      real gains [3] = '{50.0, 100.0, 150.0};
      real positions [2] = '{5.3, 8.1};
      foreach (gains[light_index])
        foreach (positions[index]) begin
          run_fix("auto, too bright", positions[index], gains[light_index], 0, 1);
          expect_result(ErrorCode, 1, 1);
          checks++;
          if (!fix_short) fail("level outside the short window");
          repeat (3) @(negedge clk);
        end
    end

    // level forced high from a given rising edge after arming (-1 from start),
    // with a valid line pattern: at arming, inside and just after the short
    // window, on the last clock of the longest exposure and just after it
    begin
      int edges [7] = '{-1, 0, 1, 2, 3, 44, 45};
      foreach (edges[index]) begin
        int edge_index = edges[index];
        int expected = AzClocks + 4 + (edge_index < 0 ? 0 : edge_index);
        if (expected > FastClocks) expected = FastClocks;

        force_lines(8'b0000_0100, 8'b0000_0100, 1'b1);
        force_level(edge_index < 0);
        fork
          run_fix($sformatf("auto, level from edge %0d", edge_index), 5.3, 1.0, 1, 1);
          if (edge_index >= 0) level_after(ArmedClock + edge_index - 1, 1'b1);
        join
        checks++;
        if (fix_expose != expected)
          fail($sformatf("exposure %0d clocks, expected %0d", fix_expose, expected));
        if (edge_index <= ShortClocks)
          expect_result(ErrorCode, 1, 1);
        else
          expect_result(expected_code(2, 2, 1), 0, 0);
        release_level();
        release_lines();
        repeat (3) @(negedge clk);
      end
    end

    // level high before arming only, as on the reset or autozero step, is ignored
    begin
      force_lines(8'b0000_1000, 8'b0000_0100, 1'b0);
      force_level(1'b0);
      fork
        run_fix("auto, level before arming", 5.3, 1.0, 1, 1);
        begin
          level_after(ArmedClock - 5, 1'b1);
          level_after(3, 1'b0);
        end
      join
      expect_result(expected_code(3, 2, 0), 0, 0);
      checks++;
      if (fix_expose != FastClocks) fail($sformatf("exposure %0d clocks, expected %0d", fix_expose, FastClocks));
      release_level();
      release_lines();
      repeat (3) @(negedge clk);
    end

    // in the fixed mode level changes nothing
    for (int mode = 0; mode < 2; mode++) begin
      force_level(1'b1);
      run_fix($sformatf("fixed, level high, fast %0d", mode), 9.7, mode ? 2.0 : 1.0, mode);
      expect_result(19, 0, 0);
      release_level();
      repeat (3) @(negedge clk);
    end

    // clipped winner
    force_clip(1'b1);
    run_fix("auto, clipped winner", 5.3, 1.0, 0, 1);
    expect_result(ErrorCode, 1, 1);
    release `CTRL.clip;
    repeat (3) @(negedge clk);
    run_fix("auto, bright cleared", 5.3, 1.0, 0, 1);
    expect_result(10, 0, 0);
    repeat (3) @(negedge clk);

    // from the fixed mode to auto and back, results held in between
    begin
      bit fast_modes [6] = '{0, 0, 0, 1, 1, 0};
      bit auto_modes [6] = '{0, 1, 0, 1, 0, 1};
      foreach (auto_modes[index]) begin
        run_fix("mode change", 3.7, fast_modes[index] ? 2.0 : 1.0, fast_modes[index], auto_modes[index]);
        expect_result(7, 0, 0);
      end
      repeat (3) @(negedge clk);
      run_fix("mode change, too bright", 8.1, 150.0, 0, 1);
      expect_result(ErrorCode, 1, 1);
      run_fix("mode change, fixed after bright", 8.3, 1.0, 0, 0);
      expect_result(16, 0, 0);
      repeat (3) @(negedge clk);
    end

    // auto is taken at start only
    fork
      run_fix("auto raised during the fix", 3.7, 1.0, 0, 0);
      begin
        repeat (10) @(negedge clk);
        auto = 1'b1;
      end
    join
    expect_result(7, 0, 0);
    repeat (3) @(negedge clk);
    fork
      run_fix("auto dropped during the fix", 3.7, 1.0, 0, 1);
      begin
        repeat (40) @(negedge clk);
        auto = 1'b0;
      end
    join
    expect_result(7, 0, 0);
    repeat (3) @(negedge clk);

    // start raised again during an auto fix, up to its last clocks
    begin
      int ends, clocks_in [4];
      run_fix("auto, before start again", 9.7, 3.0, 0, 1);
      expect_result(19, 0, 0);
      repeat (3) @(negedge clk);
      ends = fix_valid_at;
      clocks_in = '{ArmedClock + 2, ends - 8, ends - 4, ends - 3};
      foreach (clocks_in[index]) begin
        run_fix($sformatf("auto, start again at clock %0d", clocks_in[index]), 9.7, 3.0, 0, 1, 0, clocks_in[index]);
        expect_result(19, 0, 0);
        for (int k = 0; k < 30; k++) begin
          @(negedge clk);
          checks++;
          if (busy !== 1'b0 || `CTRL.en !== 1'b0) begin
            fail($sformatf("busy %b en %b %0d clocks after the fix, expected no new fix", busy, `CTRL.en, k + 1));
            break;
          end
        end
      end
    end

    // reset during an auto exposure, then an auto fix
    begin
      int clocks_in [5] = '{ArmedClock - 1, ArmedClock, ArmedClock + 1, 60, 90};
      foreach (clocks_in[index]) begin
        reset_fix($sformatf("auto, reset at clock %0d", clocks_in[index]), clocks_in[index], 0, 1);
        run_fix("auto, fix after reset", 11.2, 1.0, 0, 1);
        expect_result(22, 0, 0);
        repeat (3) @(negedge clk);
      end
    end

    // back to back at 100k fixes/s
    begin
      real positions [8] = '{2.2, 3.7, 5.3, 6.8, 8.3, 9.7, 11.2, 12.8};
      foreach (positions[index]) begin
        run_fix("auto, 100k fixes/s", positions[index], 4.0, 1, 1, 100);
        expect_result(int'($floor(2.0 * positions[index])), 0, 0);
      end
    end

  endtask

  initial begin
    run_cases();
    repeat (5) @(negedge clk);
    $display("%0d fixes, %0d checks, %0d clocks", fixes, checks, clocks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
