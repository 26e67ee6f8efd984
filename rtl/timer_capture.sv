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

  // the bank loads on every clk edge and ready follows the synchronizer, so the capture on the
  // edge that releases it is the first one marked; the timer domain waits for ready because its
  // own wait can end before this domain leaves reset
  always_ff @(posedge clk) captured <= counts;

  assign ready = reset_n;
endmodule
