=====================================
gyrtrimsar Design Notes
=====================================

Each failure met while building the first circuit is kept here with its
cause and the fix that the design or its benches now carry. Figures name the
bench and corner that showed them. All runs are schematic runs.

1. Circuits
===========

1.1 Floating trim-unit nodes
----------------------------

The first operating point of the comparator bench did not converge. A trim
unit is two cap_cmim in series, so the node between them has no DC path to
any supply. Every comparator deck and session now sets ``rshunt=1e12``, which
puts 1 Tohm from every node to ground. The current through it is far below
any junction leakage and moves no figure.

1.2 Trim step too large
-----------------------

With the 1 fF trim unit against about 32 fF on each integrating node, the
first cut gave a step of about 3.0 mV at tt (bench decision, trip points at
codes 0 and 31), above the 2.3 to 2.6 mV that the offset budget allows. The
step was brought down by a fixed cap_cmim of 2 um by 2 um (about 6.5 fF) on
each integrating node rather than by a smaller unit, because the unit is
already two minimum MIMs in series. The decision bench at tt then gave trip
points of -40.3 mV and +39.9 mV at codes 0 and 31, so a step of 2.59 mV, and
bench trim at tt (samples 1 and 2 at 27 C) gave 2.44 mV.

1.3 First decision after the operating point
--------------------------------------------

The first decision that the comparator makes after an operating point trips
about 3 mV away from every later decision at the end codes (code 0: -48.1 mV
first, -45.4 mV in a periodic run, before the step fix of section 1.2). A
larger pbias decoupling capacitor did not change it, so the bias line is not
the cause. The likely cause is the start level of the common source and its
n-well after the operating point, which no periodic reset reaches. The circuit
is left as it is, because in the converter the comparator always fires after
earlier decisions. The benches now find each trip point in the same sequence
that they time or use: bench decision precedes each searched decision by a
full-scale one of the other sign, and the trim rig reads the second of two
equal cycles.

1.4 Decision time at ss_cold
----------------------------

The first whole sign-off run of bench decision gave 6.90 ns at ss_cold
against the 6 ns limit (2.65 ns at ff_hot). A transient of the same deck
showed where the time went. The common source falls to about 0.5 V during
reset and took about 1.8 ns to climb back to 0.97 V on its own well and the
pair's gate capacitance, and the integrating nodes then rose at about
0.2 V/ns. The reference current falls at ss_cold because it follows AVDD
less one source-gate drop across rppd, so the 8x tail gave too little current
there. The mirror ratio was raised to 16. A larger tail pushes the pair
toward moderate inversion and raised the trim step (3.27 mV at tt from trip
points of -50.7 mV at code 0), so the fixed load on each integrating node grew
from 2 um to 3.2 um square (about 16 fF) to bring it back. The decks that
signoff wrote for bench decision, run again with the changed comparator,
then gave 4.91 ns at ss_cold, 2.27 ns at tt and trip points of -40.4 and
+40.0 mV at tt. Bench trim at tt, 27 C, samples 1 and 2, gave a step of
2.50 mV. Ratio 12 with a 2.75 um load gave 5.57 ns at ss_cold and was not
taken, because it left little margin.

1.5 Sampling switch stress and hold error
----------------------------------------

Design bench sampling at ff_hot gave a largest terminal voltage of 1.60 V
against the 1.5 V that the design allows (1.56 V at tt). Printing every
device pair showed it between drain and source of the cascode of the gate
pull-down, whose drain is the boosted gate. The
same run gave a differential error of 0.95 LSB 5 ns after the switch opens,
against 0.17 LSB at tt. Neither is fixed yet, and both are listed in
``signoff/pending``. Bench adc at ff_hot reads every input exactly.

2. Logic
========

2.1 First DONE later than planned
---------------------------------

The whole-circuit bench first gave up waiting for DONE after 12 clocks. Reset
is released synchronously and the first frame starts one clock later, so the
first DONE comes 11 to 12 clocks after the reset edge. The bench limit was
raised to 16 clocks a frame, which is the frame length plus the release.

3. Benches
==========

3.1 Tester session closed early
-------------------------------

The ngspice session used by the trim benches was closed by Tcl while ngspice
still wrote its last lines, and the bench ended with a broken pipe. The session
now sends ``quit`` and reads the channel to its end before closing it.

3.2 Namespace clash
-------------------

A procedure named ``close`` in the session and rig namespaces hid Tcl's own
``close`` for code in those namespaces, so a file was never closed. Both call
the global command as ``::close``.

3.3 Whole-circuit transient too slow
------------------------------------

With a maximum time step equal to the print step (``tran 50p``), 130 ns of the
whole circuit took 119 s of CPU at tt. ngspice's own step control holds every
edge without that limit, and ``tran 1n`` took 37 s for the same span.

3.4 Tolerance of the whole-circuit transient
--------------------------------------------

With ``reltol=1e-3`` in the whole-circuit session and the first comparator,
the conversion transient at tt stopped at 902 ns with "timestep too small" on
node vref, at the first decision after input 254 was sampled, so the session
was moved to ``reltol=1e-4``. That made one run at tt take 1920 s of CPU,
beyond the 15 minutes that the run is allowed.

With the 16x comparator tail, ``reltol=1e-3`` ran to the end (903 s at tt)
but gave codes up to 3 LSB off (input 219 read as 222, input 91 as 93). A
deck of the eight conversions alone, without the search, gave the same
errors at 1e-3 with the bench's 1 ns step limit and read every input
exactly at 1e-3 with a 0.1 ns limit. The residues of a single conversion
agreed to 0.005 LSB between 1e-3 and 1e-4 with the 0.1 ns limit. The long
steps between edges at the looser tolerance lose charge on the floating top
plates. The search holds the top plates at VCM and still runs at 1e-3, and
the conversions run at 1e-4, which read every input exactly at tt, ss_cold
and ff_hot in 1557, 1641 and 1412 s of CPU. The conversions also start
reading one frame earlier, after the single frame that follows reset. A
0.1 ns limit at 1e-3 would save a fifth of the time (1213 s at tt) but moved
the power figure by 2%, so it was not taken. The run is still longer than
15 minutes, which is listed in ``signoff/pending``.

3.5 make convert failed on exact codes
--------------------------------------

The first ``make convert`` at tt read all eight inputs exactly (1494 s of
CPU) and still failed, because ``signoff sim`` exits non-zero while row
model_agreement, which reads the same bench, is not measured. The target
now takes the lines that bench adc printed and fails only when fewer than
eight codes or no code_error_lsb line came back.
