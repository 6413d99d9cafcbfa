* ==============================================================================
* comparator.spice   StrongARM comparator with capacitive offset trim
* ==============================================================================

.subckt comparator inp inn clk trim4 trim3 trim2 trim1 trim0 test outp outn avdd vss vcm

* ------------------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------------------

* The reference current is set by rppd, not by the pair, so the tail stays in
* its limit at ff_hot and the trim strength follows n kT/q.
xmbias  pbias pbias avdd  avdd sg13_lv_pmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ 1/24 of the tail, long for matching
xrbias  pbias vss   vss        rppd         w=0.5u l=6.5u  b=9                                   $ 65 um in ten segments, 17 uA at tt
xcbias1 pbias avdd  cap_cmim w=10u l=10u                                                         $ holds pbias against the tail's gate kick
xcbias2 pbias avdd  cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* Clock and control buffers
* ------------------------------------------------------------------------------

* clkb drives the eleven far-plate NAND gates; clkd, which drives the tail
* switch and four reset devices, follows it through three more inverters, so
* the plates are released before the tail turns on. clkd carries about 35 fF
* of wiring.
xmck1n  clkb  clk   vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmck1p  clkb  clk   avdd  avdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmck3n  cdel1 clkb  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmck3p  cdel1 clkb  avdd  avdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmck4n  cdel2 cdel1 vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmck4p  cdel2 cdel1 avdd  avdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmck2n  clkd  cdel2 vss   vss  sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmck2p  clkd  cdel2 avdd  avdd sg13_lv_pmos w=6u   l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

xmts1n  testb test  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmts1p  testb test  avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmts2n  testd testb vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmts2p  testd testb avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Far-plate gates. Each bit has one inverter and two NAND gates with clkb:
* gp = NOT trim OR reset for the inp side, gn = trim OR reset for the inn
* side, so every plate is held at vss while clk is high and the off ones are
* released together when clkb rises. Each gate line carries 31 to 48 fF of
* wiring, so every NAND pulls down through 2.4 um devices; 0.6 um ones
* released bits 0 to 3 late and made the centre step 1.6 times the mean.
xmt0in  tb0   trim0 vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt0ip  tb0   trim0 avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmg0pa  gp0   trim0 xgp0  vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg0pb  xgp0  clkb  vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg0pc  gp0   trim0 avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg0pd  gp0   clkb  avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg0na  gn0   tb0   xgn0  vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg0nb  xgn0  clkb  vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg0nc  gn0   tb0   avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg0nd  gn0   clkb  avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmt1in  tb1   trim1 vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt1ip  tb1   trim1 avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmg1pa  gp1   trim1 xgp1  vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg1pb  xgp1  clkb  vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg1pc  gp1   trim1 avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg1pd  gp1   clkb  avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg1na  gn1   tb1   xgn1  vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg1nb  xgn1  clkb  vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg1nc  gn1   tb1   avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg1nd  gn1   clkb  avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmt2in  tb2   trim2 vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt2ip  tb2   trim2 avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmg2pa  gp2   trim2 xgp2  vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg2pb  xgp2  clkb  vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg2pc  gp2   trim2 avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg2pd  gp2   clkb  avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg2na  gn2   tb2   xgn2  vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg2nb  xgn2  clkb  vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg2nc  gn2   tb2   avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg2nd  gn2   clkb  avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmt3in  tb3   trim3 vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt3ip  tb3   trim3 avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmg3pa  gp3   trim3 xgp3  vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg3pb  xgp3  clkb  vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg3pc  gp3   trim3 avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg3pd  gp3   clkb  avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg3na  gn3   tb3   xgn3  vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg3nb  xgn3  clkb  vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg3nc  gn3   tb3   avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg3nd  gn3   clkb  avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmt4in  tb4   trim4 vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt4ip  tb4   trim4 avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmg4pa  gp4   trim4 xgp4  vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg4pb  xgp4  clkb  vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg4pc  gp4   trim4 avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg4pd  gp4   clkb  avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg4na  gn4   tb4   xgn4  vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg4nb  xgn4  clkb  vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmg4nc  gn4   tb4   avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg4nd  gn4   clkb  avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmghna   gh     testb xgh   vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmghnb   xgh    clkb  vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmghpc   gh     testb avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmghpd   gh     clkb  avdd  avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ------------------------------------------------------------------------------
* Input short
* ------------------------------------------------------------------------------

