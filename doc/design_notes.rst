Design notes
============

Each entry is a failure met while the quantizer was designed, with its cause and the fix that was
taken. The figures in these notes come from the design-time ngspice runs of each block, made when
the failure was met, on its schematic unless an entry names the extracted core; the sign-off figures
of the finished design are in the README and the datasheet. The second cut (the differential rings,
their buffers, the retuned frequency plan and the drawn core) is described first.

Rings and phase buffers, second cut
-----------------------------------

**Phase steps alternating short and long.** The first ring fed its three inverters from the rail,
so a node fell through an NMOS with the whole rail on its gate and rose through a PMOS with the
same drive but a different threshold. Its six steps alternated near 0.4 and 1.3 ns. Sizing cannot
balance them over the current range, because at low current both devices run in weak inversion,
where the ratio of their currents follows the difference of their thresholds exponentially. A ring
starved on both sides from mirrored currents was tried next: its steps still differed by 1.18 to
1.43 over tt, ss, ff, sf and fs between 8 and 50 uA, and it stopped gaining frequency above about
180 MHz at ss, 1.62 V. The ring is now pseudo-differential: each stage has an inverter for each
side and a weak latch that holds the two sides in antiphase, and the counters take only rising
edges of the six buffered outputs. The rising edges of the two sides are half a cycle apart by
symmetry, so the six steps are equal whatever the rise and fall times. The ring block run gives a
largest step of 1.021 to 1.027 times the mean from 4 to 64 uA at the five corners, the small
excess coming from the start kick on the first pair.

**Steps spread by mismatch at low current.** With every ring device at minimum length the largest
of the six steps reached 1.58 times the mean at 5 uA in six mismatch samples at tt. Lengths of
0.3 um brought it to 1.09, and the final sizes (nmos 1/0.15, pmos 2.2/0.35, latch 0.42/0.2 and
0.64/0.35) give 1.09 to 1.13 at 4 uA over six samples.

**Ring frequency 1.41 times higher at 85 C than at -40 C.** The charge a rail-fed ring moves per
cycle fell with temperature faster than its rail did when the pmos devices were 0.2 um long. The
ratio at 25 uA is 1.23 at 0.3 um, 1.16 at 0.4 um and 1.12 at 0.5 um; 0.35 um is the compromise
with the rail's height, which the mirrors must leave room for at 1.62 V.

**A single buffered output per phase could not keep its duty.** Taking each phase from one side of
the level shift gave steps of 1.08, 1.36 and 1.69 times the mean at 8, 25 and 50 uA at tt, because
the shift's pull-down edge is fast and its limited pull-up slow. The buffer now gives both sides,
each through one inverter, and only the fast edge of each side is counted.

**Level shift stuck at low rail.** The shift is a cross-coupled pair with long, weak pull-ups that
the ring node must overpower with only the rail on its gate. With a 0.6/0.15 pull-down it stuck at
4 uA at ff, 85 C. With 1/0.15 and 0.42/0.75 pull-ups it toggles down to 3 uA there (a rail of 0.8 V)
and sticks at 2 uA, below the lowest current the lower ring reaches in range. Longer pull-ups
(0.9 um) would reach further down but shortened the low pulse at ss, -40 C to 0.50 ns at 64 uA,
below the flip-flops' minimum clock pulse.

**Level shift stuck at fs, 1.98 V, 85 C.** The crossings sweep found the shift stuck at 4 uA and
toggling only part way at 8 uA at fs, 1.98 V, 85 C, the corner with the fastest pull-ups against
the weakest pull-downs and the lowest ring rail. Low-threshold pull-downs of the same size
(nfet_01v8_lvt 1/0.15) toggle at 4 uA there (33.7 MHz, step ratio 1.028) and at the five locked
corners give step ratios of 1.015 to 1.024 and low pulses of at least 0.96 ns (design-time ring
block runs); a wider standard device would have loaded the ring nodes more.

**Rings that start in phase.** The stop devices hold all six nodes low with en low, so the two sides
of a ring start from the same state and a noiseless simulation can keep them in phase. The first
pair's two nodes carry equal pmos gate loads, but p1_b's sits on en, whose rising edge lifts p1_b
above p1 so that the latch starts the ring in antiphase.

