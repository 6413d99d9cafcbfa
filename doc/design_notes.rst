=====================================
gyrtrimsar Design Notes
=====================================

Each failure met while building the converter is kept here with its cause
and the fix that the design or its benches now carry. Figures name the bench
and corner that showed them. Runs of the comparator name whether they used its
schematic or its extraction; every other block is a schematic.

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
-----------------------------------------

Design bench sampling at ff_hot gave a largest terminal voltage of 1.60 V
against the 1.5 V that the design allows (1.56 V at tt), between drain and
source of the cascode of the gate pull-down, and a differential error of
0.95 LSB 5 ns after the switch opens. Two causes were found. The shunt sensed
the cascode node, which falls within 30 ps of the grounding while the switch
gate is still high, so the middle node was pulled towards VCM through a
conducting switch. The pull-down also started together with the grounding,
while the gate was still at 2.1 V. The shunt now senses the gate itself
through a small NMOS with its gate at AVDD, and the pull-down waits for a
delay after the grounding. Bench sampling, now loaded by the real comparator
on both plates, gives 1.30, 1.18 and 1.47 V at tt, ss_cold and ff_hot, with
the shunt closing 0.06 to 0.16 ns after the gate is low.

1.6 Boost capacitor drained by the delayed pull-down
----------------------------------------------------

The first delayed pull-down delayed both of its edges, so at the start of
sampling it still pulled on the gate while the boost capacitor drove it. At
ff_hot the n-side gate sat at 1.12 V in place of 1.25 V and boost_top sat
0.2 V below AVDD, which forward-biased the source junction of the recharge
device into its well, and settling at ff_hot went from 0.03 to 0.15 LSB. The
pull-down is now the NOR of sample and the delayed grounding, so sample
releases it at once (settling 0.03 LSB at ff_hot).

1.7 Delay stage and sense node past the rails
---------------------------------------------

The NOR's edges coupled into the weak nodes of the delay chain and drove one
0.35 V past the rails, putting 1.67 V across an inverter at ff_hot. A
minimum MIM on each long stage and two buffer inverters brought the largest
voltage to 1.47 V. A 0.5 um hold-up device on the gate sense dumped its
channel charge when it turned off and lifted the sense node 0.27 V above
AVDD (1.59 V on a NOR device); it is now of minimum length.

1.8 Charge injection against the top-plate parasitic
----------------------------------------------------

Narrowing the T-switch cuts its drain capacitance on the top plate but not
the differential charge injection, because the outer device's charge reaches
the plate for longer at the low input. With 9 um outer and 22 um inner
devices the injection was 0.049, 0.068 and 0.106 LSB at tt, ss_cold and
ff_hot, but the whole top plate carried 39.0 to 43.1 fF on the comparator's
schematic. With 18 um and 10 um it is 32.4 to 35.0 fF and the injection
0.19, 0.10 and 0.31 LSB. Injection and the top-plate gain error both enlarge
full-scale codes at tt and ff_hot, so they add, and their sum is lower for
18/10 at every corner (0.33, 0.11 and 0.57 LSB against 0.43, 0.17 and
0.64 LSB). The 18/10 sizing is kept and the injection is listed in
``signoff/pending`` with the eight sizings tried.

1.9 Trim step on the extraction
-------------------------------

The first extraction of the drawn comparator gave a trim step of 0.35 mV at
tt, against 2.35 mV on its schematic. One far-plate switch per bit, routed
across the array, put about 100 fF on each far node, so an off unit still
coupled most of its capacitance. Each unit now has its own far-plate switch
beside it (0.90 mV). Gate lines under the integrating-node plates took about
3 fF from each node and were moved out of each band, and the fixed load was
removed (1.22 mV). A doubled reference current gave 1.43 mV and a 24x tail
1.61 mV. The unit still switches only 0.36 fF of its 1.075 fF, because its
far node carries about 1.3 fF and its middle node about 0.5 fF, and each
integrating node carries about 45 fF of wiring. Bench trim on the
extraction gives a span of 24.39 mV at tt and 15.07 mV at ss_cold and
-40 C, against 24 mV, and the row is listed with these attempts. A larger
contrast needs the far node on the upper plate with less under it, a larger
unit with a faster tail, or a much shorter integrating node.

The step also spreads widely over the corners: 1.00 mV at ss_cold and
-40 C, 1.60 mV at tt and 27 C and 2.12 mV at ff_hot and 125 C (bench trim,
CI run of commit 6b1f1ab). A span of 26.4 mV at ss_cold and -40 C needs a
step of 1.75 mV there, which by the same ratios is about 2.8 mV at tt and
3.7 mV at ff_hot and 125 C, over the plan's 2.6 mV. The residual of a trim
made at 27 C then grows at 125 C, where offset_after_trim already reaches
-3.27 mV of its 3.9 mV limit, so a rework must also make the step follow
the corners less.

1.10 Decision time on the extraction
------------------------------------

The extracted comparator first took 7.1 ns at ss_cold. Trunks at the far
left of the cell gave clkd 44 fF and the SR inputs 37 fF. The trunks now run
over the device rows, with the clock buffers and SR latch beside the latch
(clkd 22 fF, SR inputs 14 to 15 fF), and the bias current was doubled with a
24x tail, which gives 5.63 ns at ss_cold, 2.43 ns at tt and 1.58 ns at
ff_hot (``signoff run`` of the comparator configuration).

1.11 Untrimmed offset on the extraction
---------------------------------------

