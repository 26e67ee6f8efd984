Sweeps outside CI
=================

These runs take longer than CI allows or serve design only. Each is a make target; its last
recorded result is given here, failures too. Each section names the blocks that were drawn and
extracted when it ran; the earlier sweeps ran the bias block and the phase buffer from schematic
netlists, before they were drawn.

Ring block at the five corners (``make sweep-ring``)
----------------------------------------------------

One ring with its three phase buffers (six outputs) and their counter pins, 8 fF of wiring on each
ring node, its rail fed by an ideal current (bench ring_block, schematic). The same runs are part of
CI; these figures are from the sign-off run on commit 83adc59.

.. list-table::
   :header-rows: 1

   * - Corner
     - 4 uA (MHz)
     - 64 uA (MHz)
     - Largest step / mean
     - Shortest high (ns)
     - Shortest low (ns)
   * - tt
     - 24.8
     - 317.3
     - 1.020
     - 2.05
     - 1.10
   * - ss_1v62_m40
     - 21.7
     - 289.1
     - 1.016
     - 2.45
     - 1.01
   * - ss_1v98_85
     - 27.0
     - 337.6
     - 1.024
     - 2.01
     - 0.96
   * - ff_1v62_m40
     - 23.3
     - 297.4
     - 1.015
     - 2.20
     - 1.16
   * - ff_1v98_85
     - 28.2
     - 342.3
     - 1.019
     - 1.81
     - 1.11

Mismatch (``make sweep-mismatch``)
----------------------------------

The code bench (calibrated code at +62.5 mV and -62.5 mV, mean of four conversions each) at tt
over 30 fixed-seed mismatch samples, commit 83adc59, on the extracted core. The run beside the
sign-off run was too slow: at the lowest priority, the tt run and samples 1 to 7 did not finish
within signoff's 30 minutes a run. Those eight ran again with ``signoff sim signoff/topvcoq.toml
code --corner tt --samples 7``, which draws the same samples (its samples 1 to 6 read exactly as
the six of the sign-off run). Every sample meets the 2 LSB row; the worst is sample
24 at 1.29 LSB, and no sample needed a fix.

.. list-table::
   :header-rows: 1

   * - Sample
     - Code error (LSB)
     - Code at +62.5 mV
     - Code at -62.5 mV
     - COUNT_0
     - COUNT_FS
   * - 1
     - 1.164
     - 64.17
     - -65.16
     - 0.75
     - 193.25
   * - 2
     - 0.000
     - 64.00
     - -64.00
     - 5.25
     - 192.75
   * - 3
     - 0.416
     - 64.42
     - -64.08
     - -3.5
     - 188.75
   * - 4
     - 0.930
     - 64.08
     - -64.93
     - 0.5
     - 189.75
   * - 5
     - 0.340
     - 64.34
     - -63.66
     - -3.5
     - 184.5
   * - 6
     - 0.499
     - 64.50
     - -63.50
     - -2.75
     - 189.75
   * - 7
     - 0.511
     - 64.51
     - -63.49
     - 2.75
     - 190.75
   * - 8
     - 0.255
     - 64.25
     - -64.08
     - 3.75
     - 192
   * - 9
     - 0.172
     - 63.83
     - -64.00
     - 1.5
     - 187.5
   * - 10
     - 0.963
     - 64.09
     - -63.04
     - -9.5
     - 173.25
   * - 11
     - 0.911
     - 64.08
     - -63.09
     - -4.5
     - 188.75
   * - 12
     - 0.256
     - 64.09
     - -63.74
     - 8.25
     - 196
   * - 13
     - 1.102
     - 64.59
     - -62.90
     - -7.75
     - 181
   * - 14
     - 1.204
     - 64.34
     - -62.80
     - 6.5
     - 192.5
   * - 15
     - 0.252
     - 64.25
     - -63.92
     - -6.5
     - 183.75
   * - 16
     - 0.334
     - 64.17
     - -63.67
     - -8
     - 183.5
   * - 17
     - 0.853
     - 64.85
     - -63.66
     - -1.5
     - 186
   * - 18
     - 0.597
     - 63.40
     - -64.43
     - -17
     - 170.75
   * - 19
     - 0.262
     - 64.09
     - -64.26
     - 0
     - 183.25
   * - 20
     - 0.515
     - 64.51
     - -64.17
     - 2.75
     - 189.25
   * - 21
     - 1.211
     - 64.17
     - -65.21
     - 6
     - 191
   * - 22
     - 0.343
     - 64.34
     - -64.17
     - -12
     - 174.5
   * - 23
     - 0.523
     - 64.52
     - -64.35
     - -2.75
     - 180.75
   * - 24
     - 1.285
     - 63.91
     - -65.29
     - 3
     - 189.75
   * - 25
     - 0.940
     - 63.91
     - -64.94
     - 6
     - 193.25
   * - 26
     - 0.773
     - 64.77
     - -63.91
     - 3
     - 189.25
   * - 27
     - 0.258
     - 63.74
     - -64.09
     - -5
     - 180.75
   * - 28
     - 0.590
     - 64.25
     - -63.41
     - -0.5
     - 189.25
   * - 29
     - 0.765
     - 64.25
     - -64.76
     - -1.75
     - 186.5
   * - 30
     - 0.253
     - 64.25
     - -63.75
     - -1.75
     - 188

