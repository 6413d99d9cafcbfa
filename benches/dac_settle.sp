dac_settle testbench: bottom-plate settling of the MSB through its driver
* ------------------------------------------------------------------------------
* dac_settle.sp   MSB bottom-plate settling and its kick on the array
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4 rshunt=1e12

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
* Both sides sample VCM, so the top plates start at mid-scale.
rsource_p  vcm  inp  {rsource}
rsource_n  vcm  inn  {rsource}

* ------------------------------------------------------------------------------
* Digital inputs through kit buffers
* ------------------------------------------------------------------------------
* Sampling ends at 40 ns. The MSB enable rises at 50 ns, sending the p-side
* MSB to VSS and the n-side MSB to VREF, as after a first decision of 1. The
* comparator clock stays high (reset), as it is at every rising edge.
vsample_src sample_in 0 pwl(0 0 2n 0 2.1n {dvdd} 40n {dvdd} 40.1n 0)
xbuf_sample sample sample_in dvdd 0 sg13g2_buf_2

ven_src     en_in 0 pwl(0 0 50n 0 50.1n {dvdd})
xbuf_en     en6 en_in dvdd 0 sg13g2_buf_1

vlow_src    low_in 0 0
xbuf_low    low low_in dvdd 0 sg13g2_buf_1
vhigh_src   high_in 0 {dvdd}
xbuf_high   high high_in dvdd 0 sg13g2_buf_1
xbuf_clk    cmp_clk high_in dvdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------
xswitch_p   inp topp sample avdd 0 vcm bootstrap_switch
xarray_p    topp bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cdac
xdrive_p6   bp6 en6 low vref vcm avdd 0 dac_driver size=64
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
xdrive_n6   bn6 en6 high vref vcm avdd 0 dac_driver size=64
xdrive_n5   bn5 low low vref vcm avdd 0 dac_driver size=32
xdrive_n4   bn4 low low vref vcm avdd 0 dac_driver size=16
xdrive_n3   bn3 low low vref vcm avdd 0 dac_driver size=8
xdrive_n2   bn2 low low vref vcm avdd 0 dac_driver size=4
xdrive_n1   bn1 low low vref vcm avdd 0 dac_driver size=2
xdrive_n0   bn0 low low vref vcm avdd 0 dac_driver size=1

* ------------------------------------------------------------------------------
* Comparator on the two top plates
* ------------------------------------------------------------------------------
xcompare    topp topn cmp_clk high low low low low low decision decision_n avdd 0 vcm comparator
xload_p     spare_p decision   dvdd 0 sg13g2_inv_1
xload_n     spare_n decision_n dvdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Known answer
* ------------------------------------------------------------------------------
* A kit RC of about 2 ns, stepped by 0.5 V at 50 ns. Its resistance is read
* from a copy at DC and its capacitance from the charge of the step, so the
* measured time constant and error have an answer that does not depend on
* the corner.
vka_step    ka_in 0 pwl(0 0 50n 0 50.05n 0.5)
xka_res     ka_in ka_out 0 rppd w=1u l=6u
xka_cap     ka_out 0 cap_cmim w=28u l=28u
vkr_dc      kr_in 0 0.5
xkr_res     kr_in kr_out 0 rppd w=1u l=6u
vkr_gnd     kr_out 0 0

.csparam lsb_v={2*vref/256}
.csparam half_dvdd={dvdd/2}

.control
set num_threads=1
save v(bp6) v(bn6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0)
+    v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0) v(topp) v(topn) v(vcm)
+    v(en6) v(ka_out) i(vka_step) i(vkr_dc)
tran 10p 110n 0 20p

define pairmax(a, b) (((a) + (b) + abs((a) - (b)))/2)

* A measure that fails keeps its old value, so each starts at -1, which the
* range checks below refuse.
foreach name ka_t90 ka_t99 ka_charge ka_late t_edge p_start n_start p_t90 p_t99 n_t90 n_t99 p_t10 n_t10 topp_check topn_check vcm_check
  let {$name} = -1
end

* the worst-case picks, checked in both orders
if (pairmax(1, 2) ne 2) | (pairmax(2, 1) ne 2)
  echo pairmax picked the wrong value
  quit 1
end
let lsb = lsb_v
let last = length(time) - 1

* ------------------------------------------------------------------------------
* Tail time constant
* ------------------------------------------------------------------------------
* Taken between 90% and 99% of a move, where the driver has stopped slewing
* and the loop settles as one pole.
define tail_tau(t90, t99) ((t99 - t90)/ln(10))

let ka_start = v(ka_out)[0]
let ka_final = v(ka_out)[last]
let ka_90 = ka_start + 0.90*(ka_final - ka_start)
let ka_99 = ka_start + 0.99*(ka_final - ka_start)
meas tran ka_t90 when v(ka_out)=$&ka_90 cross=1 > /dev/null
meas tran ka_t99 when v(ka_out)=$&ka_99 cross=1 > /dev/null
let ka_tau = tail_tau(ka_t90, ka_t99)

