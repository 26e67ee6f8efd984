CI wall time and CPU time
=========================

``.ci/run`` on commit 0802987, in a clean clone with an empty HOME, alone on a machine with 8
cores:

- wall time 2757 s (46 min): 10 s for the tests, 2632 s for the spec check of topvcoq and
  88 s for the deviation bench of vco_core, with the layout, extraction, DRC and LVS in the rest;
- CPU time 306 min (304 min 16 s of user and 1 min 39 s of system time of every process the run
  started, from the shell's ``times``);
- verdict SIGNOFF OPEN for both configurations, every failing item on the pending list, and the
  same spec table as the run of commit 83adc59 below.

The run of commit 83adc59, the same benches, took 2740 s of wall time and 265 min of CPU beside
the mismatch and crossings sweeps at a lower priority; the run of commit 0f7f801 (the start-up
bench at the default tolerance) took 3627 s and 287 min.

The CPU time is over the budget of 200 minutes, and on a two-core machine the run would take about
150 minutes, over CI's limit of 120. The wall time on 8 cores is set by the eleven code runs, the
longest benches.

Where the time goes, as each bench's share of the summed run times in the run folders of the run of
commit 83adc59 (wall time of each run, on a loaded machine, so the shares are approximate):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Share
   * - code (five corners and six mismatch samples, 4.4 us each)
     - 11
     - 40.5 %
   * - conversion (3.65 us)
     - 5
     - 20.2 %
   * - linearity
     - 5
     - 16.9 %
   * - intersymbol (4.25 us)
     - 2
     - 7.5 %
   * - settling
     - 5
     - 5.7 %
   * - startup
     - 5
     - 3.9 %
   * - enable_phase (1.65 us)
     - 4
     - 3.9 %
   * - ring_block, noise, track
     - 10
     - 1.6 %

The four whole-circuit benches take about 72 % and already run at ngspice's standard truncation
tolerance, which reads counts within 1 % of a tight run at tt; a bound of 40 ps on the time step,
which brought a 400 ns run within 0.05 % of a tight reference, took 1.6 times as long
(doc/design_notes.rst, "Simulation time"). About 1 us of each whole-circuit record is the logic's
start-up before the first conversion. What is left to bring CI under budget belongs with the logic
rework: a shorter start-up, fewer conversions where a row allows, and the intersymbol steps taken
in the conversion bench.
