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
xrbias  pbias vss   vss        rppd         w=0.5u l=19.6u b=9                                   $ 200 um in ten segments, 5.8 uA at tt
xcbias1 pbias avdd  cap_cmim w=10u l=10u                                                         $ holds pbias against the tail's gate kick
xcbias2 pbias avdd  cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* Clock and control buffers
* ------------------------------------------------------------------------------

* two inverters: clkd drives the tail switch and four reset devices
xmck1n  clkb  clk   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmck1p  clkb  clk   avdd  avdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmck2n  clkd  clkb  vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmck2p  clkd  clkb  avdd  avdd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

xmts1n  testb test  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmts1p  testb test  avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmts2n  testd testb vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmts2p  testd testb avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

xmt01n  tb0   trim0 vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt01p  tb0   trim0 avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt02n  td0   tb0   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt02p  td0   tb0   avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt11n  tb1   trim1 vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt11p  tb1   trim1 avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt12n  td1   tb1   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt12p  td1   tb1   avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt21n  tb2   trim2 vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt21p  tb2   trim2 avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt22n  td2   tb2   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt22p  td2   tb2   avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt31n  tb3   trim3 vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt31p  tb3   trim3 avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt32n  td3   tb3   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt32p  td3   tb3   avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt41n  tb4   trim4 vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt41p  tb4   trim4 avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmt42n  td4   tb4   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt42p  td4   tb4   avdd  avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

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
* The drawn wiring loads the latch nodes, so the tail carries 24 times a
* 5.8 uA reference. Sixteen times 3.2 uA took 7.1 ns at ss_cold on the
* extracted layout.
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

* A unit is two 1.15 x 1.14 um MIMs in series, about 1 fF, joined at their
* top plates because that plate carries the least capacitance to vss. Each
* unit has its own far-plate switch beside it, so that every off unit leaves
* the same drain junction and plate in series whatever its bit.
* Integrating nodes reset to vss, so every far plate is switched to vss by
* NMOS. An off plate then rides up with its node and its junction stays
* reverse-biased.

