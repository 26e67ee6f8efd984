CI wall time
============

``.ci/run`` on commit 115eee2, in a clean clone with an empty HOME, took 1695 s (28 min) of wall
time on a machine with 8 cores: 3 s for the tests and 1683 s for the spec check of ``signoff run``,
which ran 42 simulations at the five corners, the six mismatch samples and the rows' extra
conditions, one ngspice thread each. The verdict was SIGNOFF OPEN, with every failing row on the
pending list.
