`timescale 1ps/1ps

module gray_counter (
  input  wire        clock,
  input  wire        enable,
  output logic [5:0] count
);
  logic       reset_n;
  logic       parity;
  logic [5:0] flip;

  reset_synchronizer synchronizer (.clock(clock), .enable(enable), .reset_n(reset_n));

  // parity has its own flop to keep a decode out of the loop
  // bit 0 flips on even parity, otherwise the bit above the lowest set bit
  assign flip[0] = !parity;

  for (genvar i = 1; i < 6; i++) begin : bits
    localparam logic [5:0] BELOW = (6'd1 << (i - 1)) - 6'd1;
    wire lowest = (i == 5) ? count[4] || count[5] : count[i - 1];
    assign flip[i] = parity && lowest && (count & BELOW) == '0;
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) {parity, count} <= '0;
    else {parity, count} <= {!parity, count ^ flip};
endmodule
