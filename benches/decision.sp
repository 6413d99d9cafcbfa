* decision.sp   comparator decision time near its trip point

* ==============================================================================
* Conditions
* ==============================================================================

.param vid     = 0
.param vfirst  = 0
.param vsecond = 0
.param trimset = 0
.param tfall   = 70n

* ==============================================================================
* Supplies and references
* ==============================================================================

vavdd   avdd   0      {vdd}
vdvdd   dvdd   0      {dvdd}
vcmsrc  vcmin  0      {vcm}
rcm     vcmin  vcm    {rref}
vhalf   half   0      {vdd/2}
vhalfd  halfd  0      {dvdd/2}

* ==============================================================================
* Inputs
* ==============================================================================

* Before the measured edge the input steps from the first level to the second
* at 10 ns and settles for 60 ns, about 15 time constants of rsource and the
* array. The search runs keep the first level throughout.
vinp    inps   0      pwl(0 {vcm + vfirst/2}  10n {vcm + vfirst/2}  10.1n {vcm + vsecond/2})
vinn    inns   0      pwl(0 {vcm - vfirst/2}  10n {vcm - vfirst/2}  10.1n {vcm - vsecond/2})
rinp    inps   inp    {rsource}
rinn    inns   inn    {rsource}

* top-plate arrays, one 3.81 pF instance each (127 units of 30 fF)
xarrp   inp    0      cap_cmim w=50.4u l=50.4u
xarrn   inn    0      cap_cmim w=50.4u l=50.4u

* clock, falling at 2 ns and again at tfall
vclk    clks   0      pwl(0 {dvdd} 2n {dvdd} 2.1n 0 10n 0 10.1n {dvdd} {tfall} {dvdd} {tfall + 0.1n} 0)
xbclk   clk    clks   dvdd 0 sg13g2_buf_1

* trim and test pins through kit buffers
vtr4    t4s    0      {dvdd*(floor(trimset/16) - 2*floor(trimset/32))}
vtr3    t3s    0      {dvdd*(floor(trimset/8)  - 2*floor(trimset/16))}
vtr2    t2s    0      {dvdd*(floor(trimset/4)  - 2*floor(trimset/8))}
vtr1    t1s    0      {dvdd*(floor(trimset/2)  - 2*floor(trimset/4))}
vtr0    t0s    0      {dvdd*(trimset           - 2*floor(trimset/2))}
vtst    tsts   0      0
xbt4    trim4  t4s    dvdd 0 sg13g2_buf_1
xbt3    trim3  t3s    dvdd 0 sg13g2_buf_1
xbt2    trim2  t2s    dvdd 0 sg13g2_buf_1
xbt1    trim1  t1s    dvdd 0 sg13g2_buf_1
xbt0    trim0  t0s    dvdd 0 sg13g2_buf_1
xbts    test   tsts   dvdd 0 sg13g2_buf_1

* ==============================================================================
* Comparator and its loads
* ==============================================================================

xdut    inp inn clk trim4 trim3 trim2 trim1 trim0 test outp outn avdd 0 vcm comparator

* The converter's load on each output. outp is decision, which drives the
* A1 pins of the seven dir muxes (one selected at a time) and the D pin of
* the code-0 latch. outn is decision_n, which drives one inverter. Both get
* 4 fF of route, 40 um of Metal2 as in the top level.
vsel    sel    0      {dvdd}
xmux6   mx6    0      outp   sel    dvdd 0 sg13g2_mux2_1
xmux5   mx5    0      outp   0      dvdd 0 sg13g2_mux2_1
xmux4   mx4    0      outp   0      dvdd 0 sg13g2_mux2_1
xmux3   mx3    0      outp   0      dvdd 0 sg13g2_mux2_1
xmux2   mx2    0      outp   0      dvdd 0 sg13g2_mux2_1
xmux1   mx1    0      outp   0      dvdd 0 sg13g2_mux2_1
xmux0   mx0    0      outp   0      dvdd 0 sg13g2_mux2_1
xlatch  lq     outp   0      dvdd   dvdd 0 sg13g2_dlhrq_1
xinvn   ni     outn   dvdd   0      sg13g2_inv_1
cwop    outp   0      4f
cwon    outn   0      4f