* ------------------------------------------------------------------------------
* Known answer of the method
* ------------------------------------------------------------------------------
meas tran ka_charge integ i(vka_step) from=49n to=110n > /dev/null
let ka_c = abs(ka_charge)/0.5
let ka_r = 0.5/abs(i(vkr_dc)[last])
let ka_expect = ka_r*ka_c
meas tran ka_late find v(ka_out) at=57.55n > /dev/null
let ka_error = abs(ka_final - ka_late)
let ka_error_expect = 0.5*exp(-7.5e-9/ka_expect)

* The time constant must read within 10% and the error 7.5 ns after the edge
* within 25% of the RC's own, otherwise the run stops here.
let tau_ratio = ka_tau/ka_expect
let error_ratio = ka_error/ka_error_expect
if (tau_ratio lt 0.9) | (tau_ratio gt 1.1) | (error_ratio lt 0.75) | (error_ratio gt 1.25)
  echo dac_settle: known-answer RC read tau $&ka_tau against $&ka_expect s, error $&ka_error against $&ka_error_expect V
  quit 1
end
let known_tau_ns = ka_tau*1e9
let known_rc_ns  = ka_expect*1e9
print known_tau_ns
print known_rc_ns

* ------------------------------------------------------------------------------
* MSB bottom plates
* ------------------------------------------------------------------------------
meas tran t_edge when v(en6)=$&half_dvdd rise=1 > /dev/null
let t_check = t_edge + 7.5e-9

* p side to VSS
meas tran p_start find v(bp6) at=49n > /dev/null
let p_final = v(bp6)[last]
let p_90 = p_start + 0.90*(p_final - p_start)
let p_99 = p_start + 0.99*(p_final - p_start)
meas tran p_t90 when v(bp6)=$&p_90 cross=1 > /dev/null
meas tran p_t99 when v(bp6)=$&p_99 cross=1 > /dev/null
let tau_vss_ns = tail_tau(p_t90, p_t99)*1e9

* n side to VREF
meas tran n_start find v(bn6) at=49n > /dev/null
let n_final = v(bn6)[last]
let n_90 = n_start + 0.90*(n_final - n_start)
let n_99 = n_start + 0.99*(n_final - n_start)
meas tran n_t90 when v(bn6)=$&n_90 cross=1 > /dev/null
meas tran n_t99 when v(bn6)=$&n_99 cross=1 > /dev/null
let tau_vref_ns = tail_tau(n_t90, n_t99)*1e9

* edge to 10% of the move, the driver's own delay
let p_10 = p_start + 0.10*(p_final - p_start)
let n_10 = n_start + 0.10*(n_final - n_start)
meas tran p_t10 when v(bp6)=$&p_10 cross=1 > /dev/null
meas tran n_t10 when v(bn6)=$&n_10 cross=1 > /dev/null
let delay_ns = (pairmax(p_t10, n_t10) - t_edge)*1e9
print delay_ns

print tau_vss_ns
print tau_vref_ns
let tau_ns = pairmax(tau_vss_ns, tau_vref_ns)
print tau_ns

* ------------------------------------------------------------------------------
* Top-plate error 7.5 ns after the edge
* ------------------------------------------------------------------------------
meas tran topp_check find v(topp) at=$&t_check > /dev/null
meas tran topn_check find v(topn) at=$&t_check > /dev/null
let topp_final = v(topp)[last]
let topn_final = v(topn)[last]
let error_vss_lsb  = abs(topp_check - topp_final)/lsb
let error_vref_lsb = abs(topn_check - topn_final)/lsb
let error_lsb = abs((topp_check - topn_check) - (topp_final - topn_final))/lsb
print error_vss_lsb
print error_vref_lsb
print error_lsb

* ------------------------------------------------------------------------------
* Unmoved plates
* ------------------------------------------------------------------------------
* Largest distance of b5 to b0 from VCM after the edge and 7.5 ns after it,
* on either side
meas tran vcm_check find v(vcm) at=$&t_check > /dev/null
let window = (time ge t_edge)*(time le t_check)
let unmoved_mv = 0
let kick_mv = 0
foreach plate bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0
  let plate_check = -1
  meas tran plate_check find v($plate) at=$&t_check > /dev/null
  let plate_peak = vecmax(abs(v($plate) - v(vcm))*window)
  let unmoved_mv = pairmax(unmoved_mv, abs(plate_check - vcm_check)*1e3)
  let kick_mv = pairmax(kick_mv, plate_peak*1e3)
end
print kick_mv
print unmoved_mv

* ------------------------------------------------------------------------------
* Range checks
* ------------------------------------------------------------------------------
let sane = (tau_vss_ns gt 0)*(tau_vss_ns lt 20)*(tau_vref_ns gt 0)*(tau_vref_ns lt 20)
let sane = sane*(delay_ns gt 0)*(delay_ns lt 10)*(unmoved_mv lt 500)
let sane = sane*(error_vss_lsb lt 50)*(error_vref_lsb lt 50)*(error_lsb lt 50)
if sane eq 0
  echo dac_settle: a figure is out of range, so a measure failed
  quit 1
end
.endc

.end
