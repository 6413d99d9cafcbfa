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

Mean untrimmed offset -1.941 mV, sigma 1.728 mV over 20 samples (n-1 in
the sigma), against the 1.6 mV target of the offset budget.

.. list-table::
   :header-rows: 1

   * - Sample
     - Untrimmed offset (mV)
     - Trip at code 16 (mV)
     - Step (mV)
     - Note
   * - 1
     - -0.655
     - -0.091
     - 1.605
     - 
   * - 2
     - -5.170
     - -4.652
     - 1.601
     - 
   * - 3
     - -0.420
     - 0.151
     - 1.601
     - 
   * - 4
     - -0.621
     - -0.050
     - 1.603
     - 
   * - 5
     - -3.033
     - -2.503
     - 1.601
     - 
   * - 6
     - -2.019
     - -1.474
     - 1.602
     - 
   * - 7
     - -1.913
     - -1.350
     - 1.602
     - 
   * - 8
     - -3.262
     - -2.700
     - 1.602
     - 
   * - 9
     - -1.588
     - -1.014
     - 1.608
     - 
   * - 10
     - -1.265
     - -0.677
     - 1.602
     - 
   * - 11
     - 0.430
     - 0.973
     - 1.599
     - 
   * - 12
     - -0.181
     - 0.407
     - 1.603
     - 
   * - 13
     - -2.920
     - -2.349
     - 1.601
     - 
   * - 14
     - 0.369
     - 0.897
     - 1.599
     - 
   * - 15
     - -1.771
     - -1.199
     - 1.604
     - 
   * - 16
     - -1.311
     - -0.765
     - 1.605
     - 
   * - 17
     - -1.204
     - -0.656
     - 1.607
     - 
   * - 18
     - -5.123
     - -4.556
     - 1.611
     - 
   * - 19
     - -1.908
     - -1.289
     - 1.599
     - 
   * - 20
     - -5.255
     - -4.689
     - 1.610
     - 
