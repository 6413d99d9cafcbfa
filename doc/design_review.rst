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

Every figure in the tables names its run and its view. "CI run" is the
clean-clone run of ``make test`` on commit 6434d02, in which bench
trim, bench decision, bench adc and bench model simulate the comparator from
the extraction of its layout and every other analog block from its
schematic, and the kit cells of the comparator benches from the kit's layout
with its extracted capacitance. Design benches (sampling, top_plate,
dac_settle) are not run by CI. Their figures come from ``signoff sim`` runs
at commit 2672e20, with the switch, array and drivers as schematics and the
comparator as the extraction of its first drawing, except bench top_plate,
which was run again at commit 4a0a941 on the compact drawing.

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
     - Row dc_inputs at inputs 1 and 254 (bench adc, CI run: 1 LSB at tt, 0 LSB at ss_cold, 1 LSB at ff_hot).
       Whole top plate on the compact extraction 38.3 to 42.0 fF (bench
       top_plate, commit 4a0a941), listed as comparator_input_capacitance.
   * - R5
     - At ss_cold an NMOS VCM switch at 0.5 V has 0.58 V of drive against
       a 0.63 V threshold.
     - Serious
     - Long-channel VCM switch, loop time constant at most 1.1 ns.
     - Row dc_inputs at ss_cold (bench adc, CI run). MSB loop time
       constant 0.45 ns and error 0.0001 LSB at 7.5 ns at ss_cold (bench
       dac_settle, schematic, commit 2672e20).
   * - R6
     - Hold leakage of about 100 nA at ff_hot drops 4 to 6 mV over the
       conversion for inputs 1 and 254.
     - Serious
     - T-switches for sampling and for the TEST short, middle node at VCM.
     - Row dc_inputs at ff_hot (bench adc, CI run); hold leakage of
       0.030 LSB over 150 ns at ff_hot (bench sampling, commit 2672e20).
   * - R7
     - 31 minimum MIM units add 70 fF to an integrating node and slow the
       decision to about 7.4 ns at ss_cold.
     - Serious
     - Trim unit of two MIMs in series, 1.7 um a side since the compact
       redraw (about 2.3 fF).
     - Row decision_time at ss_cold with the array at its slowest code
       (bench decision on the extraction, CI run: 5.663 ns).
   * - R8
     - An NMOS far-plate switch on a node precharged to AVDD lets the
       floating plate fall below ground.
     - Minor
     - Far plates switched to the rail their node resets to, by the device
       type whose junctions stay reverse-biased.
     - span_mv and step_mv of bench trim on the extraction (CI run). The
       span is short at ss_cold, listed as trim_span.
   * - R9
     - About 30 reset flip-flops at 50 MHz draw 47 to 57 uW before any gate
       toggles.
     - Minor
     - At most 28 storage cells, logic budget of 80 uW.
     - Row power at tt (bench adc; 105.8 uW in the CI run, 74.5 uW on the
       first drawn comparator in that of commit 68b2d50).
   * - R10
     - DONE defined as a change of CODE would never rise for repeated DC
       inputs.
     - Minor
     - DONE is high for the clock after every CODE load.
     - Bench logic around the model and the RTL (CI run); done_pulses of
       bench adc, eight at every corner (CI run).
   * - R11
     - A test frame that moves the bottom plates makes later votes depend
       on earlier ones.
     - Minor
     - Every en held low in test mode; seven votes, D7 to D1.
     - Bench logic around the model (TEST holds every en low, CI run); the
       votes recorded in each run file of bench adc.
   * - R12
     - The boosted gate reaches 2.2 to 2.3 V, over 1.5 V across a single
       pull-down device.
     - Minor
     - Cascoded pull-down, stress stated per terminal pair.
     - stress_v of bench sampling: 1.302, 1.177 and 1.473 V at tt,
       ss_cold and ff_hot (commit 2672e20), after the delayed pull-down of
       F3.
   * - B1
     - Sampling and bottom-plate settling at 0.25 LSB each push the DC
       total to 1.65 LSB.
     - Serious
     - Sampling within 0.1 LSB, bottom plates within 0.07 LSB.
     - Row dc_inputs in the order 1, 254, 36, 219 at ss_cold (CI run);
       settle_lsb of bench sampling, 0.167 LSB at ss_cold (commit 2672e20,
       listed as sampling_settling); bench dac_settle, 0.0001 LSB at ss_cold
       (commit 2672e20).
   * - B2
     - An NMOS pair of 3.4 um2 a device adds 20 fF to each top plate.
     - Serious
     - PMOS input pair, component budgets on the top plate.
     - Bench top_plate on the compact extraction (commit 4a0a941): input
       24.8 to 29.4 fF; row dc_inputs at inputs 1 and 254 (CI run). Listed
       as comparator_input_capacitance.
   * - B3
     - About 1,530 devices over 3 us could take 15 to 46 minutes a run.
     - Serious
     - At most 28 storage cells, few saved nodes, trapezoidal integration,
       conversions split between the search's session and a second one
       run at the same time, model runs beside them.
     - cpu_s printed by bench adc at each corner (CI run: 1941 s at tt,
       2051 s at ss_cold, 1894 s at ff_hot), over the 12 minutes of the
       budget. Listed as adc_run_time with the
       attempts made.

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
       that followed the input would end at code 0 or 31. It found
       trim code 15 at tt, ss_cold and ff_hot (CI run).
   * - S2
     - At the largest allowed step of 2.6 mV a three-sigma part of 5.4 mV
       reaches 4.04 mV at 125 C.
     - Serious
     - Budget at the largest step: untrimmed sigma target lowered to
       1.6 mV, which allows 4.97 mV (3.1 sigma) at 125 C.
     - Row offset_after_trim at 125 C, ten samples at each corner (bench
       trim). The twenty-sample sigma run of bench offset on the compact
       extraction (make offset-sigma, clone of commit 4a0a941) gives
       1.565 mV, inside the target (1.728 mV on the first drawing).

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
       1.2 V, then half the conversions at the corner with the code held.
       ``option temp`` changes the temperature without a reset, so the
       mismatch draw stays. A second session on the same deck and seed,
       which draws the same mismatch, converts the other half at once.
     - Bench adc at ss_cold and ff_hot, whose search runs at 27 C and
       whose conversions at -40 and 125 C power up a second time in the
       same session and once in the second (CI run).
   * - T2
     - The last trim bit arrives at the edge where the first conversion
       starts sampling, leaving less than the 38 ns window.
     - Minor
     - The conversion transient throws its first frame away; every
       conversion frame has its whole window.
     - Bench adc, which throws away the first frame after each power-up
       and the frame in which TEST falls (CI run).
   * - T3
     - At ss_cold the pair's common source sits near 1.0 V, leaving about
       80 mV for the tail switch and the current limiter.
     - Serious
     - Left to the comparator's sizing; the decision time row is judged
       at ss_cold. The first comparator took 6.90 ns there, and the tail
       mirror ratio was raised from 8 to 16 (design notes, section 1.4).
     - Row decision_time at ss_cold (bench decision on the extraction,
       CI run).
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
     - Bench trim on the extraction (CI run).
   * - T6
     - With the half-step unit on the wrong node the search lands up to
       1.5 steps away.
     - Minor
     - The node is fixed together with the keep rule: raising the code
       raises the trip point, the unit lowers it by half a step, and a bit
       is kept when most votes are high.
     - Tester cases of both signs (bench tester_check on the extraction,
       CI run).