``make offset-sigma`` first ran deck comparator_offset on twenty mismatch
samples at tt, 27 C and 1.2 V with the extracted comparator. It gave a sigma
of 4.220 mV at code 16, because sample 16 read -19.04 mV at every code; the
other nineteen gave 1.793 mV. The deck bisected over single decisions, each
from its own operating point. For samples 1 to 10 its trip points sat 0.34 to
0.52 mV below those of bench trim at tt and 27 C (CI run of commit 6b1f1ab),
so the two draw the same mismatch, and an earlier note that they were
different draws was wrong. Bench trim run on sample 16 (outside signoff,
seed 16, 100 ps step limit) read -0.765 mV at code 16, not -19.04 mV, so the
outlier came from the deck's method and not from the circuit. The deck was
replaced by bench offset (``benches/offset.tcl``), which searches the trip
points at codes 16, 0, 31 and 15 in one continuous transient, as bench trim
does, and gives the untrimmed offset as the mean of codes 15 and 16. Its
twenty samples give a sigma of 1.728 mV about a mean of -1.941 mV, with a
step of 1.599 to 1.611 mV (``doc/offset_sigma.rst``). That is under the
plan's 1.8 mV and over the 1.6 mV target, and stays listed as
offset_sigma_run. The pairs tried against it are in section 1.13.

1.12 Sampling settling at ss_cold
---------------------------------

Bench sampling settles the full-scale step (1 V on each side) at ss_cold to
0.167 LSB, differential, against the plan's 0.1 LSB, with 191 ohm of switch.
Wider inner devices were tried with ``signoff sim`` of bench sampling at
ss_cold, ff_hot and tt (outer device 18 um in each).

========== ========= ========= ============================ ==================
Inner      Settling  Ron       Injection, tt / ss / ff      Whole top plate,
           ss_cold   ss_cold                                bench top_plate
========== ========= ========= ============================ ==================
10 um      0.167 LSB 191 ohm   0.190 / 0.096 / 0.305 LSB    43.0 to 46.6 fF
11 um      0.157 LSB 179 ohm   0.186 / 0.085 / 0.302 LSB    43.7 to 47.2 fF
13 um      0.143 LSB 160 ohm   0.176 / 0.063 / 0.290 LSB    not run
19 um      0.122 LSB 129 ohm   0.143 / 0.001 / 0.227 LSB    49.2 to 51.6 fF (tt)
========== ========= ========= ============================ ==================

The source's 1 kohm and the 4.25 pF array at ss_cold with the wcs
capacitors give 4.25 ns without any switch, and the 38 ns window then
leaves 0.034 LSB. With 129 ohm a single time constant predicts 0.093 LSB
where the bench gives 0.122 LSB, so part of the window goes to the switch's
turn-on, which was not measured apart. Reaching 0.1 LSB would take the
switch well under 129 ohm and the plate past 52 fF, against its 30 plus or
minus 9 fF. Each extra micron adds about 0.5 fF of plate, and
with it a gain error that widens the full-scale codes at tt and ff_hot by
more than the injection it saves (section 1.8). The review of the changed
plan (row T4) took 0.14 LSB for the differential figure, which the 19 um
device meets and a 14 um device would about reach, but at 2 to 5 fF more
plate. The 10 um inner device is kept, and the figure is listed against
the plan's 0.1 LSB as sampling_settling with these attempts.

1.13 Input pair against input capacitance and offset
----------------------------------------------------

Bench top_plate gives the extracted comparator's input as 29.2 to 34.1 fF
a side, against the 15 fF budget, where its schematic gives 19.8 to
21.4 fF, so about 10 fF of it is drawn wiring, and the untrimmed sigma is
1.728 mV against the 1.6 mV target. Three narrower and two wider input
pairs were run on the comparator's schematic, in copies of the tree outside
the project, with bench top_plate at tt and twenty samples of bench offset
at tt (with a 300 ps step limit, which moves a trip point by less than
0.1 mV).

=================== ===================== ==========================
Input pair          Input, schematic, tt  Untrimmed sigma, schematic
=================== ===================== ==========================
28 um, 0.26 um      28.0 to 28.9 fF       1.61 mV (19 samples)
24 um, 0.26 um      24.4 to 25.1 fF       1.69 mV
20 um, 0.26 um      20.7 to 21.4 fF       1.84 mV
20 um, 0.2 um       18.7 to 19.4 fF       2.02 mV
14 um, 0.26 um      15.1 to 15.9 fF       2.15 mV
10 um, 0.26 um      11.3 to 12.1 fF       2.46 mV
=================== ===================== ==========================

Sample 8 of the 28 um pair stopped with 'timestep too small' at vcm, so
its sigma is over the other nineteen. On the schematic the sigma grows by
10 to 34 % as the pair narrows. Scaled by the same ratios from the kept
pair's 1.728 mV on the extraction, the narrower pairs would give about
1.90, 2.02 and 2.31 mV there, each over the plan's 1.8 mV, and even the
10 um pair would leave about 21 fF once the wiring is added. The 24 um pair
would give about 1.59 mV, inside the target, for 3.7 fF more on each input,
which adds to the top-plate gain error that already takes inputs 1 and 254
to the 1 LSB limit of dc_inputs. Both budgets together need the input
wiring cut to a few fF in the layout and a pair that matches better for
its area. The 20 um pair is kept, and the figures are listed as
comparator_input_capacitance and offset_sigma_run.

1.14 Trim unit and its switching
--------------------------------

The drawn array left the trim span short because each unit switched only a
third of itself (section 1.9). Before the compact redraw, the unit's
composition and switching were compared on the schematic with the
drawing's targets as lumped loads: 15 fF of wiring on each integrating
node, 0.3 fF on each middle node, 0.3 fF on a far node with its own switch
and 0.1 fF a unit on a bit's shared Metal5 plate. The variant netlists were
made in a scratch folder and are not committed. Bench offset ran each once
with ``signoff sim`` at tt, 27 C and at ss_cold, -40 C, with the tail
switch at AVDD (section 1.15). The switched capacitance is calculated from
the kit's MIM (1.5 fF/um2 and 0.04 fF/um of edge) and the same loads.