**Count span 221 at ss, 1.62 V, -40 C.** The first differential ring with the old transconductor
(mirror ratio 1.4, 10 uA sink) gave spans of 221 to 306 over the corners. Two causes were found.
The ring's rail sits near 1.3 V at 1.62 V, so the ring mirrors are left 0.3 V and give about 15% less
current than at 1.98 V; and the lower ring's current at full scale limits the modulation depth at
ff, -40 C, the low-resistance corner. The mirrors now copy 2.2 times the load current, the sinks
take 13 uA, and the degeneration is 2.8 kohm a side: the schematic core with 8 fF of wiring on each
ring node spans 305 at ss_1v62_m40 with its upper ring at 372 MHz at ff_1v98_85 and its lower ring
above 6.7 uA at ff_1v62_m40. Longer loads and mirrors (L 0.75) were tried against the mirror
squeeze, but they took the input pair's margin at ss, -40 C from 105 to 47 mV and lost span.

**Ring wiring halved the frequency.** The first drawn core ran the ring nodes along channel tracks
across the whole core, so each carried 4 fF to ground and 14 to 18 fF of coupling, and the extracted
deviation read 38 to 54 MHz against the 85 MHz row. The rings are now six tiles, one node pair each,
with short local links, and each node carries 4.4 to 4.9 fF.

**Rings P and N locked together.** In that compact layout, with P and N tiles interleaved and their
links on neighbouring tracks, 4.9 fF of coupling between P and N nodes locked the two rings: at tt
the extracted core gave the same frequency in both rings at +0.5 and +1 mV, a dead zone of about
1.5 LSB either side of zero, while the schematic gave 2.1 MHz per mV. Removing the coupling between
the rings' nodes from the extracted netlist removed the locking; removing the 10.8 fF between the
two rails did not. Ring P's links now run in a band below the tiles and ring N's in a band above
them, each band behind a grounded line of local interconnect, with grounded walls between the
tiles and grounded metal 2 where a rail or a band passes the other ring's tiles. The extracted
coupling between the two rings' nodes fell to 0.12 fF and between the rails to 3.6 fF, each node
carries 4.7 to 6.1 fF, and the extracted core at tt (with the schematic bias and buffers) puts
-0.36, +0.56, +1.52 and +3.48 MHz between the rings at 0, 0.5, 1 and 2 mV, with no dead zone.

**Settling 0.84 % on the extracted core.** The load node carries the gates of its load and of its
2.2 times wider mirror, and with both in 10 um fingers the drawn wiring slowed that node further:
the sign-off run on the extracted core read 0.62 to 0.84 % at 20 ns against the 0.5 % row, where
the schematic had been within it. Fingers of 7 um
(loads 70/0.5 and mirrors 154/0.5, the same 2.2 ratio) bring the extracted core to 0.20 % at tt in
a design-time run, while the pair's least drain-source voltage at ss, 1.62 V, -40 C falls from
105 to 89 mV and the schematic span there from 305 to 303.

**Phase buffer dropping edges when first drawn.** The first drawing of the phase buffer used the
kit's generators and metal tracks, which put about 3.5 fF of wiring on mid and mid_b. At
ss_1v62_m40 ph_n1 then dropped edges at the highest ring frequency, and the deviation bench read
88.05 MHz where schematic buffers gave 105.9 MHz. The buffer is now drawn by hand like the ring
tiles, with mid and mid_b on local interconnect and poly only (1.1 to 1.2 fF), and the deviation
reads 104.08 to 143.63 MHz over the five corners with the core, bias and buffers all drawn, 1.2 to
1.9 % below the runs with schematic buffers, whose inputs carry less wiring. The drawn buffers
shorten the low pulse at ss_1v98_85 from 0.956 to 0.871 ns (ring_block) and slow the timer at
ss_1v62_m40 from 183.9 to 181.6 MHz, which moves M there from 220 and 221 to 218 and 219.