4. Review of the first build
============================

The first whole circuit was read as netlists and benches, run by its CI in a
clean clone, and tried as a new user would, by reviewers with no part in it.
Circuit cases were worked from the netlists and, where marked, one short run
at one corner. The table below gives each finding with the fix that the
design or its benches now carry and the run that covers it, named as in
section 1.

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
     - shunt_wait_ns of bench sampling, with the extracted comparator on
       both plates: 0.097, 0.162 and 0.062 ns at tt, ss_cold and ff_hot
       (commit 2672e20), and 0.09 to 0.16 ns at the four crossings
       (``doc/crossings.rst``).
   * - F2
     - 38 um of T-switch leaves 0.33 LSB of differential charge on the
       array at ff_hot against 0.05 LSB.
     - Serious
     - Eight sizings tried. 18 um outer and 10 um inner kept, because with
       the top-plate gain error it gives the smaller total error. Not met.
     - inject_lsb of bench sampling: 0.190, 0.096 and 0.305 LSB at tt,
       ss_cold and ff_hot (commit 2672e20). Listed as sampling_injection.
   * - F3
     - The gate pull-down starts with the grounding while the gate is at
       2.11 V, so its cascode sees 1.60 V.
     - Serious
     - The pull-down waits for a delay chain after the grounding and is
       released by sample at once.
     - stress_v of bench sampling: 1.302, 1.177 and 1.473 V at tt,
       ss_cold and ff_hot (commit 2672e20), and at most 1.473 V at the
       crossings.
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
       extraction (commit 2672e20), and bench offset over twenty samples
       for each pair tried. Listed as comparator_input_capacitance.
   * - F5
     - The noise deck drives half the differential and runs at the run's
       temperature, and the TEST short divides the search's source.
     - Serious
     - The deck drives the full differential at 27 C and 1.2 V, and the
       source is divided by the transfer measured with TEST high.
     - ``tests/noise.test.tcl`` (4kTR of a kit resistor, which fails on a
       factor of 2); vote_noise_uv and test_transfer of bench trim (CI
       run); one sample's code the same at -40, 27 and 125 C (bench trim
       at tt, two samples, schematic, first build).
   * - F6
     - The tester case 0.1 mV inside a step boundary found the farther code
       with no vote noise in its bench.
     - Serious
     - Bench trim prints half_step_mv and half_step_error_mv. With trip
       points and the search in one transient, the TEST-high boundary lies
       0.03 to 0.08 mV below the midpoint on the schematic, and 0.129 mV
       below it on the extraction, where the case misses for that reason.
     - half_step_mv of bench trim (CI run); bench tester_check at tt on
       the extraction (CI run: 6 passed, no listed miss). The two cases
       that missed on earlier drawings, from a half-step shift larger than
       half the local step, pass on the compact comparator (design notes,
       section 3.9).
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
       in one ``signoff run``. The logic bench builds into
       build/logic_tests.
   * - F9
     - The trim span has 4.5% margin before extraction, and a series unit's
       middle node may cut the step by a third.
     - Serious
     - Units joined at their top plates, a far-plate switch for each unit,
       fixed load removed, reference doubled and tail 24x; then the compact
       redraw with 1.7 um units (G1, G2).
     - Row trim_span on the extraction (CI run: at least 27.30 mV, at
       ss_cold and -40 C).
   * - F10
     - make test took 193 CPU-minutes and does not fit a two-core CI.
     - Serious
     - One continuous transient in the trim rig, narrow brackets, a 100 ps
       step compared with 50 ps and 25 ps, trip points resolved to 0.05 mV,
       and the two configurations run at once. Trapezoidal integration,
       with KLU in the comparator rig, large input jumps settled through
       20 ohm, and bench adc's conversions split over two sessions at once
       with the model's runs beside them (design notes, sections 3.16 and
       3.17). Step limits of 1 ns, 300 ps and 200 ps were not kept
       (sections 3.11 and 3.16). The budget is not met.
     - The CPU total printed at the end of make test (CI run: 735.6
       CPU-minutes and 119.3 minutes on 8 cores, its last 25 minutes beside
       another CI run; 1121.7 and 186.6 in that of commit af04839). Listed
       as trim_run_time, adc_run_time, model_run_time and cpu_budget.
   * - F11
     - The com well and the boosted well carry no capacitance.
     - Minor
     - 6 fF on the boosted well of the switch. The com well cannot be
       carried by the extraction or the drawn schematic.
     - Bench sampling; bench decision at ss_cold on the extraction with
       31 fF on com (G10). Listed as well_capacitance.
   * - F12
     - The TEST short is not a T-switch and its on-resistance is nearer
       5 kohm.
     - Minor
     - A T-switch whose middle node goes to VCM while TEST is low, with a
       path to VCM kept while TEST is high, and its measured resistance in
       the comment (4.0 kohm at tt).
     - Bench adc's search in test mode with VINP at 1 V and VINN at 0 V
       (CI run: trim code 15 at tt, ss_cold and ff_hot).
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
     - centre_step_mv of bench trim: 1.055 times the mean on the schematic
       (first build). On the extraction the centre step is about 0.8 times
       the mean (CI run: 2.24 to 2.55 against a mean of 3.00 mV at tt, 27 C).
   * - F15
     - The decision bench loads each output with one flip-flop and 3 fF.
     - Minor
     - Seven sg13g2_mux2_1 inputs and a sg13g2_dlhrq_1 on outp, one
       sg13g2_inv_1 on outn, 4 fF of route each.
     - Row decision_time on the extraction (CI run: 2.343 ns at tt, 5.663 ns at ss_cold, 1.481 ns at ff_hot).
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
     - The whole session runs at reltol 1e-4 with pin capacitances on the
       references and inputs and ramped trim and test edges. A later run
       of a new sample stopped at the conversions' operating point, so no
       transient of the bench starts from one: each powers up from zero
       with uic (design notes, section 3.13).
     - make adc-sweep on the extracted comparator over the nominal sample
       and ten samples of seed_second_sweep (``doc/adc_sweep.rst``,
       commit 2644463): the nominal sample and samples 1 and 2 powered up,
       converged and read the twelve inputs within 1 LSB. The sweep was
       stopped there to leave the cores to the CI run, so samples 3 to 10
       are listed as adc_sweep_record.

