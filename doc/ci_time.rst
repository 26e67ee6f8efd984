CI wall time and CPU time
=========================

``.ci/run`` on commit 25ea1ce (47a345c with a comment of the linearity post reworded), in a clean
clone with an empty HOME, alone on 8 cores, 2026-12-21: 1811 s of wall time, 59.5 CPU-minutes
(58 min 51 s user, 37 s system), the same verdicts, and a spec table equal to that of 47a345c.

``.ci/run`` on commit 47a345c, in a clean clone with an empty HOME, alone on a machine with 8 cores
(AMD EPYC), 2026-12-21, two benches side by side:

- wall time 1903 s (32 min), the sign-off of topvcoq's spec 1795 s of it;
- CPU time 62.5 min (61 min 51 s of user and 40 s of system time, from the shell's ``times``),
  within the budget of 200 minutes;
- 177 tests passed and 2 listed misses; SIGNOFF OPEN for topvcoq, every failing item on the pending
  list, and SIGNOFF PASS for vco_core. Against the run of 21823e2 only the nonlinearity moved
  (0.0948 % against 0.0930 % at ff_1v98_85), with the linearity bench's longer levels of 570391a.

This machine ran the same benches far faster than the one of the runs below: the code bench's
summed run time was 1667 s against 4234 s for 41e58ca. Linearity's share grew from 16.1 to 18.4 %
with its 1950 ns record (1610 ns before), which on the machine of 41e58ca and 85bcb02 would add
about 5 CPU-minutes to their 161 and 177, an estimate not measured there. Each bench's share in
this run, as the summed run times in its run folders:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed run time (s)
     - Share
   * - code (five corners and six mismatch samples)
     - 11
     - 1667
     - 46.6 %
   * - conversion
     - 5
     - 748
     - 20.9 %
   * - linearity (1950 ns)
     - 5
     - 658
     - 18.4 %
   * - enable_phase
     - 4
     - 149
     - 4.2 %
   * - settling
     - 5
     - 130
     - 3.6 %
   * - ring_block, startup, noise, track
     - 15
     - 229
     - 6.4 %

Runs of the session before
--------------------------

``.ci/run`` on commit 41e58ca, in a clean clone with an empty HOME, alone on a machine with 8
cores (AMD EPYC at 2.0 GHz), 2026-12-21:

- wall time 4892 s (82 min): 17 s for the tests, 4664 s for the spec check of topvcoq and 188 s
  for the deviation bench of vco_core, with the layout, extraction, DRC and LVS in the rest;
- CPU time 161 min (159 min 27 s of user and 1 min 18 s of system time of every process the run
  started, from the shell's ``times``), within the budget of 200 minutes;
- verdict SIGNOFF OPEN for topvcoq, every failing item on the pending list, and SIGNOFF PASS for
  vco_core. Every figure of the spec table equals that of the runs of 21823e2 and eafb85e.

The clean-clone run of 85bcb02, the same benches two at a time and only the results-table tool
and documents changed, took 5384 s of wall time and 177 CPU-minutes (175 min 21 s user, 1 min 24 s
system) with the same verdicts and figures: the same runs vary by a tenth from one run to the next
on this machine.

The benches, circuits and simulator settings of both runs are those of 21823e2. The run of eafb85e, with the
same benches four at a time, took 214 CPU-minutes on this machine, where the same runs had taken
164 in the session before. Side by side, ngspice runs slow each other down: the start-up bench at
tt took 53 s alone, 59 s beside one other run and 71 s beside three. The sign-off now runs at
most two benches side by side (``make signoff``), as a two-core machine does, which cut each run by
about a fifth (conversion at tt 478 s against 571 s) and the whole by 53 CPU-minutes, for 25 more
minutes of wall time on 8 cores. On a two-core machine the run is the same two at a time, so it
should take about the same 82 to 90 minutes there at this machine's speed, an estimate that was not
measured on such a machine, within CI's limit of 120.

Each bench's share, as the summed run times in the run folders of that run (two runs side by side,
so each run's wall time is close to its CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed run time (s)
     - Share
   * - code (five corners and six mismatch samples, 3.7 us each)
     - 11
     - 4234
     - 45.7 %
   * - conversion (3.7 us)
     - 5
     - 2248
     - 24.3 %
   * - linearity
     - 5
     - 1494
     - 16.1 %
   * - enable_phase (1.25 us)
     - 4
     - 415
     - 4.5 %
   * - settling
     - 5
     - 335
     - 3.6 %
   * - startup
     - 5
     - 284
     - 3.1 %
   * - ring_block, noise, track
     - 10
     - 247
     - 2.7 %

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
     - comments and documents only, on this session's machine (above), four benches side by side
   * - 41e58ca
     - 4892
     - 161
     - two benches side by side (above)
   * - 85bcb02
     - 5384
     - 177
     - results-table tool and documents only; two benches side by side
   * - 47a345c
     - 1903
     - 62.5
     - linearity levels of 100 ns; a faster machine (above); two benches side by side
   * - 25ea1ce
     - 1811
     - 59.5
     - a comment of the linearity post; two benches side by side

doc/design_notes.rst ("Simulation time" and "CI over its CPU budget") gives the accuracy of each
simulator setting against tighter runs.