* T-switch: inp, xmshp, tmid, xmshn, inn. Each series device is 4.0 kohm at
* tt and 6.1 kohm at ss with TEST high, plates at 0.5 V, 27 C and 1.2 V, where
* test mode runs. At ss_cold it is 61 kohm. Each adds a 1 um drain to its
* plate.
* tmid sits at vcm in both states. With TEST low xmshm holds it there, so an
* off series device sees only its plate's distance from vcm. With TEST high
* sampling has stopped and the plates float, so xmshc keeps a path from the
* shorted plates to vcm and sets their common mode within the tester's frame.
xmshp   inp   testd tmid  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmshn   inn   testd tmid  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmshm   tmid  testb vcm   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmshc   tmid  testd vcm   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* tail
* The tail carries 24 times a 17 uA reference. Three times 5.8 uA cut the
* decision at ss_cold on the extraction (design notes, compact drawing). The source runs
* in triode while the pair integrates, so the trim step follows AVDD (design
* notes, supply term of the step).
xmcs    tail  pbias avdd  avdd sg13_lv_pmos w=48u  l=1u    ng=24 as=10.88p ad=9.12p ps=70.88u pd=57.12u $ 24x the reference
xmsw    com   clkd  tail  avdd sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* input pair, n-well on com
* Magic's extraction carries no well capacitance, so the com well's junction
* to the substrate is in no simulation. A 20 fF estimate on com moved the
* decision at ss_cold from 2.76 to 2.85 ns on this schematic.
* WL = 5.2 um2 gives 1.4 mV of pair sigma at 2.2 mV um a device, leaving room
* for the latch within the 1.6 mV target. The length doubles the minimum to
* cut the short-channel spread.
xminp   intp  inp   com   com  sg13_lv_pmos w=20u l=0.26u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xminn   intn  inn   com   com  sg13_lv_pmos w=20u l=0.26u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* cross-coupled pairs
* lengths above minimum for latch matching, the pair's gain covers the rest
xmlpp   latp  latn  intp  com  sg13_lv_pmos w=4u   l=0.2u  ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmlpn   latn  latp  intn  com  sg13_lv_pmos w=4u   l=0.2u  ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmlnp   latp  latn  vss   vss  sg13_lv_nmos w=2u   l=0.2u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlnn   latn  latp  vss   vss  sg13_lv_nmos w=2u   l=0.2u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset, minimum devices, 10 ns is ample
xmrip   intp  clkd  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrin   intn  clkd  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrlp   latp  clkd  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrln   latn  clkd  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Trim arrays
* ------------------------------------------------------------------------------

* A unit is two 1.7 x 1.7 um MIMs in series, about 2.3 fF, joined at their
* top plates, which carry the least capacitance to vss. Bit k is 2^k units
* whose far plates are joined, each unit with its own 0.3 um switch under its
* far MIM, given here as one switch of 2^k times 0.3 um. A switch for a whole
* plate left bit 0 with a plate's drain and tab for one unit, so the bits were
* not binary (design notes, shared far plates). The half-step unit and its
* held-off copy are copies of bit 0. Minimum MIMs in series leave the span
* short at ss_cold and single MIMs give twice the step that it needs (design
* notes, trim unit and switching); the side sets the step.
* An off bit's plate floats and rides up with its node; an on bit's plate is
* held at vss. Every plate is held at vss while the comparator resets (gate =
* bit OR reset, the NAND gates above) and the off ones are released by clkb
* rising, ahead of clkd, which turns the tail on.

