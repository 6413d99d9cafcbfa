# gyrtrimsar

gyrtrimsar is an 8-bit differential SAR ADC hard macro on IHP SG13G2 sg13_lv
devices, for on-die voltage and thermal telemetry. It converts a ±1.0 V
differential input at 5 MS/s from a 50 MHz clock, with VREF = 1.0 V and
VCM = 0.5 V supplied from outside. One LSB is 7.8125 mV. The comparator offset
is trimmed once at 27 C and 1.2 V by a 5-bit capacitive array on the
comparator's integrating nodes, and must then stay within ±3.9 mV (half an
LSB) from -40 to 125 C and over 1.08 to 1.32 V.

This release draws the comparator with its trim array and TEST short
(`layout/comparator.tcl`, Magic) and signs it off on its own: DRC, LVS and
the decision time on its extraction. Every bench of the converter simulates
that extraction. The other analog blocks are transistor schematics, and the
SAR logic is synthesised onto sg13g2_stdcell and simulated as the kit's
transistor netlists.

## 1. Block diagram

```
 VINP -[rsource]-[bootstrap_switch]-+- topp -+-----------------------+
                                    | [cdac] |  [comparator]         |
                     bottom plates <+        |  StrongARM, SR latch  +--> outp/outn --> [sar_logic] --> CODE[7:0], DONE
                  [dac_driver x7 p] |        |  trim array, TEST     |         |
 VINN -[rsource]-[bootstrap_switch]-+- topn -+-----------------------+         |
                             [cdac] <-+- [dac_driver x7 n] <--- en[6:0], dir[6:0], sample, cmp_clk, test
```

The blocks are listed below, one file each.

| Block | File | Content |
|---|---|---|
| Sampling switch | `cells/bootstrap_switch.spice` | T-switch, one cap_cmim boost capacitor, middle node to VCM while holding, cascoded gate pull-down |
| Capacitor DAC half | `cells/cdac.spice` | 64/32/16/8/4/2/1 units of about 30 fF, no termination (typed out by `scripts/gen_cdac.tcl`) |
| Bottom-plate driver | `cells/dac_driver.spice` | PMOS to VREF, NMOS to VSS, long-channel VCM switch, break-before-make, one size parameter |
| Comparator | `cells/comparator.spice`, `layout/comparator.tcl` | StrongARM with PMOS input pair, SR latch, 5-bit complementary trim arrays, half-step unit, TEST T-switch; drawn in Magic, 14954 um2 |
| SAR logic | `rtl/sar_logic.sv` | Thermometer shift register, dir flip-flops, result latches |
| Top level | `cells/gyrtrimsar.spice` | Wiring of the blocks |

## 2. Ports

| Port | Direction | Description |
|---|---|---|
| AVDD, DVDD | supply | 1.08 to 1.32 V, analog and logic |
| VSS | ground | Common ground and substrate |
| VREF, VCM | input | 1.0 V and 0.5 V references |
| VINP, VINN | input | Differential input, 0 to 1 V each |
| CLK | input | 50 MHz conversion clock |
| START | input | Frames run back to back while high |
| RESET | input | Asynchronous assertion, synchronous release |
| TRIM[4:0] | input | Static comparator trim code |
| TEST | input | Shorts the comparator inputs together and to VCM, holds the bottom plates at VCM and stops sampling |
| CODE[7:0] | output | Offset-binary result, 255 at +1 V |
| DONE | output | High for one clock after each CODE load |

## 3. Getting started

Two commands cover normal use. Both need the tools of section 6.

| Command | What it does | Cost |
|---|---|---|
| `make convert` | Draws the comparator, runs the tester's trim search and converts the eight DC inputs at tt, then prints each code beside its ideal and one verdict line | about 40 minutes of one core |
| `make test` | Everything that CI runs, ending with `signoff run` on both configurations and the CPU total | 409.9 CPU-minutes and 70.6 minutes on 8 cores in the clean-clone CI run of commit 2672e20 (2026-12-25), most of it in bench trim |

`make convert` prints its progress once a minute. A run that fails keeps
the last good one in `build/convert/last` and leaves its own in
`build/convert/failed`.

## 4. Integration

### 4.1 Frame timing

A frame is ten clocks of CLK. Clock k of a frame begins at its rising edge
k. The table below gives the frame as the SAR logic runs it, with START held
high so that frames follow each other without a gap.

| Clock | Rising edge | Falling edge |
|---|---|---|
| 0 | START is registered, the frame begins and the switches start sampling | |
| 1 | | |
| 2 | Sampling ends, the inputs are held | Decision D7 |
| 3 to 9 | Capacitor 9 - k moves by the previous decision | Decisions D6 to D0 |
| 10 (clock 0 of the next frame) | CODE is loaded and DONE rises | |
| 11 (clock 1 of the next frame) | DONE falls | |

