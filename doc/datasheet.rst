=====================================
gyrtrimsar Datasheet
=====================================

1. Description
==============

gyrtrimsar is an 8-bit differential successive-approximation ADC hard macro
on IHP SG13G2 sg13_lv devices, for on-die voltage and thermal telemetry. It
converts a differential input of ±1.0 V at 5 MS/s from a 50 MHz clock, with
VREF = 1.0 V and VCM = 0.5 V supplied from outside. One LSB is 7.8125 mV.

A bootstrapped T-switch samples each input onto the top plates of a
binary-weighted cap_cmim array of 64, 32, 16, 8, 4, 2 and 1 units of about
30 fF, with no termination capacitor. The bottom plates sit at VCM while
sampling and move to VREF or VSS during conversion, so the first decision
needs no DAC move. A StrongARM comparator with a PMOS input pair and an SR
latch decides on every falling edge, and a SAR sequencer of sg13g2_stdcell
gates moves one capacitor on every rising edge.

The comparator offset is trimmed once, at 27 C and 1.2 V, by two
complementary 5-bit arrays of cap_cmim units on the comparator's
integrating nodes. The code is found by the production tester in test mode
and is then held from -40 to 125 C and over 1.08 to 1.32 V. The offset after
trim is specified within ±3.9 mV, half an LSB.

2. Pins
=======

The macro has one ground, shared by the analog and logic parts and the
substrate.

=========== ========= ============ ==========================================
Pin         Direction Domain       Function
=========== ========= ============ ==========================================
AVDD        supply    1.08-1.32 V  Switches, drivers and comparator
DVDD        supply    1.08-1.32 V  SAR logic
VSS         ground    0 V          Common ground and substrate
VREF        input     1.0 V        DAC reference
VCM         input     0.5 V        Bottom-plate and hold level
VINP, VINN  input     0-1 V        Differential input
CLK         input     DVDD         50 MHz conversion clock
START       input     DVDD         Frames run back to back while high
RESET       input     DVDD         Asynchronous assertion, synchronous
                                   release
TRIM[4:0]   input     DVDD         Static comparator trim code
TEST        input     DVDD         Shorts the comparator inputs to VCM, holds
                                   the bottom plates at VCM, stops sampling
CODE[7:0]   output    DVDD         Offset-binary result, 255 at +1 V
DONE        output    DVDD         High for one clock after each CODE load
=========== ========= ============ ==========================================

3. Frame timing
===============

A frame is ten clocks of CLK. Clock k of a frame begins at its rising edge
k. The table below gives the frame with START held high, so that frames
follow each other without a gap.

=========================== =============================================== ===================
Clock                       Rising edge                                     Falling edge
=========================== =============================================== ===================
0                           START registered, sampling starts
1
2                           Sampling ends, the inputs are held              Decision D7
3 to 9                      Capacitor 9 - k moves by the previous decision  Decisions D6 to D0
10 (0 of the next frame)    CODE loaded, DONE rises
11 (1 of the next frame)    DONE falls
=========================== =============================================== ===================

The sampling window is the two clocks from rising edge 0 to rising edge 2,
about 38 ns once the switch's own turn-off is taken away. CODE changes in
the high half of the clock in which DONE rises and then holds for the whole
frame, so it can be read at any time while DONE is high or on the falling
edge of DONE. DONE rises after every frame, whether or not the code changed.
With START low the converter idles after the frame in progress.

RESET asserts asynchronously and idles the converter: sampling stops, every
bottom plate is held at VCM, the comparator is held in reset, and CODE and
DONE are cleared. It is released synchronously, so it must fall away from a
rising edge of CLK. The first DONE comes 11 to 12 clocks after RESET falls.
The code of the first frame after power-up should be discarded, because the
comparator's latch starts from an unknown state.

TRIM[4:0] and TEST are static. They may change only while RESET is high or
during clock 0 of a frame (the clock in which DONE is high), which leaves
two clocks before the first decision of that frame.

4. Production trim
==================

The trim is made once, at 27 C with AVDD and DVDD at 1.2 V, VREF and VCM
applied and CLK running at 50 MHz. With TEST high the inputs are shorted
to VCM, sampling stops and every bottom plate stays at VCM, so the eight
decisions of a frame are eight samples of the comparator's offset sign.
TEST also switches in a half-step unit on one integrating node, so that the
search ends on the code nearest the offset, or on its neighbour when the
offset lies within 0.34 mV of halfway between them.
The tester follows the sequence below. ``tester/tester.tcl`` is the same
search in Tcl, and bench trim, bench adc and bench model run it.

1. Hold RESET high, set TRIM[4:0] to 00000 and TEST high, then release
   RESET and set START high.
2. Wait for one DONE pulse. That frame lets the top plates settle at VCM
   through the TEST short, and its code is discarded.