* inn side: bit k is 2^k units on plate fnk, on when trim k is 1
xcn0ai  mn0a   intn  cap_cmim w=1.7u l=1.7u
xcn0af  mn0a   fn0   cap_cmim w=1.7u l=1.7u
xmsn0   fn0   gn0   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u $ 0.3 um a unit
xcn1ai  mn1a   intn  cap_cmim w=1.7u l=1.7u
xcn1af  mn1a   fn1   cap_cmim w=1.7u l=1.7u
xcn1bi  mn1b   intn  cap_cmim w=1.7u l=1.7u
xcn1bf  mn1b   fn1   cap_cmim w=1.7u l=1.7u
xmsn1   fn1   gn1   vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.102p ps=2.56u pd=1.28u $ 0.3 um a unit
xcn2ai  mn2a   intn  cap_cmim w=1.7u l=1.7u
xcn2af  mn2a   fn2   cap_cmim w=1.7u l=1.7u
xcn2bi  mn2b   intn  cap_cmim w=1.7u l=1.7u
xcn2bf  mn2b   fn2   cap_cmim w=1.7u l=1.7u
xcn2ci  mn2c   intn  cap_cmim w=1.7u l=1.7u
xcn2cf  mn2c   fn2   cap_cmim w=1.7u l=1.7u
xcn2di  mn2d   intn  cap_cmim w=1.7u l=1.7u
xcn2df  mn2d   fn2   cap_cmim w=1.7u l=1.7u
xmsn2   fn2   gn2   vss   vss  sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.204p ps=3.76u pd=1.88u $ 0.3 um a unit
xcn3ai  mn3a   intn  cap_cmim w=1.7u l=1.7u
xcn3af  mn3a   fn3   cap_cmim w=1.7u l=1.7u
xcn3bi  mn3b   intn  cap_cmim w=1.7u l=1.7u
xcn3bf  mn3b   fn3   cap_cmim w=1.7u l=1.7u
xcn3ci  mn3c   intn  cap_cmim w=1.7u l=1.7u
xcn3cf  mn3c   fn3   cap_cmim w=1.7u l=1.7u
xcn3di  mn3d   intn  cap_cmim w=1.7u l=1.7u
xcn3df  mn3d   fn3   cap_cmim w=1.7u l=1.7u
xcn3ei  mn3e   intn  cap_cmim w=1.7u l=1.7u
xcn3ef  mn3e   fn3   cap_cmim w=1.7u l=1.7u
xcn3fi  mn3f   intn  cap_cmim w=1.7u l=1.7u
xcn3ff  mn3f   fn3   cap_cmim w=1.7u l=1.7u
xcn3gi  mn3g   intn  cap_cmim w=1.7u l=1.7u
xcn3gf  mn3g   fn3   cap_cmim w=1.7u l=1.7u
xcn3hi  mn3h   intn  cap_cmim w=1.7u l=1.7u
xcn3hf  mn3h   fn3   cap_cmim w=1.7u l=1.7u
xmsn3   fn3   gn3   vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=6.16u pd=3.08u $ 0.3 um a unit
xcn4ai  mn4a   intn  cap_cmim w=1.7u l=1.7u
xcn4af  mn4a   fn4   cap_cmim w=1.7u l=1.7u
xcn4bi  mn4b   intn  cap_cmim w=1.7u l=1.7u
xcn4bf  mn4b   fn4   cap_cmim w=1.7u l=1.7u
xcn4ci  mn4c   intn  cap_cmim w=1.7u l=1.7u
xcn4cf  mn4c   fn4   cap_cmim w=1.7u l=1.7u
xcn4di  mn4d   intn  cap_cmim w=1.7u l=1.7u
xcn4df  mn4d   fn4   cap_cmim w=1.7u l=1.7u
xcn4ei  mn4e   intn  cap_cmim w=1.7u l=1.7u
xcn4ef  mn4e   fn4   cap_cmim w=1.7u l=1.7u
xcn4fi  mn4f   intn  cap_cmim w=1.7u l=1.7u
xcn4ff  mn4f   fn4   cap_cmim w=1.7u l=1.7u
xcn4gi  mn4g   intn  cap_cmim w=1.7u l=1.7u
xcn4gf  mn4g   fn4   cap_cmim w=1.7u l=1.7u
xcn4hi  mn4h   intn  cap_cmim w=1.7u l=1.7u
xcn4hf  mn4h   fn4   cap_cmim w=1.7u l=1.7u
xcn4ii  mn4i   intn  cap_cmim w=1.7u l=1.7u
xcn4if  mn4i   fn4   cap_cmim w=1.7u l=1.7u
xcn4ji  mn4j   intn  cap_cmim w=1.7u l=1.7u
xcn4jf  mn4j   fn4   cap_cmim w=1.7u l=1.7u
xcn4ki  mn4k   intn  cap_cmim w=1.7u l=1.7u
xcn4kf  mn4k   fn4   cap_cmim w=1.7u l=1.7u
xcn4li  mn4l   intn  cap_cmim w=1.7u l=1.7u
xcn4lf  mn4l   fn4   cap_cmim w=1.7u l=1.7u
xcn4mi  mn4m   intn  cap_cmim w=1.7u l=1.7u
xcn4mf  mn4m   fn4   cap_cmim w=1.7u l=1.7u
xcn4ni  mn4n   intn  cap_cmim w=1.7u l=1.7u
xcn4nf  mn4n   fn4   cap_cmim w=1.7u l=1.7u
xcn4oi  mn4o   intn  cap_cmim w=1.7u l=1.7u
xcn4of  mn4o   fn4   cap_cmim w=1.7u l=1.7u
xcn4pi  mn4p   intn  cap_cmim w=1.7u l=1.7u
xcn4pf  mn4p   fn4   cap_cmim w=1.7u l=1.7u
xmsn4   fn4   gn4   vss   vss  sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=10.96u pd=5.48u $ 0.3 um a unit

