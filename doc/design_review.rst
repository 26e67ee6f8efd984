Design review
=============

The plan was reviewed before design by reading and hand calculation, and again later for the
sampling instant (DR and R2 cases); the first cut was then read netlist by netlist and run beyond
the locked corners (R3 cases), and the changed plan read once more (P cases). Each failing case
below was found in those reviews; the table gives its severity, the fix taken, and the test or run
that covers it. A row name in the last column is a row of ``signoff/topvcoq.toml``,
``signoff/vco_core.toml`` or their included limits, run by ``make signoff``; one bench at one
corner runs with ``make BENCH CORNER=NAME``. "Not yet covered" marks a case whose fix or test
belongs to the logic rework, the logic bench or the model, none of which is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - DR-1
     - M measured while the bias and timer start: with en 10 ns before a clock edge at tt, M
       counted 28 timer cycles instead of 40 and the window shrank to 85 ns.
     - blocks count_span
     - The logic waits 64 timer cycles after reset, accepts a clock edge only after a low sample,
       and uses an edge for M only once the clk-domain capture bank has captured after reset
       (its ready bit). M is held for the enable.
     - row window_enable_phase (bench enable_phase at tt and ss_1v62_m40 with en 1 ns and 100 ns
       before a clock edge, each frame's window read from the logic's window marker); startup bench
       figure timer_error_at_m_pct; the logic bench's late-timer case is pending with the logic
       bench.
   * - DR-2
     - Window cut to whole timer cycles from a coarse M: 118 ns at ss, -40 C, and a gain step of
       4.6 % between enables.
     - blocks count_span, model_agreement
     - M is counted in timer phase steps (sampled by clk) and both boundaries sit on half timer
       cycles, L = (5M + 12)/24 half cycles. The datasheet limits calibration to one enable.
     - tests/test_window.py (the window arithmetic; two listed misses, below); row
       window_enable_phase; the model bench with the measured M is pending with the model.
   * - DR-3
     - Counters gated in each ring domain close up to three ring cycles late, so the slow ring
       counts into the next track, 9 to 17 counts on the conversion before a full-scale step.
     - margin on span, code, model
     - 18 free-running Gray counters, sampled by the timer domain through two-flop synchronizers
       at the window's start and end, differences modulo 64.
     - row intersymbol (bench conversion at every corner: full-scale steps every frame at the end
       of its record); rows overrange and overrange_recovery (bench conversion at every corner).
   * - DR-4
     - No headroom in the input stack at ss, 1.62 V, -40 C and full scale: the pair kept 80 mV.
     - blocks linearity, code
     - Loads 70/0.5 in ten fingers, pair 20/0.25 in ten fingers, single-device tails; the
       linearity bench prints the least voltage across the pair and the tails at every corner.
       At the crossing sf, 1.62 V, -40 C the first pair (50/0.5) kept only 36 mV at full scale and
       missed the row (1.33 %); the 20/0.25 pair keeps 75 mV there and reads 0.350 % (crossings
       sweep of commit 570391a, extracted core; doc/design_notes.rst, doc/sweeps.rst).
     - bench linearity at every corner, figures pair_vds_min_mv and tail_vds_min_mv beside
       nonlinearity_pct; row linearity.
   * - DR-5
     - Input switches sized at 1.16 V pass 1.0375 V with 14 to 17.5 kohm at ss, -40 C, and two in
       series with 1 pF gave a 33 ns time constant and +2.9 LSB of code error.
     - blocks code_error
     - One switch between each source and its hold capacitor, its PMOS n-well tied to the source
       side, PMOS 15/0.15, hold capacitors of 0.5 pF: 2.4 kohm and a 2.2 ns time constant at the
       worst case.
     - row track_residual (bench track at ss_1v62_m40 with vdd 1.62, 1.74 and 1.98 V); rows
       code_error and code_error_mismatch.
   * - DR-6
     - Mirror pole checked at the quiescent current: at ff, 85 C the low-side load carries 9 uA
       and its pole falls to 30 MHz, 1.1 % off at 20 ns.
     - blocks settling
     - Loads at L 0.5 in 7 um fingers with a 2.2 ring mirror and a 13 uA ring-side sink, so the
       low-side load keeps current at full scale. The pole is read from an operating point at
       -125 mV with the ring rails held at their oscillating mean (R3-10).
     - bench settling at every corner, figure pole_mhz beside error_pct; row settling.
   * - DR-7
     - The frequency plan closed only for a corner spread of 1.28, and three corners hid the
       mixed extremes of process and supply.
     - blocks count_span or ring_frequency
     - Five locked corners. The ring is loaded by PMOS gate capacitance to vdd, which brings its
       spread at a fixed current to 1.10 (ring block run), and the mirror at L 0.5 keeps the
       current spread near 1.14.
     - bench ring_block at five corners (``make sweep-ring``, recorded in doc/sweeps.rst); rows
       count_span and ring_frequency at every corner.
   * - DR-8
     - No budget for code error: a cubic at the linearity limit costs 1.17 LSB at ±62.5 mV, and a
       mean of four conversions does not average quantization when a ring advances a near-integer
       number of steps per frame.
     - code_error fails about one run in five
     - The first cut aims below 0.15 % nonlinearity where the cold corners allow it. The optional
       half-cycle dither of the window start is not built: the sampling instant on the clock
       edge (R2-1) uses the spare time.
     - rows code_error and code_error_mismatch; tests/test_code.py (the cubic case of 0.025 gives
       -1.17 and +1.17 LSB).
   * - DR-9
     - Opening the ibias path with en low leaves 10 uA with nowhere to go, 60 V on the pin.
     - invalid start-up bench, reliability
     - The input diode stays connected with en low; nbias is grounded and pbias and pcasc pulled
       up. En low is no power-down: the cascode sink, its gate on the input diode, keeps pbias
       and pcasc below vdd and draws supply current.
     - row ibias_pin_disabled (bench startup at every corner, pin voltage with en low).
   * - DR-10
     - CPU budget of the plan understated.
     - cosmetic
     - Each bench's CPU time is measured and CI's wall time recorded.
     - doc/cpu_times.rst (``make cpu-times``); the wall and CPU time printed by .ci/run, recorded in
       doc/ci_time.rst (161 and 177 CPU-minutes on commits 41e58ca and 85bcb02, and 62.5 and 59.5
       on 47a345c and 25ea1ce on a faster machine, two benches side by side, against the budget of 200).
   * - R2-1
     - The sampling instant followed the free-running timer: with track ending on a timer edge,
       a 1 MHz near-full-scale sine was sampled with up to 5.5 ns of jitter (4.4 LSB of error).
     - blocks sndr
     - The sampling switches open on the clk rising edge itself (take_in, take_zero and take_ref
       are gated by the raw clk), and the timer places only the count window and the start of
       track. The remaining jitter is the clock's own and the switch driver's.
     - benches conversion and code use the clock-edge sampling at every corner; the
       jitter term of the model and the sndr bench are pending with the model.
   * - R3-1
     - The ring's six phase steps alternated near 0.4 and 1.3 ns, so dual-edge counting gave about
       half its resolution: 1.38 counts rms and 3.06 worst of quantization per conversion.
     - halves the resolution; code error, intersymbol
     - Pseudo-differential rings (an inverter a side in each stage and a weak latch), six buffered
       outputs, and the logic counts rising edges only, which symmetry spaces equally.
     - row ring_step_ratio (bench ring_block at every corner, 4 to 64 uA, on the buffered phases);
       figures quantization_rms_counts and quantization_worst_counts of bench conversion at
       every corner, each conversion against the count its measured ring frequencies and window
       predict.
   * - R3-2
     - The phase buffer's ratioed restorer stopped above 250 to 290 MHz when cold, so the transfer
       folded over range at ss_1v62_m40 and inside full scale at a skewed corner.
     - blocks overrange, count_span
     - A current-limited level shift: a cross-coupled pair with long, weak pull-ups (0.42/0.75)
       that low-threshold pull-downs on the ring nodes overpower from 4 to 64 uA at the five
       corners and at the eight crossings of ``make sweep-crossings``.
     - rows buffer_low_level and buffer_high_level (bench ring_block at 64 uA, every corner); rows
       overrange and overrange_recovery (bench conversion at every corner, +-1.5 times full scale
       followed by conversions at full scale); ``make sweep-crossings`` (doc/sweeps.rst).
   * - R3-3
     - Count span margin of 6.8 % at the slowest corner, which the drawn core's wiring would take.
     - blocks count_span on the extracted core
     - Ring mirror of 2.2, 13 uA sinks, 2.8 kohm degeneration, 8 fF of wiring estimated a ring node
       on the schematic (span 303 at ss_1v62_m40); the drawn core carries 4.7 to 6.1 fF a node.
     - row count_span (bench conversion at every corner on the extracted core); row
       ring_frequency for the 400 MHz ring limit.
   * - R3-9
     - Five analog nodes (rail_t, shunt_p, source_p, load_p, ph_t1) at one of two values with en
       low, depending on the starting state.
     - start-up from an unknown state
     - Pull-ups on en at the transconductor's floating nodes, a rail switch on each ring, stop
       devices on all six ring nodes, and a hold device in each phase buffer.
     - bench startup at every corner, started from power-up and again after the rings have run
       (figure disabled_spread_mv: the largest difference between the two starts, with en low, of
       the five nodes above, both ring rails and the timer's first stage and phase; and each
       ring's start).
   * - R3-10
     - .noise and .ac taken at the rings' metastable DC point (rail 1.445 V against 0.920 V
       oscillating at tt).
     - pole and noise figures at a point the circuit never has
     - The noise and settling benches run a short transient, then hold each ring rail at its
       oscillating mean for the operating point.
     - benches noise and settling at their corners (rows noise and settling; figure pole_mhz).
   * - R3-11
     - The buffered timer phases were high for 71 to 81 % of a cycle, so a window of an odd number
       of half cycles was 125.18 or 122.60 ns at tt depending on its first edge.
     - window outside its row; gain moves frame to frame
     - The timer ring has the same pseudo-differential stages and buffers as the quantizer rings, so
       its half cycles are equal by symmetry.
     - row window_enable_phase (bench enable_phase at tt and ss_1v62_m40, en 1 ns and 100 ns
       before a clock edge), which now reads every frame's window from the logic's own window
       marker (d_window) and the timer edges that took its samples; figure window_ns of bench
       conversion at every corner.
   * - R3-12
     - The buffered phases were low for as little as 240 ps at ss_1v62_m40, against about 0.54 ns
       of minimum clock pulse in the kit's slow Liberty.
     - counters miss edges on silicon
     - Both sides of each stage are buffered and only rising edges counted, so each output is high
       and low for about half a cycle.
     - rows buffer_high_pulse and buffer_low_pulse (bench ring_block at every corner, 0.55 ns at
       least); the flow's pulse-width checks are pending with the flow.
   * - R3-4
     - COUNT_0 quantization frozen: four zero-mode conversions alike for 19 of 20 starting phases.
     - code_error margin
     - Not built yet: a pseudo-random phase kick of each ring during track.
     - not yet covered; the logic bench's starting-phase case is pending with the logic bench.
   * - R3-5
     - Any clk edge starts a frame; a 2 ns glitch gave wrong results marked valid.
     - wrong codes
     - Not built yet.
     - not yet covered; pending with the logic bench.
   * - R3-6
     - M measured once and never checked; one missing clk pulse spoils the enable.
     - wrong codes for an enable
     - Not built yet.
     - not yet covered; pending with the logic bench.
   * - R3-7
     - dout and valid in the timer domain, valid one timer cycle long.
     - outputs unusable on clk
     - Not built yet.
     - not yet covered; pending with the logic bench.
   * - R3-8
     - Mode bits synchronized one by one; two old-mode results after a change.
     - wrong COUNT_0 or COUNT_FS
     - Not built yet.
     - not yet covered; pending with the logic bench.
   * - P-1
     - The plan's timing text placed the window at 70 to 195 ns.
     - timing text
     - The built logic counts from about 20 to 145 ns after the edge.
     - not yet covered; the logic bench's slow-timer case is pending with the logic bench.
   * - P-2
     - Results loaded at the next accepted edge, before the result pipeline finishes.
     - wrong COUNT_FS
     - Not built yet.
     - not yet covered; pending with the logic bench.
   * - P-3
     - A timer at 0.8 of the ring rate puts the window 1.64 % short.
     - window and settle rows
     - The timer stays a replica of the quantizer rings.
     - not yet covered; pending with the logic bench.
   * - P-4
     - No fixed timer ratio or window move keeps four conversions apart.
     - COUNT_0 a count off
     - Not built yet: the phase kick of R3-4.
     - not yet covered; pending with the logic bench.
   * - P-5
     - The deviation row ran the core without its buffers and bias.
     - a core 30 % short of deviation would pass
     - The deviation bench runs the drawn core with the bias block, its six phase buffers with
       their pin loads, and inputs through 200 ohms.
     - row ring_deviation of signoff/vco_core.toml (bench deviation at every corner, with the
       core, the bias block and the buffers all extracted from their layouts).

Listed misses
-------------

tests/test_window.py keeps two cases that fail, marked as expected failures. With M one step off
its nearest value, the window length (5M + 12)/24 half cycles reaches 1.6 to 1.74 % off 125 ns for
timer rings between 150 and 170 MHz, and the settling start (M + 29)/30 gives 19.89 ns at 150.8 MHz.
The timer now runs between 184 and 233 MHz over the five corners (figure timer_mhz of the
conversion bench in the sign-off run of commit 83adc59), where the window stays within 1.5 %. Measuring M over two clock periods would bring the whole range within 1.5 %.
