* ------------------------------------------------------------------------------
* gyrtrimsar.spice   Top-level wiring of the converter
* ------------------------------------------------------------------------------
*
* Hand-written. Included by the whole-circuit decks after the leaf cells.

.subckt gyrtrimsar vinp vinn vref vcm clk start reset trim4 trim3 trim2 trim1 trim0 test
+ code7 code6 code5 code4 code3 code2 code1 code0 done avdd dvdd vss

*-------------------------------------------------------------------------------
* Sampling switches and arrays
*-------------------------------------------------------------------------------
xsamplep  vinp topp sample avdd vss vcm bootstrap_switch
xsamplen  vinn topn sample avdd vss vcm bootstrap_switch
xarrayp   topp bp6 bp5 bp4 bp3 bp2 bp1 bp0 vss cdac
xarrayn   topn bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss cdac

*-------------------------------------------------------------------------------
* Bottom-plate drivers
*-------------------------------------------------------------------------------
* A decision of 1 sends the p-side capacitor to VSS and the n-side one to VREF.
xdrivep6  bp6 en6 dirn6 vref vcm avdd vss dac_driver size=64
xdrivep5  bp5 en5 dirn5 vref vcm avdd vss dac_driver size=32
xdrivep4  bp4 en4 dirn4 vref vcm avdd vss dac_driver size=16
xdrivep3  bp3 en3 dirn3 vref vcm avdd vss dac_driver size=8
xdrivep2  bp2 en2 dirn2 vref vcm avdd vss dac_driver size=4
xdrivep1  bp1 en1 dirn1 vref vcm avdd vss dac_driver size=2
xdrivep0  bp0 en0 dirn0 vref vcm avdd vss dac_driver size=1
xdriven6  bn6 en6 dir6  vref vcm avdd vss dac_driver size=64
xdriven5  bn5 en5 dir5  vref vcm avdd vss dac_driver size=32
xdriven4  bn4 en4 dir4  vref vcm avdd vss dac_driver size=16
xdriven3  bn3 en3 dir3  vref vcm avdd vss dac_driver size=8
xdriven2  bn2 en2 dir2  vref vcm avdd vss dac_driver size=4
xdriven1  bn1 en1 dir1  vref vcm avdd vss dac_driver size=2
xdriven0  bn0 en0 dir0  vref vcm avdd vss dac_driver size=1

*-------------------------------------------------------------------------------
* Comparator and logic
*-------------------------------------------------------------------------------
xcompare  topp topn cmp_clk trim4 trim3 trim2 trim1 trim0 test decision decision_n avdd vss vcm comparator
xlogic    clk start reset test decision sample cmp_clk
+         en6 en5 en4 en3 en2 en1 en0 dir6 dir5 dir4 dir3 dir2 dir1 dir0
+         dirn6 dirn5 dirn4 dirn3 dirn2 dirn1 dirn0
+         code7 code6 code5 code4 code3 code2 code1 code0 done dvdd vss sar_logic

* decision_n gets one gate input so both latch outputs see the same load
xbalance  decision_spare decision_n dvdd vss sg13g2_inv_1

* comparator outputs, 40 um of Metal2 to the logic (estimate, 0.1 fF/um)
cwirep    decision   vss 4f
cwiren    decision_n vss 4f

.ends gyrtrimsar
