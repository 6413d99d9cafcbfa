# gyrtrimsar

gyrtrimsar is an 8-bit differential SAR ADC hard macro on IHP SG13G2 sg13_lv
devices, for on-die voltage and thermal telemetry. It converts a ±1.0 V
differential input at 5 MS/s from a 50 MHz clock, with VREF = 1.0 V and
VCM = 0.5 V supplied from outside. One LSB is 7.8125 mV. The comparator offset
is trimmed once at 27 C and 1.2 V by a 5-bit capacitive array on the
comparator's integrating nodes, and must then stay within ±3.9 mV (half an
LSB) from -40 to 125 C and over 1.08 to 1.32 V.

The comparator with its trim array and TEST short is drawn in Magic
(`layout/comparator.tcl`) and signed off on its own: DRC, LVS and the
decision time on its extraction. Every bench of the converter simulates that
extraction. The other analog blocks are transistor schematics, and the SAR
logic is synthesised onto sg13g2_stdcell and simulated as the kit's
transistor netlists. A real-number SystemVerilog model of the converter,
which runs under Verilator and Icarus Verilog, takes its parameters from
block runs at each corner and gives the linearity rows. The SAR logic also
goes through the kit's stock OpenROAD flow. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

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
| Comparator | `cells/comparator.spice`, `layout/comparator.tcl` | StrongARM with PMOS input pair, SR latch, 5-bit complementary trim arrays, half-step unit, TEST T-switch; drawn in Magic, 10691 um2 |
| SAR logic | `rtl/sar_logic.sv`, `flow/` | Thermometer shift register, dir flip-flops, result latches; OpenROAD flow settings and constraints |
| Top level | `cells/gyrtrimsar.spice` | Wiring of the blocks |
| Model | `model/gyrtrimsar_model.sv` | Real-number model of the sampling, array and comparator around `rtl/sar_logic.sv` |

Pins, frame timing, reset, the trim pins, the production trim sequence and
the loading of the inputs and references are given in sections 2 to 5 of the
datasheet.

## 2. Getting started

Two commands cover normal use. Both need the tools of section 4.

| Command | What it does | Cost |
|---|---|---|
| `make convert` | Draws the comparator, runs the tester's trim search and converts the eight DC inputs at tt, then prints each code beside its ideal, the model's largest difference from the transistors and one verdict line | about 25 minutes on two cores |
| `make test` | Everything that CI runs, ending with `signoff run` on both configurations and the CPU total | 702.1 CPU-minutes and 105.5 minutes on 8 cores (CI run of 0ffb3e4, whose first 25 minutes shared the machine with another CI run) |

`make convert` prints its progress once a minute. A run that fails keeps
the last good one in `build/convert/last` and leaves its own in
`build/convert/failed`.

## 3. Results

Every row of the specification is given in section 6 of the datasheet with
its limit, figure, margin, source and the run that made it. The summary
below comes from the clean-clone CI run of 6434d02 (`make test`,
2026-12-27), whose whole table is written to
`build/signoff/gyrtrimsar/spec/table.md`. One of its 90 trim runs stalled
in the simulator and gave no figure, so the trim rows give the other 89
and are listed as pending. The first drawn comparator
drew 74.5 uW (CI run of 68b2d50); the compact comparator draws more, because
its bias reference carries about three times the current.

| Row | Limit | Figure | Source |
|---|---|---|---|
| Offset after trim, 27 C code held, -40 to 125 C, each corner at its own supply | ±3.9 mV | -1.92 to +1.64 mV in 89 of 90 runs (pending) | extracted layout |
| Offset after trim, stretch, as above, met on the ten samples run and missed on other samples | ±2.5 mV | -1.92 to +1.64 mV in 89 of 90 runs | extracted layout |
| Trim range, each side of code 16 | ≥ 24 mV | 27.30 mV in 89 of 90 runs (pending) | extracted layout |
| Trim cover of the untrimmed offset | ≥ 0 mV | 26.13 mV in 89 of 90 runs (pending) | extracted layout |
| Decision time, 0.5 mV overdrive, converter load, rising output of each side | ≤ 6 ns | 5.663 ns | extracted layout |
| Eight DC inputs after trim, tt | ≤ 1 LSB | 1 LSB | extracted comparator, other blocks schematic |
| Eight DC inputs after trim | ≤ 1 LSB | 1 LSB | extracted comparator, other blocks schematic |
| Power from AVDD, DVDD, VREF, VCM | ≤ 150 uW | 105.8 uW | extracted comparator, other blocks schematic |
| Model against transistors | ≤ 1 code | 1 code | model and transistors |
| DNL, largest | ≤ 0.5 LSB | 0.130 LSB | model |
| INL, largest, endpoint | ≤ 0.75 LSB | 0.165 LSB | model |
| SNDR near Nyquist, stretch | ≥ 48 dB | 49.28 dB | model |
| Logic bench failures | 0 | 0 | model and logic |
| Unknown outputs after reset | 0 | 0 | logic |
| Worst slack, slow Liberty | ≥ 0 ns | 0.0061 ns | routed logic |
| Worst slack, fast Liberty | ≥ 0 ns | 0.0212 ns | routed logic |
| Routing violations | 0 | 0 | routed logic |

