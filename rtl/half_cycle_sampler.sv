`timescale 1ps/1ps

module half_cycle_sampler #(
  parameter int WIDTH = 73
) (
  input  wire              clock,
  input  wire              clock_b,
  input  wire              reset_n,
  input  wire              reset_odd_n,
  input  wire  [WIDTH-1:0] data,
  output logic [WIDTH-1:0] even,
  output logic [WIDTH-1:0] odd
);
  logic [WIDTH-1:0] even_first;
  logic [WIDTH-1:0] odd_first;

  // even bank and second stages
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      even_first <= '0;
      even       <= '0;
      odd        <= '0;
    end else begin
      even_first <= data;
      even       <= even_first;
      odd        <= odd_first;
    end

  // odd bank
  // the odd samples get only half a cycle to resolve before their second stage
  always_ff @(posedge clock_b or negedge reset_odd_n)
    if (!reset_odd_n) odd_first <= '0;
    else odd_first <= data;
endmodule
