// The slice's real-number model joined to its controller, as an integrator simulates the macro.
`timescale 1ns / 1ps

module spotloc_macro #(
  parameter real Vdd           = 1.8,
  parameter real PdSlew        = 0.040,
  parameter real DarkSlew      = 0.00012,
  parameter real ColReset      = 0.90,
  parameter real FollowerGain  = 0.80,
  parameter real Vref          = 0.90,
  parameter real CdsGain       = 1.0,
  parameter real CdsOffset     = 0.0,
  parameter real CdsCeiling    = 1.60,
  parameter real WtaGainEven   = 1.0,
  parameter real WtaOffsetEven = 0.0,
  parameter real WtaGainOdd    = 1.0,
  parameter real WtaOffsetOdd  = 0.0,
  parameter real YCeilingEven  = 1.49,
  parameter real YCeilingOdd   = 1.49,
  parameter real TieBand       = 0.025,
  parameter real CmpOffset     = 0.0,
  parameter real ClipTripEven  = 1.44,
  parameter real ClipTripOdd   = 1.44,
  parameter real LevelTrip     = 0.12 * Vdd,
  parameter real StopDelayNs   = 50.0,
  parameter real StepNs        = 100.0
) (
  input  logic       clk, rst_n, start, fast, auto,
  input  real        spot, light,
  output logic [4:0] n_i,
  output logic       valid, busy, error, bright,
  output logic [8:0] expo
);

  logic       en, rst, sel, smp, az, arm, cmp_clk;
  logic [7:0] win_e, win_o;
  logic       dec, clip, level;

  spotloc_ctrl ctrl (
    .clk, .rst_n, .start, .fast, .auto,
    .win_e, .win_o, .dec, .clip, .level,
    .en, .rst, .sel, .smp, .az, .arm, .cmp_clk,
    .n_i, .valid, .busy, .error, .bright, .expo
  );

  spotloc_model #(
    .Vdd(Vdd), .PdSlew(PdSlew), .DarkSlew(DarkSlew),
    .ColReset(ColReset), .FollowerGain(FollowerGain),
    .Vref(Vref), .CdsGain(CdsGain), .CdsOffset(CdsOffset), .CdsCeiling(CdsCeiling),
    .WtaGainEven(WtaGainEven), .WtaOffsetEven(WtaOffsetEven),
    .WtaGainOdd(WtaGainOdd), .WtaOffsetOdd(WtaOffsetOdd),
    .YCeilingEven(YCeilingEven), .YCeilingOdd(YCeilingOdd),
    .TieBand(TieBand), .CmpOffset(CmpOffset),
    .ClipTripEven(ClipTripEven), .ClipTripOdd(ClipTripOdd),
    .LevelTrip(LevelTrip), .StopDelayNs(StopDelayNs),
    .StepNs(StepNs)
  ) slice (
    .spot, .light,
    .en, .rst, .sel, .smp, .az, .arm, .cmp_clk,
    .win_e, .win_o, .dec, .clip, .level
  );

endmodule