======================== =========== ============ ============ ==============
Unit, switching          Switched    Step, tt     Step,        Span, ss_cold
                         a unit                   ss_cold
======================== =========== ============ ============ ==============
2 minimum MIMs, per unit 0.65 fF     1.21 mV      0.94 mV      14.0 mV
2 minimum MIMs, per bit  0.75 fF     1.43 mV      1.11 mV      16.4 mV
1 minimum MIM, per unit  1.81 fF     3.11 mV      2.32 mV      34.6 mV
1 minimum MIM, per bit   1.97 fF     3.53 mV      2.63 mV      39.3 mV
======================== =========== ============ ============ ==============

A shared plate per bit switches 12 to 15 % more than a switch per unit,
because the plate and drain are shared by 2^k units, and it leaves 11
switch devices where a switch per unit leaves 63. Two minimum MIMs in
series leave the span at ss_cold far short of the 26.4 mV aimed at, and one
minimum MIM gives about 1.5 times the step that the span needs, which
raises the residual at ff_hot. The unit is therefore two MIMs in series of
a larger side, on a shared plate per bit with a switch of 2^k times 0.3 um
under it. With the present tail, sides of 1.3 and 1.45 um gave steps of
1.61 and 1.97 mV at ss_cold (spans 23.9 and 29.4 mV) and decisions of 3.92
and 4.15 ns at ss_cold, at codes 0 and 31, where one node carries all 31
units. The side was set to 1.4 um on the schematic and then on the
extraction (section 1.19). A review of this change from the specification
and the plan alone noted that the far-plate NAND gates fell together with
clkd and that bit 4's gate is 16 times bit 0's, so clkd now follows clkb
through three more inverters and the NAND gates of bits 3 and 4 are two
and four times wider. That raised the step at ss_cold from 1.86 to 1.98 mV
and the decision there from 4.15 to 4.20 ns (bench trim and bench decision,
lumped loads). The reference current was then doubled to 11.6 uA, which
cut the decision at ss_cold from 4.21 to 3.84 ns and raised the step at tt
from 3.08 to 3.31 mV (same benches).

1.15 Supply term of the trim step
---------------------------------

The step moved -19.3 % and +17.1 % for 1.08 and 1.32 V against 1.2 V at tt
and 27 C (design bench supply_step, minimum series units, lumped loads),
because the tail source runs in triode while the pair integrates and its
current follows AVDD - com. The switch was moved to AVDD, with the source
below it, and three variants of that tail were run, besides one run that
only diagnosed it (the six-fold pbias decoupling).

=================================== ============ ============ ==============
Tail                                1.08 V       1.32 V       Decision,
                                                              ss_cold
=================================== ============ ============ ==============
Source at AVDD, switch below        -19.3 %      +17.1 %      3.68 ns
Switch at AVDD, source below        -7.96 %      +4.99 %      5.72 ns
Same, pbias decoupling six times    -13.0 %      +7.2 %       4.98 ns
Same, reference current doubled     -12.9 %      +6.3 %       4.81 ns
Same, reference current tripled     -15.3 %      +8.6 %       4.49 ns
Same, source of half the length     -10.9 %      +6.7 %       4.80 ns
=================================== ============ ============ ==============

With the switch at AVDD the source's 48 um gate couples the switched node
into pbias, and a third of the gain came from that kick, as the run with
six times the decoupling shows. Every tail that met the supply term slowed
the decision by 1.1 to 2 ns with minimum units, and with the 1.4 um units
that the span needs the switch at AVDD took 6.29 ns at ss_cold. The present
tail is kept, the step is set with the strength k measured at every corner
and temperature, and the supply term is listed as step_supply_term. With
the 1.4 um units and the doubled reference of section 1.14 it is -20.5 %
and +19.1 % (supply_step at tt, lumped loads).

1.16 Far plates held through reset
----------------------------------

A trip point moved with the decisions before it by up to 1 mV at ff_hot
and 125 C (section 3.8), from charge left on the floating far plates of off
units. Each bit's switch gate is now NAND(bit, clkb), so every plate is
held at VSS while the comparator resets and the off ones are released
together before the tail turns on. Bench trim prints the trip point at
code 31 after four decisions of one sign less the trip point after four of
the other: -0.030, 0.026 and 0.007 mV at ss_cold, tt and ff_hot on the
schematic with lumped loads (eight decisions each way then), and -0.112 to
+0.017 mV over the 90 runs of the CI run of commit 9709144 on the
extraction, where four runs exceed 0.1 mV by up to 0.012 mV. The figure
leans negative at every corner, so what is left is not the far plates'.

1.17 Systematic offset of the half-step unit
--------------------------------------------

With no mismatch, bench offset at tt gave an untrimmed offset of -0.77 mV
on the schematic with lumped loads. The half-step unit sits on intp, and
with TEST low its plate floats, so intp carried one off unit (about
0.42 fF) more than intn. A copy of the unit on intn, with its switch held
off, brought the offset to -0.075 mV in the same bench.

1.18 Late release of the small bits
-----------------------------------

