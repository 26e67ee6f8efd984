CI wall time and CPU time
=========================

``.ci/run`` on commit eafb85e, in a clean clone with an empty HOME, alone on a machine with 8
cores (AMD EPYC at 2.0 GHz), 2026-12-21:

- wall time 3359 s (56 min): 18 s for the tests, 3116 s for the spec check of topvcoq and 174 s
  for the deviation bench of vco_core, with the layout, extraction, DRC and LVS in the rest;
- CPU time 214 min (212 min 37 s of user and 1 min 41 s of system time of every process the run
  started, from the shell's ``times``), **over the budget of 200 minutes**;
- verdict SIGNOFF OPEN for topvcoq, every failing item on the pending list, and SIGNOFF PASS for
  vco_core. Every figure of the spec table equals that of the run of 21823e2.

Its benches, circuits and simulator settings are those of 21823e2, which took 164 CPU-minutes in
the session before: eafb85e and the commits between changed only comments, documents and the
pending list, and every figure came out the same, so the simulator took the same steps. The same
runs took longer on this session's machine (code 538 s a run against 365, start-up 71 s against
38 s, as means over the bench's runs), so the machine's speed, not the design, moved the figure.
The budget stays open in signoff/pending (ci_cpu_budget) until the benches are made cheaper.

The sign-off runs at most four benches side by side (``make signoff``). On a two-core machine it
runs two, so the run there would take about 110 minutes of wall time at this machine's speed (its
CPU time over two cores, an estimate that was not measured on such a machine), close to CI's limit
of 120.

Each bench's share, as the summed run times in the run folders of that run (four runs side by side,
so each run's wall time is close to its CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed run time (s)
     - Share
   * - code (five corners and six mismatch samples, 3.7 us each)
     - 11
     - 5919
     - 48.0 %
   * - conversion (3.7 us)
     - 5
     - 2857
     - 23.2 %
   * - linearity
     - 5
     - 1922
     - 15.6 %
   * - enable_phase (1.25 us)
     - 4
     - 551
     - 4.5 %
   * - settling
     - 5
     - 449
     - 3.6 %
   * - startup
     - 5
     - 355
     - 2.9 %
   * - ring_block, noise, track
     - 10
     - 284
     - 2.3 %

Earlier runs, a clean clone each:

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time (s)
     - CPU time (min)
     - What changed
   * - 0f7f801
     - 3627
     - 287
     - second cut with the drawn core; start-up bench at the default tolerance
   * - 83adc59
     - 2740
     - 265
     - start-up bench at xtrtol 7; beside the mismatch and crossings sweeps
   * - 0802987
     - 2757
     - 306
     - the same benches, alone
   * - be50c55
     - 2238
     - 259
     - documents only
   * - 78134fe
     - 2624
     - 257
     - linearity and settling without bridges, shorter records, the logic's shorter start-up, the
       intersymbol steps in the conversion bench, and the bias block and phase buffer drawn and
       extracted (which cost about 40 % more per whole-circuit run); beside other design runs
   * - 901db83
     - 1715
     - 212
     - device bypass in the whole-circuit and start-up benches, eight benches side by side
   * - 21823e2
     - 2551
     - 164
     - records trimmed once more, four benches side by side
   * - eafb85e
     - 3359
     - 214
     - comments and documents only; this session's machine (above)

doc/design_notes.rst ("Simulation time" and "CI over its CPU budget") gives the accuracy of each
simulator setting against tighter runs.
