sampling testbench: bootstrapped switch onto the half arrays
* ------------------------------------------------------------------------------
* sampling.sp   Settling, charge injection, stress and hold leakage
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4 rshunt=1e12

* rshunt gives the floating top plates and boost nodes a DC path for the
* operating point. At 1 Tohm it adds under 1 pA to any leakage.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vavdd      avdd     0  {vdd}
vdvdd      dvdd     0  {dvdd}
vref_src   vref_in  0  {vref}
vcm_src    vcm_in   0  {vcm}
rref_vref  vref_in  vref  {rref}
rref_vcm   vcm_in   vcm   {rref}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The first sample puts the p plate at 0 V and the n plate at 1 V. The
* sources then swap while the switches hold, so the second sample is a
* full-scale step of 1 V on each side.
vinp_src   inp_src  0  pwl(0 0 60n 0 60.1n 1)
vinn_src   inn_src  0  pwl(0 1 60n 1 60.1n 0)
rsource_p  inp_src  inp  {rsource}
rsource_n  inn_src  inn  {rsource}

* ------------------------------------------------------------------------------
* Digital inputs through kit buffers
* ------------------------------------------------------------------------------
* Sample is high for 38 ns each time, the window that the frame leaves.
vsample_src sample_in 0 pwl(0 0 2n 0 2.1n {dvdd} 40n {dvdd} 40.1n 0
+                           100n 0 100.1n {dvdd} 138n {dvdd} 138.1n 0)
xbuf_sample sample sample_in dvdd 0 sg13g2_buf_2

vprobe_src  probe_in_sample 0 pwl(0 0 2n 0 2.1n {dvdd} 182n {dvdd} 182.1n 0)
xbuf_probe  probe_sample probe_in_sample dvdd 0 sg13g2_buf_1

* every en stays low, so the drivers hold the bottom plates at VCM
vlow_src    low_in 0 0
xbuf_low    low low_in dvdd 0 sg13g2_buf_1
vhigh_src   high_in 0 {dvdd}
xbuf_high   high high_in dvdd 0 sg13g2_buf_1

* The comparator clock stays high (reset) while sampling and holding, and
* falls 10 ns after the second sample ends for two decisions, as in clocks 2
* and 3 of a frame.
vclk_src    clk_in 0 pwl(0 {dvdd} 148n {dvdd} 148.1n 0 158n 0 158.1n {dvdd}
+                        168n {dvdd} 168.1n 0 178n 0 178.1n {dvdd})
xbuf_clk    cmp_clk clk_in dvdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------
xswitch_p   inp topp sample avdd 0 vcm bootstrap_switch
xarray_p    topp bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cdac
xdrive_p6   bp6 low low vref vcm avdd 0 dac_driver size=64
xdrive_p5   bp5 low low vref vcm avdd 0 dac_driver size=32
xdrive_p4   bp4 low low vref vcm avdd 0 dac_driver size=16
xdrive_p3   bp3 low low vref vcm avdd 0 dac_driver size=8
xdrive_p2   bp2 low low vref vcm avdd 0 dac_driver size=4
xdrive_p1   bp1 low low vref vcm avdd 0 dac_driver size=2
xdrive_p0   bp0 low low vref vcm avdd 0 dac_driver size=1

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------
xswitch_n   inn topn sample avdd 0 vcm bootstrap_switch
xarray_n    topn bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac
xdrive_n6   bn6 low low vref vcm avdd 0 dac_driver size=64
xdrive_n5   bn5 low low vref vcm avdd 0 dac_driver size=32
xdrive_n4   bn4 low low vref vcm avdd 0 dac_driver size=16
xdrive_n3   bn3 low low vref vcm avdd 0 dac_driver size=8
xdrive_n2   bn2 low low vref vcm avdd 0 dac_driver size=4
xdrive_n1   bn1 low low vref vcm avdd 0 dac_driver size=2
xdrive_n0   bn0 low low vref vcm avdd 0 dac_driver size=1

* ------------------------------------------------------------------------------
* Comparator on the two top plates
* ------------------------------------------------------------------------------
* trim code 16 and TEST low, each output loaded by one gate as in the converter
xcompare    topp topn cmp_clk high low low low low low decision decision_n avdd 0 vcm comparator
xload_p     spare_p decision   dvdd 0 sg13g2_inv_1
xload_n     spare_n decision_n dvdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* On-resistance probe
* ------------------------------------------------------------------------------
* A third switch tracks a slow ramp with its top held 20 mV above the input,
* so its current gives the on-resistance from 0 to 1 V. It runs beside the
* two samples and opens at the top of the ramp.
vprobe_in   probe_in  0 pwl(0 0 20n 0 180n 0.98)
vprobe_top  probe_top 0 pwl(0 0.02 20n 0.02 180n 1.0)
xswitch_probe probe_in probe_top probe_sample avdd 0 vcm bootstrap_switch

