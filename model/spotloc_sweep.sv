// Fixes of the macro model for its command bench, in both exposure modes.
`timescale 1ns / 1ps
`include "spotloc_parameters.svh"

module spotloc_sweep;

  localparam real ClockPeriod = 100.0;
  localparam real FlipLow     = 7.3;
  localparam real FlipHigh    = 7.7;
  localparam real Resolution  = 0.001;
  localparam int  FixClocks   = 600;   // a fix takes about 140 clocks from start, up to 445 in auto mode

  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, fast = 1'b0, auto = 1'b0;
  real        spot = 7.5, light = 1.0;
  logic [4:0] n_i;
  logic       valid, busy, error, bright;
  logic [8:0] expo;

  spotloc_macro #(`SPOTLOC_PARAMETERS) macro (.*);

  int clocks = 0;

  always #(ClockPeriod / 2) clk = ~clk;

  always @(posedge clk)
    if (++clocks > FixClocks) begin
      $display("FAIL no result %0d clocks after start at %0.4f", FixClocks, spot);
      $finish;
    end

  task automatic fix(input real position, input real level);
    spot = position;
    light = level;
    clocks = 0;
    @(negedge clk) start = 1'b1;
    @(posedge busy) start = 1'b0;
    @(negedge busy);
    if (valid !== 1'b1) begin
      $display("FAIL no valid after the fix at %0.4f", position);
      $finish;
    end
  endtask

  // DELTA FLIP
  // n_C is 7 across the bracket, so n_I steps from 14 to 15 where dec falls.
  task automatic flip();
    real low = FlipLow, high = FlipHigh, middle;
    fix(low, 1.0);
    if (n_i !== 5'd14 || error) $display("FAIL n_I %0d at %0.2f", n_i, low);
    fix(high, 1.0);
    if (n_i !== 5'd15 || error) $display("FAIL n_I %0d at %0.2f", n_i, high);
    while (high - low > Resolution) begin
      middle = (low + high) / 2.0;
      fix(middle, 1.0);
      if (error || (n_i !== 5'd14 && n_i !== 5'd15)) $display("FAIL n_I %0d at %0.4f", n_i, middle);
      if (n_i == 5'd15) high = middle;
      else low = middle;
    end
    $display("flip_px = %0.5f", (low + high) / 2.0);
  endtask

  // CLIPPED-WINNER LIGHT
  // The spot on an even and on an odd pixel centre; the lower light counts.
  task automatic clip_light();
    real low, high, middle, lowest = 1.0e9;
    for (int pixel = 7; pixel <= 8; pixel++) begin
      low = 0.0;
      high = 10.0;
      fix(pixel, high);
      if (!bright) $display("FAIL no clipped winner at pixel %0d and ten times the light", pixel);
      while (high - low > Resolution) begin
        middle = (low + high) / 2.0;
        fix(pixel, middle);
        if (bright) high = middle;
        else low = middle;
      end
      if (high < lowest) lowest = high;
    end
    $display("clip_light = %0.4f", lowest);
  endtask

  // DELTA MARGIN
  // y_O - y_E as the comparator sees it, for one fix at +spot= and +light=.
  task automatic margin();
    real position = FlipLow, level = 1.0, even, odd;
    void'($value$plusargs("spot=%f", position));
    void'($value$plusargs("light=%f", level));
    fork
      @(posedge macro.cmp_clk) begin
        even = macro.slice.y_e;
        odd = macro.slice.y_o;
      end
    join_none
    fix(position, level);
    $display("margin spot %0.4f light %0.4f: n_I %0d error %0d, y_E %0.5f V, y_O %0.5f V", position, level, n_i, error,
             even, odd);
    $display("margin_mv = %0.4f", (odd - even) * 1000.0);
  endtask

  // AUTOMATIC EXPOSURE
  // Every position of the fixed sweep more than 0.15 pixel from a bin edge, at
  // each light.
  task automatic auto_sweep();
    real lights [6];
    lights = '{0.1, 0.3, 1.0, 3.0, 10.0, 30.0};
    auto = 1'b1;
    foreach (lights[k])
      for (int tenth = 10; tenth <= 140; tenth++)
        if (tenth % 5 == 2 || tenth % 5 == 3) begin
          fix(tenth / 10.0, lights[k]);
          $display("auto %0.2f %0d %0d %0d %0d %0d", lights[k], tenth, n_i, error, bright, expo);
        end
    auto = 1'b0;
  endtask

  // EXPOSURE AGAINST LIGHT
  // At +spot= (7.3 unless given), from 0.03 to 300 times the light in steps
  // of 1, 1.5, 2, 3, 5 and 7 a decade.
  task automatic expo_sweep();
    real steps [6];
    real position = FlipLow, level;
    steps = '{1.0, 1.5, 2.0, 3.0, 5.0, 7.0};
    void'($value$plusargs("spot=%f", position));
    auto = 1'b1;
    for (int decade = -2; decade <= 2; decade++)
      foreach (steps[k]) begin
        level = steps[k] * 10.0 ** decade;
        if (level > 0.0299 && level < 300.1) begin
          fix(position, level);
          $display("expo %0.2f %0.3f %0d %0d %0d %0d", position, level, expo, n_i, error, bright);
        end
      end
    auto = 1'b0;
  endtask

  initial begin
    #(ClockPeriod * 2.2) rst_n = 1'b1;
    if ($test$plusargs("sweep"))
      for (int tenth = 10; tenth <= 140; tenth++) begin
        fix(tenth / 10.0, 1.0);
        $display("fix %0d %0d %0d %0d", tenth, n_i, error, bright);
      end
    if ($test$plusargs("flip")) flip();
    if ($test$plusargs("clip")) clip_light();
    if ($test$plusargs("margin")) margin();
    if ($test$plusargs("auto")) auto_sweep();
    if ($test$plusargs("expo")) expo_sweep();
    $finish;
  end

endmodule
