// Fixes of the macro model for its command bench: position sweep, delta flip, clipped-winner light and delta margin.
`timescale 1ns / 1ps
`include "spotloc_parameters.svh"

module spotloc_sweep;

  localparam real ClockPeriod = 100.0;
  localparam real FlipLow     = 7.3;
  localparam real FlipHigh    = 7.7;
  localparam real Resolution  = 0.001;
  localparam int  FixClocks   = 300;   // a fix takes about 140 clocks from start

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
    $finish;
  end

endmodule