**Rings P and N pulled together near zero input (open).** In the linearity run of the sign-off of
commit 21823e2 at tt, with the core, bias block and buffers all extracted, rings P and N read
191.7102 and 191.7106 MHz at zero input, while the best-fit line puts their difference at about
-0.37 MHz there. So the two rings lock over a few tenths of a millivolt (a fraction of an LSB),
which the nonlinearity figure shows as a step of 0.15 % of span at zero. The core alone showed no
dead zone at 0.5 mV after the rings were shielded, so the remaining coupling runs through the drawn
bias lines, the buffers' shared en and supply, or both. It is within the 0.4 % row and was not
traced further in this cut.

**Input pair out of saturation at sf, 1.62 V, -40 C.** The crossings sweep read 1.33 % of
nonlinearity at sf, 1.62 V, -40 C against the 0.4 % row, with 36 mV across the input pair at full
scale (91 to 166 mV at the other cold crossings and 89 mV at ss_1v62_m40 in design-time runs). At
that corner the pair's gate-source voltage is smaller and the loads' source-gate voltage larger
than at ss, so the pair's source and drain close in from both sides, and its transconductance falls
at full scale. The loads sit in weak inversion there (source-gate 1.19 V against a threshold of
1.15 V), so wider loads or more shunt current gain only a few millivolts. Three fixes were tried in
design-time runs. Low-threshold loads and mirrors put 0.47 V across the pair but cut the ring
current by a quarter, so the span fell to 240 at sf and 237 at ss_1v62_m40 (schematic core). A pair
of half the width (25/0.5) put 57 to 61 mV across it and gained too little. A shorter pair, whose
threshold is 40 to 50 mV higher at l 0.25, lowers its sources: 25/0.25 read 0.22 % on the schematic
core but 0.433 % on the drawn core (65 mV across the pair), and 20/0.25, the pair taken, reads
0.351 % on the drawn core with 75 mV across it. The narrower pair raises the input noise from 74.8
and 77.2 uV to 90.1 and 92.5 uV at 27 C and 85 C (tt, drawn core), under the 100 uV row; 12.5/0.25
would read 102 uV.

**Simulation time.** With three inverters in each buffer output a whole-circuit run took about 500 s
of CPU per simulated microsecond at tt, five times the first cut, so the buffers now have one
inverter a side. The rest came from the simulator: when a deck holds XSPICE models, ngspice takes
its truncation tolerance from the variable xtrtol, 1 by default, in place of the 7 that analog-only
decks run at, and any bridge to the logic nearly tripled the time points. A relative tolerance of
5e-3 was tried first and dropped: it read the nonlinearity at 0.265 % against 0.073 % and the count
span 3 % high. A 400 ns run of the whole circuit at tt (schematic core, standard pull-downs in the
buffers) put ring P at the following frequencies, against 371.4 MHz at a relative tolerance of 1e-5
with xtrtol 7:

.. list-table::
   :header-rows: 1

   * - Relative tolerance
     - xtrtol
     - Ring P (MHz)
     - CPU (s)
   * - 1e-3
     - 1 (default)
     - 372.19
     - 114
   * - 1e-4
     - 1
     - 371.47
     - 186
   * - 1e-3
     - 3
     - 373.72
     - 70
   * - 1e-3
     - 7
     - 379.71
     - 38
   * - 5e-4
     - 7
     - 373.79
     - 56
   * - 2e-4
     - 7
     - 372.14
     - 90
   * - 1e-4
     - 7
     - 372.27
     - 101

Gear integration did not help (with the low-threshold buffers, against 369.38 MHz at 1e-5: 369.99
MHz in 103 s at the defaults, 374.38 MHz in 65 s with Gear and xtrtol 7, 370.25 MHz in 127 s with
Gear alone). The whole-circuit benches (conversion, enable_phase, code and intersymbol) run at
xtrtol 7 and the default relative tolerance, the only setting that brings CI near its CPU budget,
and the start-up bench too, whose start time and timer rate it moves by 1 % and 0.2 %. Over a whole
code bench (4.65 us) at tt on the extracted core, xtrtol 7 gave a count at full-scale reference of
187.75 and a code error of 0.256 LSB in 584 s of CPU, against 187.5 and 0.341 LSB in 738 s at a
relative tolerance of 5e-3 with the default xtrtol. Against a tight run (relative tolerance 1e-4,
xtrtol 7, within 0.2 % of the reference above) of the final circuit at tt, the sign-off setting
read the count span 376.5 against 373.75, the highest ring 318.2 against 316.0 MHz, the timer 210.9
against 210.3 MHz, the count at full-scale reference 188 against 187, and the code error 0.170
against 0.342 LSB; its quantization figure read 0.51 counts rms and 0.77 worst against 0.78 and
1.43. A bound on the time step does better than a tighter tolerance: with xtrtol 7 and the default
relative tolerance, a largest step of 40 ps put the 400 ns run's ring at 369.57 MHz against the
reference's 369.38 MHz in 60 s, and 20 ps at 369.40 MHz in 102 s, where the default setting read
369.99 MHz in 103 s. The benches do not use it yet. The same setting is far off in the analog benches, which
read small differences of frequency: at tt, linearity read 0.72 % against 0.081 % and settling
0.454 % against 0.222 %, with the frequency span 8 % high.