With a switch under every unit and every far node within 2 % of the others
(make node-caps), bench trim on the extraction still gave a centre step of
2.11 mV against a mean of 1.31 mV at ss_cold and -40 C. Trip points at codes
0, 1, 7, 8, 15, 16, 23, 24, 30 and 31 (a scratch copy of the rig, nominal,
ss_cold) showed steps of 1.29 to 1.44 mV everywhere except at 15 to 16, so
bit 4 outweighed bits 0 to 3 together; the same search on the schematic with
lumped loads gave 2.13 to 2.19 mV at every one of those codes. Each gate line
carries 39 to 67 fF of wiring, and the NAND gates of bits 0 to 2 pulled it
down through two 0.6 um devices in series, so those plates were released
after the tail had turned on. Every NAND now pulls down through 2.4 um
devices and the clock chain is twice as strong, which gave a centre step of
1.34 mV against a mean of 1.67 mV at ss_cold (1.6 um units).

1.19 Step set on the extraction
-------------------------------

The per-unit switches left about 1.76 fF on every far node, so each unit
switched less than on the schematic. Bench trim and bench decision at
ss_cold and -40 C on extractions of copies of the tree (nominal) gave:

================================= ============= ============== ==============
Units, reference, NAND gates      Span,         Centre / mean  Decision,
                                  ss_cold       step           ss_cold
================================= ============= ============== ==============
1.4 um, 11.6 uA, 0.6 to 2.4 um    19.30 mV      1.61           5.67 ns
1.5 um, 11.6 uA, 0.6 to 2.4 um    21.58 mV      1.51           5.88 ns
1.5 um, 17 uA, 0.6 to 2.4 um      22.03 mV      1.52           5.70 ns
1.6 um, 17 uA, 0.6 to 2.4 um      24.34 mV      1.45           5.89 ns
1.6 um, 17 uA, 2.4 um             25.19 mV      0.80           5.71 ns
1.7 um, 17 uA, 2.4 um             27.43 mV      0.80           5.92 ns
1.7 um, third-round drawing       27.51 mV      0.82           5.65 ns
================================= ============= ============== ==============

The rows above the last are on the second-round drawing, the last on the
drawing that is committed (section 4.6). The 1.7 um unit gives a span of
27.5 mV at ss_cold and -40 C, 4 % over the 26.4 mV aimed at, with a step of
4.0 mV at ff_hot and 125 C and 3.0 mV at tt and 27 C (nominal runs). Each
trim run on this extraction takes 266 to 271 s of CPU, against 60 s, because
the 63 unit switches with two fingers each are back in every run.

1.20 Strength of the trim against temperature
---------------------------------------------

The table gives k, the step at each temperature over the step at 27 C at
the same corner, supply and sample (step_mv of bench trim, CI run of
commit 9709144, ten samples each). The pair stays below kT/q at every
corner, which the plan's residual budget needs when hot.

============ ============= ============= ============= =============
Corner       k at -40 C    k at 125 C    kT/q, -40 C   kT/q, 125 C
============ ============= ============= ============= =============
tt           0.887 - 0.888 1.185 - 1.188 0.777         1.326
ss_cold      0.809 - 0.812 1.299 - 1.305 0.777         1.326
ff_hot       0.917 - 0.919 1.137 - 1.140 0.777         1.326
============ ============= ============= ============= =============

The step at 27 C is 3.0 mV at tt (1.2 V), 2.25 mV at ss_cold (1.08 V) and
3.52 mV at ff_hot (1.32 V); the supply term of section 1.15 is the rest of
the spread between them. Offset after trim stays within -1.88 to +1.64 mV
over the 89 runs that finished, each corner at its own supply, inside the
2.5 mV stretch, because the untrimmed offset of these samples lies within
-1.60 to +4.21 mV and the centre step is 0.73 to 0.88 times the mean.

2. Logic
========

2.1 First DONE later than planned
---------------------------------

The whole-circuit bench first gave up waiting for DONE after 12 clocks. Reset
is released synchronously and the first frame starts one clock later, so the
first DONE comes 11 to 12 clocks after the reset edge. The bench limit was
raised to 16 clocks a frame, which is the frame length plus the release.

2.2 Clock tree balanced against the comparator clock
----------------------------------------------------

The first routed run of the flow put seven delay buffers, about 0.8 ns,
ahead of the gate that makes cmp_clk and two ahead of the register tree,
because the tree builder balanced insertion delay over every sink. Those
buffers delay the comparator's clock and no path needs them.
``-delay_buffer_derate 0`` did not stop it, and ``-no_insertion_delay`` in
CTS_ARGS did.

2.3 DAC controls at the slow corner
-----------------------------------

The bottom plates must move within 1.5 ns of the rising edge, and the MSB
driver takes 0.60 ns of it at ss_cold (bench dac_settle, delay_ns, on the
schematic), so en, dir and dirn get 0.9 ns in the SDC. At the slow Liberty
corner the first flow missed it by 0.72 ns with the delay buffers, the port
buffers and 0.2 ns of clock uncertainty, by 0.51 ns without the uncertainty
and the output port buffers, by 0.08 ns without the delay buffers and by
0.04 ns with an sg13g2_buf_16 root. An sg13g2_buf_8 root with a buf_8 and
buf_16 tree and no output port buffers met it with 0.006 ns to spare
(bench flow). The larger tree draws more clock power than the size-1
netlist that bench adc simulates, and no row measures that difference
(``signoff/pending``, routed_logic_power).

2.4 Flow inside make test
-------------------------

Bench flow passed when ``signoff sim`` was run from a shell and failed in the
first clean-clone CI run of commit d870ce4, where ``make test`` calls
``signoff run`` from a ``make -j 2``. The flow's own make inherited the
jobserver through MAKEFLAGS, ran ahead of its floorplan and stopped with no
rule for 2_1_floorplan.sdc. The same failure came back with ``signoff sim``
under ``make -j 2``. ``flow/flow.tcl`` now clears MAKEFLAGS, MFLAGS,
MAKELEVEL, MAKEOVERRIDES and MAKEFILES before it starts the flow, and the
same run under ``make -j 2`` then met all three flow rows.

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

