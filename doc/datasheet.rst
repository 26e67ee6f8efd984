topvcoq datasheet
=================

topvcoq is an 8-bit, 5 MS/s quantizer for the small-signal channel of a sensor-readout chip on
SKY130. A degenerated NMOS transconductor turns the sampled ±125 mV differential input into a
differential current that sets the frequencies of two current-fed three-stage pseudo-differential
ring oscillators, P and N. Each ring gives six buffered phases, both sides of its three stages, and
the rising edges of all six are counted in a 125 ns window, six equal steps a cycle; the difference
of the two counts is the result. A shunt current source beside each load raises
the gain without raising the rings' zero-input frequency, as in the VCO second stage of the
doctoral dissertation "Hybrid voltage-time domain ADC" (section 4.2.1, VCO design).

Every figure on this page comes from transistor-level simulation in ngspice on the sky130 models,
with the logic in Icarus Verilog. The core (transconductor and rings P and N), the bias block and
the phase buffer are drawn, and every bench that holds them simulates their extracted netlists
(Magic, capacitance only); the sampler and the timer ring are schematic netlists. No figure comes from the
real-number model, which is not built yet.

Operation
---------

Each 200 ns frame starts on a rising edge of clk, which opens the sampling switches and so sets
the sampling instant. The held input then settles for 20 ns, the rings are counted for 125 ns, and
the switches close again to track the next input for about 50 ns until the next rising edge. The
window is timed by a third ring, the timer, a replica of the quantizer rings at their zero-input
current. The window is placed in half timer cycles from M, the number of timer phase steps in one
clock period, which the logic measures once after enable and holds until enable falls.

The rings run freely and their counters are never gated. The timer domain samples the 18 Gray
edge counters through two-flop synchronizers at the window's start and end, and each count is the
difference of the two samples modulo 64.

After enable rises, the logic waits 32 timer cycles and for its clk-domain synchronizer, which
releases on the second clk edge after en, then measures M between the next two clk edges. The
input is tracked in the clock period that starts M, so the sample taken on the edge that completes
M gives the first valid result. With en raised at least 250 ns before the second clk edge, that is
the sample at the third clk edge after en; with less, it may start one edge later. While en is
low the input switches stay closed, so the hold capacitors hold the input when the rings start.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, one supply for the analog blocks and the logic
   * - inp, inn
     - analog in
     - ±125 mV differential at 1.1 V common mode, each through 200 ohms; while en is high, each
       pin stays between 0.5 V and vdd at all times, including the hold phase (below)
   * - refp, refn
     - analog in
     - +125 mV differential reference at 1.1 V common mode, each through 200 ohms; while en is
       high, the same range as the inputs
   * - ibias
     - analog in
     - 10 uA into the chip, sunk by the bias diode, which stays connected with en low (1.06 to
       1.19 V over corners in the start-up bench)
   * - clk
     - in
     - 5 MHz conversion clock; the rising edge is the sampling instant; 40 to 60 % duty
   * - en
     - in
     - enable; low stops the rings and resets the logic, but does not power the block down: the
       bias block still draws supply current
   * - mode[1:0]
     - in
     - 00 normal, 01 input shorted to common mode, 10 reference applied, 11 as normal; latched
       at each frame start and applied to the next sample
   * - dout[9:0]
     - out
     - P minus N count, two's complement, held for one frame
   * - valid
     - out
     - high for one timer cycle when a new result is loaded

Tester procedure
----------------

The tester calibrates within one enable, because the window length (set by M) can differ by up
to 2 % between enables.

1. Raise en and wait at least eight clock periods.
2. Set mode 01 and take four conversions; their mean count is COUNT_0. The input pins may carry
   any signal in range, because each hold capacitor samples the two pins shorted together.
3. Set mode 10 and take four conversions; their mean count is COUNT_FS.
4. Set mode 00, apply the input, and take COUNT_IN as the mean of four conversions.
5. DOUT = (COUNT_IN - COUNT_0) / (COUNT_FS - COUNT_0) x 128, clamped to -128 to +127.

A mode change at a frame start takes effect on the sample after the next one, so the first
conversion after a change belongs to the previous mode.

Pin range while converting. Each input and reference pin reaches its hold capacitor through one
switch, whose PMOS has its n-well tied to the pin side. While the switch is open, a pin held about
0.6 V or more below its hold node (near 1.1 V) forward-biases the junction between that PMOS's
hold-side drain and its well, and discharges the hold node: refp and refn near 0 V while converting
moved the negative reference's hold node by 137 mV in a run of the first cut. Keep every pin at 0.5 V or
above while en is high; with en low the switches are closed and the pins may rest at 0 V.

Characteristics
---------------

The table gives the worst value over the five corners of the specification (ss, 1.62 V, -40 C;
ss, 1.98 V, 85 C; tt, 1.8 V, 27 C; ff, 1.62 V, -40 C; ff, 1.98 V, 85 C), and for the mismatch row
over six fixed-seed samples at tt, from the run named in the README. Its last column names the
view: the drawn blocks (core, bias block, phase buffer) come from their extracted netlists, the
sampler and the timer ring from their schematics. Over 30 fixed-seed samples at tt, with the same
views, the worst code error was 1.68 LSB (sample 9) and the mean 0.72 LSB (design sweep of commit
97ff986, recorded in Sweeps outside CI, section Mismatch).

.. include:: results.rst

Plots
-----

.. image:: images/linearity.png

Differential frequency against input at 17 dc points and its deviation from the best-fit line
(bench linearity, five corners, extracted core, bias and buffers, sign-off run of commit 47a345c).

.. image:: images/settling.png

Differential frequency error after a -125 to +125 mV step at the pair's inputs, as a mean over 10 ns
centred on each instant (bench settling, five corners, extracted core, bias and buffers, sign-off run of commit 21823e2).

.. image:: images/startup.png

Cycle frequency of each ring after enable at tt and zero differential input (bench startup,
extracted core, bias and buffers, sign-off run of commit 21823e2).

.. image:: images/vco_core_layout.png

The drawn core, from layout/vco_core.tcl (``make layout-png``), rows from the bottom: the tails and
sinks, the degeneration in two halves about the centre line, the input pair interleaved in
common centroid with dummies at its ends, the shunt sources, the loads and mirrors in two
common-centroid rows, the enable devices, and the six ring tiles at the top, with ring P's links
below them and ring N's above.

.. image:: images/bias_layout.png

The bias block, from layout/bias.tcl: the pmos reference units and their cascodes in one row among
the eight timer-feed units, with a dummy at each end, the nmos reference beside the sink below it,
and the 36 um level resistor along the bottom edge.

.. image:: images/phase_buffer_layout.png

The phase buffer, from layout/phase_buffer.tcl, drawn by hand as two mirrored halves so that the
delays of its two outputs match; mid and mid_b stay on local interconnect and poly.

Limits of this cut
------------------

The real-number model, the sndr bench on it, the logic's own bench and its flow, and the test-mode
ring outputs are not built yet; ``signoff/pending`` lists them with every row not yet met.
