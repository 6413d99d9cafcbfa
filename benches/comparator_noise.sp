* comparator_noise.sp   input-referred noise estimate of the comparator

* ==============================================================================
* Front-end replica
* ==============================================================================

* The latch has no steady operating point, so the estimate comes from a
* replica of the bias, tail and input pair with the integrating nodes held at
* 0.3 V, midway through integration. The loads are noiseless so that only the
* devices are counted.
* The replica's device lines are copied from cells/comparator.spice by
* instance name when the deck is written, never typed here, so the estimate
* follows every resize of the cell. vss becomes ground, and the tail switch's
* gate (clkd) is held low, so the switch conducts as while integrating.
* replica: xmbias xrbias xmcs xmsw xminp xminn
* nets: vss=0 clkd=0
.param vint = 0.3
vholdp  holdp  0      {vint}
vholdn  holdn  0      {vint}
rloadp  intp   holdp  1k noisy=0
rloadn  intn   holdn  1k noisy=0

* ==============================================================================
* Estimate
* ==============================================================================

* The trim code is searched at 27 C and 1.2 V, so the estimate is made there
* whatever the run's temperature and supply. vdiff is the differential input
* and splits evenly over the two gates.
vavdd   avdd   0      1.2
vincm   incm   0      {vcm}
vdiff   diff   0      dc 0 ac 1
einp    inp    incm   diff 0 0.5
einn    inn    incm   diff 0 -0.5

* An integrating front end passes white noise through a window of tint, an
* equivalent bandwidth of 1/(2 tint). tint = 1 ns is the time the integrating
* nodes take to reach the latch NMOS threshold at tt. The density is read at
* 100 MHz, above the flicker corner.
.control
option temp=27
noise v(intp,intn) vdiff dec 20 1meg 10g
setplot noise1
let tint = 1e-9
let density = inoise_spectrum[40]
let microvolts = 1e6*density*sqrt(1/(2*tint))
echo "* input-referred density at 100 MHz, 27 C, 1.2 V: $&density V/rtHz"
echo "noise_uv = $&microvolts"
.endc

.end
