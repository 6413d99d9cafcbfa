* comparator_fixture.sp   Comparator-alone fixture for the trim benches
*
* Included after the corner header and the cell netlist. The Tcl benches
* drive it through alter: supplies, input sources, trim and test levels.

*-------------------------------------------------------------------------------
* Supplies and references
*-------------------------------------------------------------------------------
vavdd    avdd     0        dc {vdd}
vdvdd    dvdd     0        dc {dvdd}
vbench   vbench   0        dc {dvdd}
vvcm     vcm_src  0        dc {vcm}
rvcm     vcm_src  vcm      {rref}

* Route and pin of VCM, about 1 mm of wide metal (estimate). Behind rref the
* node carries only the junctions of the TEST short, and a run at ff_hot,
* 125 C stopped there with 'timestep too small'.
cpincm   vcm      0        200f

*-------------------------------------------------------------------------------
* Differential input about vcm
*-------------------------------------------------------------------------------
* The rig splits each differential value, vote noise included, evenly over
* vdp and vdn, and moves them and the static pins by 100 ps ramps.
vincm    incm     0        dc {vcm}
vdp      inp_a    incm     pwl(0 0)
vdn      incm     inn_a    pwl(0 0)
rinp     inp_a    inp      {rsource}
rinn     inn_a    inn      {rsource}

* top plates: half array of 127 units of 30 fF as one MIM each
xtopp    inp      0        cap_cmim w=50.6u l=50.6u
xtopn    inn      0        cap_cmim w=50.6u l=50.6u

*-------------------------------------------------------------------------------
* Clock and static inputs through kit buffers
*-------------------------------------------------------------------------------
* clk starts high (reset) and falls at 10 ns, then every 20 ns
vclk     clk_a    0        pulse({dvdd} 0 10n 100p 100p 10n 20n)
xbclk    clk      clk_a    vbench 0 sg13g2_buf_1
vtest    test_a   0        pwl(0 0)
xbtest   test     test_a   vbench 0 sg13g2_buf_1
vtrim4   trim4_a  0        pwl(0 {dvdd})
vtrim3   trim3_a  0        pwl(0 0)
vtrim2   trim2_a  0        pwl(0 0)
vtrim1   trim1_a  0        pwl(0 0)
vtrim0   trim0_a  0        pwl(0 0)
xbtrim4  trim4    trim4_a  vbench 0 sg13g2_buf_1
xbtrim3  trim3    trim3_a  vbench 0 sg13g2_buf_1
xbtrim2  trim2    trim2_a  vbench 0 sg13g2_buf_1
xbtrim1  trim1    trim1_a  vbench 0 sg13g2_buf_1
xbtrim0  trim0    trim0_a  vbench 0 sg13g2_buf_1

*-------------------------------------------------------------------------------
* Comparator and its next stage
*-------------------------------------------------------------------------------
xdut     inp inn clk trim4 trim3 trim2 trim1 trim0 test outp outn avdd 0 vcm comparator

* Converter load on each output. outp is decision, whose next stage is the
* A1 pins of the seven dir muxes and the D pin of the code-0 latch. Eight
* inverter inputs stand in for them. The full cells gave the same trip
* points and half step to 0.1 uV in bench trim (tt, 27 C, sample 1) for
* 1.5 times the CPU. outn is decision_n, one inverter as in the converter.
* Both get 4 fF of route, 40 um of Metal2 as in the top level.
xloadp0  outp_b0  outp     dvdd 0 sg13g2_inv_1
xloadp1  outp_b1  outp     dvdd 0 sg13g2_inv_1
xloadp2  outp_b2  outp     dvdd 0 sg13g2_inv_1
xloadp3  outp_b3  outp     dvdd 0 sg13g2_inv_1
xloadp4  outp_b4  outp     dvdd 0 sg13g2_inv_1
xloadp5  outp_b5  outp     dvdd 0 sg13g2_inv_1
xloadp6  outp_b6  outp     dvdd 0 sg13g2_inv_1
xloadp7  outp_b7  outp     dvdd 0 sg13g2_inv_1
xloadn   outn_b   outn     dvdd 0 sg13g2_inv_1
cwirep   outp     0        4f
cwiren   outn     0        4f
