* adc_fixture.sp   Whole-converter fixture for the adc bench
*
* Included after the corner header, the cell netlist and the top-level wiring.
* The Tcl bench sets the sources through alter, by 100 ps ramps while a
* transient runs.

*-------------------------------------------------------------------------------
* Supplies and references
*-------------------------------------------------------------------------------
* Piecewise-linear, so that each transient of the bench can ramp them up
* from zero
vavdd    avdd     0        pwl(0 {vdd})
vdvdd    dvdd     0        pwl(0 {dvdd})
vbench   vbench   0        pwl(0 {dvdd})
vvref    vref_a   0        pwl(0 {vref})
rvref    vref_a   vref     {rref}
vvcm     vcm_a    0        pwl(0 {vcm})
rvcm     vcm_a    vcm      {rref}

* Route and pin of each reference, about 1 mm of wide metal (estimate).
* Behind rref alone these nodes carry only the junctions of the drivers, a
* time constant under 1 ps, and runs at ss_cold stopped with 'timestep too
* small' at vref.
cpinref  vref     0        200f
cpincm   vcm      0        200f

*-------------------------------------------------------------------------------
* Inputs through the source impedance
*-------------------------------------------------------------------------------
* The trim search runs with VINP at 1 V and VINN at 0 V. If test mode still
* sampled the pins, its votes would follow the input and the code found would
* sit at an end of the range.
vinp     vinp_a   0        pwl(0 {vcm + 0.5} 1n {vcm + 0.5})
vinn     vinn_a   0        pwl(0 {vcm - 0.5} 1n {vcm - 0.5})
rinp     vinp_a   vinp     {rsource}
rinn     vinn_a   vinn     {rsource}

* Route from the source to each input pin, about 500 um (estimate). Behind
* rsource alone a pin near 0 V carries only the switch junctions, and a
* test-mode search with mismatch stopped with 'timestep too small' at vinn.
cpinp    vinp     0        100f
cpinn    vinn     0        100f

*-------------------------------------------------------------------------------
* Clock and control through kit buffers
*-------------------------------------------------------------------------------
* clk rises at 10 ns and every 20 ns after; reset falls at 25 ns
vclk     clk_a    0        pulse(0 {dvdd} 10n 100p 100p 9.9n 20n)
vreset   reset_a  0        pwl(0 {dvdd} 25n {dvdd} 25.1n 0)
vstart   start_a  0        pwl(0 {dvdd})
* The bench moves test and trim by 100 ps ramps while a transient runs.
vtest    test_a   0        pwl(0 0)
vtrim4   trim4_a  0        pwl(0 {dvdd})
vtrim3   trim3_a  0        pwl(0 0)
vtrim2   trim2_a  0        pwl(0 0)
vtrim1   trim1_a  0        pwl(0 0)
vtrim0   trim0_a  0        pwl(0 0)
xbclk    clk      clk_a    vbench 0 sg13g2_buf_1
xbreset  reset    reset_a  vbench 0 sg13g2_buf_1
xbstart  start    start_a  vbench 0 sg13g2_buf_1
xbtest   test     test_a   vbench 0 sg13g2_buf_1
xbtrim4  trim4    trim4_a  vbench 0 sg13g2_buf_1
xbtrim3  trim3    trim3_a  vbench 0 sg13g2_buf_1
xbtrim2  trim2    trim2_a  vbench 0 sg13g2_buf_1
xbtrim1  trim1    trim1_a  vbench 0 sg13g2_buf_1
xbtrim0  trim0    trim0_a  vbench 0 sg13g2_buf_1

*-------------------------------------------------------------------------------
* Converter
*-------------------------------------------------------------------------------
xadc     vinp vinn vref vcm clk start reset trim4 trim3 trim2 trim1 trim0 test
+        code7 code6 code5 code4 code3 code2 code1 code0 done avdd dvdd 0 gyrtrimsar

* output pins, 100 um of route each (estimate, 0.1 fF/um)
ccode7   code7    0        10f
ccode6   code6    0        10f
ccode5   code5    0        10f
ccode4   code4    0        10f
ccode3   code3    0        10f
ccode2   code2    0        10f
ccode1   code1    0        10f
ccode0   code0    0        10f
cdone    done     0        10f