Rows and parts that are not met or not built yet are listed in
`signoff/pending`, which `make test` prints in full.

The CPU time of each bench run, from the `cpu_s` figure that each prints in
the same CI run, is given below against the budget of the plan (180
CPU-minutes for the whole of make test).

| Bench | CPU a run | Runs in make test | Budget a run |
|---|---|---|---|
| trim | 225 to 354 s, mean 292 s, over 89 runs; one stalled | 90 | 60 s |
| adc | 1941 s at tt, 2051 s at ss_cold, 1894 s at ff_hot, both sessions and the model's runs | 3 | 12 min |
| model | 51.7 to 59.0 s at tt, 88.1 to 111.1 s at ss_cold and ff_hot | 30, and 30 more for the planted array fault | 30 s |
| decision | 513 s at tt, 522 s at ss_cold, 524 s at ff_hot | 3, 3 in the comparator configuration and 3 for the planted tail fault | |
| flow | 64 s | 1 | |

## 4. Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, Yosys with
read_slang, Icarus Verilog, Verilator, OpenROAD with the OpenROAD flow
scripts under `FLOW_HOME`, Magic, KLayout's Python module (`$PYTHON_EXE`),
tclsh with tcllib, and `signoff`, the sign-off command that judges every
row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, which is the state
of this release for `signoff/gyrtrimsar.toml`. The datasheet's plots
(`make plots`) also need gnuplot, which CI does not install.

The make targets are listed below.

| Command | Action |
|---|---|
| `make test` | Builds the logic netlist, the model, the generated array and the comparator's layout, runs the project's own tests and the rule script, then `signoff run` on each configuration in `signoff/`, and prints the CPU total |
| `make convert` | Trim search and the eight DC inputs at tt, with progress and a verdict |
| `make logic` | Synthesises `rtl/sar_logic.sv` and writes its transistor-level netlist to `build/logic` |
| `make model` | Builds the model under Icarus Verilog and Verilator into `build/model` |
| `make test-model` | Known-answer tests of the model and of its linearity and spectrum code |
| `make flow` | Stock OpenROAD flow of the SAR logic into `build/flow`, slow and fast Liberty |
| `make layout` | Draws the comparator into `build/layout` |
| `make rules` | Measures LU.b and the wide-metal spacing of the drawn comparator, and runs the script's own tests |
| `make test-tester` | Tester cases on the comparator alone at tt |
| `make adc-sweep` | Bench adc over twelve other inputs, nominal and ten mismatch samples, outside CI, into `doc/adc_sweep.rst` |
| `make model-sweep` | Long linearity ramps, long spectra and the offset after trim over temperature and supply on the model, outside CI, into `doc/model_sweep.rst` |
| `make crossings` | The shortest analog benches at the corner crossings, outside CI (`doc/crossings.rst`) |
| `make offset-sigma` | Untrimmed offset of the extracted comparator on twenty mismatch samples at tt, outside CI (`doc/offset_sigma.rst`) |
| `make plots` | The datasheet's curves from a whole `signoff run` in `build/signoff/gyrtrimsar` |

`.ci/run` installs what the build uses and calls `make test`.

## 5. Documents

`doc/datasheet.rst` is the datasheet. `doc/design_review.rst` holds the
design review tables, `doc/design_notes.rst` the failures met while building
with their causes and fixes, `doc/crossings.rst` the runs at the corner
crossings, `doc/adc_sweep.rst` the recorded sweep of bench adc,
`doc/model_sweep.rst` the recorded sweep of the model, and
`doc/offset_sigma.rst` the twenty-sample run of the untrimmed offset.
`doc/comparator_layout.png`, `doc/model_linearity.png` and
`doc/offset_temperature.png` are the datasheet's pictures.
