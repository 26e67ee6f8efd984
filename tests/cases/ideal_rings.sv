`timescale 1ps/1fs

// ideal ring with exactly equal phase steps
// outputs 1, 2, 3, 1_b, 2_b, 3_b rise at steps 0, 4, 2, 3, 1, 5 of the six in a cycle.
// Each output falls a fifth of a period after it rises, so that logic taking a
// falling edge for a timer half cycle would sample off the half-cycle grid.
module ideal_ring #(
  parameter real MHZ = 100.0,
  parameter real START = 1000.0
) (
  output logic [5:0] phases
);
  localparam real PERIOD = 1.0e6 / MHZ;
  localparam real HIGH = 0.2 * PERIOD;

  for (genvar k = 0; k < 6; k++) begin : phase
    localparam int STEP = (4 * (k % 3) + 3 * (k / 3)) % 6;

    // absolute edge times, so that rounding does not build up
    initial begin : run
      real rise;
      phases[k] = 1'b0;
      for (int cycle = 0; cycle < 1000000; cycle++) begin
        rise = START + (cycle + STEP / 6.0) * PERIOD;
        #(rise - $realtime) phases[k] = 1'b1;
        #(rise + HIGH - $realtime) phases[k] = 1'b0;
      end
    end
  end
endmodule

module ideal_rings #(
  parameter real TIMER_MHZ = 183.37,
  parameter real TIMER_START = 1370.0,
  parameter real P_MHZ = 310.7,
  parameter real P_START = 530.0,
  parameter real N_MHZ = 95.3,
  parameter real N_START = 2910.0,
  parameter real EN_RISE = 130700.0,
  parameter real STOP = 6500000.0
);
  localparam real CLK_PERIOD = 200000.0;

  logic        en;
  logic        clk;
  logic [5:0]  timer;
  logic [5:0]  ring_p;
  logic [5:0]  ring_n;
  wire  [24:0] outputs;

  ideal_ring #(.MHZ(TIMER_MHZ), .START(TIMER_START)) timer_ring (.phases(timer));
  ideal_ring #(.MHZ(P_MHZ), .START(P_START)) p_ring (.phases(ring_p));
  ideal_ring #(.MHZ(N_MHZ), .START(N_START)) n_ring (.phases(ring_n));

  topvcoq_logic dut (.analog_in({en, clk, 2'b00, ring_p, ring_n, timer}), .logic_out(outputs));

  wire             valid  = outputs[21];
  wire             window = outputs[20];
  wire signed [9:0] dout  = outputs[19:10];
  wire        [9:0] m     = outputs[9:0];

  // stimulus
  initial begin
    en = 1'b0;
    #(EN_RISE) en = 1'b1;
  end

  initial begin
    clk = 1'b0;
    for (int cycle = 1; cycle * CLK_PERIOD < STOP; cycle++) begin
      #(cycle * CLK_PERIOD - $realtime) clk = 1'b1;
      #(cycle * CLK_PERIOD + CLK_PERIOD / 2 - $realtime) clk = 1'b0;
    end
  end

  initial begin
    #(STOP);
    $display("stop %0.3f", $realtime);
    $finish;
  end

  // records, times in ps
  always @(posedge clk) $display("clk %0.3f", $realtime);
  always @(window) $display("window %b %0.3f", window, $realtime);
  always @(posedge valid) $strobe("valid %0d %0d %0.3f", dout, m, $realtime);
endmodule
