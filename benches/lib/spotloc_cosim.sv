// Controller seen by ngspice's d_cosim as one input and one output vector.
`timescale 1ns / 1ps

module spotloc_cosim (
  input  logic [23:0] din,   // clk reset start fast auto win_e[7:0] win_o[7:0] dec clip level
  output logic [24:0] dout   // en rst sel smp az arm cmp_clk n_i[4:0] valid busy error bright expo[8:0]
);

  logic [24:0] lines;
  logic        start_up;

  spotloc_ctrl ctrl (
    .clk    (din[23]),
    .rst_n  (~din[22]),
    .start  (din[21]),
    .fast   (din[20]),
    .auto   (din[19]),
    .win_e  (din[18:11]),
    .win_o  (din[10:3]),
    .dec    (din[2]),
    .clip   (din[1]),
    .level  (din[0]),
    .en     (lines[24]),
    .rst    (lines[23]),
    .sel    (lines[22]),
    .smp    (lines[21]),
    .az     (lines[20]),
    .arm    (lines[19]),
    .cmp_clk(lines[18]),
    .n_i    (lines[17:13]),
    .valid  (lines[12]),
    .busy   (lines[11]),
    .error  (lines[10]),
    .bright (lines[9]),
    .expo   (lines[8:0])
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