3. For each bit from TRIM[4] down to TRIM[0], while DONE is high, set that
   bit to 1 and keep the bits already decided. At the next DONE read
   CODE[7:1], the seven decisions D7 to D1 of that test frame. Keep the bit
   at 1 when four or more of the seven are 1, else clear it.
4. Write the final code to the device's trim storage and to the run file,
   set TEST low while DONE is high, and discard the next frame.

Code c puts 31 - c trim units on the inp side and c units on the inn side,
so the arrays balance between codes 15 and 16 and the untrimmed offset is
the mean of the trip points at those two codes. The tester refuses a code
outside 0 to 31, writes its run file only once the search has finished and
never writes over an existing run file.

One code moves the trip point by about 3.0 mV at tt, 2.25 mV at ss_cold and
3.5 mV at ff_hot, at 27 C, and the range reaches at least 27.30 mV each side
of code 16 at ss_cold and -40 C (bench trim, CI run). The step follows
AVDD, by -20.5 % and +19.1 % at 1.08 and 1.32 V against 1.2 V at tt, so the
offset after trim grows when the supply moves from 1.2 V (design bench
supply_step on the schematic with lumped loads, 1.4 um units and an 11.6 uA
reference, design notes, section 1.15; not run on the drawn 1.7 um units
and 17 uA reference). With TEST high the half-step unit moves the trip
point by half a step and 0.01 to 0.34 mV more.

5. Inputs and references
========================

The converter was characterised with 1 kohm in series with each of VINP and
VINN and 100 fF from each pin to ground. With no capacitance at the input
pins, the DC input row fails near full scale at ff_hot. VREF and VCM were
driven through 20 ohm, with 200 fF from each pin to ground. Each input must
settle to 0.1 LSB into the 3.84 pF array plus the top-plate parasitic within
the 38 ns window, so a source of more than about 1 kohm needs a buffer. VREF
and VCM are loaded by the bottom plates switching at each rising edge of
clocks 3 to 9 and must settle within 7.5 ns through their own impedance, so
they need on-chip decoupling near the macro.

6. Electrical characteristics
=============================

The table below gives each row of the specification with its limit, the
figure of the clean-clone CI run of commit 6434d02 (``make test``,
2026-12-27), its margin and its source. Transistor rows simulate the
comparator from the extraction of its drawn layout and every other analog
block from its schematic, with the kit cells of the comparator benches from
the kit's layout with extracted capacitance and the SAR logic as the kit's
transistor netlists. Model rows come from the real-number model with
parameters from block runs at the same corner and sample. Offset rows cover
tt, ss_cold and ff_hot, each at -40, 27 and 125 C with ten mismatch samples,
and the conversion rows the nominal sample at each corner. A row that is not
met is marked pending, with its best figure, and is listed in
``signoff/pending``. One of the 90 trim runs (tt, 27 C, sample 8) stalled
in the simulator and gave no figure, so the trim rows give the other 89 and
are listed as pending. The first drawn comparator drew 74.5 uW (CI run of
commit 68b2d50); the compact comparator draws more, because its bias
reference carries about three times the current.

================================== ================================================================ ========== ========================== ========= ============================================ ===================
Parameter                          Condition                                                        Limit      Figure                     Margin    Source                                       Run
================================== ================================================================ ========== ========================== ========= ============================================ ===================
Offset after trim                  27 C code held, -40 to 125 C, each corner at its own supply      ±3.9 mV    -1.92 to +1.64 mV          1.98 mV   extracted layout                             trim, 90 runs
Offset after trim, stretch         as above, met on the ten samples run and missed on other samples ±2.5 mV    -1.92 to +1.64 mV          0.58 mV   extracted layout                             trim, 90 runs
Trim range, each side of code 16   every corner, temperature, sample                                ≥ 24 mV    27.30 mV                   3.30 mV   extracted layout                             trim, 90 runs
Trim cover of the untrimmed offset as above                                                         ≥ 0 mV     26.13 mV                   26.13 mV  extracted layout                             trim, 90 runs
Decision time, 0.5 mV overdrive    converter load, ss_cold worst, rising output of each side        ≤ 6 ns     5.663 ns                   0.337 ns  extracted layout                             decision, 3 corners
Eight DC inputs after trim, tt     nominal                                                          ≤ 1 LSB    1 LSB                      0 LSB     extracted comparator, other blocks schematic adc at tt
Eight DC inputs after trim         every corner                                                     ≤ 1 LSB    1 LSB                      0 LSB     extracted comparator, other blocks schematic adc, 3 corners
Power from AVDD, DVDD, VREF, VCM   tt, 27 C, 1.2 V, 5 MS/s                                          ≤ 150 uW   105.8 uW                   44.2 uW   extracted comparator, other blocks schematic adc at tt
Model against transistors          eight DC inputs, every corner                                    ≤ 1 code   1 code                     0 code    model and transistors                        adc, 3 corners
DNL, largest                       ramp of 16 steps a code                                          ≤ 0.5 LSB  0.130 LSB                  0.370 LSB model                                        model, 30 runs
INL, largest, endpoint             as above                                                         ≤ 0.75 LSB 0.165 LSB                  0.585 LSB model                                        model, 30 runs
SNDR near Nyquist, stretch         2.485 MHz, 0.95 V                                                ≥ 48 dB    49.28 dB                   1.28 dB   model                                        model, 30 runs
Logic bench failures               model, RTL and gates                                             0          0                                    model and logic                              logic
Unknown outputs after reset        Icarus Verilog                                                   0          0                                    logic                                        logic
Worst slack, slow Liberty          5 % derate                                                       ≥ 0 ns     0.0061 ns                  0.0061 ns routed logic                                 flow
Worst slack, fast Liberty          5 % derate                                                       ≥ 0 ns     0.0212 ns                  0.0212 ns routed logic                                 flow
Routing violations                 after detailed routing                                           0          0                                    routed logic                                 flow
================================== ================================================================ ========== ========================== ========= ============================================ ===================

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs resistors
and capacitors) and ff_hot (ff, 1.32 V, 125 C, bcs resistors and
capacitors). Comparator noise is an estimate from ``.noise`` at 27 C and
1.2 V, applied as a seeded source in the trim search and as drawn samples in
the model, because ngspice has no periodic noise analysis.

