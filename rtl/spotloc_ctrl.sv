// Fix sequencer and winner-line encoder of the spot locator slice.
`timescale 1ns / 1ps

module spotloc_ctrl #(
  parameter int WakeClocks      = 20,
  parameter int ResetClocks     = 5,
  parameter int ExposeClocks    = 100,
  parameter int FastClocks      = 50,
  parameter int MaxExposeClocks = 400,  // longest exposure in auto mode, FastClocks with fast
  parameter int AzClocks        = 2,    // az held into EXPOSE, past the reset feedthrough
  parameter int ShortClocks     = 1,    // level seen this soon after arming is too short an exposure
  parameter int HoldClocks      = 10,
  parameter int DecideClocks    = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       fast,
  input  logic       auto,    // exposure ended by level
  input  logic [7:0] win_e,
  input  logic [7:0] win_o,
  input  logic       dec,
  input  logic       clip,    // a winner-take-all's winner near the top of its range
  input  logic       level,   // a winner at the exposure target, asynchronous
  output logic       en,
  output logic       rst,
  output logic       sel,
  output logic       smp,
  output logic       az,
  output logic       arm,     // lets level end the exposure in the drivers
  output logic       cmp_clk,
  output logic [4:0] n_i,
  output logic       valid,
  output logic       busy,
  output logic       error,
  output logic       bright,  // the last fix ended with a clipped winner or too short an exposure
  output logic [8:0] expo     // clocks that the last fix's CDS integrated
);

  localparam logic [4:0] ErrorCode = 5'd31;

  typedef enum logic [2:0] {
    SLEEP, WAKE, RESET, EXPOSE, HOLD, DECIDE, LATCH
  } state_t;

  state_t     state;
  logic [8:0] count;
  logic [1:0] start_sync;
  logic [1:0] level_sync;
  logic       fast_fix;
  logic       auto_fix;
  logic       short_fix;   // auto exposure ended too soon after arming
  logic [8:0] exposed;     // expo, held for the result

  // WINNER LINES
  // Each group gives the index of its one hot line, or the lower of two neighbouring
  // lines. A valid result needs n_E = n_O or n_O + 1 from single lines, n_E = n_O from
  // an even pair (odd line k inside even lines k, k+1) and n_E = n_O + 1 from an odd
  // pair, and any other pattern is an error.
  function automatic logic [4:0] encode(input logic [7:0] lines);
    for (int k = 0; k < 8; k++) begin
      if (lines == 8'(1 << k))
        return {2'b10, 3'(k)};
      if (k < 7 && lines == 8'(3 << k))
        return {2'b11, 3'(k)};
    end
    return 5'b0;
  endfunction

  logic       found_e, found_o;
  logic       pair_e, pair_o;
  logic [2:0] n_e, n_o;
  logic       neighbours;
  logic [3:0] n_c;
  logic       delta;

  assign {found_e, pair_e, n_e} = encode(win_e);
  assign {found_o, pair_o, n_o} = encode(win_o);

  // Two pairs fail as well, because each branch rejects one of them.
  assign neighbours = found_e && found_o &&
                      (n_e == n_o ? !pair_o : {1'b0, n_e} == {1'b0, n_o} + 4'd1 && !pair_e);

  // A pair lies around the other group's pixel p, so the spot is within half a
  // pixel of p and 2p - 1 is right or one bin low. delta is then set without dec,
  // which under strong light no longer says which side is brighter.
  assign n_c   = {1'b0, n_e} + {1'b0, n_o};
  assign delta = pair_e || pair_o || (n_c[0] ^ dec);

  // AUTOMATIC EXPOSURE
  // arm rises on the edge at which count reads AzClocks + 1, and level as
  // sampled on that edge is the first that counts. The synchronizer hands each
  // sample on two clocks later, so that one is seen at ArmedCount. Level seen
  // there was already high as arm rose, and level seen within ShortClocks
  // counts after it rose within ShortClocks clocks of arming.
  // expo counts the clocks that the CDS integrates, from az opening to smp
  // falling, or to the edge that first sampled level high. The level stop
  // itself lies up to one clock before that edge.
  localparam int ArmedCount = AzClocks + 3;
  localparam int ShortCount = ArmedCount + ShortClocks;

  logic [8:0] longest;
  logic       level_seen;
  logic       expose_done;

  assign longest     = fast_fix ? 9'(FastClocks) : auto_fix ? 9'(MaxExposeClocks) : 9'(ExposeClocks);
  assign level_seen  = auto_fix && level_sync[1] && count >= 9'(ArmedCount);
  assign expose_done = level_seen || count == longest - 9'd1;

  // SEQUENCE
  // The synchronizer is held clear while a fix runs. A start raised in the last
  // clocks of a fix would otherwise still be in it at SLEEP and begin another
  // fix at once, leaving valid high for a single clock.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= '0;
    end else if (state != SLEEP) begin
      start_sync <= '0;
    end else begin
      start_sync <= {start_sync[0], start};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level_sync <= '0;
    end else begin
      level_sync <= {level_sync[0], level};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= SLEEP;
      count     <= '0;
      fast_fix  <= 1'b0;
      auto_fix  <= 1'b0;
      short_fix <= 1'b0;
      exposed   <= '0;
      n_i       <= '0;
      expo      <= '0;
      valid     <= 1'b0;
      error     <= 1'b0;
      bright    <= 1'b0;
    end else begin
      count <= count + 9'd1;
      case (state)
        SLEEP: begin
          count <= '0;
          if (start_sync[1]) begin
            state     <= WAKE;
            fast_fix  <= fast;
            auto_fix  <= auto;
            valid     <= 1'b0;
            error     <= 1'b0;
            bright    <= 1'b0;
          end
        end
        WAKE: if (count == 9'(WakeClocks - 1)) begin
          state <= RESET;
          count <= '0;
        end
        RESET: if (count == 9'(ResetClocks - 1)) begin
          state <= EXPOSE;
          count <= '0;
        end
        EXPOSE: if (expose_done) begin
          state     <= HOLD;
          count     <= '0;
          exposed   <= level_seen ? count - 9'(AzClocks + 2) : count + 9'd1 - 9'(AzClocks);
          short_fix <= level_seen && count <= 9'(ShortCount);
        end
        HOLD: if (count == 9'(HoldClocks - 1)) begin
          state <= DECIDE;
          count <= '0;
        end
        DECIDE: if (count == 9'(DecideClocks - 1)) begin
          state <= LATCH;
          count <= '0;
        end
        // A clipped winner no longer follows its pixel, so neither n_C nor
        // delta can be trusted, and the fix ends in error as when no line is hot.
        // An exposure that level ended at once is as bright, because the
        // brightest pixels may have topped out before az opened.
        LATCH: begin
          state  <= SLEEP;
          count  <= '0;
          valid  <= 1'b1;
          bright <= clip || short_fix;
          expo   <= exposed;
          if (neighbours && !clip && !short_fix) begin
            n_i   <= {n_c, delta};
            error <= 1'b0;
          end else begin
            n_i   <= ErrorCode;
            error <= 1'b1;
          end
        end
        default: state <= SLEEP;
      endcase
    end
  end

  // OUTPUTS
  // Registered, so the decode of state and count never glitches a line of
  // the analog slice. Every line lags the state by one clock alike. arm is
  // held one clock past smp, to avoid a race in the drivers where arm falls
  // before smp and the sampling switch closes again for a moment.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en      <= 1'b0;
      rst     <= 1'b1;
      sel     <= 1'b0;
      smp     <= 1'b0;
      az      <= 1'b0;
      arm     <= 1'b0;
      cmp_clk <= 1'b0;
    end else begin
      en      <= state != SLEEP;
      rst     <= state == SLEEP || state == WAKE || state == RESET;
      sel     <= state != SLEEP;
      smp     <= state == WAKE || state == RESET || state == EXPOSE;
      az      <= state == WAKE || state == RESET || (state == EXPOSE && count < 9'(AzClocks));
      arm     <= auto_fix && ((state == EXPOSE && count > 9'(AzClocks)) || (state == HOLD && count == 9'd0));
      cmp_clk <= state == DECIDE;
    end
  end

  assign busy = state != SLEEP;

endmodule
