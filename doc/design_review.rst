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
       trim). The twenty-sample sigma run of bench offset on the
       extraction (make offset-sigma) gives 1.728 mV, over the target and
       listed in ``signoff/pending``.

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
       0.127 LSB at ss_cold with the first 9 um and 22 um switch, 0.167 LSB
       with the 18 um and 10 um switch kept since. Listed as
       sampling_settling with three wider inner devices tried (design
       notes, section 1.12).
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

4. Review of the first build
============================

The first whole circuit was read as netlists and benches, run by its CI in a
clean clone, and tried as a new user would, by reviewers with no part in it.
Circuit cases were worked from the netlists and, where marked, one short run
at one corner. The table below gives each finding with the fix that the
design or its benches now carry and the run that covers it. Runs named
``signoff sim`` were made one bench at one corner while building, on the
schematic unless the extraction is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The shunt senses the pull-down's cascode node, which falls 110 ps
       before the switch gate, so the middle node is pulled towards VCM
       through a conducting switch (ff_hot).
     - Serious
     - The shunt senses the switch gate itself through a small NMOS with
       its gate at AVDD and a minimum-length hold-up.
     - shunt_wait_ns of bench sampling, with the real comparator on both
       plates: 0.097, 0.162 and 0.062 ns at tt, ss_cold and ff_hot, and
       0.09 to 0.16 ns at the four crossings.
   * - F2
     - 38 um of T-switch leaves 0.33 LSB of differential charge on the
       array at ff_hot against 0.05 LSB.
     - Serious
     - Eight sizings tried. 18 um outer and 10 um inner kept, because with
       the top-plate gain error it gives the smaller total error. Not met.
     - inject_lsb of bench sampling: 0.190, 0.096 and 0.305 LSB at tt,
       ss_cold and ff_hot. Listed as sampling_injection in
       ``signoff/pending``.
   * - F3
     - The gate pull-down starts with the grounding while the gate is at
       2.11 V, so its cascode sees 1.60 V.
     - Serious
     - The pull-down waits for a delay chain after the grounding and is
       released by sample at once.
     - stress_v of bench sampling: 1.302, 1.177 and 1.473 V at tt,
       ss_cold and ff_hot, and at most 1.473 V at the crossings.
   * - F4
     - The comparator's input is 26.1 fF a side, so the top-plate parasitic
       is 41 to 43 fF against 30 plus or minus 9 fF.
     - Serious
     - Bench top_plate measures both against a known cap_cmim. The switch
       was narrowed to 5.6 to 6.8 fF, which brings the plate to 32.4 to
       35.0 fF on the comparator's schematic. The extraction adds about
       10 fF on each input, so the plate is 43.0 to 46.6 fF there. Not met.
       Three narrower pairs brought the schematic's input to 11.3 to
       19.4 fF but its untrimmed sigma from 1.84 mV to 2.02 to 2.46 mV,
       which scales to about 1.90 to 2.31 mV on the extraction, over the
       plan's 1.8 mV, so the pair is kept (design notes, section 1.13).
     - Bench top_plate at tt, ss_cold and ff_hot, on the schematic and the
       extraction, and bench offset over twenty samples for each pair
       tried. Listed as comparator_input_capacitance.
   * - F5
     - The noise deck drives half the differential and runs at the run's
       temperature, and the TEST short divides the search's source.
     - Serious
     - The deck drives the full differential at 27 C and 1.2 V, and the
       source is divided by the transfer measured with TEST high.
     - ``tests/noise.test.tcl`` (4kTR of a kit resistor, which fails on a
       factor of 2); vote_noise_uv and test_transfer of bench trim; one
       sample's code the same at -40, 27 and 125 C (bench trim at tt, two
       samples, schematic).
   * - F6
     - The tester case 0.1 mV inside a step boundary found the farther code
       with no vote noise in its bench.
     - Serious
     - Bench trim prints half_step_mv and half_step_error_mv. With trip
       points and the search in one transient, the TEST-high boundary lies
       0.03 to 0.08 mV below the midpoint on the schematic, and 0.129 mV
       below it on the extraction, where the case misses for that reason.
     - half_step_mv of bench trim; bench tester_check at tt (6 passed on
       the schematic, 4 passed and 2 listed misses on the extraction, each
       pinned to its result).
   * - F7
     - Own tests that cannot fail for the slip they target.
     - Serious
     - Asymmetric bit pattern, garbled run files signed again so each
       check runs, make convert compares the codes, the listed miss pinned
       to its result, a power guard, DONE required to be eight, known
       answers for the decision bench's pick in both orders, its 99 ns
       path and its fine bracket.
     - ``tests/tester.test.tcl``, ``tests/measure.test.tcl``,
       ``tests/convert.tcl``, ``tests/tester_cases.tcl``.
   * - F8
     - The logic tests rebuild build/logic while bench adc reads it.
     - Serious
     - The tests build into build/logic_tests.
     - ``tests/logic/run_tests.tcl`` in the CI run, where both benches run
       in one ``signoff run``.
   * - F9
     - The trim span has 4.5% margin before extraction, and a series unit's
       middle node may cut the step by a third.
     - Serious
     - Units joined at their top plates, a far-plate switch for each unit,
       fixed load removed, reference doubled and tail 24x. The span on the
       extraction is still short at ss_cold and -40 C.
     - Row trim_span on the extraction, CI runs of 6b1f1ab and 2672e20: 15.02 mV at ss_cold and
       -40 C, 18.62 mV at ss_cold and 27 C, 21.27 mV at tt and -40 C, and
       at least 24.20 mV elsewhere. Listed with its attempts.
   * - F10
     - make test took 193 CPU-minutes and does not fit a two-core CI.
     - Serious
     - One continuous transient in the trim rig, narrow brackets, a 100 ps
       step compared with 50 ps and 25 ps, trip points resolved to 0.05 mV,
       and the two configurations run at once. Step limits of 1 ns and
       300 ps each stalled one run, and KLU failed bench adc's operating
       point (design notes, section 3.11). The extraction made each run
       slower, and the budget is not met.
     - The CPU total printed at the end of make test: 409.9 CPU-minutes
       and 70.6 minutes on 8 cores (clean-clone CI run of 2672e20; 473.1
       for the same benches in the run of 6b1f1ab). Listed as
       trim_run_time, adc_run_time and cpu_budget.
   * - F11
     - The com well and the boosted well carry no capacitance.
     - Minor
     - 6 fF on the boosted well of the switch. The com well cannot be
       carried by the extraction or the drawn schematic.
     - Bench sampling; a schematic run with 20 fF on com (0.09 ns at
       ss_cold). Listed as well_capacitance.
   * - F12
     - The TEST short is not a T-switch and its on-resistance is nearer
       5 kohm.
     - Minor
     - A T-switch whose middle node goes to VCM while TEST is low, with a
       path to VCM kept while TEST is high, and its measured resistance in
       the comment (4.0 kohm at tt).
     - Bench adc's search in test mode with VINP at 1 V and VINN at 0 V
       (code 17 at tt and ss_cold on the extraction).
   * - F13
     - The bias follows AVDD and ten samples never reach the three-sigma
       part.
     - Minor
     - The twenty-sample run was made. The bias was doubled for speed on
       the extraction, not made less tied to the supply.
     - Deck comparator_offset, twenty samples at tt: sigma 1.878 mV on
       the drawn cell's schematic. On the extraction that deck read
       sample 16 at -19.04 mV, an artefact of its single decisions from an
       operating point (design notes, section 1.11); bench offset, which
       searches as bench trim does, gives 1.728 mV over twenty samples
       (make offset-sigma, doc/offset_sigma.rst), under the plan's 1.8 mV
       and over the 1.6 mV target. Wider pairs of 24 and 28 um on the
       schematic lower it by 8 and 13 % for 3.7 and 7.4 fF more input
       (design notes, section 1.13). Listed as offset_sigma_run.
   * - F14
     - An off unit leaves its switch's junction in series, so the centre
       step is 1.4 times the mean.
     - Minor
     - A far-plate switch for each unit.
     - centre_step_mv of bench trim: 1.055 times the mean on the schematic.
       On the extraction the centre step is 0.69 times the mean (1.12
       against 1.61 mV), within the half step of the search.
   * - F15
     - The decision bench loads each output with one flip-flop and 3 fF.
     - Minor
     - Seven sg13g2_mux2_1 inputs and a sg13g2_dlhrq_1 on outp, one
       sg13g2_inv_1 on outn, 4 fF of route each.
     - Row decision_time: 2.43, 5.63 and 1.58 ns at tt, ss_cold and
       ff_hot on the extraction.
   * - F16
     - No set-up or integration section, a silent 25-minute convert, a
       failed rerun that deletes the last good run, codes outside 0 to 31
       applied modulo 32, a run file overwritten silently.
     - Minor
     - README sections 3 and 4; make convert prints progress and one
       verdict and keeps the last good run; the tester refuses codes
       outside 0 to 31, writes a partial file while it searches and never
       writes over a run file.
     - ``tests/tester.test.tcl``; make convert.
   * - F17
     - Bench adc stopped with 'timestep too small' in 2 of 5 runs on other
       inputs and samples.
     - Serious
     - The search ran at reltol 1e-3. The whole session now runs at 1e-4,
       with pin capacitances on the references and inputs and ramped
       trim and test edges.
     - make adc-sweep on the extracted comparator (``doc/adc_sweep.rst``):
       all six runs, nominal and five samples at tt, converged and read
       the twelve inputs within 1 LSB; the inputs 0.1 LSB from an edge at
       3.1, 64.1, 191.9 and 250.9 LSB read the neighbouring code in every
       run (top-plate gain error, listed as
       comparator_input_capacitance).
