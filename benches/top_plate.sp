top_plate testbench: comparator input and top-plate parasitic capacitance
* ------------------------------------------------------------------------------
* top_plate.sp   Top-plate parasitic from charge on small steps
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4 rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vavdd      avdd     0  {vdd}
vdvdd      dvdd     0  {dvdd}
vcm_src    vcm_in   0  {vcm}
rref_vcm   vcm_in   vcm   {rref}

* ------------------------------------------------------------------------------
* Digital inputs through kit buffers
* ------------------------------------------------------------------------------
* The comparator clock stays high (reset) and sample stays low, so the
* comparator is held as while sampling and the switch as while converting.
vlow_src    low_in  0 0
xbuf_low    low     low_in  dvdd 0 sg13g2_buf_1
vhigh_src   high_in 0 {dvdd}
xbuf_high   high    high_in dvdd 0 sg13g2_buf_1
xbuf_clk    cmp_clk high_in dvdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Step sources
* ------------------------------------------------------------------------------
* Every probe node follows the same levels: 0, 0.5 and 1 V, each for 40 ns,
* with a 10 mV step over 1 ns, 20 ns into each level. The charge that a step
* draws through the probe source, less the charge of the bare resistor, is
* the node's capacitance times 10 mV.
.param step = 10m
.csparam step_v = {step}
vstep_ref   lev_ref   0 pwl(0 0 20n 0 21n {step} 40n {step} 40.1n 0.5 60n 0.5 61n {0.5+step}
+                           80n {0.5+step} 80.1n 1.0 100n 1.0 101n {1.0+step})
vstep_bare  lev_bare  0 pwl(0 0 20n 0 21n {step} 40n {step} 40.1n 0.5 60n 0.5 61n {0.5+step}
+                           80n {0.5+step} 80.1n 1.0 100n 1.0 101n {1.0+step})
vstep_cmp   lev_cmp   0 pwl(0 0 20n 0 21n {step} 40n {step} 40.1n 0.5 60n 0.5 61n {0.5+step}
+                           80n {0.5+step} 80.1n 1.0 100n 1.0 101n {1.0+step})
vstep_top   lev_top   0 pwl(0 0 20n 0 21n {step} 40n {step} 40.1n 0.5 60n 0.5 61n {0.5+step}
+                           80n {0.5+step} 80.1n 1.0 100n 1.0 101n {1.0+step})

* probe resistors, kit rppd of about 2 kohm
xrprobe_ref  lev_ref  node_ref  0 rppd w=0.5u l=4u
xrprobe_bare lev_bare node_bare 0 rppd w=0.5u l=4u
xrprobe_cmp  lev_cmp  node_cmp  0 rppd w=0.5u l=4u
xrprobe_top  lev_top  node_top  0 rppd w=0.5u l=4u

* ------------------------------------------------------------------------------
* Known answer
* ------------------------------------------------------------------------------
* One array unit, 4.4 um square: 29.74 fF typical (1.5 fF/um2 and
* 0.04 fF/um of edge), 0.9 or 1.1 times that at the cap corners.
xref        node_ref 0 cap_cmim w=4.4u l=4.4u

* ------------------------------------------------------------------------------
* Comparator alone
* ------------------------------------------------------------------------------
* The other input sits at VCM through the rsource of its side. Trim code 16,
* TEST low.
rother_cmp  vcm other_cmp {rsource}
xcmp        node_cmp other_cmp cmp_clk high low low low low low outp_cmp outn_cmp avdd 0 vcm comparator
xload_pc    spare_pc outp_cmp dvdd 0 sg13g2_inv_1
xload_nc    spare_nc outn_cmp dvdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Whole top plate
* ------------------------------------------------------------------------------
* Comparator, sampling switch holding with its input at VCM through rsource,
* and the array's top-plate route estimate (7 fF, cwire_top of cdac).
* The array's own units are left out, because their bottom plates are held
* and they form the weights, not the parasitic.
rother_top  vcm other_top {rsource}
xcmp_top    node_top other_top cmp_clk high low low low low low outp_top outn_top avdd 0 vcm comparator
xload_pt    spare_pt outp_top dvdd 0 sg13g2_inv_1
xload_nt    spare_nt outn_top dvdd 0 sg13g2_inv_1
rsource_top vcm vin_top {rsource}
xswitch_top vin_top node_top low avdd 0 vcm bootstrap_switch
cwire_top   node_top 0 7f