* ------------------------------------------------------------------------------
* Hold leakage probes
* ------------------------------------------------------------------------------
* Two held switches see input code 1 while their top plates follow the ideal
* conversion towards VCM, one capacitor move every 20 ns. The charge taken
* through each is the leakage that the array would integrate over 150 ns.
* Each top returns to its start at 170 ns, so the charge of the switch's own
* capacitance cancels and only the leakage is left in the integral.
vleak_inp   leak_inp  0 0.00586
vleak_inn   leak_inn  0 0.99414
vleak_topp  leak_topp 0 pwl(0 0.00586 40n 0.00586 41n 0.25586 60n 0.25586 61n 0.38086
+                           80n 0.38086 81n 0.44336 100n 0.44336 101n 0.47461
+                           120n 0.47461 121n 0.49023 140n 0.49023 141n 0.49805
+                           160n 0.49805 161n 0.50195 170n 0.50195 171n 0.00586)
vleak_topn  leak_topn 0 pwl(0 0.99414 40n 0.99414 41n 0.74414 60n 0.74414 61n 0.61914
+                           80n 0.61914 81n 0.55664 100n 0.55664 101n 0.52539
+                           120n 0.52539 121n 0.50977 140n 0.50977 141n 0.50195
+                           160n 0.50195 161n 0.49805 170n 0.49805 171n 0.99414)
xleak_p     leak_inp leak_topp low avdd 0 vcm bootstrap_switch
xleak_n     leak_inn leak_topn low avdd 0 vcm bootstrap_switch

.csparam lsb_v={2*vref/256}
.csparam half_dvdd={dvdd/2}
.csparam half_avdd={vdd/2}

.control
set num_threads=1
tran 20p 190n

* ------------------------------------------------------------------------------
* Settling at the end of the window
* ------------------------------------------------------------------------------
let lsb = lsb_v
meas tran t_open when v(sample)=$&half_dvdd td=120n fall=1
let error = (v(topp) - v(topn)) - (v(inp_src) - v(inn_src))
meas tran error_end find error at=t_open
let settle_lsb = abs(error_end)/lsb
print settle_lsb

* held error 5 ns after the switch opens, and the part that the opening adds
let t_held = t_open + 5e-9
meas tran error_held find error at=$&t_held
let held_lsb = abs(error_held)/lsb
let inject_lsb = abs(error_held - error_end)/lsb
print held_lsb
print inject_lsb

* After the first decision and its reset, just before the second decision.
* Kickback that the reset does not return, plus 24 ns of hold leakage.
let t_kick = t_open + 29e-9
meas tran error_kick find error at=$&t_kick
let kick_lsb = abs(error_kick - error_held)/lsb
print kick_lsb

* Time from each switch gate falling through 0.4 V to its shunt closing,
* the smaller of the two sides. It must be positive.
define pairmin(a, b) (((a) + (b) - abs((a) - (b)))/2)
meas tran gate_low_p when v(xswitch_p.gate)=0.4 td=120n fall=1
meas tran gate_low_n when v(xswitch_n.gate)=0.4 td=120n fall=1
meas tran shunt_on_p when v(xswitch_p.shunt_on)=$&half_avdd td=120n rise=1
meas tran shunt_on_n when v(xswitch_n.shunt_on)=$&half_avdd td=120n rise=1
let shunt_wait_ns = pairmin(shunt_on_p - gate_low_p, shunt_on_n - gate_low_n)*1e9
print shunt_wait_ns

* ------------------------------------------------------------------------------
* On-resistance over the input range
* ------------------------------------------------------------------------------
let ron = 0.02/abs(i(vprobe_top))
meas tran ron_ohm max ron from=25n to=180n
print ron_ohm

