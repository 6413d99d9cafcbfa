==================================
gyrtrimsar Whole-Circuit DC Sweep
==================================

.. Written by tests/adc_sweep.tcl from the logs in build/work/benches/adc_sweep.

1. Runs
=======

Bench adc converted twelve DC inputs after its own trim search, at tt,
27 C and 1.2 V, nominal and with 5 mismatch samples drawn with
seed 2027. The inputs lie at the positions below, in LSB above -1 V, so
that k.5 is the centre of code k and k.1 and k.9 lie 0.1 LSB from an edge.
The runs simulate every block from its schematic.

   0.5, 255.5, 3.1, 250.9, 17.9, 64.1, 100.9, 127.1, 128.9, 150.1, 191.9, 238.1

2. Results
==========

The table gives each run with its trim code, its largest code error
against the code of the input's position, the CPU time of the bench and
the reltol at which its trim search ran. A failed run keeps its cause.
A run named _rerun repeats that sample outside signoff, with the same
header, netlist and inputs, after the bench was changed.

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
     - 15
     - 1
     - 2205.8
     - 250.90 gave 251 (+1), 100.90 gave 101 (+1), 128.90 gave 129 (+1), 191.90 gave 192 (+1)
     - 1e-3
   * - tt_sample_20270001
     - failed
     - 
     - 
     - 
     - session: ngspice failed on 'resume': doAnalyses: TRAN:  Timestep too small; time = 3.01414e-07, timestep = 1.25e-21: trouble with node "xbclk.net1"
     - 1e-3
   * - tt_sample_20270001_rerun
     - within 1 LSB
     - 15
     - 1
     - 2639.3
     - 3.10 gave 2 (-1), 250.90 gave 251 (+1), 128.90 gave 129 (+1), 191.90 gave 192 (+1)
     - 1e-4
   * - tt_sample_20270002
     - not finished
     - 
     - 
     - 
     - 
     - 1e-3
   * - tt_sample_20270003
     - not run
     - 
     - 
     - 
     - 
     - 
   * - not started
     - not run
     - 
     - 
     - 
     - 
     - 
   * - not started
     - not run
     - 
     - 
     - 
     - 
     - 