**CI over its CPU budget.** CI took 259 to 306 minutes of CPU against 200 (doc/ci_time.rst). A
400 ns whole-circuit run at tt shows where the time goes: 3100 time points, 5.3 Newton iterations
each, and about 2 ms of device evaluation per iteration for some 480 transistors (the extracted core
alone has 193, one per finger), which is three quarters of the run. The bridges and the logic add
no time points. Looser Newton tolerances (abstol 1e-10, vntol 1e-4, itl4 30) left the iterations
within 3 %; a relative tolerance of 2e-3 took a fifth off but moved ring P by 3.3 % against a tight
run (258.7 against 250.6 MHz); xtrtol 10 took 8 % off the iterations but read the code bench's
count at full-scale reference as 194.75 against 187.75 at xtrtol 7, a code error of 2.13 LSB. So
the cost was cut in the records and in the analog benches, all design-time runs on the extracted
core at tt:

- linearity and settling no longer carry bridges, whose edge times fall on the time points, and
  read each buffered output's rising edges from its trace, interpolated between points. Without
  XSPICE models their truncation tolerance is set in the deck. Linearity read 0.0576 % in a
  shortened record at tolerances 1 and 1e-3 against 0.0563 % in the full one, 0.0515 % at a
  relative tolerance of 2e-3 (the setting taken, with half the time points), 0.104 % at a
  truncation tolerance of 3 and 0.939 % at 7. Settling read 0.32554 % at 3 against 0.32553 % at
  1, with 57 % of the time points;
- the levels of the linearity bench became 80 ns long after a 250 ns start (110 ns after 400 ns;
  100 ns since "Linearity level too short for the slowest ring" below), and the settling step comes
  at 280 ns (400 ns);
- the logic waits 32 timer cycles after en instead of 64, its clk-domain capture bank is marked
  ready on the edge that releases its synchronizer, and the frame of the first edge of M tracks at
  once, so the first result is the sample at the third clk edge after en; the code and conversion
  benches raise en 90 ns before the first clock edge at 100 ns and take their first sample at
  500 ns instead of 1000 ns, and the extra full-scale sample that covered a late start is gone;
- the intersymbol bench is folded into the conversion bench, which now ends with full-scale steps
  every frame and holds the intersymbol row at every corner.

The clean-clone CI of these changes still took 257 minutes of CPU (commit 78134fe, beside other
runs): the bias block and phase buffers, drawn in the same change, made every whole-circuit run
dearer. A 400 ns run at tt took 65 s with their extracted netlists against 46 s with their
schematics, with 12 % more Newton iterations and 25 % more device evaluation per iteration, as the
drawn buffers' coupling capacitors move more nodes at each step. Device bypass, which this ngspice
leaves off, skips a transistor whose terminals have not moved: it brought that run to 43 s with ring
P 0.1 % off. Over the code bench at tt it read the count at full-scale reference as 182.25 against
183.25 and the code error as 0.263 against 0.174 LSB, so the whole-circuit and start-up benches use
it; linearity and settling do not, because it read the nonlinearity at 0.135 % against 0.071 % and
the settling error at 0.166 % against 0.322 % (tt, drawn blocks, design-time runs).

