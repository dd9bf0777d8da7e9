// Real-number model of the spot locator slice, from the photodiodes to dec and clip.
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
  parameter real StepNs        = 100.0     // update step of the integrating nodes
) (
  input  real        spot,     // spot centre in pixels, pixel i at position i
  input  real        light,    // light relative to the nominal spot
  input  logic       en, rst, sel, smp, az, cmp_clk,
  output logic [7:0] win_e, win_o,
  output logic       dec, clip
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
  real top_e, top_o;    // largest input of each group
  real soft_e, soft_o;  // soft maximum of each group
  real y_e, y_o;

  real  last_ns, spot_was, light_was;
  logic rst_was, smp_was, az_was;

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
    for (int i = 0; i < Pixels; i++) begin
      if (az_was || az) col_ref[i] = col[i];
      if (smp_was || smp) col_held[i] = col[i];
      if (en !== 1'b1)
        out[i] = 0.0;
      else if (az)
        out[i] = Vref;
      else
        out[i] = Vref + CdsGain * (col_ref[i] - col_held[i]) + CdsOffset;
      if (out[i] > CdsCeiling) out[i] = CdsCeiling;
    end

    rst_was = rst;
    smp_was = smp;
    az_was = az;
    spot_was = spot;
    light_was = light;
    if (rst) for (int i = 0; i < Pixels; i++) pd[i] = Vdd;

    settle_winners();

    // power-down
    if (en !== 1'b1) begin
      y_e = 0.0;
      y_o = 0.0;
      win_e = 8'b0;
      win_o = 8'b0;
      clip = 1'b0;
      dec = 1'b0;
    end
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

  // START
  initial begin
    last_ns = 0.0;
    spot_was = spot;
    light_was = light;
    rst_was = 1'b1;
    smp_was = 1'b0;
    az_was = 1'b0;
    dec = 1'b0;
    for (int i = 0; i < Pixels; i++) begin
      pd[i] = Vdd;
      col_ref[i] = 0.0;
      col_held[i] = 0.0;
    end
    update();
  end

  // EVENTS
  always @(en or rst or sel or smp or az or spot or light) update();

  always begin
    wait (en === 1'b1);
    #(StepNs) update();
  end

  // COMPARATOR AND SR LATCH
  always @(posedge cmp_clk) begin
    update();
    if (en === 1'b1) dec = y_o - y_e > CmpOffset;
  end

endmodule