* inp side: bit k is 2^k units on plate fpk, on when trim k is 0
xcp0ai  mp0a   intp  cap_cmim w=1.7u l=1.7u
xcp0af  mp0a   fp0   cap_cmim w=1.7u l=1.7u
xmsp0   fp0   gp0   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u $ 0.3 um a unit
xcp1ai  mp1a   intp  cap_cmim w=1.7u l=1.7u
xcp1af  mp1a   fp1   cap_cmim w=1.7u l=1.7u
xcp1bi  mp1b   intp  cap_cmim w=1.7u l=1.7u
xcp1bf  mp1b   fp1   cap_cmim w=1.7u l=1.7u
xmsp1   fp1   gp1   vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.102p ps=2.56u pd=1.28u $ 0.3 um a unit
xcp2ai  mp2a   intp  cap_cmim w=1.7u l=1.7u
xcp2af  mp2a   fp2   cap_cmim w=1.7u l=1.7u
xcp2bi  mp2b   intp  cap_cmim w=1.7u l=1.7u
xcp2bf  mp2b   fp2   cap_cmim w=1.7u l=1.7u
xcp2ci  mp2c   intp  cap_cmim w=1.7u l=1.7u
xcp2cf  mp2c   fp2   cap_cmim w=1.7u l=1.7u
xcp2di  mp2d   intp  cap_cmim w=1.7u l=1.7u
xcp2df  mp2d   fp2   cap_cmim w=1.7u l=1.7u
xmsp2   fp2   gp2   vss   vss  sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.204p ps=3.76u pd=1.88u $ 0.3 um a unit
xcp3ai  mp3a   intp  cap_cmim w=1.7u l=1.7u
xcp3af  mp3a   fp3   cap_cmim w=1.7u l=1.7u
xcp3bi  mp3b   intp  cap_cmim w=1.7u l=1.7u
xcp3bf  mp3b   fp3   cap_cmim w=1.7u l=1.7u
xcp3ci  mp3c   intp  cap_cmim w=1.7u l=1.7u
xcp3cf  mp3c   fp3   cap_cmim w=1.7u l=1.7u
xcp3di  mp3d   intp  cap_cmim w=1.7u l=1.7u
xcp3df  mp3d   fp3   cap_cmim w=1.7u l=1.7u
xcp3ei  mp3e   intp  cap_cmim w=1.7u l=1.7u
xcp3ef  mp3e   fp3   cap_cmim w=1.7u l=1.7u
xcp3fi  mp3f   intp  cap_cmim w=1.7u l=1.7u
xcp3ff  mp3f   fp3   cap_cmim w=1.7u l=1.7u
xcp3gi  mp3g   intp  cap_cmim w=1.7u l=1.7u
xcp3gf  mp3g   fp3   cap_cmim w=1.7u l=1.7u
xcp3hi  mp3h   intp  cap_cmim w=1.7u l=1.7u
xcp3hf  mp3h   fp3   cap_cmim w=1.7u l=1.7u
xmsp3   fp3   gp3   vss   vss  sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.408p ps=6.16u pd=3.08u $ 0.3 um a unit
xcp4ai  mp4a   intp  cap_cmim w=1.7u l=1.7u
xcp4af  mp4a   fp4   cap_cmim w=1.7u l=1.7u
xcp4bi  mp4b   intp  cap_cmim w=1.7u l=1.7u
xcp4bf  mp4b   fp4   cap_cmim w=1.7u l=1.7u
xcp4ci  mp4c   intp  cap_cmim w=1.7u l=1.7u
xcp4cf  mp4c   fp4   cap_cmim w=1.7u l=1.7u
xcp4di  mp4d   intp  cap_cmim w=1.7u l=1.7u
xcp4df  mp4d   fp4   cap_cmim w=1.7u l=1.7u
xcp4ei  mp4e   intp  cap_cmim w=1.7u l=1.7u
xcp4ef  mp4e   fp4   cap_cmim w=1.7u l=1.7u
xcp4fi  mp4f   intp  cap_cmim w=1.7u l=1.7u
xcp4ff  mp4f   fp4   cap_cmim w=1.7u l=1.7u
xcp4gi  mp4g   intp  cap_cmim w=1.7u l=1.7u
xcp4gf  mp4g   fp4   cap_cmim w=1.7u l=1.7u
xcp4hi  mp4h   intp  cap_cmim w=1.7u l=1.7u
xcp4hf  mp4h   fp4   cap_cmim w=1.7u l=1.7u
xcp4ii  mp4i   intp  cap_cmim w=1.7u l=1.7u
xcp4if  mp4i   fp4   cap_cmim w=1.7u l=1.7u
xcp4ji  mp4j   intp  cap_cmim w=1.7u l=1.7u
xcp4jf  mp4j   fp4   cap_cmim w=1.7u l=1.7u
xcp4ki  mp4k   intp  cap_cmim w=1.7u l=1.7u
xcp4kf  mp4k   fp4   cap_cmim w=1.7u l=1.7u
xcp4li  mp4l   intp  cap_cmim w=1.7u l=1.7u
xcp4lf  mp4l   fp4   cap_cmim w=1.7u l=1.7u
xcp4mi  mp4m   intp  cap_cmim w=1.7u l=1.7u
xcp4mf  mp4m   fp4   cap_cmim w=1.7u l=1.7u
xcp4ni  mp4n   intp  cap_cmim w=1.7u l=1.7u
xcp4nf  mp4n   fp4   cap_cmim w=1.7u l=1.7u
xcp4oi  mp4o   intp  cap_cmim w=1.7u l=1.7u
xcp4of  mp4o   fp4   cap_cmim w=1.7u l=1.7u
xcp4pi  mp4p   intp  cap_cmim w=1.7u l=1.7u
xcp4pf  mp4p   fp4   cap_cmim w=1.7u l=1.7u
xmsp4   fp4   gp4   vss   vss  sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.816p ps=10.96u pd=5.48u $ 0.3 um a unit

* half-step unit, a copy of bit 0, switched in only while TEST is high
xchai    mha    intp   cap_cmim w=1.7u l=1.7u
xchaf    mha    fh     cap_cmim w=1.7u l=1.7u
xmsh     fh     gh     vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u

* its copy on intn, held off, so that both nodes carry an off unit
xchdi    mhd    intn   cap_cmim w=1.7u l=1.7u
xchdf    mhd    fhd    cap_cmim w=1.7u l=1.7u
xmshd    fhd    vss    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u

* No fixed load on the integrating nodes: the drawing's wiring is their load.

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* latp and latn reset low, so NAND gates behind inverters

xmivpn  latpb latp  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmivpp  latpb latp  avdd  avdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmivnn  latnb latn  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmivnp  latnb latn  avdd  avdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmsrp1  outp  latnb avdd  avdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsrp2  outp  outn  avdd  avdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsrp3  outp  latnb srp   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsrp4  srp   outn  vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsrn1  outn  latpb avdd  avdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsrn2  outn  outp  avdd  avdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsrn3  outn  latpb srn   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsrn4  srn   outp  vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