With bypass the clean-clone CI took 212 minutes (commit 901db83, alone on 8 cores, eight runs side
by side). A run's CPU time grows when every core is busy: the 400 ns run above took 43 s beside one
other run and 50 s beside two. So the records were trimmed once more (the code and conversion
benches end 200 ns after their last sample, settling at 460 ns, and the start-up bench restarts at
500 ns), and the sign-off ran at most four benches side by side, which cost wall time on 8 cores
but did not match what a two-core machine does. Shorter linearity levels were tried and dropped: at 60 ns
a level's window held a single edge of the slowest output at tt, and bypass at a relative
tolerance of 1e-3 still read 0.154 % against 0.078 %. The clean-clone CI of commit 21823e2 then
took 164 minutes of CPU and 43 minutes of wall time on 8 cores. The same benches took 214 minutes
of CPU in the clean-clone CI of commit eafb85e, on a slower machine in a later session, where the
start-up bench at tt took 53 s alone, 59 s beside one other run and 71 s beside three. With at
most two runs side by side the clean-clone CI of commit 41e58ca took 161 minutes of CPU and 82 of
wall time on 8 cores (doc/ci_time.rst). The linearity levels of 100 ns (below) made its record a
fifth longer; that CI, on commit 47a345c, ran on a faster machine in 62.5 minutes of CPU.

The start-up bench shows what the shorter wait costs: at ss_1v62_m40 the timer runs 0.44 % fast
when M is measured (184.51 against 185.31 MHz, extracted core, design-time run), where the 64-cycle
wait left it within 0.22 % at every corner.

Ring oscillator and phase buffer, first cut
-------------------------------------------

**Frequency spread of 1.57 between corners.** The first ring loaded each node with a
cap_mim_m3_1 of about 30 fF. At a fixed rail current of 25 uA it ran at 133 MHz at ss, 1.62 V,
-40 C and at 208 MHz at ff, 1.98 V, 85 C. The locked corners pair the high capacitor corner with
slow devices, and the rail of a rail-fed ring also sits higher there (1.09 V against 0.80 V), so
both terms slowed the same corner. The node loads are now pfet_01v8 gate capacitances to vdd. The
share of the swing over which such a load is inverted grows as the thresholds fall, which cancels
most of the rail's own spread. The ring block run now gives 173 to 191 MHz at 25 uA over the five
corners (``make sweep-ring``).

**Level restorer stuck at ff, 85 C and at ss, -40 C.** The buffer's cross-coupled PMOS pair is
ratioed against NMOS devices whose gates see only the ring rail. At ff, 85 C and 3 uA the rail is
0.6 V, and an NMOS of 3 um lost to a PMOS of 0.42/0.5, so the output stopped toggling. A PMOS of
0.42/1 fixed that corner but then could not pull up at 300 MHz at ss, -40 C. The NMOS devices are
now 6/0.15 and the PMOS devices 0.42/0.4, which toggle at both ends of the range.

Transconductor
--------------

**Ring current moved by 1.6 between supplies.** The loads and their ring mirrors were drawn at
L 0.25 for headroom. The mirror output sits at vdd minus the ring rail (0.5 V at 1.62 V, 1.15 V
at 1.98 V) while the diode sits at its own Vsg, and drain-induced barrier lowering at that length
gave 19.2 uA at ss, 1.62 V against 30.6 uA at ff, 1.98 V for 25 uA nominal. At L 0.5 the same
mirror gives 22.1 to 25.1 uA.

**Transconductor nonlinearity of 0.4 to 0.8 %.** With the ring taking the load current one to one,
the pair swung by ±20 uA around 40 uA, and its 2/gm, half of the degeneration, grew by a quarter at
full scale. The ring mirror now has a ratio of 1.4 and a 10 uA sink on the ring side, so the ring
still gets 25 uA at zero input while the pair swings only ±14 uA against a degeneration resistor
twice as large. The transconductor alone, into fixed rail voltages, then stays between 0.1 and
0.28 % over corners.

**Slow settling at ff, 1.62 V, -40 C.** The low-resistance corner modulates the rings hardest, and
with a one-to-one mirror the low-side load fell to 2 uA at full scale, where its mirror pole was
near 25 MHz and the differential frequency was still 1.3 % off 20 ns after a full-scale step. The
1.4 mirror with its sink keeps the low-side load at 11 uA or more at the same ring current.