* The two capacitors of a trim unit meet at a node with no DC path, so every
* node gets 1 Tohm to ground to keep the operating point solvable.
.option method=trap reltol=1e-4 rshunt=1e12 klu

* ==============================================================================
* Search and measurement
* ==============================================================================

* The first decision after the operating point trips up to 3 mV away from a
* decision that follows another one, so each side's trip point is found in the
* same sequence that is timed: a full-scale decision of the other sign at 2 ns,
* then the decision at tfall. A coarse bisection over first decisions (12
* steps over +-80 mV) centres an 8-step search over +-6 mV (about 50 uV).
* Each side leaves one record in decision_sides.txt, and
* benches/decision_pick.tcl turns the records into time_ns. It reports a
* wrong or missing decision as 99 ns and fails on a fine bracket that ends at
* its window, or on a missing or garbled record.
.control
shell rm -f decision_sides.txt
foreach code 0 31
  alterparam trimset = $code
  alterparam tfall = 70n
  set low = -0.08
  set high = 0.08
  repeat 12
    let middle = ($low + $high)/2
    alterparam vfirst = $&middle
    alterparam vsecond = $&middle
    reset
    tran 10p 9.5n 0 50p
    let last = length(time) - 1
    if v(outp)[last] gt v(outn)[last]
      set high = "$&middle"
    else
      set low = "$&middle"
    end
  end
  let coarse = ($low + $high)/2
  set coarsevolt = "$&coarse"

  foreach side 1 -1
    let first = -$side
    alterparam vfirst = $&first
    let lowv = $coarsevolt - 0.006
    let highv = $coarsevolt + 0.006
    set low = "$&lowv"
    set high = "$&highv"
    set windowlow = "$&lowv"
    set windowhigh = "$&highv"
    repeat 8
      let middle = ($low + $high)/2
      alterparam vsecond = $&middle
      reset
      tran 10p 78n 0 50p
      let last = length(time) - 1
      if v(outp)[last] gt v(outn)[last]
        set high = "$&middle"
      else
        set low = "$&middle"
      end
    end
    let trip = ($low + $high)/2
    set tripvolt = "$&trip"

    let second = $tripvolt + $side*0.5e-3
    alterparam vsecond = $&second
    reset
    tran 10p 85n 0 50p
    let last = length(time) - 1
    let halfv = v(half)[0]
    let halfdv = v(halfd)[0]
    let delay = -1
    meas tran pbefore find v(outp) at=69n > /dev/null
    meas tran nbefore find v(outn) at=69n > /dev/null
    if $side gt 0
      let right = (v(outp)[last] gt v(outn)[last]) * (pbefore lt halfv)
    else
      let right = (v(outn)[last] gt v(outp)[last]) * (nbefore lt halfv)
    end
    if right
      meas tran edge when v(clk)=$&halfdv fall=1 td=65n > /dev/null
      if $side gt 0
        meas tran hit when v(outp)=$&halfv rise=1 td=65n > /dev/null
      else
        meas tran hit when v(outn)=$&halfv rise=1 td=65n > /dev/null
      end
      let delay = hit - edge
    end
    let tripmv = $tripvolt*1000
    let finelow = $low*1000
    let finehigh = $high*1000
    let windowlow = $windowlow*1000
    let windowhigh = $windowhigh*1000
    echo "side $code $side $&tripmv $&finelow $&finehigh $&windowlow $&windowhigh $&right $&delay" >> decision_sides.txt
  end
end
shell tclsh $ROOT/benches/decision_pick.tcl decision_sides.txt
.endc

.end