Second run, commit 97ff986, whose circuit is that of commit 21823e2: the input pair at 20/0.25,
and the core, the bias block and the phase buffers drawn and extracted (the sampler and the timer
ring from schematics). The command of ``make sweep-mismatch``, given ``-j 6``, ran beside two
linearity runs on 8 cores and took 17 minutes (2026-12-21); an earlier start beside the crossings sweep had
finished only samples 1 to 6, which read here as they did there. Every sample meets the 2 LSB row:
the worst is sample 9 at 1.68 LSB, then samples 1 (1.44) and 7 (1.43), and the mean over the 30 is
0.72 LSB, against a worst of 1.29 and a mean of 0.61 with the 50/0.5 pair. No sample needed a fix.
COUNT_0 spans -9.75 to 12.25 and COUNT_FS 167.5 to 191.25 over the samples (tt without mismatch:
0 and 180.25, code error 0.44 LSB).

.. list-table::
   :header-rows: 1

   * - Sample
     - Code error (LSB)
     - Code at +62.5 mV
     - Code at -62.5 mV
     - COUNT_0
     - COUNT_FS
   * - 1
     - 1.438
     - 63.28
     - -65.44
     - 3
     - 181
   * - 2
     - 0.628
     - 64.09
     - -63.37
     - 7
     - 185.25
   * - 3
     - 1.088
     - 64.91
     - -62.91
     - 1
     - 177.5
   * - 4
     - 0.634
     - 64.27
     - -63.37
     - -3.5
     - 173.25
   * - 5
     - 0.445
     - 63.91
     - -63.55
     - -4.25
     - 175.5
   * - 6
     - 0.182
     - 64.00
     - -63.82
     - 8.5
     - 184
   * - 7
     - 1.430
     - 63.82
     - -65.43
     - 12.25
     - 191.25
   * - 8
     - 0.090
     - 64.09
     - -63.91
     - -2
     - 176.25
   * - 9
     - 1.682
     - 64.62
     - -62.32
     - -4
     - 176.75
   * - 10
     - 0.352
     - 63.65
     - -64.18
     - 6
     - 188
   * - 11
     - 0.799
     - 64.44
     - -63.20
     - 10.25
     - 190.5
   * - 12
     - 0.985
     - 64.45
     - -63.02
     - 1.5
     - 180.25
   * - 13
     - 0.786
     - 63.39
     - -64.79
     - -1.75
     - 181.5
   * - 14
     - 0.808
     - 63.19
     - -63.91
     - 8
     - 186.25
   * - 15
     - 1.094
     - 63.45
     - -65.09
     - 4.5
     - 180
   * - 16
     - 0.271
     - 63.91
     - -64.27
     - -9.75
     - 167.5
   * - 17
     - 0.264
     - 63.74
     - -64.09
     - 1.5
     - 183.25
   * - 18
     - 1.055
     - 64.53
     - -62.95
     - 3.75
     - 185.75
   * - 19
     - 0.440
     - 64.09
     - -64.44
     - 0.75
     - 182.5
   * - 20
     - 0.618
     - 64.26
     - -63.38
     - -8
     - 173.25
   * - 21
     - 0.358
     - 64.36
     - -64.36
     - 4.25
     - 183.25
   * - 22
     - 0.357
     - 64.36
     - -64.18
     - 1
     - 180.5
   * - 23
     - 0.628
     - 64.09
     - -63.37
     - 1.75
     - 180
   * - 24
     - 0.971
     - 63.21
     - -64.97
     - 4
     - 185.25
   * - 25
     - 0.723
     - 63.82
     - -64.72
     - -1
     - 176
   * - 26
     - 1.331
     - 63.73
     - -65.33
     - 1
     - 181.25
   * - 27
     - 0.450
     - 64.27
     - -64.45
     - 3.5
     - 181.25
   * - 28
     - 0.536
     - 64.00
     - -64.54
     - 4.75
     - 183.75
   * - 29
     - 1.079
     - 64.36
     - -65.08
     - -1.25
     - 176.75
   * - 30
     - 0.000
     - 64.00
     - -64.00
     - 1.75
     - 181.25

