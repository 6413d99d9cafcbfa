* ------------------------------------------------------------------------------
* bootstrap_switch.spice   Bootstrapped T-switch onto one top plate
* ------------------------------------------------------------------------------
*
* Hand-written. When sampling ends, the input's transmission gate opens first,
* then the boost capacitor's bottom plate is grounded, the gate pull-down
* starts once that grounding has brought the gate down, and the shunt closes
* only once the gate itself is low.

.subckt bootstrap_switch vin top sample avdd vss vcm

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
xhold_n      hold      sample     vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold_p      hold      sample     avdd     avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* input gate closes only while the bottom plate is not grounded
xclose_n1    close_n   hold       vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclose_n2    close_n   ground     vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclose_p1    close_mid hold       avdd     avdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xclose_p2    close_n   ground     close_mid avdd sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

xclosep_n    close_p   close_n    vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclosep_p    close_p   close_n    avdd     avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xopen_n      close_late close_p   vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xopen_p      close_late close_p   avdd     avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bottom plate grounds only once both halves of the input gate are open
xground_n1   ground    sample     vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xground_n2   ground    close_late vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xground_p1   ground_mid sample    avdd     avdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xground_p2   ground    close_late ground_mid avdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* Delay from the grounding to the gate pull-down. The gate falls from the
* boost level to about AVDD in this time, so the pull-down cascode never holds
* the full boosted gate. Sample releases the pull-down at once, because a late
* release drains the boost capacitor through the gate.
* The long stages carry a minimum MIM each and drive the NOR through two
* small inverters. Without them the NOR's edges kicked delay3 0.35 V past
* the rails at ff_hot, 1.67 V across its inverter.
xdelay1_n    delay1    ground     vss      vss  sg13_lv_nmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdelay1_p    delay1    ground     avdd     avdd sg13_lv_pmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdelay2_n    delay2    delay1     vss      vss  sg13_lv_nmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdelay2_p    delay2    delay1     avdd     avdd sg13_lv_pmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdelay3_n    delay3    delay2     vss      vss  sg13_lv_nmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdelay3_p    delay3    delay2     avdd     avdd sg13_lv_pmos w=0.3u l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdelay4_n    delay4    delay3     vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdelay4_p    delay4    delay3     avdd     avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdelay5_n    delay5    delay4     vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdelay5_p    delay5    delay4     avdd     avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

xcdelay1     delay1    vss        cap_cmim w=1.15u l=1.14u
xcdelay2     delay2    vss        cap_cmim w=1.15u l=1.14u
xcdelay3     delay3    vss        cap_cmim w=1.15u l=1.14u

* pull = NOR(sample, delay5)
xpull_n1     pull      sample     vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpull_n2     pull      delay5     vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpull_p1     pull_mid  sample     avdd     avdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xpull_p2     pull      delay5     pull_mid avdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* ------------------------------------------------------------------------------
* Gate sense and shunt enable
* ------------------------------------------------------------------------------
* The sense device passes the gate's level once it is below AVDD less a
* threshold, so the NOR sees the gate itself without 2.2 V on its input.
* The hold-up stays at minimum length, because a long one dumped enough
* channel charge on turning off to lift gate_sense 0.27 V above AVDD.
xsense       gate      avdd       gate_sense vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsense_hold  gate_sense ground    avdd     avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* shunt_on = NOR(sample, gate_sense)
xshunton_n1  shunt_on  sample     vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xshunton_n2  shunt_on  gate_sense vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xshunton_p1  shunt_mid sample     avdd     avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xshunton_p2  shunt_on  gate_sense shunt_mid avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* T-switch
* ------------------------------------------------------------------------------
* The outer device's channel charge reaches the plate only while the inner
* one still conducts, which lasts longer at the low input, so it leaves a
* differential error that grows with the outer width, while the inner width
* sets the plate's parasitic. At 18 to 10 um the switch puts 5.6 to 6.8 fF
* on the top plate while holding (bench top_plate), keeps 191 ohm at ss_cold
* and leaves 0.10 to 0.31 LSB of injection. A 9 to 22 um pair nearly cancels
* the injection but adds 12 to 15 fF, and at tt and ff_hot both errors widen
* the codes at full scale, so their sum is larger. Inner widths of 11, 13
* and 19 um settled the full-scale step at ss_cold to 0.157, 0.143 and
* 0.122 LSB in place of 0.167 LSB, for about 0.5 fF more plate a micron.
xouter       middle    gate       vin      vss  sg13_lv_nmos w=18u  l=0.13u ng=6 as=4.32p  ad=3.42p  ps=26.88u pd=20.28u
xinner       top       gate       middle   vss  sg13_lv_nmos w=10u  l=0.13u ng=4 as=2.65p  ad=1.9p   ps=17.12u pd=11.52u

* holds the middle node at VCM, so the inner device sees only top minus VCM
xshunt       middle    shunt_on   vcm      vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Boost capacitor
* ------------------------------------------------------------------------------
xboost       boost_top boost_bottom cap_cmim w=32u l=32u

xboost_gnd   boost_bottom ground  vss      vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* The input gate carries only the gate load's charge, so a few kohm at
* mid-range is enough. The longer NMOS has the lower threshold at ss_cold.
xboost_in_n  boost_bottom close_n vin      vss  sg13_lv_nmos w=4u   l=0.3u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xboost_in_p  boost_bottom close_p vin      avdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* Recharges the boost capacitor while holding and turns off as the gate rises
* to the boost level. Its well sits on the boosted node.
xboost_chg   boost_top gate       avdd     boost_top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Gate switch
* ------------------------------------------------------------------------------
xgate_pass   gate      pass_gate  boost_top boost_top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xpass_off    pass_gate close_n    avdd     avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xpass_on_n   pass_gate close_n    boost_bottom vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_on_p   pass_gate close_p    boost_bottom avdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Gate pull-down
* ------------------------------------------------------------------------------
xgate_casc   gate      avdd       cascode  vss  sg13_lv_nmos w=4u   l=0.4u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xgate_gnd    cascode   pull       vss      vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* Holds the cascode node at AVDD while tracking. Left floating, it leaks down
* to about 0.6 V at ff_hot and the cascode then sees 1.6 V.
xcasc_hold   cascode   pull       avdd     avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* Wire and well loads
* ------------------------------------------------------------------------------
* Estimates, 30 um of Metal2 at 0.1 fF/um on the gate and 20 um on the boost node
cwire_gate   gate      vss 3f
cwire_boost  boost_top vss 2f

* Shared n-well of xboost_chg and xgate_pass on boost_top, estimate for about
* 20 um2 of well and 18 um of edge
cwell_boost  boost_top vss 6f

.ends bootstrap_switch
