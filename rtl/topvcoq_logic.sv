`timescale 1ps/1ps

module topvcoq_logic (input wire [21:0] analog_in, output wire [24:0] logic_out);
  wire        en    = analog_in[21];
  wire        clk   = analog_in[20];
  wire [1:0]  mode  = analog_in[19:18];
  wire [17:0] rings = analog_in[17:0];

  // edge counters: timer in 5:0, n in 11:6, p in 17:12
  // each ring gives phases 1, 2, 3, 1_b, 2_b, 3_b in that order
  logic [17:0][5:0] counts;

  for (genvar i = 0; i < 18; i++) begin : phase
    gray_counter counter (.clock(rings[i]), .enable(en), .count(counts[i]));
  end

  // timer counts at each clk edge
  logic [5:0][5:0] timer_captured;
  logic            timer_ready;

  timer_capture capture (
    .clk(clk),
    .enable(en),
    .counts(counts[5:0]),
    .captured(timer_captured),
    .ready(timer_ready)
  );

  // frame logic on ph_t1 and ph_t1_b
  logic       take_in;
  logic       take_zero;
  logic       take_ref;
  logic       valid;
  logic       window;
  logic [9:0] dout;
  logic [9:0] m;

  frame_logic frame (
    .clock(rings[0]),
    .clock_b(rings[3]),
    .enable(en),
    .clk(clk),
    .mode(mode),
    .ring_counts(counts[17:6]),
    .timer_counts(timer_captured),
    .timer_ready(timer_ready),
    .take_in(take_in),
    .take_zero(take_zero),
    .take_ref(take_ref),
    .valid(valid),
    .window(window),
    .dout(dout),
    .m(m)
  );

  assign logic_out = {take_in, take_zero, take_ref, valid, window, dout, m};
endmodule
