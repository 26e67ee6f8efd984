`timescale 1ps/1ps

module gray_to_binary #(
  parameter int WIDTH = 6
) (
  input  wire [WIDTH-1:0] gray,
  output wire [WIDTH-1:0] binary
);
  for (genvar i = 0; i < WIDTH; i++) begin : bits
    assign binary[i] = ^gray[WIDTH-1:i];
  end
endmodule
