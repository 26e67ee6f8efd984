`timescale 1ps/1ps

module timer_capture (
  input  wire             clk,
  input  wire             enable,
  input  wire  [5:0][5:0] counts,
  output logic [5:0][5:0] captured,
  output logic            ready
);
  logic reset_n;

  reset_synchronizer synchronizer (.clock(clk), .enable(enable), .reset_n(reset_n));

  // ready marks a capture taken after reset release, and the timer domain
  // waits for it because its own wait can end before this domain leaves reset
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      captured <= '0;
      ready    <= 1'b0;
    end else begin
      captured <= counts;
      ready    <= 1'b1;
    end
endmodule