Crossings of the specification's ranges (``make sweep-crossings``)
------------------------------------------------------------------

``make sweep-crossings`` runs each block's shortest bench once at skewed process (sf and fs) at
1.62 V and -40 C and at 1.98 V and 85 C, at ss process with low-resistance passives and at ff with
high-resistance ones, at the same two ends of supply and temperature, and the whole circuit
(benches conversion and code) at tt, 1.74 V, 27 C, a supply between the locked ones. The
configuration is sweeps/crossings.toml; it judges nothing, so each figure below is held to its row
here by hand.

First run, commit 0f7f801. Two cases failed:

- ring_block at fs, 1.98 V, 85 C: the phase buffers' level shift did not toggle at 4 uA (all six
  outputs static) and toggled only part way (0.7 to 0.8 V) at 8 uA. The pull-downs are now
  low-threshold devices (doc/design_notes.rst, "Level shift stuck at fs, 1.98 V, 85 C"), and the
  row ring_step_ratio with the pulse and level rows holds the buffer at the locked corners.
- linearity at sf, 1.62 V, -40 C: 1.33 % against the row's 0.4 %, with 36 mV across the input pair
  at full scale. Not mended: doc/design_notes.rst, "Input pair out of saturation at sf, 1.62 V,
  -40 C", gives the cause and the two fixes tried. It stays a listed failure.

Every other figure of that run met its row: settling at most 0.464 % (ss_lowrc, 1.98 V, 85 C),
linearity at most 0.147 % elsewhere, start-up at most 74.2 ns at zero differential input, track
residual at most 7.7e-5 LSB, and the bias pin between 1.07 and 1.19 V with en low.

Second run, commit 83adc59 (low-threshold pull-downs in the buffers):

.. list-table::
   :header-rows: 1

   * - Corner
     - Step ratio
     - Low pulse (ns)
     - Linearity (%)
     - Pair Vds (mV)
     - Settling (%)
     - Start (ns)
     - Track (LSB)
     - ibias off (V)
   * - sf_1v62_m40
     - 1.014
     - 1.20
     - 1.344
     - 36
     - 0.120
     - 74.8
     - 7.7e-05
     - 1.11
   * - fs_1v62_m40
     - 1.020
     - 0.95
     - 0.057
     - 166
     - 0.292
     - 69.9
     - 2.7e-05
     - 1.17
   * - sf_1v98_85
     - 1.018
     - 1.18
     - 0.056
     - 527
     - 0.307
     - 64.8
     - 6.0e-05
     - 1.09
   * - fs_1v98_85
     - 1.028
     - 0.92
     - 0.151
     - 679
     - 0.309
     - 66.5
     - 2.9e-05
     - 1.15
   * - ss_lowrc_1v62_m40
     - 1.016
     - 1.01
     - 0.203
     - 91
     - 0.258
     - 72.5
     - 5.2e-06
     - 1.10
   * - ss_lowrc_1v98_85
     - 1.024
     - 0.96
     - 0.112
     - 599
     - 0.374
     - 69.0
     - 6.0e-05
     - 1.07
   * - ff_highrc_1v62_m40
     - 1.015
     - 1.16
     - 0.069
     - 95
     - 0.149
     - 63.1
     - 4.7e-05
     - 1.19
   * - ff_highrc_1v98_85
     - 1.019
     - 1.11
     - 0.046
     - 607
     - 0.152
     - 62.9
     - 4.5e-05
     - 1.17