3.6 Vote noise a third of its estimate
--------------------------------------

The noise deck drove half of the differential input and ran at the run's
temperature and supply, so it reported half the input-referred noise and a
different figure at each temperature of one sample. It now drives the whole
differential at 27 C and 1.2 V (231 uV at tt on the comparator's schematic,
against 116 uV before), and the search's source is divided by the transfer
from the source to the pins measured with TEST high (0.74 to 0.90, by
comparator version). A known-answer test on a kit resistor (4kTR) matches
to 0.001%. Both samples run at tt then gave the same code at -40, 27 and
125 C.

3.7 Search at reltol 1e-3 stopped on a mismatch sample
-------------------------------------------------------

Bench adc with a mismatch sample at tt stopped with 'timestep too small' at
node xbclk.net1, 301 ns into the test-mode search, which ran at reltol 1e-3.
The same sample converted within 1 LSB with the whole session at 1e-4, which
the bench now uses. Ramped trim and test edges and pin capacitances on the
references and inputs (200 fF and 100 fF, route estimates) remove ideal steps
and near-zero time constants as well, but were not tried on their own.

3.8 Decisions that remember the ones before
-------------------------------------------

In one continuous transient a trip point moves with the decisions before
it, by tens of uV at tt and up to 1 mV at ff_hot and 125 C at codes 0 and
31, where a run of equal decisions pulls the next one the other way. The
first decision after a trim change was 1 mV off, and a decision after an
input jump kept about 7% of the jump. The trim rig adds settle cycles after
a code change or a large input jump, and confirms every trip point with a
decision 1 mV either side. The likely cause in the circuit is the charge
left on the floating far plates of off trim units. It is listed in
``signoff/pending``.

3.9 Listed tester miss had no noise to blame
--------------------------------------------