* inn side, c units
xcn0a    mn0a   intn   cap_cmim w=1.15u l=1.14u
xcn0b    mn0a   fn0a   cap_cmim w=1.15u l=1.14u
xmsn0a   fn0a   td0    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn1a    mn1a   intn   cap_cmim w=1.15u l=1.14u
xcn1b    mn1a   fn1a   cap_cmim w=1.15u l=1.14u
xmsn1a   fn1a   td1    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn1c    mn1c   intn   cap_cmim w=1.15u l=1.14u
xcn1d    mn1c   fn1c   cap_cmim w=1.15u l=1.14u
xmsn1c   fn1c   td1    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn2a    mn2a   intn   cap_cmim w=1.15u l=1.14u
xcn2b    mn2a   fn2a   cap_cmim w=1.15u l=1.14u
xmsn2a   fn2a   td2    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn2c    mn2c   intn   cap_cmim w=1.15u l=1.14u
xcn2d    mn2c   fn2c   cap_cmim w=1.15u l=1.14u
xmsn2c   fn2c   td2    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn2e    mn2e   intn   cap_cmim w=1.15u l=1.14u
xcn2f    mn2e   fn2e   cap_cmim w=1.15u l=1.14u
xmsn2e   fn2e   td2    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn2g    mn2g   intn   cap_cmim w=1.15u l=1.14u
xcn2h    mn2g   fn2g   cap_cmim w=1.15u l=1.14u
xmsn2g   fn2g   td2    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn3a    mn3a   intn   cap_cmim w=1.15u l=1.14u
xcn3b    mn3a   fn3a   cap_cmim w=1.15u l=1.14u
xmsn3a   fn3a   td3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn3c    mn3c   intn   cap_cmim w=1.15u l=1.14u
xcn3d    mn3c   fn3c   cap_cmim w=1.15u l=1.14u
xmsn3c   fn3c   td3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn3e    mn3e   intn   cap_cmim w=1.15u l=1.14u
xcn3f    mn3e   fn3e   cap_cmim w=1.15u l=1.14u
xmsn3e   fn3e   td3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn3g    mn3g   intn   cap_cmim w=1.15u l=1.14u
xcn3h    mn3g   fn3g   cap_cmim w=1.15u l=1.14u
xmsn3g   fn3g   td3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn3i    mn3i   intn   cap_cmim w=1.15u l=1.14u
xcn3j    mn3i   fn3i   cap_cmim w=1.15u l=1.14u
xmsn3i   fn3i   td3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn3k    mn3k   intn   cap_cmim w=1.15u l=1.14u
xcn3l    mn3k   fn3k   cap_cmim w=1.15u l=1.14u
xmsn3k   fn3k   td3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn3m    mn3m   intn   cap_cmim w=1.15u l=1.14u
xcn3n    mn3m   fn3m   cap_cmim w=1.15u l=1.14u
xmsn3m   fn3m   td3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn3o    mn3o   intn   cap_cmim w=1.15u l=1.14u
xcn3p    mn3o   fn3o   cap_cmim w=1.15u l=1.14u
xmsn3o   fn3o   td3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4a    mn4a   intn   cap_cmim w=1.15u l=1.14u
xcn4b    mn4a   fn4a   cap_cmim w=1.15u l=1.14u
xmsn4a   fn4a   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4c    mn4c   intn   cap_cmim w=1.15u l=1.14u
xcn4d    mn4c   fn4c   cap_cmim w=1.15u l=1.14u
xmsn4c   fn4c   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4e    mn4e   intn   cap_cmim w=1.15u l=1.14u
xcn4f    mn4e   fn4e   cap_cmim w=1.15u l=1.14u
xmsn4e   fn4e   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4g    mn4g   intn   cap_cmim w=1.15u l=1.14u
xcn4h    mn4g   fn4g   cap_cmim w=1.15u l=1.14u
xmsn4g   fn4g   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4i    mn4i   intn   cap_cmim w=1.15u l=1.14u
xcn4j    mn4i   fn4i   cap_cmim w=1.15u l=1.14u
xmsn4i   fn4i   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4k    mn4k   intn   cap_cmim w=1.15u l=1.14u
xcn4l    mn4k   fn4k   cap_cmim w=1.15u l=1.14u
xmsn4k   fn4k   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4m    mn4m   intn   cap_cmim w=1.15u l=1.14u
xcn4n    mn4m   fn4m   cap_cmim w=1.15u l=1.14u
xmsn4m   fn4m   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4o    mn4o   intn   cap_cmim w=1.15u l=1.14u
xcn4p    mn4o   fn4o   cap_cmim w=1.15u l=1.14u
xmsn4o   fn4o   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4q    mn4q   intn   cap_cmim w=1.15u l=1.14u
xcn4r    mn4q   fn4q   cap_cmim w=1.15u l=1.14u
xmsn4q   fn4q   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4s    mn4s   intn   cap_cmim w=1.15u l=1.14u
xcn4t    mn4s   fn4s   cap_cmim w=1.15u l=1.14u
xmsn4s   fn4s   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4u    mn4u   intn   cap_cmim w=1.15u l=1.14u
xcn4v    mn4u   fn4u   cap_cmim w=1.15u l=1.14u
xmsn4u   fn4u   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4w    mn4w   intn   cap_cmim w=1.15u l=1.14u
xcn4x    mn4w   fn4w   cap_cmim w=1.15u l=1.14u
xmsn4w   fn4w   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4y    mn4y   intn   cap_cmim w=1.15u l=1.14u
xcn4z    mn4y   fn4y   cap_cmim w=1.15u l=1.14u
xmsn4y   fn4y   td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4aa   mn4aa  intn   cap_cmim w=1.15u l=1.14u
xcn4ab   mn4aa  fn4aa  cap_cmim w=1.15u l=1.14u
xmsn4aa  fn4aa  td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4ac   mn4ac  intn   cap_cmim w=1.15u l=1.14u
xcn4ad   mn4ac  fn4ac  cap_cmim w=1.15u l=1.14u
xmsn4ac  fn4ac  td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcn4ae   mn4ae  intn   cap_cmim w=1.15u l=1.14u
xcn4af   mn4ae  fn4ae  cap_cmim w=1.15u l=1.14u
xmsn4ae  fn4ae  td4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u