* ------------------------------------------------------------------------------
* Stress
* ------------------------------------------------------------------------------
define pairmax(a, b) (((a) + (b) + abs((a) - (b)))/2)
define worst(d, g, s) pairmax(pairmax(vecmax(abs(g - s)), vecmax(abs(g - d))), vecmax(abs(d - s)))
let stress_v = 0
let pass_count = 0
foreach name xswitch_p xswitch_probe
  let pass_count = pass_count + 1
  if pass_count = 1
    let vin = v(inp)
    let top = v(topp)
    let smp = v(sample)
  else
    let vin = v(probe_in)
    let top = v(probe_top)
    let smp = v(probe_sample)
  end
  let vdd_a   = v(avdd)
  let gnd     = 0*vdd_a
  let common  = v(vcm)
  let hold    = v({$name}.hold)
  let close_n = v({$name}.close_n)
  let close_p = v({$name}.close_p)
  let late    = v({$name}.close_late)
  let ground  = v({$name}.ground)
  let delay1  = v({$name}.delay1)
  let delay2  = v({$name}.delay2)
  let delay3  = v({$name}.delay3)
  let delay4  = v({$name}.delay4)
  let delay5  = v({$name}.delay5)
  let pull    = v({$name}.pull)
  let pmid    = v({$name}.pull_mid)
  let sense   = v({$name}.gate_sense)
  let shunt   = v({$name}.shunt_on)
  let middle  = v({$name}.middle)
  let gate    = v({$name}.gate)
  let btop    = v({$name}.boost_top)
  let bbottom = v({$name}.boost_bottom)
  let pass    = v({$name}.pass_gate)
  let casc    = v({$name}.cascode)
  let cmid    = v({$name}.close_mid)
  let gmid    = v({$name}.ground_mid)
  let smid    = v({$name}.shunt_mid)

  * phases
  let stress_v = pairmax(stress_v, worst(hold, smp, gnd))
  let stress_v = pairmax(stress_v, worst(hold, smp, vdd_a))
  let stress_v = pairmax(stress_v, worst(close_n, hold, gnd))
  let stress_v = pairmax(stress_v, worst(close_n, ground, gnd))
  let stress_v = pairmax(stress_v, worst(cmid, hold, vdd_a))
  let stress_v = pairmax(stress_v, worst(close_n, ground, cmid))
  let stress_v = pairmax(stress_v, worst(close_p, close_n, gnd))
  let stress_v = pairmax(stress_v, worst(close_p, close_n, vdd_a))
  let stress_v = pairmax(stress_v, worst(late, close_p, gnd))
  let stress_v = pairmax(stress_v, worst(late, close_p, vdd_a))
  let stress_v = pairmax(stress_v, worst(ground, smp, gnd))
  let stress_v = pairmax(stress_v, worst(ground, late, gnd))
  let stress_v = pairmax(stress_v, worst(gmid, smp, vdd_a))
  let stress_v = pairmax(stress_v, worst(ground, late, gmid))

  * pull-down delay
  let stress_v = pairmax(stress_v, worst(delay1, ground, gnd))
  let stress_v = pairmax(stress_v, worst(delay1, ground, vdd_a))
  let stress_v = pairmax(stress_v, worst(delay2, delay1, gnd))
  let stress_v = pairmax(stress_v, worst(delay2, delay1, vdd_a))
  let stress_v = pairmax(stress_v, worst(delay3, delay2, gnd))
  let stress_v = pairmax(stress_v, worst(delay3, delay2, vdd_a))
  let stress_v = pairmax(stress_v, worst(delay4, delay3, gnd))
  let stress_v = pairmax(stress_v, worst(delay4, delay3, vdd_a))
  let stress_v = pairmax(stress_v, worst(delay5, delay4, gnd))
  let stress_v = pairmax(stress_v, worst(delay5, delay4, vdd_a))
  let stress_v = pairmax(stress_v, worst(pull, smp, gnd))
  let stress_v = pairmax(stress_v, worst(pull, delay5, gnd))
  let stress_v = pairmax(stress_v, worst(pmid, smp, vdd_a))
  let stress_v = pairmax(stress_v, worst(pull, delay5, pmid))

  * gate sense and shunt enable
  let stress_v = pairmax(stress_v, worst(gate, vdd_a, sense))
  let stress_v = pairmax(stress_v, worst(sense, ground, vdd_a))
  let stress_v = pairmax(stress_v, worst(shunt, smp, gnd))
  let stress_v = pairmax(stress_v, worst(shunt, sense, gnd))
  let stress_v = pairmax(stress_v, worst(smid, smp, vdd_a))
  let stress_v = pairmax(stress_v, worst(shunt, sense, smid))

  * T-switch, boost and gate
  let stress_v = pairmax(stress_v, worst(middle, gate, vin))
  let stress_v = pairmax(stress_v, worst(top, gate, middle))
  let stress_v = pairmax(stress_v, worst(middle, shunt, common))
  let stress_v = pairmax(stress_v, worst(bbottom, ground, gnd))
  let stress_v = pairmax(stress_v, worst(bbottom, close_n, vin))
  let stress_v = pairmax(stress_v, worst(bbottom, close_p, vin))
  let stress_v = pairmax(stress_v, worst(btop, gate, vdd_a))
  let stress_v = pairmax(stress_v, worst(gate, pass, btop))
  let stress_v = pairmax(stress_v, worst(pass, close_n, vdd_a))
  let stress_v = pairmax(stress_v, worst(pass, close_n, bbottom))
  let stress_v = pairmax(stress_v, worst(pass, close_p, bbottom))

  * gate pull-down
  let stress_v = pairmax(stress_v, worst(gate, vdd_a, casc))
  let stress_v = pairmax(stress_v, worst(casc, pull, gnd))
  let stress_v = pairmax(stress_v, worst(casc, pull, vdd_a))
end
print stress_v

* ------------------------------------------------------------------------------
* Hold leakage over 150 ns
* ------------------------------------------------------------------------------
* The array's capacitance comes from the charge of the second sample.
meas tran charge_p integ i(vinp_src) from=99n to=t_open
meas tran top_start find v(topp) at=99n
meas tran top_end find v(topp) at=t_open
let array_f = abs(charge_p/(top_end - top_start))
meas tran leak_qp integ i(vleak_topp) from=20n to=172n
meas tran leak_qn integ i(vleak_topn) from=20n to=172n
let leak_lsb = abs((leak_qp - leak_qn)/array_f)/lsb
print array_f
print leak_lsb
.endc

.end
