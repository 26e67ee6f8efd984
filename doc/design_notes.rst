Design notes
============

Each entry is a failure met while the first transistor cut was designed, with its cause and the fix
that was taken. The figures in these notes come from the design-time ngspice runs of each block on
its schematic, made when the failure was met; the sign-off figures of the finished cut are in the
README and the datasheet.

Ring oscillator and phase buffer
--------------------------------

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

**Wrong M at start-up.** The register bank on clk that captures the timer counts leaves reset two
clk edges after en, and the timer's 64-cycle wait can end sooner at the fast corner (256 ns at
250 MHz). The first accepted edge then read a bank still at zero, and M came out as 353, 44, 74 or
104 instead of 300. A ready bit, set by every capture after reset, now travels with the bank, and an
edge is not used for M until it is set.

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
level is now 300 ns long and its window starts 250 ns after the run.

**A parameter named ln.** A deck parameter named ``ln`` broke every transistor model, because the
kit's models call the built-in function ``ln``.
