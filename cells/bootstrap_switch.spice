* ------------------------------------------------------------------------------
* bootstrap_switch.spice   Bootstrapped T-switch onto one top plate
* ------------------------------------------------------------------------------
*
* Hand-written. The phases run on AVDD. When sampling ends, the input's
* transmission gate opens first, then the boost capacitor's bottom plate is
* grounded and the gate pulled down together, and the shunt closes only once
* the gate is low. Each step waits for the one before, because an overlap
* either shorts the input to ground or pulls the middle node towards VCM
* while the switch still conducts.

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
xopen_n      close_late    close_p    vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xopen_p      close_late    close_p    avdd     avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bottom plate grounds only once both halves of the input gate are open
xground_n1   ground    sample     vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xground_n2   ground    close_late     vss      vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xground_p1   ground_mid sample    avdd     avdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xground_p2   ground    close_late     ground_mid avdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* The cascode node follows the gate once it is below AVDD, so it serves as
* the gate's low level for the shunt without putting 2.2 V on a logic input.
xshunton_n1  shunt_on  sample     vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshunton_n2  shunt_on  cascode    vss      vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshunton_p1  shunt_mid sample     avdd     avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xshunton_p2  shunt_on  cascode    shunt_mid avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ------------------------------------------------------------------------------
* T-switch
* ------------------------------------------------------------------------------
* The inner device's drain faces the top plate and is shared between fingers,
* so it adds under 8 fF there. The outer device carries more of the width.
xouter       middle    gate       vin      vss  sg13_lv_nmos w=24u  l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xinner       top       gate       middle   vss  sg13_lv_nmos w=14u  l=0.13u ng=6 as=3.36p ad=2.66p ps=21.55u pd=16.28u

* holds the middle node at VCM, so the inner device sees only top minus VCM
xshunt       middle    shunt_on   vcm      vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Boost capacitor
* ------------------------------------------------------------------------------
* 1.54 pF, over ten times the 0.14 pF of gate and wiring on the boosted node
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
* The pull-down starts with the bottom plate's grounding, which has already
* brought the gate to about AVDD, and the long cascode at AVDD shares what is
* left, so neither device sees more than 1.5 V.
xgate_casc   gate      avdd       cascode  vss  sg13_lv_nmos w=4u   l=0.4u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xgate_gnd    cascode   ground     vss      vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* Holds the cascode node at AVDD while tracking. Left floating, it leaks down
* to about 0.6 V at ff_hot and the cascode then sees 1.6 V.
xcasc_hold   cascode   ground     avdd     avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimates, 30 um of Metal2 at 0.1 fF/um on the gate and 20 um on the boost node
cwire_gate   gate      vss 3f
cwire_boost  boost_top vss 2f

.ends bootstrap_switch
