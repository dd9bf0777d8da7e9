// Real-number model of the spot locator slice, from the photodiodes to dec, clip and level.
`timescale 1ns / 1ps

module spotloc_model #(
  // The defaults are the architecture's design values at tt. The model bench
  // replaces every one with the block runs of its corner.
  parameter real Vdd           = 1.8,
  parameter real PdSlew        = 0.040,    // V/us on pd at the spot's peak, per unit light
  parameter real DarkSlew      = 0.00012,  // V/us on pd in the dark
  parameter real ColReset      = 0.90,     // column level with pd at vdd
  parameter real FollowerGain  = 0.80,     // column per volt of pd
  parameter real Vref          = 0.90,
  parameter real CdsGain       = 1.0,      // Cs / Cf
  parameter real CdsOffset     = 0.0,      // left at out after autozero
  parameter real CdsCeiling    = 1.60,
  parameter real WtaGainEven   = 1.0,
  parameter real WtaOffsetEven = 0.0,
  parameter real WtaGainOdd    = 1.0,
  parameter real WtaOffsetOdd  = 0.0,
  parameter real YCeilingEven  = 1.49,
  parameter real YCeilingOdd   = 1.49,
  parameter real TieBand       = 0.025,    // runner-up within this of the winner keeps its line hot
  parameter real CmpOffset     = 0.0,      // y_O - y_E above which dec is 1
  parameter real ClipTripEven  = 1.44,     // winner input at which clip rises
  parameter real ClipTripOdd   = 1.44,
  parameter real LevelTrip     = 0.12 * Vdd,  // larger y above Vref at which level rises
  parameter real StopDelayNs   = 50.0,     // level to the CDS sample held, with arm high
  parameter real StepNs        = 100.0     // longest update step of the integrating nodes
) (
  input  real        spot,     // spot centre in pixels, pixel i at position i
  input  real        light,    // light relative to the nominal spot
  input  logic       en, rst, sel, smp, az, arm, cmp_clk,
  output logic [7:0] win_e, win_o,
  output logic       dec, clip, level
);

  localparam int  Pixels = 16;
  localparam real HotShare = 1.0 / 3.0;  // detector threshold, 1.33 of the 4 units in the cells

  // The cells share the tail as a weak-inversion group would, with this slope.
  // Two inputs TieBand apart split the current exactly at the detector's share.
  localparam real Slope = TieBand / $ln(1.0 / HotShare - 1.0);

  real pd [Pixels];
  real col [Pixels];
  real col_ref [Pixels];   // reset sample, taken when az opens
  real col_held [Pixels];  // signal sample, held when smp falls
  real out [Pixels];
  real rise [Pixels];   // V/ns on each output while the present levels hold
  real top_e, top_o;    // largest input of each group
  real soft_e, soft_o;  // soft maximum of each group
  real y_e, y_o;

  real  last_ns, spot_was, light_was;
  logic rst_was, sampling_was, az_was;
  logic sampling;       // CDS sample switch, smp less the level stop
  logic level_late;     // level at the sample switch, StopDelayNs on
  real  step_ns;        // to the next update, shortened to land on the level trip
  event replan;

  function automatic real spot_profile(input int pixel, input real centre);
    return $exp(-(pixel - centre) * (pixel - centre) / 2.0);
  endfunction

  // ANALOG STATE
  // Nodes are brought up to the present from the control levels that held
  // since the last update, so an edge is seen at its own time.
  task update();
    real  dt_us;

    dt_us = ($realtime - last_ns) / 1000.0;
    last_ns = $realtime;

    // pixels and columns
    for (int i = 0; i < Pixels; i++) begin
      if (rst_was)
        pd[i] = Vdd;
      else
        pd[i] = pd[i] - (PdSlew * light_was * spot_profile(i, spot_was) + DarkSlew) * dt_us;
      if (pd[i] < 0.0) pd[i] = 0.0;
      col[i] = sel ? ColReset - FollowerGain * (Vdd - pd[i]) : 0.0;
      if (col[i] < 0.0) col[i] = 0.0;
    end

    // CDS
    // A sample that was tracking until now, or starts now, takes the
    // present column level, so a falling az or smp holds its edge's value.
    // The drivers open the sample switch when level and arm are both high.
    sampling = smp && !(arm && level_late);
    for (int i = 0; i < Pixels; i++) begin
      if (az_was || az) col_ref[i] = col[i];
      if (sampling_was || sampling) col_held[i] = col[i];
      if (en !== 1'b1)
        out[i] = 0.0;
      else if (az)
        out[i] = Vref;
      else
        out[i] = Vref + CdsGain * (col_ref[i] - col_held[i]) + CdsOffset;
      if (out[i] > CdsCeiling) out[i] = CdsCeiling;
    end

    // output slopes
    for (int i = 0; i < Pixels; i++) begin
      if (en === 1'b1 && !rst && sel && !az && sampling && pd[i] > 0.0 && col[i] > 0.0 && out[i] < CdsCeiling)
        rise[i] = CdsGain * FollowerGain * (PdSlew * light * spot_profile(i, spot) + DarkSlew) / 1000.0;
      else
        rise[i] = 0.0;
    end

    rst_was = rst;
    sampling_was = sampling;
    az_was = az;
    spot_was = spot;
    light_was = light;
    if (rst) for (int i = 0; i < Pixels; i++) pd[i] = Vdd;

    settle_winners();
    level_cell();

    // power-down
    if (en !== 1'b1) begin
      y_e = 0.0;
      y_o = 0.0;
      win_e = 8'b0;
      win_o = 8'b0;
      clip = 1'b0;
      dec = 1'b0;
      level = 1'b0;
    end

    -> replan;
  endtask

  // WINNER-TAKE-ALLS
  // M_F carries the sum of the mirrored cell currents, so y follows the soft
  // maximum of the group's inputs, s ln sum exp(out_k / s) with s = Slope. A
  // runner-up within a few s of the winner lifts y, and eight equal inputs
  // lift it by s ln 8. The clip flag watches y and sees the same lift.
  task settle_winners();
    top_e = largest(0);
    top_o = largest(1);
    soft_e = soft_maximum(0, top_e);
    soft_o = soft_maximum(1, top_o);

    y_e = Vref + WtaGainEven * (soft_e - Vref) + WtaOffsetEven;
    y_o = Vref + WtaGainOdd * (soft_o - Vref) + WtaOffsetOdd;
    if (y_e > YCeilingEven) y_e = YCeilingEven;
    if (y_o > YCeilingOdd) y_o = YCeilingOdd;

    win_e = hot_lines(0, top_e);
    win_o = hot_lines(1, top_o);
    clip = soft_e > ClipTripEven || soft_o > ClipTripOdd;
  endtask

  function automatic real largest(input int parity);
    real top;

    top = out[parity];
    for (int k = 1; k < 8; k++)
      if (out[2 * k + parity] > top) top = out[2 * k + parity];
    return top;
  endfunction

  // Taken about the largest input, so that no exponential overflows.
  function automatic real soft_maximum(input int parity, input real top);
    real total;

    total = 0.0;
    for (int k = 0; k < 8; k++) total += $exp((out[2 * k + parity] - top) / Slope);
    return top + Slope * $ln(total);
  endfunction

  // Slope of the soft maximum, the inputs' slopes weighted by their shares.
  function automatic real soft_rise(input int parity, input real top);
    real weight, total, slope;

    total = 0.0;
    slope = 0.0;
    for (int k = 0; k < 8; k++) begin
      weight = $exp((out[2 * k + parity] - top) / Slope);
      total += weight;
      slope += weight * rise[2 * k + parity];
    end
    return slope / total;
  endfunction

  function automatic logic [7:0] hot_lines(input int parity, input real top);
    real weight [8];
    real total;
    logic [7:0] lines;

    total = 0.0;
    for (int k = 0; k < 8; k++) begin
      weight[k] = $exp((out[2 * k + parity] - top) / Slope);
      total += weight[k];
    end
    for (int k = 0; k < 8; k++) lines[k] = weight[k] / total > HotShare;
    return lines;
  endfunction

  // LEVEL CELL
  // level is high while either y is above vref + LevelTrip. Both y rise
  // steadily through the exposure, so the next update is placed on the
  // crossing that the present slopes give, and level rises at its own time
  // rather than on a step. The extra picosecond puts that update past the
  // crossing after rounding to the time precision.
  task level_cell();
    real trip;

    trip = Vref + LevelTrip;
    level = y_e > trip || y_o > trip;
    step_ns = StepNs;
    if (!level) begin
      step_ns = first_crossing(step_ns, y_e, WtaGainEven * soft_rise(0, top_e), YCeilingEven, trip);
      step_ns = first_crossing(step_ns, y_o, WtaGainOdd * soft_rise(1, top_o), YCeilingOdd, trip);
    end
  endtask

  function automatic real first_crossing(input real step, input real y, input real slope, input real ceiling,
                                         input real trip);
    real crossing;

    if (slope <= 0.0 || ceiling <= trip) return step;
    crossing = (trip - y) / slope + 0.001;
    return crossing < step ? crossing : step;
  endfunction

  // START
  initial begin
    last_ns = 0.0;
    spot_was = spot;
    light_was = light;
    rst_was = 1'b1;
    sampling_was = 1'b0;
    az_was = 1'b0;
    level_late = 1'b0;
    dec = 1'b0;
    for (int i = 0; i < Pixels; i++) begin
      pd[i] = Vdd;
      col_ref[i] = 0.0;
      col_held[i] = 0.0;
    end
    update();
  end

  // EVENTS
  always @(en or rst or sel or smp or az or arm or level_late or spot or light) update();

  // Every update starts the step again, so a crossing that an edge brings
  // nearer is not left to the step already under way.
  always begin
    wait (en === 1'b1);
    fork
      #(step_ns) update();
      @(replan);
    join_any
    disable fork;
  end

  // STOP PATH
  always @(level) level_late <= #(StopDelayNs) level;

  // COMPARATOR AND SR LATCH
  always @(posedge cmp_clk) begin
    update();
    if (en === 1'b1) dec = y_o - y_e > CmpOffset;
  end

endmodule
