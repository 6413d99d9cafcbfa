=====================================
gyrtrimsar Design Review Record
=====================================

1. First review of the plan
===========================

The plan was read against the specification by reviewers with no part in it,
each working concrete cases by hand. Nothing was simulated in that review.
The table below gives each finding, the case that fails, the fix that the
design carries, and the bench or row that covers it now. A finding whose
covering run is not built yet names the open item in ``signoff/pending``.
Figures in the last column come from ``signoff sim`` runs of the benches
named, on the schematic, on 2026-12-25. The ``signoff run`` of ``make test``
in CI on the same day gave the same figures, apart from cpu_s of bench adc
(1542, 1610 and 1395 s at tt, ss_cold and ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A step capped at 1.6 mV gives a 24 mV span at 27 C but only 18.7 mV
       at -40 C, where the trim strength falls to 0.78.
     - Serious
     - Step of 2.3 to 2.6 mV at 27 C at every process corner.
     - Row trim_span at -40, 27 and 125 C, three corners, ten samples
       (bench trim).
   * - R2
     - A sign-only search finds the boundary code, so the residual lies
       anywhere in one step.
     - Serious
     - Half-step unit in the comparator, in only while TEST is high, and
       seven votes a step.
     - Tester case with an offset 0.1 mV either side of the boundary
       between codes 18 and 19 (bench tester_check, ``make test-tester``),
       behavioural cases in ``tests/tester.test.tcl``, and row
       offset_after_trim at 27 C.
   * - R3
     - Offset after trim at 125 C is (1 - k) Vos + k r; a large Vos and a
       strong-inversion pair push it past 3.9 mV.
     - Serious
     - Untrimmed sigma target of 1.6 mV (lowered from 1.8 mV, section 2),
       current-limited clocked tail from a resistor-defined reference.
     - Row offset_after_trim at -40 and 125 C, ten samples at every corner;
       step_mv printed at each temperature (bench trim).
   * - R4
     - Top-plate parasitic of 33 to 50 fF against a termination of one
       unit less that parasitic.
     - Serious
     - Unit of 30 fF, no termination, parasitic held to 30 plus or minus
       9 fF and written beside the cdac.
     - Row dc_inputs at inputs 1 and 254 (bench adc, 0 LSB at tt, ss_cold
       and ff_hot); estimate in ``cells/cdac.spice``.
   * - R5
     - At ss_cold an NMOS VCM switch at 0.5 V has 0.58 V of drive against
       a 0.63 V threshold.
     - Serious
     - Long-channel VCM switch, loop time constant at most 1.1 ns.
     - Row dc_inputs at ss_cold (bench adc, 0 LSB). The design bench
       dac_settle is not built and is listed in ``signoff/pending``.
   * - R6
     - Hold leakage of about 100 nA at ff_hot drops 4 to 6 mV over the
       conversion for inputs 1 and 254.
     - Serious
     - T-switches for sampling and for the TEST short, middle node at VCM.
     - Row dc_inputs at ff_hot (bench adc, 0 LSB); hold leakage of
       0.042 LSB over 150 ns at ff_hot in design bench sampling.
   * - R7
     - 31 minimum MIM units add 70 fF to an integrating node and slow the
       decision to about 7.4 ns at ss_cold.
     - Serious
     - Trim unit of two minimum MIMs in series (about 1 fF).
     - Row decision_time at ss_cold with the array at its slowest code
       (bench decision).
   * - R8
     - An NMOS far-plate switch on a node precharged to AVDD lets the
       floating plate fall below ground.
     - Minor
     - Far plates switched to the rail their node resets to, by the device
       type whose junctions stay reverse-biased.
     - span_mv and step_mv against the designed capacitance (bench trim).
   * - R9
     - About 30 reset flip-flops at 50 MHz draw 47 to 57 uW before any gate
       toggles.
     - Minor
     - At most 28 storage cells, logic budget of 80 uW.
     - Row power at tt (bench adc).
   * - R10
     - DONE defined as a change of CODE would never rise for repeated DC
       inputs.
     - Minor
     - DONE is high for the clock after every CODE load.
     - RTL bench in ``tests/logic``; done_pulses printed by bench adc.
   * - R11
     - A test frame that moves the bottom plates makes later votes depend
       on earlier ones.
     - Minor
     - Every en held low in test mode; seven votes, D7 to D1.
     - RTL bench in ``tests/logic``; the votes recorded in each run file
       of bench adc.
   * - R12
     - The boosted gate reaches 2.2 to 2.3 V, over 1.5 V across a single
       pull-down device.
     - Minor
     - Cascoded pull-down, stress stated per terminal pair.
     - stress_v of the design bench sampling, 1.60 V at ff_hot against
       1.5 V, on the cascode. Open and listed in ``signoff/pending``.
   * - B1
     - Sampling and bottom-plate settling at 0.25 LSB each push the DC
       total to 1.65 LSB.
     - Serious
     - Sampling within 0.1 LSB, bottom plates within 0.07 LSB.
     - Row dc_inputs in the order 1, 254, 36, 219 at ss_cold (0 LSB);
       settle_lsb of design bench sampling (0.127 LSB at ss_cold). The
       design bench dac_settle is not built and is listed.
   * - B2
     - An NMOS pair of 3.4 um2 a device adds 20 fF to each top plate.
     - Serious
     - PMOS input pair, component budgets on the top plate.
     - Input capacitance written beside the comparator's input devices;
       row dc_inputs at inputs 1 and 254.
   * - B3
     - About 1,530 devices over 3 us could take 15 to 46 minutes a run.
     - Serious
     - At most 28 storage cells, search and conversions in one session,
       few saved nodes, first run timed.
     - cpu_s printed by bench adc at each corner: 1557 s at tt, 1641 s
       at ss_cold and 1412 s at ff_hot, over the 15 minutes. Listed in
       ``signoff/pending`` with the attempts made.

2. Second review of the plan
============================

Two further cases were found by reading the plan, and the plan was changed
for both. The changed plan was then reviewed again by a reviewer given only
the specification and the changed plan, with the findings in section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Test mode still samples the input. With VINP at 1 V and VINN at 0 V
       and an 8 kohm short, the plates decay through 15 ns and four of
       seven votes follow the input, so the search settles about 8 mV off.
     - Serious
     - sample is held low while TEST is high, and the TEST short's middle
       node is tied to VCM, so both top plates sit at VCM whatever the
       inputs are. The tester waits one frame before its first vote.
     - RTL bench in ``tests/logic`` (sample low in test mode), and bench
       adc, whose search runs with VINP at 1 V and VINN at 0 V. A search
       that followed the input would end at code 0 or 31. It found code 15
       at tt (``signoff sim`` of bench adc at tt).
   * - S2
     - At the largest allowed step of 2.6 mV a three-sigma part of 5.4 mV
       reaches 4.04 mV at 125 C.
     - Serious
     - Budget at the largest step: untrimmed sigma target lowered to
       1.6 mV, which allows 4.97 mV (3.1 sigma) at 125 C.
     - Row offset_after_trim at 125 C, ten samples at each corner (bench
       trim). The twenty-sample sigma run of deck comparator_offset has not
       been made and is listed in ``signoff/pending``.

3. Review of the changed plan
=============================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - ngspice holds one temperature over an analysis, so a search at 27 C
       and conversions at -40 or 125 C cannot share one transient.
     - Serious
     - One ngspice session holds two transients: the search at 27 C and
       1.2 V, then the conversions at the corner with the code held.
       ``option temp`` changes the temperature without a reset, so the
       mismatch draw stays.
     - Bench adc at ss_cold and ff_hot, whose search runs at 27 C and
       whose conversions at -40 and 125 C read every input exactly.
   * - T2
     - The last trim bit arrives at the edge where the first conversion
       starts sampling, leaving less than the 38 ns window.
     - Minor
     - The conversion transient throws its first frame away; every
       conversion frame has its whole window.
     - Bench adc (frame 1 after reset is not read).
   * - T3
     - At ss_cold the pair's common source sits near 1.0 V, leaving about
       80 mV for the tail switch and the current limiter.
     - Serious
     - Left to the comparator's sizing; the decision time row is judged
       at ss_cold. The first comparator took 6.90 ns there, and the tail
       mirror ratio was raised from 8 to 16 (design notes, section 1.4).
     - Row decision_time at ss_cold (bench decision).
   * - T4
     - Sampling settling was reckoned single-ended; differentially it is
       0.14 LSB at ss_cold, not 0.07 LSB.
     - Minor
     - Budget line taken as 0.14 LSB; the DC total becomes 1.36 LSB,
       still inside 1.5 LSB.
     - settle_lsb of the design bench sampling, which counts both sides:
       0.127 LSB at ss_cold.
   * - T5
     - Code 16 carries one unit of difference, so offset_before_mv reads
       the offset plus half a step.
     - Minor
     - Bench trim also prints offset_untrimmed_mv, the mean of the trip
       points at codes 15 and 16, where the two arrays balance.
     - Bench trim.
   * - T6
     - With the half-step unit on the wrong node the search lands up to
       1.5 steps away.
     - Minor
     - The node is fixed together with the keep rule: raising the code
       raises the trip point, the unit lowers it by half a step, and a bit
       is kept when most votes are high.
     - Tester cases of both signs (bench tester_check).
