==================================
gyrtrimsar Whole-Circuit DC Sweep
==================================

.. Written by tests/adc_sweep.tcl from the logs in build/work/adc_sweep.

1. Runs
=======

Bench adc converted twelve DC inputs after its own trim search, at tt,
27 C and 1.2 V, nominal and with 5 mismatch samples drawn with
seed 2027. The inputs lie at the positions below, in LSB above -1 V, so
that k.5 is the centre of code k and k.1 and k.9 lie 0.1 LSB from an edge.
The runs simulate the comparator from the extraction of its layout
(layout/comparator.tcl) and every other block from its schematic.

   0.5, 255.5, 3.1, 250.9, 17.9, 64.1, 100.9, 127.1, 128.9, 150.1, 191.9, 238.1

2. Results
==========

The table gives each run with its trim code, its largest code error
against the code of the input's position, the CPU time of the bench and
the reltol at which its trim search ran. A failed run keeps its cause.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - Trim code
     - Error (LSB)
     - CPU (s)
     - Codes off their ideal
     - Search reltol
   * - tt
     - within 1 LSB
     - 17
     - 1
     - 2491.8
     - 3.10 gave 2 (-1), 250.90 gave 251 (+1), 64.10 gave 63 (-1), 191.90 gave 192 (+1)
     - 1e-4
   * - tt_sample_20270001
     - within 1 LSB
     - 17
     - 1
     - 2540.8
     - 3.10 gave 2 (-1), 250.90 gave 251 (+1), 64.10 gave 63 (-1), 191.90 gave 192 (+1)
     - 1e-4
   * - tt_sample_20270002
     - within 1 LSB
     - 16
     - 1
     - 2499.7
     - 3.10 gave 2 (-1), 250.90 gave 251 (+1), 64.10 gave 63 (-1), 191.90 gave 192 (+1)
     - 1e-4
   * - tt_sample_20270003
     - within 1 LSB
     - 17
     - 1
     - 2642.7
     - 3.10 gave 2 (-1), 250.90 gave 251 (+1), 64.10 gave 63 (-1), 127.10 gave 126 (-1), 191.90 gave 192 (+1)
     - 1e-4
   * - tt_sample_20270004
     - within 1 LSB
     - 16
     - 1
     - 2587.6
     - 3.10 gave 2 (-1), 250.90 gave 251 (+1), 64.10 gave 63 (-1), 191.90 gave 192 (+1)
     - 1e-4
   * - tt_sample_20270005
     - within 1 LSB
     - 18
     - 1
     - 2640.4
     - 3.10 gave 2 (-1), 250.90 gave 251 (+1), 64.10 gave 63 (-1), 127.10 gave 126 (-1), 191.90 gave 192 (+1)
     - 1e-4
