CI wall time and CPU time
=========================

``.ci/run`` on commit 21823e2, in a clean clone with an empty HOME, alone on a machine with 8
cores:

- wall time 2551 s (43 min): 19 s for the tests, 2418 s for the spec check of topvcoq and 94 s
  for the deviation bench of vco_core, with the layout, extraction, DRC and LVS in the rest;
- CPU time 164 min (163 min 3 s of user and 1 min 19 s of system time of every process the run
  started, from the shell's ``times``), within the budget of 200 minutes;
- verdict SIGNOFF OPEN for topvcoq, every failing item on the pending list, and SIGNOFF PASS for
  vco_core.

The sign-off runs at most four benches side by side (``make signoff``). On a two-core machine it
runs two, so the run there should take about 85 minutes of wall time (its CPU time over two cores,
an estimate that was not measured on such a machine), within CI's limit of 120.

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
     - 4017
     - 41.8 %
   * - conversion (3.7 us)
     - 5
     - 2694
     - 28.1 %
   * - linearity
     - 5
     - 1851
     - 19.3 %
   * - settling
     - 5
     - 387
     - 4.0 %
   * - enable_phase (1.25 us)
     - 4
     - 271
     - 2.8 %
   * - startup
     - 5
     - 191
     - 2.0 %
   * - ring_block, noise, track
     - 10
     - 190
     - 2.0 %

Earlier runs, the same machine and a clean clone each:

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

doc/design_notes.rst ("Simulation time" and "CI over its CPU budget") gives the accuracy of each
simulator setting against tighter runs.
