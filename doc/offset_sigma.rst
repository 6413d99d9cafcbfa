=========================================
gyrtrimsar Comparator Offset, Untrimmed
=========================================

.. Written by scripts/offset_sigma.tcl (make offset-sigma) from the logs in
   build/offset_sigma.

1. Run
======

Design bench offset (deck benches/comparator_offset.sp) at tt, 27 C
and 1.2 V, 20 mismatch samples of signoff's default seed, with the
comparator simulated from the extraction of its layout
(layout/comparator.tcl). Each trip point is a bisection over single
decisions from reset at trim code 16, in mV at the comparator's inputs
(no TEST short, no vote noise). The step is the span from code 0 to
code 31 over 31.

2. Results
==========

Mean trip point -2.720 mV, sigma 4.220 mV over 20 samples (n-1 in
the sigma), against the 1.6 mV target of the offset budget.

.. list-table::
   :header-rows: 1

   * - Sample
     - Trip at code 16 (mV)
     - Step (mV)
     - Note
   * - 1
     - -0.607
     - 1.657
     - 
   * - 2
     - -5.077
     - 1.654
     - 
   * - 3
     - -0.355
     - 1.652
     - 
   * - 4
     - -0.414
     - 1.654
     - 
   * - 5
     - -2.970
     - 1.652
     - 
   * - 6
     - -1.937
     - 1.654
     - 
   * - 7
     - -1.725
     - 1.654
     - 
   * - 8
     - -3.158
     - 1.653
     - 
   * - 9
     - -1.488
     - 1.659
     - 
   * - 10
     - -1.014
     - 1.652
     - 
   * - 11
     - 0.594
     - 1.652
     - 
   * - 12
     - 0.018
     - 1.655
     - 
   * - 13
     - -2.823
     - 1.653
     - 
   * - 14
     - 0.511
     - 1.651
     - 
   * - 15
     - -1.637
     - 1.657
     - 
   * - 16
     - -19.044
     - 1.654
     - 
   * - 17
     - -1.215
     - 1.660
     - 
   * - 18
     - -4.996
     - 1.663
     - 
   * - 19
     - -1.827
     - 1.653
     - 
   * - 20
     - -5.238
     - 1.660
     - 