Each column is the worst over the bench's figures at that corner: the largest step ratio and the
shortest low pulse from 4 to 64 uA (bench ring_block), the nonlinearity and the least voltage across
the input pair (linearity), the error 20 ns after a full-scale step (settling), the later of the two
starts at zero differential input (startup), the track residual and the bias pin with en low
(bias_block). Every figure meets its row except the nonlinearity at sf, 1.62 V, -40 C, which stays 1.34 % (listed above).

The whole circuit at tt, 1.74 V, 27 C met every row of its two benches: count span 373.5, highest
ring 316.0 MHz, over-range 94.5 counts and recovery 2 counts, windows of 125.43 to 125.70 ns,
quantization 0.41 counts rms and 0.67 worst, analog power 0.84 mW, and a code error of 0.085 LSB.

Third run, commit 21823e2, with the input pair at 20/0.25 and the core, bias block and phase
buffers drawn and extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step ratio
     - Low pulse (ns)
     - Linearity (%)
     - Pair Vds (mV)
     - Settling (%)
     - Start (ns)
     - Track (LSB)
     - ibias off (V)
   * - sf_1v62_m40
     - 1.015
     - 1.01
     - 0.351
     - 75
     - 0.154
     - 66.2
     - 7.7e-05
     - 1.11
   * - fs_1v62_m40
     - 1.020
     - 0.81
     - 0.055
     - 232
     - 0.240
     - 67.3
     - 2.7e-05
     - 1.17
   * - sf_1v98_85
     - 1.019
     - 1.11
     - 0.065
     - 584
     - 0.303
     - 62.8
     - 6.0e-05
     - 1.09
   * - fs_1v98_85
     - 1.029
     - 0.85
     - 0.149
     - 750
     - 0.295
     - 64.6
     - 2.9e-05
     - 1.15
   * - ss_lowrc_1v62_m40
     - 1.017
     - 0.82
     - no figure
     - 151
     - 0.133
     - 71.7
     - 5.2e-06
     - 1.10
   * - ss_lowrc_1v98_85
     - 1.024
     - 0.87
     - 0.075
     - 665
     - 0.453
     - 65.3
     - 6.0e-05
     - 1.07
   * - ff_highrc_1v62_m40
     - 1.015
     - 1.03
     - 0.025
     - 153
     - 0.123
     - 60.7
     - 4.7e-05
     - 1.19
   * - ff_highrc_1v98_85
     - 1.020
     - 1.06
     - 0.080
     - 670
     - 0.194
     - 60.1
     - 4.5e-05
     - 1.17


The nonlinearity at sf, 1.62 V, -40 C now meets its row (0.351 %, 75 mV across the pair). One new
case failed: at ss with low-resistance passives, 1.62 V, -40 C the linearity bench gave no figure,
because its 80 ns levels (shortened from 110 ns to save CI time) leave one rising edge of the slowest
output of ring P in a level's 35 ns window near -110 mV. The bench must read such a level: the fourth
run below has the mended bench. Settling reads at most 0.453 % (ss_lowrc, 1.98 V, 85 C) against 0.5 %.
The second command of the target, the whole circuit at tt, 1.74 V, 27 C, did not run, because make
stopped at the failure, and was then run alone (``signoff sim sweeps/crossings.toml conversion code
--corner tt_1v74_27 --samples 0``). It met every row of its two benches: count span 361.75,
highest ring 306.6 MHz, over-range 87.5 counts and recovery 0.75, steps 1.75 counts, windows of
125.66 to 126.03 ns, quantization 0.72 counts rms and 1.55 worst, analog power 0.80 mW, and a code
error of 0.797 LSB. With 100 ns levels the linearity bench read 0.063 % at ss_lowrc, 1.62 V, -40 C
and 0.079 % at tt in design-time runs; that change is not yet in the bench.

