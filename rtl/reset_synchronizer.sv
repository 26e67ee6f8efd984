`timescale 1ps/1ps

module reset_synchronizer (
  input  wire  clock,
  input  wire  enable,
  output logic reset_n
);
  logic held;

  always_ff @(posedge clock or negedge enable)
    if (!enable) {reset_n, held} <= 2'b00;
    else {reset_n, held} <= {held, 1'b1};
endmodule