5. Review of the drawn comparator
=================================

The drawn comparator and its benches were read as layout, netlists and
decks, its layout was extracted flat in a copy with the integrating and
input nets split at their via joints, and CI was run again in a clean clone.
G1 to G6 are carried by the compact redraw of the comparator, G7 to G11 are
repairs of the benches and records.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - Each integrating node carries 44.5 and 46.1 fF of drawn wiring, so
       the span at ss, 1.08 V and -40 C is 15.0 mV against 24 mV.
     - Serious
     - The comparator is redrawn compact, with the trim array over the
       pair and latch, the integrating nodes taken down by a Metal5 neck
       and bar, and no trunk field (10,691 um2 against 14,954 um2). Each
       node still carries 26.6 fF, 12.9 fF of it to its own units, against
       15 fF (listed as comparator_layout_targets), and the unit was made
       1.7 um a MIM to reach the span.
     - Row trim_span on the extraction (CI run); make node-caps in make
       test prints the node capacitances.
   * - G2
     - An off unit's far node (1.32 fF) and middle node (0.87 fF) leave it
       switching 0.37 of its 1.075 fF.
     - Serious
     - Every unit has its own switch under its far MIM. A switch shared by
       a bit's plate made the bits non-binary on the extraction (design
       notes, section 4.5). The far node is 1.92 to 1.97 fF a unit,
       equal within 2.1 %, against 0.3 fF (listed as
       comparator_layout_targets).
     - step_mv and centre_step_mv of bench trim (CI run); far-plate
       capacitance a unit printed by make node-caps.
   * - G3
     - A switch on the integrating-node side would spread the step from
       0.50 to 1.57 of its tt value over the corners.
     - Serious
     - The far-plate switch is kept.
     - step_mv of bench trim at every corner and temperature (CI run).
   * - G4
     - The step follows AVDD (-19% and +17% at 1.08 and 1.32 V), because
       the tail source runs in triode.
     - Serious
     - Not fixed. Four tails were run; the ones that met the supply term
       slowed the decision past its row with the units that the span
       needs (design notes, section 1.15). The step is set with k
       measured at every corner and temperature.
     - Design bench supply_step, recorded in the design notes; listed as
       step_supply_term.
   * - G5
     - latn carries 4.2 fF more than latp and intn 1.6 fF more than intp,
       consistent with a mean untrimmed offset of -1.94 mV.
     - Serious
     - Mirror-image nets: intp and intn 0.011 fF apart, latp and latn
       0.42 fF, outp and outn 0.16 fF (make node-caps). A held-off copy of
       the half-step unit on intn removed a systematic -0.7 mV (design
       notes, section 1.17).
     - make offset-sigma on the extraction, clone of commit 4a0a941:
       sigma 1.565 mV, mean +0.457 mV against 0.3 mV (doc/offset_sigma.rst;
       listed as offset_sigma_run).
   * - G6
     - The 20 um pair loads each input with about 21 fF and the drawing
       adds 11.6 fF, so the top plate is 43.0 to 46.6 fF and inputs 1 and
       254 read 0 and 255.
     - Serious
     - The input wiring fell to 6.0 and 6.1 fF, but the TEST short is not
       beside the pair, so the input is 24.8 to 29.4 fF against 24 fF.
     - Bench top_plate on the extraction at three corners (listed as
       comparator_input_capacitance); dc_inputs (CI run).
   * - G7
     - The noise deck carried the first cut's 400 um resistor and 16x tail,
       so every search saw 1.29 times the noise.
     - Serious
     - The deck copies the bias, tail, tail switch and input pair from
       ``cells/comparator.spice`` by instance name.
     - ``tests/noise.test.tcl`` fails on a device that differs or is
       missing. Vote noise at tt, 27 C and 1.2 V: 231.8 uV before and
       183.4 uV after (the rig's noise procedures on the typical models),
       and vote_noise_uv of bench trim in the CI run.
   * - G8
     - Bench tester_check passed a search one code off whenever the true
       residual exceeded about 0.32 mV, and its runner accepted fewer cases.
     - Serious
     - Trip points at the held code and one code either side; a case
       passes only when the held code's is the nearest. The runner needs
       every case exactly once and fails on a listed miss that is missing
       or passes.
     - Bench tester_check at tt on the extraction (CI run: 6 passed, no
       listed miss); ten cases of the runner in ``tests/tester.test.tcl``.
       The offset 19.1 mV case, once a listed miss, passes on the compact
       comparator (design notes, section 3.9).
   * - G9
     - signoff labelled rows 'on the schematic' because the kit cells of
       the benches had no layout key.
     - Minor
     - sg13g2_buf_1, sg13g2_inv_1, sg13g2_mux2_1 and sg13g2_dlhrq_1 have
       [[cell]] entries with their extracted capacitance, and the
       view_label item is dropped.
     - ``signoff sim`` of bench trim at tt and 27 C, two samples, with and
       without the entries: the same figures, 'met' against 'met on the
       schematic', CPU 175.5 to 190.7 s against 173.6 to 194.3 s a run.
       Bench decision at tt reads 2.4295 ns on the configured netlists.
   * - G10
     - The well's stand-in of 20 fF was run on the schematic, not on the
       extraction with the 31 fF that the well is.
     - Minor
     - Bench decision at ss_cold on the extraction with 31 fF from com to
       VSS, given through the cell's extracted key in a configuration made
       for that run alone.
     - on the first drawing, 5.756 ns against 5.633 ns without it, 0.244 ns inside the row
       (``signoff sim`` at ss_cold; design notes, section 4.3). Listed as
       well_capacitance.
   * - G11
     - The review record stated old figures as current.
     - Minor
     - Every covering run above names its view and commit.
       ``scripts/offset_sigma.tcl`` and ``tests/adc_sweep.tcl`` fail when
       ``signoff sim`` fails.
     - This table.

6. Review of the revised plan
=============================

One reviewer read the specification and the plan as revised after G1 to
G11. The plan was changed for each finding. Most of them bound the redraw,
so their runs are those of the redraw.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - Mixed unit compositions make steps alternate between 2 and about 4
       weights, and a release skew of 50 ps moves the centre step by 30 to
       50%.
     - Serious
     - Every bit and the half-step unit are copies of one unit with its
       own switch. Every plate is held at VSS through reset and released
       by clkb rising, three inverters ahead of clkd, by NAND gates sized
       for their 31 to 48 fF lines (design notes, section 1.18).
     - centre_step_mv and step_mv of bench trim (CI run); decision_memory_mv
       of bench trim.
   * - S2
     - Code 16 carries half a step, and 0.3 fF between the integrating
       nodes is worth about 0.6 mV.
     - Serious
     - The untrimmed offset is the mean of codes 15 and 16 in benches trim,
       offset and model. intp and intn are 0.011 fF apart with 0.056 fF
       between them; latp and latn are 0.42 fF apart (listed as
       comparator_layout_targets).
     - offset_untrimmed_mv of bench trim; make offset-sigma's mean, +0.457 mV
       (listed as offset_sigma_run).
   * - S3
     - At tt, 125 C and 1.2 V a pair that follows kT/q reaches 3.9 mV of
       residual at an untrimmed offset of 4.5 mV.
     - Serious
     - k read from step_mv at every corner and temperature.
     - step_mv and offset_after_mv in the 89 trim runs that finished (CI
       run).
   * - S4
     - The parasitic does not scale with the MIM, and plate-to-plate
       capacitance counts twice, so the DC table reached 1.56 LSB.
     - Serious
     - Cp in differential mode at most 36 fF, sampling line 0.14 LSB.
     - Bench top_plate at three corners on the extraction (listed as
       comparator_input_capacitance); make adc-sweep's code-edge inputs
       (listed as adc_sweep_record).
   * - S5
     - 90 trim runs at 30 s and three adc runs at 10 minutes already pass
       120 CPU-minutes.
     - Serious
     - Budget of 180 CPU-minutes with a line a bench.
     - make test's CPU total and each bench's cpu_s (listed as
       cpu_budget).
   * - M1
     - Test frames and sampling.
     - Minor
     - Sampling is gated by TEST (first build).
     - Logic bench around the model.
   * - M2
     - The half-step error belongs in the residual.
     - Minor
     - half_step_mv and half_step_error_mv printed by bench trim.
     - Bench trim (CI run).
   * - M3
     - Edge units switch about 9% more.
     - Minor
     - A ring of Metal5 and TopMetal1 dummies on VSS around the array and
       a VSS cage around every far plate, so every unit has the same
       neighbours; the dummies carry no MIM (listed as
       comparator_layout_targets).
     - Far-plate capacitance a unit from make node-caps (1.92 to 1.97 fF);
       step_mv of bench trim (CI run).

7. Review of the trim change
============================

Before the compact redraw, the change to the comparator's trim (unit, shared
plates, far-plate gates and tail) was reviewed from the specification and
the plan alone, by hand arithmetic, with the schematic runs that led to it
(design notes, sections 1.14 and 1.15).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - Bit 0 and the half-step unit each carry a whole plate and switch, so
       a fixed loss a plate would make the bits non-binary; with a loss of
       4 % of a unit, the residual at ff_hot reaches 3.97 mV at an
       untrimmed offset of 4.5 mV.
     - Serious
     - None in the circuit. The 15 % difference that the reviewer took for
       a fixed loss came from the lumped far loads of the comparison (0.3
       fF on a unit's own plate against 0.1 fF a unit on a shared one),
       and every bit's switch and plate scale with its units. The centre
       step against the mean step is printed in every trim run.
     - centre_step_mv and step_mv of bench trim (CI run), and the
       far-plate capacitances a unit printed by make node-caps.
   * - C2
     - The NAND gates and clkd both followed clkb by one stage, so the
       plates were released as the tail turned on, bit 4's switch gate
       last.
     - Serious
     - clkd follows clkb through three more inverters, and the NAND gates
       of bits 3 and 4 are two and four times wider.
     - Bench trim and bench decision (design notes, section 1.14).
   * - C3
     - With s_max up to 1.2 s and k at ff_hot of 1.25, the residual at
       ff_hot reaches 4.16 mV.
     - Serious
     - The step is set as small as the span at ss_cold allows, on the
       extraction.
     - offset_after_mv, centre_step_mv and step_mv of all 90 trim runs
       (CI run).
   * - C4
     - The proposed combination had no decision time.
     - Minor
     - Run at codes 0 and 31 on the schematic with lumped loads (4.15 ns
       at ss_cold for 1.45 um units) and on the extraction.
     - Row decision_time (CI run).
   * - C5
     - The supply term is a plan target; the switch-at-AVDD figure to
       quote is -13.0 % and +7.2 %, as a third of its gain was the gate
       kick on pbias.
     - Minor
     - Both figures are given in the design notes, section 1.15, and the
       target is listed as step_supply_term.
     - Design bench supply_step.