Fourth run, commit 570391a: the circuit of 21823e2, with the linearity bench's levels of 100 ns
read from 25 ns after each step to 2 ns before the next (doc/design_notes.rst, "Linearity level too
short for the slowest ring"). The core, bias block and phase buffers are drawn and extracted, the
sampler and the timer ring are schematics. ``make sweep-crossings``, 2026-12-21, on 8 cores:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step ratio
     - Low pulse (ns)
     - Linearity (%)
     - Pair Vds (mV)
     - Settling (%)
     - Start (ns)
     - Track (LSB)
     - ibias off (V)
   * - sf_1v62_m40
     - 1.014
     - 1.01
     - 0.350
     - 75
     - 0.154
     - 66.2
     - 7.7e-05
     - 1.11
   * - fs_1v62_m40
     - 1.020
     - 0.81
     - 0.055
     - 232
     - 0.240
     - 67.3
     - 2.7e-05
     - 1.17
   * - sf_1v98_85
     - 1.019
     - 1.11
     - 0.073
     - 584
     - 0.303
     - 62.8
     - 6.0e-05
     - 1.09
   * - fs_1v98_85
     - 1.029
     - 0.85
     - 0.151
     - 750
     - 0.295
     - 64.6
     - 2.9e-05
     - 1.15
   * - ss_lowrc_1v62_m40
     - 1.017
     - 0.82
     - 0.066
     - 151
     - 0.133
     - 71.7
     - 5.2e-06
     - 1.10
   * - ss_lowrc_1v98_85
     - 1.024
     - 0.87
     - 0.071
     - 665
     - 0.453
     - 65.3
     - 6.0e-05
     - 1.07
   * - ff_highrc_1v62_m40
     - 1.015
     - 1.03
     - 0.015
     - 153
     - 0.123
     - 60.7
     - 4.7e-05
     - 1.19
   * - ff_highrc_1v98_85
     - 1.020
     - 1.06
     - 0.079
     - 670
     - 0.194
     - 60.1
     - 4.5e-05
     - 1.17

Nothing failed. Every figure meets its row: the step ratio at most 1.029 and the shortest low pulse
0.81 ns (fs, 1.62 V, -40 C), the nonlinearity at most 0.350 % (sf, 1.62 V, -40 C, with 75 mV across
the input pair, against the row's 0.4 %) and now read at ss with low-resistance passives, 1.62 V,
-40 C (0.066 %, where ring P runs down to 35.1 MHz), the settling error at most 0.453 %
(ss_lowrc, 1.98 V, 85 C, against 0.5 %), start-up within 71.7 ns at zero differential input, the
track residual at most 7.7e-5 LSB and the bias pin between 1.07 and 1.19 V with en low. The
figures other than linearity equal those of the third run, whose circuit and benches they share.
The nonlinearity at sf, 1.62 V, -40 C has the least margin, an eighth of the row; it has no
locked corner, so it is listed here and not held by a row.

The whole circuit at tt, 1.74 V, 27 C (the target's second command) met every row of its two
benches, with the figures of the third run: count span 361.75, highest ring 306.6 MHz, over-range
87.5 counts and recovery 0.75, intersymbol steps 1.75 counts, windows of 125.66 to 126.03 ns,
quantization 0.72 counts rms and 1.55 worst, analog power 0.80 mW and a code error of 0.797 LSB.

Track residual over supply (``make sweep-track``)
-------------------------------------------------

The track bench at ss, -40 C, at seven supplies from 1.62 to 1.98 V, commit 570391a (sampler from its
schematic), the command of the target given ``-j 5``, 2026-12-21. Every supply meets the row of
0.25 LSB: the residual is 2.9e-6 to 1.05e-5 LSB (worst at 1.68 V), and the tracking time constant
1.87 to 2.24 ns.

Enable phase (``make sweep-enable``)
------------------------------------

The enable_phase bench at the five locked corners with en raised 1, 25, 100 and 175 ns before a
clock edge, commit 570391a (extracted core, bias block and buffers; schematic sampler and timer
ring), the command of the target given ``-j 5``, 2026-12-21. The shortest and the longest window of
every run (40 figures) lie within the row's 123.125 to 126.875 ns: 124.26 ns at the least (ss, 1.62 V, -40 C, 25 ns)
and 126.53 ns at the most (ff, 1.62 V, -40 C, 25 ns), with M of 217 or 218 at ss, 1.62 V, -40 C,
228 at ff, 1.62 V, -40 C, 248 at tt and 273 or 274 at 1.98 V, 85 C.
