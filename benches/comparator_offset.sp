* comparator_offset.sp   comparator trip point and trim step

* ==============================================================================
* Conditions
* ==============================================================================

.param code    = 16
.param vid     = 0
.param trimset = {code}

* ==============================================================================
* Supplies and references
* ==============================================================================

vavdd   avdd   0      {vdd}
vdvdd   dvdd   0      {dvdd}
vcmsrc  vcmin  0      {vcm}
rcm     vcmin  vcm    {rref}

* ==============================================================================
* Inputs
* ==============================================================================

* top-plate arrays, one 3.81 pF instance each (127 units of 30 fF)
vinp    inps   0      {vcm + vid/2}
vinn    inns   0      {vcm - vid/2}
rinp    inps   inp    {rsource}
rinn    inns   inn    {rsource}
xarrp   inp    0      cap_cmim w=50.4u l=50.4u
xarrn   inn    0      cap_cmim w=50.4u l=50.4u

* clock, one falling edge at 2 ns
vclk    clks   0      pwl(0 {dvdd} 2n {dvdd} 2.1n 0)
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

* Converter load on each output. outp is decision, whose next stage is the
* A1 pins of the seven dir muxes and the D pin of the code-0 latch, here
* eight inverter inputs as in the trim benches. outn is decision_n, one
* inverter. Both get 4 fF of route, 40 um of Metal2 as in the top level.
xldp0   outp_b0 outp   dvdd 0 sg13g2_inv_1
xldp1   outp_b1 outp   dvdd 0 sg13g2_inv_1
xldp2   outp_b2 outp   dvdd 0 sg13g2_inv_1
xldp3   outp_b3 outp   dvdd 0 sg13g2_inv_1
xldp4   outp_b4 outp   dvdd 0 sg13g2_inv_1
xldp5   outp_b5 outp   dvdd 0 sg13g2_inv_1
xldp6   outp_b6 outp   dvdd 0 sg13g2_inv_1
xldp7   outp_b7 outp   dvdd 0 sg13g2_inv_1
xldn    outn_b  outn   dvdd 0 sg13g2_inv_1
cwop    outp   0      4f
cwon    outn   0      4f

* The two capacitors of a trim unit meet at a node with no DC path, so every
* node gets 1 Tohm to ground to keep the operating point solvable.
.option method=gear reltol=1e-4 rshunt=1e12

* ==============================================================================
* Trip-point search
* ==============================================================================

* Each trip point is a bisection over single decisions from reset, 16 steps
* over +-80 mV, so it is resolved to about 3 uV. The sign is read from the SR
* outputs at the end of each 12 ns run, 10 ns after the clock edge.
.control
set pass = 0
repeat 3
  if $pass = 1
    alterparam trimset = 0
  end
  if $pass = 2
    alterparam trimset = 31
  end
  set low = -0.08
  set high = 0.08
  repeat 16
    let middle = ($low + $high)/2
    alterparam vid = $&middle
    reset
    tran 10p 12n
    let last = length(time) - 1
    if v(outp)[last] gt v(outn)[last]
      set high = "$&middle"
    else
      set low = "$&middle"
    end
  end
  let tripmv = 500*($low + $high)
  if $pass = 0
    set tripcode = "$&tripmv"
  end
  if $pass = 1
    set tripzero = "$&tripmv"
  end
  if $pass = 2
    set tripfull = "$&tripmv"
  end
  let pass = $pass + 1
  set pass = "$&pass"
end
let stepmv = ($tripfull - $tripzero)/31
echo "trip_mv = $tripcode"
echo "step_mv = $&stepmv"
.endc

.end