* inp side, 31 - c units
xcp0a    mp0a   intp   cap_cmim w=1.15u l=1.14u
xcp0b    mp0a   fp0a   cap_cmim w=1.15u l=1.14u
xmsp0a   fp0a   tb0    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp1a    mp1a   intp   cap_cmim w=1.15u l=1.14u
xcp1b    mp1a   fp1a   cap_cmim w=1.15u l=1.14u
xmsp1a   fp1a   tb1    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp1c    mp1c   intp   cap_cmim w=1.15u l=1.14u
xcp1d    mp1c   fp1c   cap_cmim w=1.15u l=1.14u
xmsp1c   fp1c   tb1    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp2a    mp2a   intp   cap_cmim w=1.15u l=1.14u
xcp2b    mp2a   fp2a   cap_cmim w=1.15u l=1.14u
xmsp2a   fp2a   tb2    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp2c    mp2c   intp   cap_cmim w=1.15u l=1.14u
xcp2d    mp2c   fp2c   cap_cmim w=1.15u l=1.14u
xmsp2c   fp2c   tb2    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp2e    mp2e   intp   cap_cmim w=1.15u l=1.14u
xcp2f    mp2e   fp2e   cap_cmim w=1.15u l=1.14u
xmsp2e   fp2e   tb2    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp2g    mp2g   intp   cap_cmim w=1.15u l=1.14u
xcp2h    mp2g   fp2g   cap_cmim w=1.15u l=1.14u
xmsp2g   fp2g   tb2    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp3a    mp3a   intp   cap_cmim w=1.15u l=1.14u
xcp3b    mp3a   fp3a   cap_cmim w=1.15u l=1.14u
xmsp3a   fp3a   tb3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp3c    mp3c   intp   cap_cmim w=1.15u l=1.14u
xcp3d    mp3c   fp3c   cap_cmim w=1.15u l=1.14u
xmsp3c   fp3c   tb3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp3e    mp3e   intp   cap_cmim w=1.15u l=1.14u
xcp3f    mp3e   fp3e   cap_cmim w=1.15u l=1.14u
xmsp3e   fp3e   tb3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp3g    mp3g   intp   cap_cmim w=1.15u l=1.14u
xcp3h    mp3g   fp3g   cap_cmim w=1.15u l=1.14u
xmsp3g   fp3g   tb3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp3i    mp3i   intp   cap_cmim w=1.15u l=1.14u
xcp3j    mp3i   fp3i   cap_cmim w=1.15u l=1.14u
xmsp3i   fp3i   tb3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp3k    mp3k   intp   cap_cmim w=1.15u l=1.14u
xcp3l    mp3k   fp3k   cap_cmim w=1.15u l=1.14u
xmsp3k   fp3k   tb3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp3m    mp3m   intp   cap_cmim w=1.15u l=1.14u
xcp3n    mp3m   fp3m   cap_cmim w=1.15u l=1.14u
xmsp3m   fp3m   tb3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp3o    mp3o   intp   cap_cmim w=1.15u l=1.14u
xcp3p    mp3o   fp3o   cap_cmim w=1.15u l=1.14u
xmsp3o   fp3o   tb3    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4a    mp4a   intp   cap_cmim w=1.15u l=1.14u
xcp4b    mp4a   fp4a   cap_cmim w=1.15u l=1.14u
xmsp4a   fp4a   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4c    mp4c   intp   cap_cmim w=1.15u l=1.14u
xcp4d    mp4c   fp4c   cap_cmim w=1.15u l=1.14u
xmsp4c   fp4c   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4e    mp4e   intp   cap_cmim w=1.15u l=1.14u
xcp4f    mp4e   fp4e   cap_cmim w=1.15u l=1.14u
xmsp4e   fp4e   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4g    mp4g   intp   cap_cmim w=1.15u l=1.14u
xcp4h    mp4g   fp4g   cap_cmim w=1.15u l=1.14u
xmsp4g   fp4g   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4i    mp4i   intp   cap_cmim w=1.15u l=1.14u
xcp4j    mp4i   fp4i   cap_cmim w=1.15u l=1.14u
xmsp4i   fp4i   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4k    mp4k   intp   cap_cmim w=1.15u l=1.14u
xcp4l    mp4k   fp4k   cap_cmim w=1.15u l=1.14u
xmsp4k   fp4k   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4m    mp4m   intp   cap_cmim w=1.15u l=1.14u
xcp4n    mp4m   fp4m   cap_cmim w=1.15u l=1.14u
xmsp4m   fp4m   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4o    mp4o   intp   cap_cmim w=1.15u l=1.14u
xcp4p    mp4o   fp4o   cap_cmim w=1.15u l=1.14u
xmsp4o   fp4o   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4q    mp4q   intp   cap_cmim w=1.15u l=1.14u
xcp4r    mp4q   fp4q   cap_cmim w=1.15u l=1.14u
xmsp4q   fp4q   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4s    mp4s   intp   cap_cmim w=1.15u l=1.14u
xcp4t    mp4s   fp4s   cap_cmim w=1.15u l=1.14u
xmsp4s   fp4s   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4u    mp4u   intp   cap_cmim w=1.15u l=1.14u
xcp4v    mp4u   fp4u   cap_cmim w=1.15u l=1.14u
xmsp4u   fp4u   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4w    mp4w   intp   cap_cmim w=1.15u l=1.14u
xcp4x    mp4w   fp4w   cap_cmim w=1.15u l=1.14u
xmsp4w   fp4w   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4y    mp4y   intp   cap_cmim w=1.15u l=1.14u
xcp4z    mp4y   fp4y   cap_cmim w=1.15u l=1.14u
xmsp4y   fp4y   tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4aa   mp4aa  intp   cap_cmim w=1.15u l=1.14u
xcp4ab   mp4aa  fp4aa  cap_cmim w=1.15u l=1.14u
xmsp4aa  fp4aa  tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4ac   mp4ac  intp   cap_cmim w=1.15u l=1.14u
xcp4ad   mp4ac  fp4ac  cap_cmim w=1.15u l=1.14u
xmsp4ac  fp4ac  tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u
xcp4ae   mp4ae  intp   cap_cmim w=1.15u l=1.14u
xcp4af   mp4ae  fp4ae  cap_cmim w=1.15u l=1.14u
xmsp4ae  fp4ae  tb4    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u

* half-step unit, switched in only while TEST is high
xcha     mha    intp   cap_cmim w=1.15u l=1.14u
xchb     mha    fh     cap_cmim w=1.15u l=1.14u
xmsh     fh     testd  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u

* No fixed load on the integrating nodes. The drawn wiring carries about
* 45 fF on each, more than the 16 fF that set the step on the schematic.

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