7. Block figures
================

The design benches of the blocks are not rows of the specification and are
not run by CI. The table below gives their figures from ``signoff sim`` at
each corner at commit 2672e20, with the switch, array and drivers as
schematics and the comparator as the extraction of its first drawing. They
were not run again on the compact comparator, whose input is 4 to 5 fF
lighter.

================================================ ============ =========== =========== ===========
Figure                                           Budget       tt          ss_cold     ff_hot
================================================ ============ =========== =========== ===========
Sampling settling, full-scale step, differential 0.14 LSB     0.053 LSB   0.167 LSB   0.032 LSB
Charge injection, differential                   0.05 LSB     0.190 LSB   0.096 LSB   0.305 LSB
Kickback of the first decision                                0.034 LSB   0.024 LSB   0.002 LSB
Largest switch on-resistance, 0 to 1 V           200 ohm      137 ohm     191 ohm     133 ohm
Largest voltage across a device terminal pair    1.5 V        1.30 V      1.18 V      1.47 V
Hold leakage over 150 ns                         0.1 LSB      0.0001 LSB  < 0.0001    0.030 LSB
MSB bottom-plate time constant                   1.1 ns       0.32 ns     0.45 ns     0.25 ns
MSB bottom-plate error at 7.5 ns                 0.07 LSB     0.0001 LSB  0.0001 LSB  0.007 LSB
================================================ ============ =========== =========== ===========

The whole top plate is 38.3 to 42.0 fF over the corners, of which the
comparator's input is 24.8 to 29.4 fF (bench top_plate on the compact
comparator's extraction, ``signoff sim`` at commit 4a0a941, against 30 ± 9 fF
and 24 fF), and bench model reads its differential-mode parasitic as 41.2 to
42.4 fF in the CI run. The untrimmed offset sigma of the compact comparator is
1.565 mV over twenty samples at tt, with a mean of +0.457 mV (``make
offset-sigma`` on a clone of commit 4a0a941), against 1.6 mV and 0.3 mV.
Charge injection, settling at ss_cold, the top plate, the comparator's input
and the offset's mean miss their budgets and are listed in
``signoff/pending``.

8. Area
=======

Only the comparator is drawn. Its cell, with the trim array, the half-step
unit and the TEST short, is 10691 um2 (``layout/comparator.tcl``). The SAR
logic routed by the stock OpenROAD flow holds 19 flip-flops, 8 latches and
one clock gate (28 storage cells) in 2214 um2 of standard cells, on a
core of 5240 um2 at 30 % utilisation (bench flow, CI run). The sampling
switches, the arrays, the drivers and the macro's outline are not drawn.

9. Curves
=========

The figures below are drawn by ``make plots``. The linearity curve comes
from the CI run of commit 9709144; the offset curve still comes from the CI
run of commit 68b2d50 on the first drawn comparator, because one trim run of
each later CI run gave no figure and the plot script needs all 90.

.. figure:: model_linearity.png

   DNL and INL of the model at tt, sample 1, from the 16-step ramp of bench
   model with that run's parameter file and seeds.

.. figure:: offset_temperature.png

   Comparator offset before trim (mean of the trip points at codes 15 and
   16) and after trim (27 C code held) at -40, 27 and 125 C, for ten
   samples at each corner, from the 90 runs of bench trim on the
   extraction of the first drawn comparator.

.. figure:: comparator_layout.png

   The drawn comparator with its trim array (``layout/render_png.py``).
