* ==============================================================================
* comparator.spice   StrongARM comparator with capacitive offset trim
* ==============================================================================

.subckt comparator inp inn clk trim4 trim3 trim2 trim1 trim0 test outp outn avdd vss vcm

* ------------------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------------------

* The reference current is set by rppd, not by the pair, so the tail stays in
* its limit at ff_hot and the trim strength follows n kT/q.
xmbias  pbias pbias avdd  avdd sg13_lv_pmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ 1/16 of the tail, long for matching
xrbias  pbias vss   vss        rppd         w=0.5u l=400u                                        $ about 3.5 uA at tt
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

* T-arranged: each plate goes to vcm through its own device, so the middle
* node is vcm itself and a closed short never couples the plates. Both about
* 1 fF of junction and overlap on a top plate.
xmshp   inp   testd vcm   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ about 2 kohm at 0.7 V drive
xmshn   inn   testd vcm   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* tail
xmcs    tail  pbias avdd  avdd sg13_lv_pmos w=32u  l=1u    ng=16 as=7.28p ad=6.08p ps=47.28u pd=38.08u $ 16x the reference, 4.9 ns at ss_cold
xmsw    com   clkd  tail  avdd sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ under 50 mV drop

* input pair, n-well on com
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

* far-plate switches
* Integrating nodes reset to vss, so every far plate is switched to vss by
* NMOS. An off plate then rides up with its node and its junction stays
* reverse-biased. Widths follow the unit count to keep one time constant.
xmsn0   fn0   td0   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsn1   fn1   td1   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn2   fn2   td2   vss   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsn3   fn3   td3   vss   vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmsn4   fn4   td4   vss   vss  sg13_lv_nmos w=2.4u  l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmsp0   fp0   tb0   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsp1   fp1   tb1   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsp2   fp2   tb2   vss   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsp3   fp3   tb3   vss   vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmsp4   fp4   tb4   vss   vss  sg13_lv_nmos w=2.4u  l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmsh    fh    testd vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* inn side, c units; a unit is two minimum MIMs in series, about 1 fF
xcn0a   intn  mn0a  cap_cmim w=1.14u l=1.14u
xcn0b   mn0a  fn0   cap_cmim w=1.14u l=1.14u
xcn1a   intn  mn1a  cap_cmim w=1.14u l=1.14u
xcn1b   mn1a  fn1   cap_cmim w=1.14u l=1.14u
xcn1c   intn  mn1c  cap_cmim w=1.14u l=1.14u
xcn1d   mn1c  fn1   cap_cmim w=1.14u l=1.14u
xcn2a   intn  mn2a  cap_cmim w=1.14u l=1.14u
xcn2b   mn2a  fn2   cap_cmim w=1.14u l=1.14u
xcn2c   intn  mn2c  cap_cmim w=1.14u l=1.14u
xcn2d   mn2c  fn2   cap_cmim w=1.14u l=1.14u
xcn2e   intn  mn2e  cap_cmim w=1.14u l=1.14u
xcn2f   mn2e  fn2   cap_cmim w=1.14u l=1.14u
xcn2g   intn  mn2g  cap_cmim w=1.14u l=1.14u
xcn2h   mn2g  fn2   cap_cmim w=1.14u l=1.14u
xcn3a   intn  mn3a  cap_cmim w=1.14u l=1.14u
xcn3b   mn3a  fn3   cap_cmim w=1.14u l=1.14u
xcn3c   intn  mn3c  cap_cmim w=1.14u l=1.14u
xcn3d   mn3c  fn3   cap_cmim w=1.14u l=1.14u
xcn3e   intn  mn3e  cap_cmim w=1.14u l=1.14u
xcn3f   mn3e  fn3   cap_cmim w=1.14u l=1.14u
xcn3g   intn  mn3g  cap_cmim w=1.14u l=1.14u
xcn3h   mn3g  fn3   cap_cmim w=1.14u l=1.14u
xcn3i   intn  mn3i  cap_cmim w=1.14u l=1.14u
xcn3j   mn3i  fn3   cap_cmim w=1.14u l=1.14u
xcn3k   intn  mn3k  cap_cmim w=1.14u l=1.14u
xcn3l   mn3k  fn3   cap_cmim w=1.14u l=1.14u
xcn3m   intn  mn3m  cap_cmim w=1.14u l=1.14u
xcn3n   mn3m  fn3   cap_cmim w=1.14u l=1.14u
xcn3o   intn  mn3o  cap_cmim w=1.14u l=1.14u
xcn3p   mn3o  fn3   cap_cmim w=1.14u l=1.14u
xcn4a   intn  mn4a  cap_cmim w=1.14u l=1.14u
xcn4b   mn4a  fn4   cap_cmim w=1.14u l=1.14u
xcn4c   intn  mn4c  cap_cmim w=1.14u l=1.14u
xcn4d   mn4c  fn4   cap_cmim w=1.14u l=1.14u
xcn4e   intn  mn4e  cap_cmim w=1.14u l=1.14u
xcn4f   mn4e  fn4   cap_cmim w=1.14u l=1.14u
xcn4g   intn  mn4g  cap_cmim w=1.14u l=1.14u
xcn4h   mn4g  fn4   cap_cmim w=1.14u l=1.14u
xcn4i   intn  mn4i  cap_cmim w=1.14u l=1.14u
xcn4j   mn4i  fn4   cap_cmim w=1.14u l=1.14u
xcn4k   intn  mn4k  cap_cmim w=1.14u l=1.14u
xcn4l   mn4k  fn4   cap_cmim w=1.14u l=1.14u
xcn4m   intn  mn4m  cap_cmim w=1.14u l=1.14u
xcn4n   mn4m  fn4   cap_cmim w=1.14u l=1.14u
xcn4o   intn  mn4o  cap_cmim w=1.14u l=1.14u
xcn4p   mn4o  fn4   cap_cmim w=1.14u l=1.14u
xcn4q   intn  mn4q  cap_cmim w=1.14u l=1.14u
xcn4r   mn4q  fn4   cap_cmim w=1.14u l=1.14u
xcn4s   intn  mn4s  cap_cmim w=1.14u l=1.14u
xcn4t   mn4s  fn4   cap_cmim w=1.14u l=1.14u
xcn4u   intn  mn4u  cap_cmim w=1.14u l=1.14u
xcn4v   mn4u  fn4   cap_cmim w=1.14u l=1.14u
xcn4w   intn  mn4w  cap_cmim w=1.14u l=1.14u
xcn4x   mn4w  fn4   cap_cmim w=1.14u l=1.14u
xcn4y   intn  mn4y  cap_cmim w=1.14u l=1.14u
xcn4z   mn4y  fn4   cap_cmim w=1.14u l=1.14u
xcn4aa  intn  mn4aa cap_cmim w=1.14u l=1.14u
xcn4ab  mn4aa fn4   cap_cmim w=1.14u l=1.14u
xcn4ac  intn  mn4ac cap_cmim w=1.14u l=1.14u
xcn4ad  mn4ac fn4   cap_cmim w=1.14u l=1.14u
xcn4ae  intn  mn4ae cap_cmim w=1.14u l=1.14u
xcn4af  mn4ae fn4   cap_cmim w=1.14u l=1.14u

