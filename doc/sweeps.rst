Sweeps outside CI
=================

These runs take longer than CI allows or serve design only. Each is a make target; its last
recorded result is given here, failures too.

Ring block (``make sweep-ring``)
--------------------------------

One ring with its three buffers and their counter loads, its rail fed by a 10 Mohm current source,
at 15, 25 and 35 uA (bench ring_block, schematic, five corners). This is the block run behind the
frequency plan.

.. list-table::
   :header-rows: 1

   * - Corner
     - 15 uA (MHz)
     - 25 uA (MHz)
     - 35 uA (MHz)
     - MHz per uA
     - Rail at 25 uA (V)
   * - tt
     - 110.9
     - 177.0
     - 239.6
     - 6.44
     - 0.92
   * - ss_1v62_m40
     - 111.7
     - 179.9
     - 232.6
     - 6.05
     - 1.08
   * - ss_1v98_85
     - 111.4
     - 173.4
     - 231.2
     - 5.99
     - 0.89
   * - ff_1v62_m40
     - 118.8
     - 190.7
     - 260.0
     - 7.06
     - 0.97
   * - ff_1v98_85
     - 123.3
     - 191.1
     - 254.5
     - 6.56
     - 0.79

At a fixed current the ring spreads by 1.10 between its slowest and fastest corner. In the whole
circuit the ring current also follows the mirror, and the zero-input frequency spans 179 to 196 MHz
(timer frequency in the conversion bench).

Not run yet
-----------

``make sweep-track`` (track residual at seven supplies), ``make sweep-mismatch`` (code error over
30 mismatch samples) and ``make sweep-enable`` (conversion at four enable phases and five corners)
have not been run for this cut.
