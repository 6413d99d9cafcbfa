=========================================
gyrtrimsar Comparator Offset, Untrimmed
=========================================

.. Written by scripts/offset_sigma.tcl (make offset-sigma) from the logs in
   build/offset_sigma.

1. Run
======

Design bench offset (benches/offset.tcl) at tt, 27 C and 1.2 V,
20 mismatch samples of signoff's default seed, with the comparator
simulated from the extraction of its layout (layout/comparator.tcl). Trip
points are searched as in bench trim: one continuous transient at
50 MHz, the input settled before each decision that is read, to 0.05 mV,
in mV at the comparator's inputs (TEST low, no vote noise). The arrays
are balanced between codes 15 and 16, so the untrimmed offset is the
mean of the trip points at those codes. The step is the span from code 0
to code 31 over 31.

2. Results
==========

Mean untrimmed offset 0.457 mV, sigma 1.565 mV over 20 samples (n-1 in
the sigma), against the 1.6 mV target of the offset budget.

.. list-table::
   :header-rows: 1

   * - Sample
     - Untrimmed offset (mV)
     - Trip at code 16 (mV)
     - Step (mV)
     - Note
   * - 1
     - 0.972
     - 2.164
     - 3.002
     - 
   * - 2
     - -1.569
     - -0.332
     - 3.006
     - 
   * - 3
     - -1.129
     - 0.016
     - 3.003
     - 
   * - 4
     - 1.121
     - 2.349
     - 2.985
     - 
   * - 5
     - 2.069
     - 3.191
     - 2.988
     - 
   * - 6
     - 0.926
     - 2.112
     - 3.019
     - 
   * - 7
     - 1.954
     - 3.248
     - 3.014
     - 
   * - 8
     - 2.503
     - 3.718
     - 3.012
     - 
   * - 9
     - 0.762
     - 1.948
     - 2.989
     - 
   * - 10
     - 2.201
     - 3.332
     - 3.005
     - 
   * - 11
     - 0.575
     - 1.785
     - 3.004
     - 
   * - 12
     - 0.424
     - 1.625
     - 3.019
     - 
   * - 13
     - -0.342
     - 0.836
     - 3.004
     - 
   * - 14
     - 1.363
     - 2.617
     - 3.019
     - 
   * - 15
     - 0.113
     - 1.312
     - 3.015
     - 
   * - 16
     - -0.498
     - 0.747
     - 3.005
     - 
   * - 17
     - 0.018
     - 1.143
     - 2.993
     - 
   * - 18
     - 1.678
     - 2.969
     - 3.005
     - 
   * - 19
     - -4.298
     - -3.054
     - 3.018
     - 
   * - 20
     - 0.298
     - 1.472
     - 2.993
     - 
