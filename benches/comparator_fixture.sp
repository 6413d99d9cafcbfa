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

*-------------------------------------------------------------------------------
* Differential input about vcm
*-------------------------------------------------------------------------------
* vid splits evenly over vdp and vdn; vnoise carries the seeded vote noise.
vincm    incm     0        dc {vcm}
vdp      inp_a    incm     dc 0
vnoise   inp_b    inp_a    pwl(0 0 1n 0)
vdn      incm     inn_a    dc 0
rinp     inp_b    inp      {rsource}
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
vtest    test_a   0        dc 0
xbtest   test     test_a   vbench 0 sg13g2_buf_1
vtrim4   trim4_a  0        dc {dvdd}
vtrim3   trim3_a  0        dc 0
vtrim2   trim2_a  0        dc 0
vtrim1   trim1_a  0        dc 0
vtrim0   trim0_a  0        dc 0
xbtrim4  trim4    trim4_a  vbench 0 sg13g2_buf_1
xbtrim3  trim3    trim3_a  vbench 0 sg13g2_buf_1
xbtrim2  trim2    trim2_a  vbench 0 sg13g2_buf_1
xbtrim1  trim1    trim1_a  vbench 0 sg13g2_buf_1
xbtrim0  trim0    trim0_a  vbench 0 sg13g2_buf_1

*-------------------------------------------------------------------------------
* Comparator and its next stage
*-------------------------------------------------------------------------------
xdut     inp inn clk trim4 trim3 trim2 trim1 trim0 test outp outn avdd 0 vcm comparator

* one logic input on each output, plus 3 fF of wire (estimate, 30 um of Metal2)
xloadp   outp_b   outp     dvdd 0 sg13g2_inv_1
xloadn   outn_b   outn     dvdd 0 sg13g2_inv_1
cwirep   outp     0        3f
cwiren   outn     0        3f
