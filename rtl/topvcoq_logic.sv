`timescale 1ps/1ps

module topvcoq_logic (input wire [12:0] analog_in, output wire [23:0] logic_out);
  wire       en    = analog_in[12];
  wire       clk   = analog_in[11];
  wire [1:0] mode  = analog_in[10:9];
  wire [8:0] rings = analog_in[8:0];

  // edge counters: timer in 5:0, n in 11:6, p in 17:12
  logic [17:0][5:0] counts;

  for (genvar i = 0; i < 9; i++) begin : phase
    gray_counter #(.FALLING(1'b0)) rising (
      .clock(rings[i]), .enable(en), .count(counts[i / 3 * 6 + i % 3])
    );
    gray_counter #(.FALLING(1'b1)) falling (
      .clock(rings[i]), .enable(en), .count(counts[i / 3 * 6 + i % 3 + 3])
    );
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

  // frame logic on the timer ring
  logic       take_in;
  logic       take_zero;
  logic       take_ref;
  logic       valid;
  logic [9:0] dout;
  logic [9:0] m;

  frame_logic frame (
    .clock(rings[0]),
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
    .dout(dout),
    .m(m)
  );

  assign logic_out = {take_in, take_zero, take_ref, valid, dout, m};
endmodule