The sampling window is therefore the two clocks from rising edge 0 to
rising edge 2, 40 ns less the switch's own turn-off, about 38 ns. CODE
changes in the high half of the clock in which DONE rises and then holds
for the whole frame, so CODE is read at any time while DONE is high or on
the falling edge of DONE. DONE rises after every frame, whether or not the
code changed. A frame starts at the first rising edge at which START is
high; with START low the converter idles after the frame in progress.

### 4.2 Reset

RESET asserts asynchronously and idles the converter: sampling stops, every
bottom plate is held at VCM, the comparator is held in reset and CODE and
DONE are cleared. RESET is released synchronously, so it must fall away from
a rising edge of CLK, from logic clocked by CLK. The first rising edge after
the release ends the reset, and the next rising edge with START high begins
the first frame, so the first DONE comes 11 to 12 clocks after RESET falls.
The code of the first frame after power-up should be discarded, because
the comparator's latch starts from an unknown state.

### 4.3 Trim pins

TRIM[4:0] and TEST are static. They may change only while RESET is high,
or during clock 0 of a frame (the clock in which DONE is high), which leaves
two clocks before the first decision of that frame. A code written at any
other time corrupts the frame in progress.

### 4.4 Production trim sequence

The trim is made once, at 27 C with AVDD and DVDD at 1.2 V, VREF and VCM
applied and CLK running at 50 MHz. The tester follows the sequence below
pin by pin. `tester/tester.tcl` is the same search in Tcl.

1. Hold RESET high, set TRIM[4:0] to 00000 and TEST high, then release
   RESET and set START high.
2. Wait for one DONE pulse. That frame lets the top plates settle at VCM
   through the TEST short; its code is discarded.
3. For each bit from TRIM[4] down to TRIM[0], while DONE is high: set that
   bit to 1, keeping the bits already decided. At the next DONE, read
   CODE[7:1], the seven decisions D7 to D1 of that test frame. Keep the bit
   at 1 when four or more of the seven are 1, else clear it.
4. Write the final TRIM code to the device's trim storage and to the run
   file, set TEST low while DONE is high, and discard the next frame.

The tester refuses a code outside 0 to 31, writes its run file only once
the search has finished (each step goes to a partial file while it runs)
and never writes over an existing run file.

### 4.5 Inputs and references

The input was characterised through 1 kohm (rsource) on each of VINP and
VINN, and VREF and VCM through 20 ohm (rref). Each input must settle to
0.1 LSB into 3.84 pF plus the top-plate parasitic within the 38 ns window,
so a source of more than about 1 kohm needs a buffer. VREF and VCM are
loaded by the bottom plates switching at each rising edge of clocks 3 to 9
and must settle within 7.5 ns through their own impedance; they need
on-chip decoupling near the macro.

## 5. Results

The table below gives each row of the specification with its figure and
the runs that made it. Rows of the comparator come from its extraction; the
whole-circuit rows simulate the extracted comparator with every other block
from its schematic. The figures come from `signoff sim` runs of one bench at
one corner while the release was built (a nominal sample unless samples are
named), from `signoff run signoff/comparator.toml` for the decision time,
and, for the trim rows, from the 90 trim runs of the clean-clone CI run of
`make test` of commit 2672e20 on 2026-12-25. Each CI run writes its whole table to
`build/signoff/gyrtrimsar/spec/table.md`.

| Row | Limit | Figure | Runs |
|---|---|---|---|
| offset_after_trim | within ±3.9 mV | -3.27 to +1.33 mV over 90 runs (worst ff_hot, 125 C, sample 1) | trim: tt, ss_cold, ff_hot at -40, 27 and 125 C, ten samples each (CI run) |
| offset_after_trim_stretch (stretch) | within ±2.5 mV | -3.27 mV, missed in one run | as above |
| trim_span | at least 24 mV | 15.02 mV at ss_cold, -40 C; 18.62 mV at ss_cold, 27 C; 21.27 mV at tt, -40 C; 24.20 mV or more elsewhere | as above; not met, listed |
| trim_cover | at least 0 mV | 11.43 mV at worst (ss_cold, -40 C) | as above |
| decision_time | at most 6 ns | 5.63 ns (ss_cold), 2.43 ns (tt), 1.58 ns (ff_hot) | decision, comparator configuration |
| dc_inputs_tt | at most 1 LSB | 1 LSB (inputs 1 and 254 read 0 and 255) | adc at tt |
| dc_inputs | at most 1 LSB | 1 LSB at tt, ss_cold and ff_hot | adc at each corner |
| power | at most 150 uW | 74.5 uW | adc at tt |
| logic_bench | 0 failures | 0 | logic (RTL and gate netlist) |
| reset_test | 0 unknown outputs | 0 | logic (RTL and gate netlist) |
| model_agreement, dnl, inl, sndr_stretch | | not built (no model) | |
| slack_slow, slack_fast, route_violations | | not built (no flow) | |

