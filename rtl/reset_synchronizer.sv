`timescale 1ps/1ps

module reset_synchronizer #(
  parameter bit FALLING = 1'b0
) (
  input  wire  clock,
  input  wire  enable,
  output logic reset_n
);
  logic held;

  if (FALLING) begin : falling
    always_ff @(negedge clock or negedge enable)
      if (!enable) {reset_n, held} <= 2'b00;
      else {reset_n, held} <= {held, 1'b1};
  end else begin : rising
    always_ff @(posedge clock or negedge enable)
      if (!enable) {reset_n, held} <= 2'b00;
      else {reset_n, held} <= {held, 1'b1};
  end
endmodule