The tester case 0.1 mV inside the boundary of codes 18 and 19 found code 19,
and the list blamed vote noise, though that bench injects none. With the
trip points and the search measured in one transient, the TEST-high
boundary of code 19 lies 0.032 mV (first comparator) and 0.080 mV (drawn
comparator's schematic) below the midpoint of codes 18 and 19, and the case
passes. The old miss came from the first rig, which started every vote
frame from an operating point of its own (section 1.3). On the extracted
comparator the same case misses again for a measured reason: with TEST high
code 19 trips 0.129 mV below the midpoint of codes 18 and 19. That was first
written as a half-step unit that moves the trip point by less than half of
the local step, which has the sign the wrong way round. A trip point below
the midpoint means that the unit, with the TEST short closed, lowers it by
more than half of the local step (0.967 against 0.804 mV at code 19 in the
later run below), so an offset just under the midpoint still keeps the
upper code.

Bench tester_check then passed a case when the held code left less than half
of the mean step, so a search one code off passed whenever the true residual
exceeded about 0.32 mV (the centre step is 1.12 mV). It now measures the trip
points at the held code and at one code either side and passes a case only
when the held code's trip point is the nearest to the offset at the pins,
and its runner requires every case exactly once and fails when a listed miss
is missing or passes. The offset 19.1 mV case, which passed under the old
rule, now misses for the same cause: the pins carried 19.006 mV, code 28
trips at 18.399 mV and code 29 at 20.032 mV, and the search kept code 29
because the TEST-high shift there exceeds 1.026 mV against half the local
step of 0.817 mV. Both cases stay in as listed misses, pinned to their
results (``signoff sim`` of bench tester_check at tt on the extraction,
592.5 s of CPU, uncommitted tree on commit 79d5428). The shift of the
half-step unit is a matter of the trim array, which waits for its rework.

On the compact comparator every one of the six cases passes (``signoff sim``
of bench tester_check at tt on the extraction of commit 4a0a941, 739 s of
CPU): code 19 with TEST high trips 0.108 mV below the midpoint of codes 18
and 19, about as far as the case sits below it, and the search held code
18; the offset 19.1 mV case holds code 22, the nearest. Both misses left the
list; a first guess that kept the boundary case listed, from its miss on the
schematic with lumped loads, would have failed the runner, because the
runner fails a listed miss that passes.

3.10 Tester cases and the run file
----------------------------------

Once the tester refused to write over an existing run file, bench
tester_check stopped at its second case, because every case wrote the same
file. The bench now removes the run file before each search.

3.11 Trim rig stalled at a 1 ns step limit
------------------------------------------

To cut the CPU of bench trim, the rig's step limit was raised from 100 ps
to 1 ns and the sparse solver changed to KLU. Runs outside signoff on the
CI run's netlists, one at a time beside other work: at tt and 27 C, sample
1, 1 ns took 162 s in place of 210 s and read trip points within 0.09 mV
of a 25 ps reference (100 ps: 0.04 mV). ``signoff sim`` of bench trim at
ff_hot with 1 ns and KLU then ran nine runs at -40 C in 116 to 153 s each,
but sample 3 stalled in the half-step search at code 15: one cycle ran for
over 15 minutes of CPU while ngspice grew to 1.4 GB, so its time steps had
collapsed without reaching 'timestep too small'. The stall was reproduced
outside signoff. The same sample took 253 s at 100 ps in CI, and 149 s at
300 ps with KLU. KLU gave the default solver's trip points to 0.1 uV for 7 % less
CPU, but in bench adc its operating point of the conversions failed
('Transient op failed, timestep too small' after gmin and source stepping),
as it had once before. Both were dropped: the rig keeps the 100 ps limit
and the default solver, which have run every corner, temperature and sample.
What was kept is cheaper searching: trip points resolved to 0.05 mV in place
of 0.02 mV (1.3 % of the 3.9 mV limit, near the 0.04 mV that the step limit
itself moves them), and the code-0 bracket drawn from the extraction's step
of 1.6 mV at 27 C in place of the schematic's 2.5 mV. The cause of the
stall is not known; it is recorded in ``signoff/pending`` under
trim_run_time.

A 300 ps limit with the default solver was then compared with 100 ps on
three runs outside signoff, one at a time: tt, 27 C, sample 1 (offset
-0.151 against -0.091 mV, span 24.294 against 24.283 mV, half step -0.840
against -0.855 mV, 129 s against 158 s of CPU), ff_hot, -40 C, sample 3,
the run that stalled at 1 ns (offset within 0.02 mV, span equal, half step
within 0.03 mV, 127 s), and ss_cold, -40 C, sample 1 (offset within
0.02 mV, span within 0.03 mV, 127 s). ``signoff sim`` of bench trim at
ff_hot with 300 ps then ran 29 of its 30 runs in 125 to 161 s, but 27 C
sample 7 stalled after 117 decisions, near the end of the half-step
searches, and was stopped by signoff's 20 minute limit. The rig stays at
100 ps.

3.12 Trip search ending on its bracket's edge
---------------------------------------------

``measure::trip_search`` accepted a result once the decisions 1 mV beyond
each end of its last bracket came out 0 and 1. When the trip point lay just
outside the bracket, within that 1 mV, every decision of the bisection went
one way and the search returned the bracket's edge, up to 1 mV from the trip
point (found by bench model at ff_hot, section 5.2). Benches trim, offset and
tester_check place narrow brackets around expected trip points and could
meet the same case. The search now accepts only a bisection that saw both
signs, and otherwise searches the strip out to the confirming decision,
whose ends count as seen. Three known-answer cases in
``tests/measure.test.tcl`` put the trip point 0.06 mV above, 0.07 mV below
and 0.005 mV inside a bracket, and the old search failed the first two.

3.13 Whole-circuit operating point on a mismatch sample
-------------------------------------------------------

A run of bench adc with a mismatch sample outside the project's own found
its trim code and then stopped at the conversions' operating point
('Transient op failed, timestep too small', after gmin and source stepping
failed), because the bistable logic and latches had to be solved afresh
after ``destroy all``. No transient of the bench starts from an operating
point now. Each powers up from zero with ``uic``: every source ramps over
10 ns, RESET is held until 25 ns and the first frame is thrown away. At tt
the conversions continue the search's transient, because temperature and
supplies are the search's. At the other corners ``option temp`` acts only
from the next analysis, so the conversions are a second power-up within the
same session, which keeps the sample's mismatch and the code on the trim
pins. A pin that keeps its level is no longer altered again while the
transient runs, because a second alteration at the same time point turned
the tester's last trim ramp into an ideal step.

3.14 Cost of the whole-circuit run
----------------------------------

Bench adc took 1632 s of CPU at tt with the default solver and the 1 ns step
limit (25,982 accepted and 9,480 rejected time points, 3.9 iterations a
point), so the step is set by the clock edges and not by the limit. A 2 ns
limit ran the first 24 clocks at the same rate and was stopped. KLU gave the
same codes and charges within 0.01 % for 1472 s, but stopped at ss_cold with
'timestep too small' at vref, 643 ns into the conversions, the node of the
earlier failure there, so the default solver stays. trtol 14 took 1381 s
and moved the DVDD charge by 1.3 %, and was not kept. The deck that powers
up took 1872 s at ss_cold. Continuing the search's transient at tt saves
only about 50 ns of simulated time. The budget of 12 CPU-minutes a corner is
not met (``signoff/pending``, adc_run_time). All runs were ``signoff sim``
of bench adc, one at a time beside other runs on the machine, on the
uncommitted tree on commit 79d5428.

3.15 Trim run stalled on the compact extraction
-----------------------------------------------

In the CI run of commit 9709144, bench trim at ss_cold, 27 C and 1.08 V,
mismatch sample 1, stopped advancing in the half-step search at code 15
with TEST high: ngspice's time steps collapsed, and signoff stopped the
bench at its 20-minute limit, so the trim rows had no figure for that run.
A ``signoff sim`` of samples 1 and 2 at that corner and temperature stalled
at the same place in sample 1 and finished sample 2 in 275.5 s. The other 89
runs met every trim row. The stall is mended by the rig's change of
integration method (section 3.16).

3.16 Trim rig on trapezoidal integration
----------------------------------------

make test took 186.6 minutes in the CI run of commit af04839, beyond CI's
120, and bench trim took about 700 of its 1122 CPU-minutes. A deck of 16
rig cycles on that run's netlist at tt took 17,552 iterations and 59.8 s
with Gear integration and the default solver, and 13,913 iterations and
45.5 s with trapezoidal integration and KLU, run side by side. KLU alone
gave Gear's node voltages to every digit for 13 % less time. ``signoff
sim`` of bench trim at ss_cold and 27 C, samples 1 and 2, with Gear and
KLU gave the CI run's figures to every printed digit and stalled again in
sample 1 (section 3.15). Trapezoidal integration with KLU ran both samples
in 295 s of CPU each, against 351 s for Gear with KLU beside the same load.
The rig now runs trapezoidal integration with KLU at the same 100 ps step
limit and reltol. Bench decision uses the same method and solver, and gave
5.663 ns at ss_cold against 5.652 ns in 534 s of CPU against 746 s.

Two changes to the searches cut the decisions of a trim run. A source jump
of 45 to 90 mV before the searches at codes 0, 31 and 15 took four to five
unread cycles through rsource to settle below 10 uV, and is now settled by
one cycle through 20 ohm and one through rsource (``rig::settle``). The
half-step searches bracket 0.8 mV either side of the expected trip point in
place of 2.5 mV, because the CI run's trip points with TEST high lay 0.04
to 0.31 mV from it, and the decision-memory searches bracket 0.5 mV in
place of 1 mV.

``signoff sim`` of bench trim with both changes, samples 1 and 2 at -40, 27
and 125 C at each corner (18 runs, six to nine beside each other on 8
cores), made 133 to 135 decisions a run against 146 to 148 and took 212 to
290 s of CPU. Every trim code was the CI run's, offsets after trim moved by
at most 0.055 mV, spans and covers by at most 0.15 mV, and the stalled run
gave its figures. A 200 ps step limit on top of these changes took 10 to
25 % less CPU in the 12 runs that finished, but moved trip points by up to
0.06 mV and the decision-memory figure by up to 0.09 mV against 100 ps, so
the limit stays at 100 ps.

In the clean-clone CI run of commit 6434d02 the ss_cold run of section 3.15
gave its figures, but another run stalled the same way: tt, 27 C, sample 8,
130 decisions in, during the decision-memory search at code 31. signoff
stopped it at 20 minutes, so the three trim rows stay pending with the
other 89 runs' figures. Both stalls came in a search close to a trip
point, and their cause is not known.

3.17 Whole-circuit run on trapezoidal integration, in two sessions
------------------------------------------------------------------

Bench adc took 3022 to 3346 s of CPU a corner in the CI run of commit
af04839 and started only after the 90 trim runs, so its 50 to 56 minutes
of wall time fell straight onto the end of make test. A deck of the
converter at tt, 430 ns from power-up, took 22,682 iterations with 4,210
accepted and 1,645 rejected time points with Gear, and 16,218 iterations
with 2,994 and 1,056 with trapezoidal integration. The session now runs
trapezoidal integration with the default solver, because KLU stopped this
bench at ss_cold before (section 3.14).

The model's block runs and its conversions need nothing from the sessions,
so they run in a child process beside them, in a folder of their own. The
eight conversions are split between the search's session and a second
session on the same deck that runs at the same time, powers up at the
run's conditions with the found code and discards its first frame. Both
processes draw the same mismatch sample from the deck's seed: a 40 ns
power-up of the converter in two processes at once gave all 6857 vectors
the same values to every printed digit, and another seed moved 3158 of
them by up to 53 mV. Power is the charge of both sessions' eight frames
over their time.

``signoff sim`` of bench adc at tt and ss_cold gave the codes of the CI run
at both corners, 105.820 uW against 105.307 uW at tt and 80.342 uW against
80.033 uW at ss_cold, in 23 and 26 minutes of wall time and 2065 and
2471 s of CPU, with other runs on the machine.
In the clean-clone CI run of commit 6434d02 the three corners took 22 to
24 minutes of wall time and 1894 to 2051 s of CPU, and gave the codes of
the CI run of commit af04839 at every corner.

4. Layout
=========

4.1 Design-rule faults of the first drawing
-------------------------------------------

The kit's deck found four kinds of fault in the first drawing of the
comparator. A gate bar drawn level with the generator's gate contacts sat
0.14 um under the source and drain metal of a 0.15 um finger (M1.b), so the
bar now runs 0.3 um below the contacts. Metal1 column extensions overhung
their ends and touched the gate pads, so the columns now start at the device
centre. Lone via pads were under the minimum area (M2.d, M4.d) and pads on
thinner wires left notches (M2.b), so wires are as wide as their pads with a
minimum length, and stack pads are 0.5 by 0.3 um. A 24-finger tail in one
well broke LU.a, so it is split in two with a well tie at least every 15 um.

4.2 Resistor PCell not found
----------------------------

KLayout writes a library proxy only under a holder cell, and the kit's
SG13_dev library loads only when ``KLAYOUT_PATH`` points at
``libs.tech/klayout/tech``. The drawing script sets both before it reads the
bias resistor into Magic.

4.3 No well capacitance in the extraction
-----------------------------------------

Magic's extraction of the kit carries no n-well capacitance, so the com well
of the input pair (178 um2 with 73 um of edge, about 31 fF at 1 V) is in no
simulation. The schematic cannot carry an estimate either, because an ideal
capacitor fails LVS. A schematic run with 20 fF on com took 0.09 ns longer at
ss_cold (2.76 against 2.85 ns), so 31 fF was expected to cost about 0.14 ns
against the 0.37 ns of margin on the extraction.

The estimate was then run on the extraction itself. A copy of the netlist
that ``signoff extract`` writes, with 31 fF added from com to VSS, was given
to bench decision through the cell's ``extracted`` key of a configuration
made for that run alone (``signoff sim`` at ss_cold). The decision took
5.756 ns against 5.633 ns without it (CI run of commit 2672e20, same
comparator), so the well costs 0.123 ns and leaves 0.244 ns of margin on
the 6 ns row. The committed configurations still simulate Magic's extraction
without the well, which is why the item stays in ``signoff/pending``.

4.4 Compact drawing, first round
--------------------------------

The compact drawing puts the trim array above the input pair, with each
side's units as mirror images about the cell's axis, the integrating nodes
taken down by a Metal5 neck and bar instead of channel tracks, and no trunk
field. Faults met while drawing it:

- The far-plate switches' sources reached vss only through the substrate,
  because the dummy ring was not tied to vss (LVS). The ring now reaches vss
  through the left feed.
- The two halves' wells were 0.2 um apart at the axis (NW.b), so each well
  now reaches the axis.
- On 0.15 and 0.3 um fingers the generator puts the contacts next to the
  gate contacts (M1.b), so the drain via sits 0.25 um towards the tap.
- The first drawing took 6.55 ns at ss_cold (bench decision), with 31 fF of
  wiring on each integrating node. Plates drawn as the units' own Metal5
  joined by thin links, the integrating-node resets under the neck with the
  node taken down by a Metal5 bar, and channel A at 1 um pitch brought it to
  5.74 ns and the node to 23.3 fF.
- Facing risers crossed in a channel, so NMOS rows leave the same gaps as
  the PMOS well ties and the latch row is offset by 1.1 um.

4.5 Shared far plates are not binary on the extraction
------------------------------------------------------

With one switch a bit at the end of its shared plate, bench trim on the
first compact extraction (nominal, ``signoff sim``) gave a centre step of
9.07 mV against a mean step of 3.80 mV at tt and 27 C, 5.37 against
2.33 mV at ss_cold and -40 C and 12.36 against 5.10 mV at ff_hot and 125 C,
and offset_after_trim reached -7.71 mV. Each plate carries its switch's
drain, via stack and tab once, whatever its number of units, so make
node-caps gave 1.335 fF on bit 0's plate and 0.954, 0.677, 0.634 and
0.544 fF a unit on bits 1 to 4. An off unit couples through its far node, so
a unit of bit 0 switched much less than a unit of bit 4. The lumped loads of
section 1.14 had given every unit the same far load, which hid it. Every
unit now has its own switch under its own far MIM, and the units of a bit
stay joined, so the switches of a bit are parallel devices of the schematic's
one switch of 2^k times 0.3 um.

4.6 Compact drawing, second and third rounds
--------------------------------------------

Every far MIM now has its own switch under it, its drain stacked straight
up into its plate, and every far plate sits in a vss Metal5 cage (a tooth
0.5 um from each side, a wall 1 um beyond the far edge), so each unit sees
the same neighbours. Faults met:

- A far plate beside another bit's plate coupled 0.25 fF to it, so the
  non-binary bits of section 4.5 came from neighbours as much as from the
  shared switch. The cage removed it, and make node-caps gives every far
  node within 2.1 % of the others.
- The wider array pushed the bias capacitors' via stacks under the Metal3
  feeds and shorted avdd to vss. The feeds now start beyond them.
- The bias resistor was drawn at a fixed length, so LVS failed when the
  schematic's changed. The script reads it from the schematic.
- Notches and spacing at the cage's walls (M5.a, M5.b) and a stray Via1 pad
  (M2.d) were found by DRC and removed.
- The reset's Metal2 gate line coupled 0.38 fF into bits 3 and 4's drain
  bars across 4.6 um, because Magic couples long parallel Metal2 at that
  range, so it runs on Metal1.
- With the feeds 0.6 um apart over the cell's height, clkd carried 80 fF.
  Feeds 1 um apart, each stopping at its highest tap, and one reset gate
  line fed up the axis brought it to 35 fF.
- Each half of the SR latch sat across the axis from the inverter that
  drives it, so latpb and latnb crossed the cell (18 fF). Each half now sits
  on its inverter's side (10 fF).
- In channel A latn ran beside outp and outn beside clkd, which left them
  1.2 and 2 fF heavier than their partners. Clear tracks around the latch,
  output and com nets brought the differences to 0.42 and 0.16 fF.

Bench decision at ss_cold on copies of the extraction with chosen nets'
wiring removed (diagnostic runs, first side only) put about 1.4 ns in the
latch, output and clock nets, 0.5 ns in the integrating nodes and 0.55 ns
in the far plates and gate lines. The third round gave 5.65 ns at ss_cold,
against 5.71 ns before it.

5. Model
========

5.1 Noise deck copied by hand
-----------------------------

The noise deck of the comparator carried the first cut's 400 um reference
resistor and 16x tail while its comment said that its sizes were the
cell's, so every trim search saw 231.8 uV of vote noise where the cell's
present front end gives 183.4 uV (tt, 27 C, 1.2 V, with the tail switch on).
The deck now copies the bias, tail, tail switch and input pair from
``cells/comparator.spice`` by instance name, and ``tests/noise.test.tcl``
fails when a device differs or is missing.

5.2 Trip search ending on its bracket's edge
--------------------------------------------

``measure::trip_search`` returned the edge of its bracket when the trip
point lay just beyond it, within the 1 mV of the confirming decisions.
In bench model at ff_hot, brackets placed from the 1.6 mV mean step gave the
same 2.011 mV step in two samples, a strength k of 1.86 to 1.95 where about
1.29 is right. Bench model now places its brackets from the measured centre
step with 40 % of room and searches again, wider, when a result lands on an
edge. The search itself was then mended so that it widens whenever the
bisection saw only one sign (section 3.12).

5.3 Decision memory in the decision-time fit
--------------------------------------------

Alternating overdrives of +0.5 and -0.5 mV gave decisions of the wrong sign,
because each decision remembers the one before it (section 3.8). The model's
decision time is fitted instead from the decisions that the trip searches
flip, plus two at 8 mV either side.

5.4 Trip resolution and the strength grid
-----------------------------------------

Trip points found to 0.1 mV put the centre step, and so k, on a grid of
about 7 %. The block runs went back to 0.05 mV.

5.5 Simulator differences
-------------------------

Icarus Verilog reads a carriage return written as a string escape as the
letter r, and its case statement on a string fails. Verilator's ``$sscanf``
returns -1 when a trailing string conversion is left unfilled, and its
strings held in wide registers stop at 256 characters. The model's
parameter reader splits its lines by character codes, so both simulators
read the same file the same way.