.control
set num_threads=1
tran 10p 120n 0 50p

* ------------------------------------------------------------------------------
* Charge of each step
* ------------------------------------------------------------------------------
* The current before the step is taken off, and so is the change of that
* current by the end of the window from the middle of the ramp on, because
* the switch's leakage at ff_hot grows with the 10 mV step (with a 22 um inner
* device it read as 40 fF of extra capacitance).
* A measure that fails leaves 1 A and 1 C, which no check below lets through.
foreach probe ref bare cmp top
  foreach edge 20 60 100
    let t_edge  = $edge*1e-9
    let t_base  = t_edge - 2e-9
    let t_end   = t_edge + 15e-9
    let t_tail  = t_end - 2e-9
    let base_i  = 1
    let after_i = 1
    let charge  = 1
    meas tran base_i avg i(vstep_{$probe}) from=$&t_base to=$&t_edge > /dev/null
    meas tran after_i avg i(vstep_{$probe}) from=$&t_tail to=$&t_end > /dev/null
    meas tran charge integ i(vstep_{$probe}) from=$&t_edge to=$&t_end > /dev/null
    let c_{$probe}_{$edge} = -(charge - base_i*15e-9 - (after_i - base_i)*14.5e-9)/step_v*1e15
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
define pairmax(a, b) (((a) + (b) + abs((a) - (b)))/2)
define pairmin(a, b) (((a) + (b) - abs((a) - (b)))/2)

* the worst-case picks, checked in both orders
if (pairmax(1, 2) ne 2) | (pairmax(2, 1) ne 2) | (pairmin(1, 2) ne 1) | (pairmin(2, 1) ne 1)
  echo pairmax or pairmin picked the wrong value
  quit 1
end

* Steps at 20, 60 and 100 ns start from 0, 0.5 and 1 V.
let ref_low_ff   = c_ref_20  - c_bare_20
let ref_mid_ff   = c_ref_60  - c_bare_60
let ref_high_ff  = c_ref_100 - c_bare_100

* The unit must read within 15% of its value at every level (the cap corners
* move it 10%), otherwise the measurement is wrong and the run stops here.
let ref_worst = pairmax(abs(ref_low_ff/29.74 - 1), abs(ref_mid_ff/29.74 - 1))
let ref_worst = pairmax(ref_worst, abs(ref_high_ff/29.74 - 1))
if ref_worst gt 0.15
  echo top_plate: known-answer unit read $&ref_low_ff $&ref_mid_ff $&ref_high_ff fF against 29.74 fF
  quit 1
end

let cmp_low_ff   = c_cmp_20  - c_bare_20
let cmp_mid_ff   = c_cmp_60  - c_bare_60
let cmp_high_ff  = c_cmp_100 - c_bare_100
let top_low_ff   = c_top_20  - c_bare_20
let top_mid_ff   = c_top_60  - c_bare_60
let top_high_ff  = c_top_100 - c_bare_100
* every figure between 1 and 200 fF, or the run stops
let sane = 1
foreach name cmp_low_ff cmp_mid_ff cmp_high_ff top_low_ff top_mid_ff top_high_ff
  let sane = sane*({$name} gt 1)*({$name} lt 200)
end
if sane eq 0
  echo top_plate: a capacitance fell outside 1 to 200 fF
  quit 1
end

let cmp_max_ff   = pairmax(pairmax(cmp_low_ff, cmp_mid_ff), cmp_high_ff)
let top_max_ff   = pairmax(pairmax(top_low_ff, top_mid_ff), top_high_ff)
let top_min_ff   = pairmin(pairmin(top_low_ff, top_mid_ff), top_high_ff)
print ref_mid_ff
print cmp_low_ff
print cmp_mid_ff
print cmp_high_ff
print top_low_ff
print top_mid_ff
print top_high_ff
print cmp_max_ff
print top_max_ff
print top_min_ff
.endc

.end