* inp side, 31 - c units
xcp0a   intp  mp0a  cap_cmim w=1.14u l=1.14u
xcp0b   mp0a  fp0   cap_cmim w=1.14u l=1.14u
xcp1a   intp  mp1a  cap_cmim w=1.14u l=1.14u
xcp1b   mp1a  fp1   cap_cmim w=1.14u l=1.14u
xcp1c   intp  mp1c  cap_cmim w=1.14u l=1.14u
xcp1d   mp1c  fp1   cap_cmim w=1.14u l=1.14u
xcp2a   intp  mp2a  cap_cmim w=1.14u l=1.14u
xcp2b   mp2a  fp2   cap_cmim w=1.14u l=1.14u
xcp2c   intp  mp2c  cap_cmim w=1.14u l=1.14u
xcp2d   mp2c  fp2   cap_cmim w=1.14u l=1.14u
xcp2e   intp  mp2e  cap_cmim w=1.14u l=1.14u
xcp2f   mp2e  fp2   cap_cmim w=1.14u l=1.14u
xcp2g   intp  mp2g  cap_cmim w=1.14u l=1.14u
xcp2h   mp2g  fp2   cap_cmim w=1.14u l=1.14u
xcp3a   intp  mp3a  cap_cmim w=1.14u l=1.14u
xcp3b   mp3a  fp3   cap_cmim w=1.14u l=1.14u
xcp3c   intp  mp3c  cap_cmim w=1.14u l=1.14u
xcp3d   mp3c  fp3   cap_cmim w=1.14u l=1.14u
xcp3e   intp  mp3e  cap_cmim w=1.14u l=1.14u
xcp3f   mp3e  fp3   cap_cmim w=1.14u l=1.14u
xcp3g   intp  mp3g  cap_cmim w=1.14u l=1.14u
xcp3h   mp3g  fp3   cap_cmim w=1.14u l=1.14u
xcp3i   intp  mp3i  cap_cmim w=1.14u l=1.14u
xcp3j   mp3i  fp3   cap_cmim w=1.14u l=1.14u
xcp3k   intp  mp3k  cap_cmim w=1.14u l=1.14u
xcp3l   mp3k  fp3   cap_cmim w=1.14u l=1.14u
xcp3m   intp  mp3m  cap_cmim w=1.14u l=1.14u
xcp3n   mp3m  fp3   cap_cmim w=1.14u l=1.14u
xcp3o   intp  mp3o  cap_cmim w=1.14u l=1.14u
xcp3p   mp3o  fp3   cap_cmim w=1.14u l=1.14u
xcp4a   intp  mp4a  cap_cmim w=1.14u l=1.14u
xcp4b   mp4a  fp4   cap_cmim w=1.14u l=1.14u
xcp4c   intp  mp4c  cap_cmim w=1.14u l=1.14u
xcp4d   mp4c  fp4   cap_cmim w=1.14u l=1.14u
xcp4e   intp  mp4e  cap_cmim w=1.14u l=1.14u
xcp4f   mp4e  fp4   cap_cmim w=1.14u l=1.14u
xcp4g   intp  mp4g  cap_cmim w=1.14u l=1.14u
xcp4h   mp4g  fp4   cap_cmim w=1.14u l=1.14u
xcp4i   intp  mp4i  cap_cmim w=1.14u l=1.14u
xcp4j   mp4i  fp4   cap_cmim w=1.14u l=1.14u
xcp4k   intp  mp4k  cap_cmim w=1.14u l=1.14u
xcp4l   mp4k  fp4   cap_cmim w=1.14u l=1.14u
xcp4m   intp  mp4m  cap_cmim w=1.14u l=1.14u
xcp4n   mp4m  fp4   cap_cmim w=1.14u l=1.14u
xcp4o   intp  mp4o  cap_cmim w=1.14u l=1.14u
xcp4p   mp4o  fp4   cap_cmim w=1.14u l=1.14u
xcp4q   intp  mp4q  cap_cmim w=1.14u l=1.14u
xcp4r   mp4q  fp4   cap_cmim w=1.14u l=1.14u
xcp4s   intp  mp4s  cap_cmim w=1.14u l=1.14u
xcp4t   mp4s  fp4   cap_cmim w=1.14u l=1.14u
xcp4u   intp  mp4u  cap_cmim w=1.14u l=1.14u
xcp4v   mp4u  fp4   cap_cmim w=1.14u l=1.14u
xcp4w   intp  mp4w  cap_cmim w=1.14u l=1.14u
xcp4x   mp4w  fp4   cap_cmim w=1.14u l=1.14u
xcp4y   intp  mp4y  cap_cmim w=1.14u l=1.14u
xcp4z   mp4y  fp4   cap_cmim w=1.14u l=1.14u
xcp4aa  intp  mp4aa cap_cmim w=1.14u l=1.14u
xcp4ab  mp4aa fp4   cap_cmim w=1.14u l=1.14u
xcp4ac  intp  mp4ac cap_cmim w=1.14u l=1.14u
xcp4ad  mp4ac fp4   cap_cmim w=1.14u l=1.14u
xcp4ae  intp  mp4ae cap_cmim w=1.14u l=1.14u
xcp4af  mp4ae fp4   cap_cmim w=1.14u l=1.14u

* half-step unit, switched in only while TEST is high
xcha    intp  mha   cap_cmim w=1.14u l=1.14u
xchb    mha   fh    cap_cmim w=1.14u l=1.14u

* fixed load on the integrating nodes
* Sets the trim step, which grows with the tail current as the pair leaves
* weak inversion. With the 16x tail, 16 fF a node gives 2.5 mV at tt, 27 C.
xcfp    intp  vss   cap_cmim w=3.2u l=3.2u
xcfn    intn  vss   cap_cmim w=3.2u l=3.2u

* wire estimates, about 20 um of Metal2 each
cwip    intp  vss   2f
cwin    intn  vss   2f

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
