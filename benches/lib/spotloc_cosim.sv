// Controller seen by ngspice's d_cosim as one input and one output vector.
`timescale 1ns / 1ps

module spotloc_cosim (
  input  logic [21:0] din,   // clk reset start fast win_e[7:0] win_o[7:0] dec clip
  output logic [14:0] dout   // en rst sel smp az cmp_clk n_i[4:0] valid busy error bright
);

  logic [14:0] lines;
  logic        start_up;

  spotloc_ctrl ctrl (
    .clk    (din[21]),
    .rst_n  (~din[20]),
    .start  (din[19]),
    .fast   (din[18]),
    .win_e  (din[17:10]),
    .win_o  (din[9:2]),
    .dec    (din[1]),
    .clip   (din[0]),
    .en     (lines[14]),
    .rst    (lines[13]),
    .sel    (lines[12]),
    .smp    (lines[11]),
    .az     (lines[10]),
    .cmp_clk(lines[9]),
    .n_i    (lines[8:4]),
    .valid  (lines[3]),
    .busy   (lines[2]),
    .error  (lines[1]),
    .bright (lines[0])
  );

  // OUTPUT START
  // d_cosim keeps a record of each output's last state that starts out
  // uninitialised, and drops any change that matches it, so a line could miss
  // its first edge. One nanosecond of zeros, the level at which its outputs
  // start, brings that record in step before the controller drives anything.
  initial begin
    start_up = 1'b1;
    #1 start_up = 1'b0;
  end

  assign dout = start_up ? '0 : lines;

endmodule
