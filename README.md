# gyrtrimsar

gyrtrimsar is an 8-bit differential SAR ADC hard macro on IHP SG13G2 sg13_lv
devices, for on-die voltage and thermal telemetry. It converts a ±1.0 V
differential input at 5 MS/s from a 50 MHz clock, with VREF = 1.0 V and
VCM = 0.5 V supplied from outside. One LSB is 7.8125 mV. The comparator offset
is trimmed once at 27 C and 1.2 V by a 5-bit capacitive array on the
comparator's integrating nodes, and must then stay within ±3.9 mV (half an
LSB) from -40 to 125 C and over 1.08 to 1.32 V.

This release is a first cut on schematics. Every analog block is transistors,
the SAR logic is synthesised onto sg13g2_stdcell and simulated as the kit's
transistor netlists, and nothing is drawn yet.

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
| Comparator | `cells/comparator.spice` | StrongARM with PMOS input pair, SR latch, 5-bit complementary trim arrays, half-step unit, T-arranged TEST short |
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
| TEST | input | Shorts the comparator inputs to VCM, holds the bottom plates at VCM and stops sampling |
| CODE[7:0] | output | Offset-binary result, 255 at +1 V |
| DONE | output | High for one clock after each CODE load |

## 3. Trim

The tester sets TEST, waits one frame for the top plates to settle at VCM,
and searches TRIM[4:0] from the top bit down. Each step is one test frame,
whose decisions D7 to D1 are seven votes on the sign of the comparator's
offset. The code is written to a run file, and a missing or garbled run file
is rejected. The search is `tester/tester.tcl`.

## 4. Results

The table below gives each row of the specification with the run that made
its figure. Every figure comes from the schematic (no layout is drawn) and
from the bench named, run at the corners given.

| Row | Limit | Figure | Corners | Bench |
|---|---|---|---|---|
| offset_after_trim | within ±3.9 mV | -1.98 to +1.88 mV | tt, ss_cold, ff_hot at -40, 27 and 125 C, 10 samples each | trim |
| offset_after_trim_stretch (stretch) | within ±2.5 mV | -1.98 to +1.88 mV | as above | trim |
| trim_span | at least 24 mV | 25.10 mV (ss_cold, -40 C) | as above | trim |
| trim_cover | at least 0 mV | 23.84 mV (ss_cold, -40 C) | as above | trim |
| decision_time | at most 6 ns | 4.91 ns (ss_cold), 2.27 ns (tt), 1.49 ns (ff_hot) | tt, ss_cold, ff_hot | decision |
| dc_inputs_tt | at most 1 LSB | 0 LSB | tt | adc |
| dc_inputs | at most 1 LSB | 0 LSB at each corner | tt, ss_cold, ff_hot | adc |
| power | at most 150 uW | 64.6 uW | tt | adc |
| logic_bench | 0 failures | 0 | RTL and gate netlist | logic |
| reset_test | 0 unknown outputs | 0 | RTL and gate netlist | logic |
| model_agreement, dnl, inl, sndr_stretch | | not built (no model) | | |
| slack_slow, slack_fast, route_violations | | not built (no flow) | | |

The figures come from `signoff run` in `make test`, run by `.ci/run` in a
clean clone on 2026-12-25, every one on the schematic: the trim bench at all
three corners, three temperatures and ten samples, and the decision and adc
benches at each corner. Earlier `signoff sim` runs of the same benches gave
the same figures. The whole-circuit run took 1542 s of CPU at tt, 1610 s at
ss_cold and 1395 s at ff_hot in that run, and the whole of CI took 62
minutes on 8 cores.

The design bench of the sampling switch (`benches/sampling.sp`, run by
`signoff sim` at each corner) gave the figures below. The stress exceeds the
1.5 V that the design allows at every corner, and the error after opening at
ff_hot exceeds the 0.05 LSB allowed for charge injection and kickback. Both
are open items, although bench adc reads every input exactly at ff_hot.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settling error at the end of the window, differential | 0.039 LSB | 0.127 LSB | 0.026 LSB |
| Largest on-resistance, 0 to 1 V | 102 ohm | 143 ohm | 98 ohm |
| Hold leakage over 150 ns, inputs 1 and 254 | below 0.001 LSB | below 0.001 LSB | 0.042 LSB |
| Error 5 ns after the switch opens, with charge injection | 0.17 LSB | 0.015 LSB | 0.95 LSB |
| Largest voltage across a device terminal pair | 1.56 V | 1.53 V | 1.60 V |

Rows and parts that are not met or not built yet are listed in
`signoff/pending`, which `make test` prints in full.

## 5. Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, Yosys with
read_slang, Icarus Verilog, tclsh with tcllib, and `signoff`, the sign-off
command that judges every row. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, which is the state of this release.

| Command | Action |
|---|---|
| `make test` | Builds the logic netlist and the generated array, runs the project's own tests and `signoff run` on each configuration in `signoff/` |
| `make convert` | Runs the tester and converts the eight DC inputs at tt, printing each code beside its ideal |
| `make logic` | Synthesises `rtl/sar_logic.sv` and writes its transistor-level netlist to `build/logic` |
| `make test-tester` | Tester cases on the comparator alone at tt |

`.ci/run` installs what the build uses and calls `make test`.

## 6. Documents

`doc/design_review.rst` holds the design review table and
`doc/design_notes.rst` the failures met while building, with their causes
and fixes.
