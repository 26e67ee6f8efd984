# topvcoq

topvcoq is an 8-bit, 5 MS/s VCO-based quantizer, analog and mixed-signal IP on SKY130 for the
small-signal channel of a sensor-readout chip. It converts a ±125 mV differential input at a 1.1 V
common mode into the difference of two ring-oscillator counts in a 125 ns window, and a production
tester calibrates it through a zero and a reference mode. The analog blocks are hand-written SPICE
on the sky130 devices, the logic is SystemVerilog, and both run together in ngspice.

```
 inp,inn ───┐                                           ┌─ ring P ─► 3 buffers ─► 6 edge counters ─┐
 refp,refn ─┼─► sampler: one switch per source ─► transconductor                                   ├─► P - N ─► dout[9:0]
 (mode)     ┘   per side, 0.5 pF hold capacitors   (split tails, res_high_po,  └─ ring N ─► 3 buffers ─► 6 edge counters ─┘
                      ▲                             diode loads, shunt sources,
 clk ─────────────────┘ opens on the rising edge    1.4 ring mirrors)          timer ring ─► 3 buffers ─► frame logic ◄── clk, en, mode
 ibias 10 uA ─► cascoded mirror bias                                                                track and source selects ─► sampler
```

## Results

Every figure below is simulated on schematic netlists (no block is drawn or extracted yet) at the
five corners of the specification, with the logic in Icarus. The datasheet (doc/datasheet.rst) gives
the tester procedure and the conditions of each figure.

<!-- results start -->
<!-- results end -->

## Getting started

Two commands set up and run a fresh clone. Both build the logic and install the Python packages
that the measurements import (numpy, scipy, pytest, matplotlib) first.

```
make test       # the tests of the measurement code
make signoff    # the main job: signoff run on every configuration in signoff/
```

`.ci/run` runs both, and prints the open items and its wall time. One bench runs at one corner with
`make BENCH CORNER=NAME`, for example `make code CORNER=ss_1v62_m40`.

## Sign-off

The project needs the `signoff` tool, which runs the project's benches at the locked corners and
holds each figure to the specification (`signoff help`). Only a last line of SIGNOFF PASS is signed
off. Until every part of the specification is built, the verdict is SIGNOFF OPEN at best, and
`signoff/pending` lists each row that is not met and each part that is not built, with its reason.

The tools come with the machine: ngspice 45 with d_cosim, Icarus Verilog, Yosys and the sky130A kit
under `$PDK_ROOT`. matplotlib is used only for the plots of the datasheet (`make plots`).

## Contents

| Folder | Contents |
|---|---|
| spice | one subcircuit a file: bias, input_switch, sampler, transconductor, ring, phase_buffer, and the levels vco_core and topvcoq |
| rtl | the logic: Gray edge counters, the timer-domain frame logic and its synchronizers |
| benches | ngspice benches, one a figure group; the whole-circuit ones include the logic through logic.inc |
| measure | Python measurements that the benches run after each simulation |
| tests | pytest cases with known answers; tests/cases holds inputs the project wrote |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, design notes, design review, CPU times and sweeps |
| tools | generators of doc/cpu_times.rst and of the results tables |
