* ------------------------------------------------------------------------------
* bootstrap_switch.spice   Bootstrapped T-switch onto one top plate
* ------------------------------------------------------------------------------
*
* Hand-written.

.subckt bootstrap_switch vin top sample avdd vss vcm

* ------------------------------------------------------------------------------
* Sample phases on AVDD
* ------------------------------------------------------------------------------
xinv_hold_n   hold   sample vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinv_hold_p   hold   sample avdd avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xinv_track_n  track  hold   vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinv_track_p  track  hold   avdd avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ------------------------------------------------------------------------------
* T-switch
* ------------------------------------------------------------------------------
* The inner device's drain faces the top plate and is shared between fingers,
* so it adds under 8 fF there. The outer device carries more of the width.
xouter        middle gate   vin    vss  sg13_lv_nmos w=24u  l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xinner        top    gate   middle vss  sg13_lv_nmos w=14u  l=0.13u ng=6 as=3.36p ad=2.66p ps=21.55u pd=16.28u

* holds the middle node at VCM, so the inner device sees only top minus VCM
xshunt        middle hold   vcm    vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Boost capacitor and its charging
* ------------------------------------------------------------------------------
* 1.54 pF, over ten times the 0.14 pF of gate and wiring on the boosted node
xboost        boost_top boost_bottom cap_cmim w=32u l=32u

xboost_ground boost_bottom hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xboost_input  boost_bottom gate vin vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Recharges the boost capacitor while holding and turns off as the gate rises
* to the boost level. Its well sits on the boosted node.
xboost_charge boost_top gate avdd boost_top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Gate switch
* ------------------------------------------------------------------------------
* connects the boost capacitor to the switch gate
xgate_pass    gate   pass_gate boost_top boost_top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xpass_off     pass_gate track avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_start   pass_gate track boost_bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* keeps the pass gate at the input level once the gate is boosted
xpass_follow  pass_gate gate  boost_bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Gate pull-down
* ------------------------------------------------------------------------------
* The boosted gate reaches 2.2 V, so the cascode at AVDD splits it between two
* devices and neither sees more than 1.5 V.
xgate_cascode gate   avdd   cascode vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xgate_ground  cascode hold  vss     vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimates, 30 um of Metal2 at 0.1 fF/um on the gate and 20 um on the boost node
cwire_gate    gate      vss 3f
cwire_boost   boost_top vss 2f

.ends bootstrap_switch