**Rings that did not start.** In the first start-up run the hold capacitors began below the pair's
threshold. The pair then carried less than the 15 uA of the shunt source, so the load diode and its
mirror carried nothing, the 10 uA sink held the ring rail at ground, and rings P and N never
started. The logic now keeps the input switches closed while en is low, so the hold capacitors sit
at the input when the rings are enabled.

Sampler and bias
----------------

**nbias took 420 ns to settle at ss, 1.62 V, -40 C.** The transmission gate between the reference
and the nbias line passed about 0.8 V with almost no overdrive because of body effect, so the line
charged in subthreshold. The switch is now a single NMOS of 8 um, and the line settles in 61 ns.

**No room for a cascoded PMOS reference at ss, 1.62 V, -40 C.** The PMOS unit needs 1.28 V of Vsg
there, which leaves pbias at 0.34 V, and a cascode of the unit's length would have needed pcasc
below ground. The cascode is short (0.18 um), and a small res_high_po sets pcasc just below pbias.

**Input switch gate edges 40 to 95 ps apart.** The pass gate that drives the PMOS gate rose more
slowly than the inverter that drives the NMOS gate fell. A long-channel pull-down (0.45 um) in that
inverter brings the skew to 52 ps or less.

Logic
-----

**Wrong M at start-up.** The register bank on clk that captures the timer counts left reset two
clk edges after en, and the timer's 64-cycle wait could end sooner at the fast corner (256 ns at
250 MHz). The first accepted edge then read a bank still at zero, and M came out as 353, 44, 74 or
104 instead of 300. The bank now has no reset and loads on every clk edge, and a ready bit, the
output of its reset synchronizer, travels with it; an edge is not used for M until ready is set.

**Window boundaries too deep for the timer clock.** The divisions (M + 29)/30 and (5M + 12)/24 gave
a path of about 42 levels, near 10 ns at the slow corner. Both boundaries are now found by
comparison with running sums (30 half cycles against M, and 5M + 12 against 24 half cycles), which
is exact for every M from 1 to 378.

Benches and measurements
------------------------

**Noise analysis refused.** This ngspice is built with KLU, which does not run .noise. The noise
bench selects the Sparse solver and prints its figure only when the result is finite and nonzero.

**Settling read from a global spline.** A cubic spline of cycle count against edge time, fitted
over the whole record, rang for several cycles after the step and put 1 % of false error at 20 ns.
The settling bench now reads the mean differential frequency over 10 ns centred on the instant,
from Akima curves that are local to each edge.

**First linearity point taken during start-up.** The first of the 17 levels began with the rings,
so its window held the bias start-up and read 80 MHz for a ring that settles at 61 MHz. The first
level is now 250 ns long and its window starts 180 ns after the run.

**Linearity level too short for the slowest ring.** The linearity bench's levels were cut from
110 to 80 ns to save CI time, each read from 40 ns after its step to 5 ns before the next: 35 ns.
Ring P at -125 mV runs at 35.1 MHz (28.5 ns) at ss with low-resistance passives, 1.62 V, -40 C, so
the crossings sweep of commit 21823e2 found one of its outputs with a single rising edge in a
window and no figure; at tt the slowest ring (68.7 MHz) left two edges in some windows. The levels
are now 100 ns and each is read from 25 ns after its step to 2 ns before the next, 73 ns, two
periods of a ring down to 27 MHz. The settling row allows 0.5 % of a full-scale step 20 ns after it
and a level's step is a sixteenth of the span; reading the same tt run from 25 ns and from 40 ns
gave 0.0818 and 0.0812 %. Design-time runs on the extracted core (commit 97ff986 with this change):
0.0657 % at that crossing, at least two rising edges of every output in every window, and 0.0818 %
at tt, against 0.0776 % with the 80 ns levels; the run is 1950 ns instead of 1610 ns.

**Deviation bench blind to a dropping buffer.** The first drawing of the phase buffer dropped edges
on ph_n1 at the highest ring frequency, and the deviation post simply counted fewer edges, so it
read 88.05 MHz at ss_1v62_m40 instead of failing. It now fails when one of a ring's six outputs
runs more than 1 % off their median in any window.

**A parameter named ln.** A deck parameter named ``ln`` broke every transistor model, because the
kit's models call the built-in function ``ln``.
