`timescale 1ps/1ps

module frame_logic (
  input  wire              clock,
  input  wire              clock_b,
  input  wire              enable,
  input  wire              clk,
  input  wire  [1:0]       mode,
  input  wire  [11:0][5:0] ring_counts,
  input  wire  [5:0][5:0]  timer_counts,
  input  wire              timer_ready,
  output logic             take_in,
  output logic             take_zero,
  output logic             take_ref,
  output logic             valid,
  output logic             window,
  output logic [9:0]       dout,
  output logic [9:0]       m
);
  logic reset_n;
  logic reset_odd_n;

  reset_synchronizer even_synchronizer (.clock(clock), .enable(enable), .reset_n(reset_n));
  reset_synchronizer odd_synchronizer (.clock(clock_b), .enable(enable), .reset_n(reset_odd_n));

  // half-cycle samples
  logic             clk_even;
  logic             clk_odd;
  logic [11:0][5:0] counts_even;
  logic [11:0][5:0] counts_odd;

  half_cycle_sampler #(.WIDTH(73)) sampler (
    .clock(clock),
    .clock_b(clock_b),
    .reset_n(reset_n),
    .reset_odd_n(reset_odd_n),
    .data({clk, ring_counts}),
    .even({clk_even, counts_even}),
    .odd({clk_odd, counts_odd})
  );

  // edge acceptance
  logic [5:0] wait_count;
  logic       clk_previous;
  logic       waiting;
  logic       edge_even;
  logic       edge_odd;
  logic       edge_found;

  assign waiting    = !wait_count[5];
  assign edge_even  = !waiting && !clk_previous && clk_even;
  assign edge_odd   = !waiting && !clk_even && clk_odd;
  assign edge_found = edge_even || edge_odd;

  // timer steps over one clk period
  logic [5:0][5:0] timer_binary;
  logic [5:0][5:0] timer_first;
  logic [5:0][5:0] timer_steps;
  logic [9:0]      timer_total;
  logic            have_first;
  logic            have_second;
  logic            m_known;

  for (genvar i = 0; i < 6; i++) begin : timer_decode
    gray_to_binary #(.WIDTH(6)) decode (.gray(timer_counts[i]), .binary(timer_binary[i]));
  end

  always_comb begin
    timer_total = '0;
    for (int i = 0; i < 6; i++) timer_total += 10'(timer_steps[i]);
  end

  // window placement
  // start_scaled is 30 times the half cycles since the accepted edge and
  // length_left is 5m + 12 less 24 times the half cycles since the start, so
  // the boundaries (m + 29) / 30 and (5m + 12) / 24 come from comparisons and
  // no divider sits in the timer domain
  logic        [10:0] start_scaled;
  logic signed [11:0] start_offset;
  logic        [12:0] length_limit;
  logic signed [13:0] length_left;
  logic               window_open;
  logic               start_even;
  logic               start_odd;
  logic               end_even;
  logic               end_odd;
  logic               arm_now;

  assign start_offset = $signed(12'(start_scaled)) - $signed(12'(m));
  assign length_limit = 13'd5 * 13'(m) + 13'd12;

  // m is in place when the samples five or six half cycles after the edge are
  // read, so the frame that completes m finds its start only if (m + 29) / 30
  // is 6 or more (timer above about 126 MHz)
  assign start_even = m_known && start_offset >= 0 && start_offset < 30;
  assign start_odd  = m_known && start_offset >= -30 && start_offset < 0;
  assign end_even   = window_open && length_left >= 0 && length_left < 24;
  assign end_odd    = window_open && length_left >= 24 && length_left < 48;

  // armed loads four half cycles after the even sample being read, so it rises
  // at the end instant or at the posedge just after it
  assign arm_now = window_open && length_left >= 72 && length_left < 120;

  // window samples
  logic [11:0][5:0] selected;
  logic [11:0][5:0] start_counts;
  logic [11:0][5:0] end_counts;
  logic [11:0][5:0] start_decoded;
  logic [11:0][5:0] end_decoded;
  logic [11:0][5:0] start_binary;
  logic [11:0][5:0] end_binary;
  logic [11:0][5:0] ring_steps;

  assign selected = (start_even || end_even) ? counts_even : counts_odd;

  for (genvar i = 0; i < 12; i++) begin : window_decode
    gray_to_binary #(.WIDTH(6)) start_decode (.gray(start_counts[i]), .binary(start_decoded[i]));
    gray_to_binary #(.WIDTH(6)) end_decode (.gray(end_counts[i]), .binary(end_decoded[i]));
  end

  // ring totals
  logic [8:0] total_n;
  logic [8:0] total_p;

  always_comb begin
    total_n = '0;
    total_p = '0;
    for (int i = 0; i < 6; i++) begin
      total_n += 9'(ring_steps[i]);
      total_p += 9'(ring_steps[i + 6]);
    end
  end

  // frame state
  logic [1:0] mode_meta;
  logic [1:0] mode_sync;
  logic [1:0] mode_frame;
  logic       accepted;
  logic       armed;
  logic       frame_tracked;
  logic       end_taken;
  logic       decoded_ready;
  logic       steps_ready;
  logic       counts_ready;
  logic [8:0] count_n;
  logic [8:0] count_p;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      mode_meta     <= '0;
      mode_sync     <= '0;
      mode_frame    <= '0;
      wait_count    <= '0;
      clk_previous  <= 1'b1;
      accepted      <= 1'b0;
      have_first    <= 1'b0;
      have_second   <= 1'b0;
      timer_first   <= '0;
      timer_steps   <= '0;
      m_known       <= 1'b0;
      m             <= '0;
      start_scaled  <= '0;
      length_left   <= '0;
      window_open   <= 1'b0;
      armed         <= 1'b0;
      frame_tracked <= 1'b0;
      start_counts  <= '0;
      end_counts    <= '0;
      end_taken     <= 1'b0;
      start_binary  <= '0;
      end_binary    <= '0;
      decoded_ready <= 1'b0;
      ring_steps    <= '0;
      steps_ready   <= 1'b0;
      count_n       <= '0;
      count_p       <= '0;
      counts_ready  <= 1'b0;
      dout          <= '0;
      valid         <= 1'b0;
    end else begin
      mode_meta <= mode;
      mode_sync <= mode_meta;

      // start-up wait
      if (waiting) wait_count <= wait_count + 6'd1;

      // a sample read during the wait never counts as the low one
      clk_previous <= waiting || clk_odd;
      accepted     <= edge_found;

      // m from the first two edges
      if (accepted && timer_ready) begin
        if (!have_first) begin
          timer_first <= timer_binary;
          have_first  <= 1'b1;
        end else if (!have_second) begin
          for (int i = 0; i < 6; i++) timer_steps[i] <= timer_binary[i] - timer_first[i];
          have_second <= 1'b1;
        end
      end
      if (have_second && !m_known) begin
        m       <= timer_total;
        m_known <= 1'b1;
      end

      // window placement
      if (edge_found) start_scaled <= edge_even ? 11'd60 : 11'd30;
      else if (!start_scaled[10]) start_scaled <= start_scaled + 11'd60;

      if (start_even) length_left <= $signed(14'(length_limit)) - 14'sd48;
      else if (start_odd) length_left <= $signed(14'(length_limit)) - 14'sd24;
      else if (window_open) length_left <= length_left - 14'sd48;

      if (edge_found) window_open <= 1'b0;
      else if (start_even || start_odd) window_open <= 1'b1;
      else if (end_even || end_odd) window_open <= 1'b0;

      // track control
      // the frame of the first edge of m has no window, so it tracks as soon as the edge is
      // taken, and the frame that completes m gives the first result
      if (edge_found) begin
        armed         <= 1'b0;
        frame_tracked <= armed;
        mode_frame    <= mode_sync;
      end else if (arm_now || accepted && timer_ready && !have_first) begin
        armed <= 1'b1;
      end

      // window samples
      if (start_even || start_odd) start_counts <= selected;
      if (end_even || end_odd) end_counts <= selected;
      end_taken <= end_even || end_odd;

      // result
      if (end_taken) begin
        start_binary <= start_decoded;
        end_binary   <= end_decoded;
      end
      decoded_ready <= end_taken;

      if (decoded_ready)
        for (int i = 0; i < 12; i++) ring_steps[i] <= end_binary[i] - start_binary[i];
      steps_ready <= decoded_ready;

      if (steps_ready) begin
        count_n <= total_n;
        count_p <= total_p;
      end
      counts_ready <= steps_ready;

      valid <= counts_ready && frame_tracked;
      if (counts_ready && frame_tracked) dout <= 10'(count_p) - 10'(count_n);
    end

  // window marker
  // window is the count window two timer cycles late. A sample is loaded
  // two cycles after the timer edge that took it for the even bank and one
  // and a half for the odd, and the matching half of the marker toggles on
  // the sample's own edge kind (ph_t1 or ph_t1_b) two cycles after that edge,
  // so the high time equals the count window to within two cycles of timer
  // drift. The halves never toggle together, so the exclusive or is clean.
  logic window_even;
  logic window_odd;
  logic odd_pending;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      window_even <= 1'b0;
      odd_pending <= 1'b0;
    end else begin
      if (start_even || end_even) window_even <= !window_even;
      odd_pending <= start_odd || end_odd;
    end

  always_ff @(posedge clock_b or negedge reset_odd_n)
    if (!reset_odd_n) window_odd <= 1'b0;
    else if (odd_pending) window_odd <= !window_odd;

  assign window = window_even ^ window_odd;

  // sampler controls
  // clk enters here unsynchronized, so the hold capacitors open on the clk
  // edge itself and not on the timer edge that follows it
  // the input switches stay closed while en is low, so that the hold
  // capacitors sit at the input when the rings start; a hold capacitor left
  // below the pair's threshold starves its ring until the first track
  assign take_in   = !enable || armed && !clk && mode_frame != 2'b10;
  assign take_zero = armed && !clk && mode_frame == 2'b01;
  assign take_ref  = armed && !clk && mode_frame == 2'b10;
endmodule