The comparator configuration (`signoff/comparator.toml`) gave SIGNOFF PASS
while it was built: DRC zero, LVS match, the decision time met at every
corner on the extraction, and the planted layout fault caught by LVS. The
drawn comparator is 14954 um2. The rule script measured an N+ area at most
3.46 um from a substrate tie (LU.b allows 20 um) and no wide-metal spacing
under its rule.

The design benches of the blocks gave the figures below, from `signoff sim`
at each corner on the schematics of the switch, array and drivers, with the
comparator on the plates. Charge injection, settling at ss_cold and the
offset sigma miss their budgets and are listed.

| Figure | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Sampling settling, full-scale step, differential | 0.1 LSB | 0.053 LSB | 0.167 LSB | 0.032 LSB |
| Charge injection, differential | 0.05 LSB | 0.190 LSB | 0.096 LSB | 0.305 LSB |
| Kickback of the first decision | | 0.034 LSB | 0.024 LSB | 0.002 LSB |
| Largest on-resistance, 0 to 1 V | 200 ohm | 137 ohm | 191 ohm | 133 ohm |
| Largest voltage across a device terminal pair | 1.5 V | 1.30 V | 1.18 V | 1.47 V |
| Hold leakage over 150 ns | 0.1 LSB | 0.0001 LSB | below 0.0001 LSB | 0.030 LSB |
| Whole top plate, extracted comparator | 30 ± 9 fF | 43.0 to 46.6 fF over the corners | | |
| MSB bottom-plate time constant | 1.1 ns | 0.32 ns | 0.45 ns | 0.25 ns |
| MSB bottom-plate error at 7.5 ns | 0.07 LSB | 0.0001 LSB | 0.0001 LSB | 0.007 LSB |
| Untrimmed comparator offset sigma, twenty samples, extracted (bench offset, `make offset-sigma`) | 1.6 mV | 1.728 mV | | |

The CPU time of each bench run, from the `cpu_s` figure that each prints, is
given below. These are the only CPU figures of this release.

| Bench | CPU a run | Runs in make test |
|---|---|---|
| trim (extracted comparator) | 153 to 207 s; the mean of each corner and temperature 171 to 193 s (CI run of 2672e20) | 90 |
| adc | 1605 s at tt, 1640 s at ss_cold, 1403 s at ff_hot (CI run of 2672e20) | 3 |
| tester_check (make test-tester) | 591 s (CI run of 2672e20) | 1 |

Rows and parts that are not met or not built yet are listed in
`signoff/pending`, which `make test` prints in full.

## 6. Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, Yosys with
read_slang, Icarus Verilog, Magic, KLayout's Python module (`$PYTHON_EXE`),
tclsh with tcllib, and `signoff`, the sign-off command that judges every row.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, which is the state of
this release for `signoff/gyrtrimsar.toml`.

The make targets are listed below.

| Command | Action |
|---|---|
| `make test` | Builds the logic netlist, the generated array and the comparator's layout, runs the project's own tests and the rule script, then `signoff run` on each configuration in `signoff/`, and prints the CPU total |
| `make convert` | Trim search and the eight DC inputs at tt, with progress and a verdict |
| `make logic` | Synthesises `rtl/sar_logic.sv` and writes its transistor-level netlist to `build/logic` |
| `make layout` | Draws the comparator into `build/layout` |
| `make rules` | Measures LU.b and the wide-metal spacing of the drawn comparator, and runs the script's own tests |
| `make test-tester` | Tester cases on the comparator alone at tt |
| `make adc-sweep` | Bench adc over twelve other inputs and five mismatch samples, outside CI, into `doc/adc_sweep.rst` |
| `make crossings` | The shortest analog benches at the corner crossings, outside CI (`doc/crossings.rst`) |
| `make offset-sigma` | Untrimmed offset of the extracted comparator on twenty mismatch samples at tt, outside CI (`doc/offset_sigma.rst`) |

`.ci/run` installs what the build uses and calls `make test`.

## 7. Documents

`doc/design_review.rst` holds the design review tables,
`doc/design_notes.rst` the failures met while building with their causes and
fixes, `doc/crossings.rst` the runs at the corner crossings,
`doc/adc_sweep.rst` the recorded sweep of bench adc, `doc/offset_sigma.rst`
the twenty-sample run of the untrimmed offset, and
`doc/comparator_layout.png` the drawn comparator.
