=====================================
gyrtrimsar Corner Crossings
=====================================

The signed-off corners tie process, supply, temperature and passives
together: tt at 1.2 V and 27 C, ss at 1.08 V and -40 C with wcs resistors
and capacitors, and ff at 1.32 V and 125 C with bcs passives. The ranges of
the specification also allow the crossings between them, so the shortest
bench of each analog block is run once at those crossings, outside
sign-off. Every figure here is from the schematic of the switch, array and
drivers, with the comparator as signoff supplied it at the time of the run
(the extraction of its first drawn layout).

1. Crossings
============

Four crossings are run. The table below gives each one and how it is
reached.

============== ========= ====== ====== ========== ==========================
Crossing       Process   Supply Temp   Passives   Run by
============== ========= ====== ====== ========== ==========================
ss_cold_1v32   ss        1.32 V -40 C  wcs        signoff sim, ss_cold moved
                                                  to 1.32 V
ff_hot_1v08    ff        1.08 V 125 C  bcs        signoff sim, ff_hot moved
                                                  to 1.08 V
ss_cold_bcs    ss        1.08 V -40 C  bcs        ngspice on the ss_cold
                                                  deck, passives swapped
ff_hot_wcs     ff        1.32 V 125 C  wcs        ngspice on the ff_hot
                                                  deck, passives swapped
============== ========= ====== ====== ========== ==========================

The corners of signoff come from the locked limits file, so the passive
crossings cannot be added there. ``scripts/crossings.tcl`` takes the deck
that signoff wrote for the supply crossing of the same process, puts the
supply back, swaps the resistor and capacitor libraries and runs ngspice on
it in a folder of its own. ``make crossings`` runs all twelve cases one
after another, in about 50 minutes of one core, and writes the figures to
``build/crossings``. The runs below were made with
``tclsh scripts/crossings.tcl -out build/work/sampling/crossings``.

2. Limits
=========

The crossings are judged against the design limits of each block, which
the table below lists.

============================== ================ ===============================
Figure                         Limit            Source
============================== ================ ===============================
Largest device voltage         1.5 V            stress limit of the macro
Sampling on-resistance         200 ohm          sampling switch target
Sampling settling              0.1 LSB          DC error budget
Charge injection and kickback  0.05 LSB         DC error budget
Hold leakage over 150 ns       0.1 LSB          DC error budget
Loop time constant (MSB)       1.1 ns           timing budget
Bottom-plate error at 7.5 ns   0.07 LSB         DC error budget
Decision time                  6 ns             specification
============================== ================ ===============================

3. Results
==========

3.1 Sampling switch
-------------------

Bench ``sampling`` prints the differential figures of a full-scale sample
(1 V on each side) with the comparator on the plates. The table below
gives them at each crossing. Figures in LSB are differential. Injection is
the change of the error from the switch opening to 5 ns later, kickback the
change over the first decision and its reset, and the shunt delay the time
from the switch gate falling through 0.4 V to the shunt closing.

============== ========= ========= ========= ======== ======= ======== ==========
Crossing       Settling  Injection Kickback  Shunt    Ron     Stress   Leakage
               (LSB)     (LSB)     (LSB)     delay    (ohm)            (LSB)
============== ========= ========= ========= ======== ======= ======== ==========
ss_cold_1v32   0.088     0.223     0.021     0.09 ns  111     1.449 V  < 0.001
ff_hot_1v08    0.044     0.168     0.009     0.10 ns  181     1.196 V  0.030
ss_cold_bcs    0.036     0.095     0.029     0.16 ns  196     1.181 V  < 0.001
ff_hot_wcs     0.120     0.258     < 0.001   0.06 ns  131     1.473 V  0.025
============== ========= ========= ========= ======== ======= ======== ==========

Stress, on-resistance, hold leakage and the order of gate and shunt pass at
every crossing. The on-resistance at ss_cold_bcs (196 ohm) is the highest
met anywhere, because the bcs boost capacitor lifts the gate less. Settling
fails at ff_hot_wcs (0.120 LSB), where rsource charges the wcs array. Charge
injection fails at all four crossings (0.095 to 0.258 LSB), as it does at
the signed-off corners, and stays an open item of the sampling switch.

3.2 Bottom-plate settling
-------------------------

Bench ``dac_settle`` moves the p-side MSB to VSS and the n-side MSB to VREF
and reads the top plates 7.5 ns after the enable edge. The table below
gives its figures.

============== ======== ======== ============ ============ ========= =========
Crossing       Delay    Tau      Error (diff) Error (one)  Kick      Unmoved
============== ======== ======== ============ ============ ========= =========
ss_cold_1v32   0.48 ns  0.36 ns  0.0001 LSB   0.0002 LSB   46.7 mV   0.000 mV
ff_hot_1v08    0.41 ns  0.30 ns  0.0071 LSB   0.055 LSB    102.3 mV  0.008 mV
ss_cold_bcs    0.60 ns  0.38 ns  0.0001 LSB   0.0002 LSB   112.8 mV  0.000 mV
ff_hot_wcs     0.35 ns  0.30 ns  0.0057 LSB   0.046 LSB    65.7 mV   0.008 mV
============== ======== ======== ============ ============ ========= =========

Every case passes. These runs were made with an earlier T-switch sizing
(9 um outer, 22 um inner), which changes only the holding switch's load on
the top plate, and a rerun at ss_cold with the final sizing gave the same
figures. At 125 C the single-side error holds 52 ns of hold
leakage as well, because it is taken against the plate's level at the end
of the run. The leakage moves both plates the same way, so the
differential error stays below 0.01 LSB.

3.3 Comparator decision
-----------------------

Bench ``decision`` prints the slower decision 0.5 mV beyond the trip point.
The table below gives it.

============== ============ ==========
Crossing       Decision     Trip point
============== ============ ==========
ss_cold_1v32   2.29 ns      -29.2 mV
ff_hot_1v08    2.37 ns      -28.6 mV
ss_cold_bcs    5.32 ns      -14.3 mV
ff_hot_wcs     1.69 ns      -42.7 mV
============== ============ ==========

Every case meets 6 ns. The slowest is ss_cold_bcs, with 0.68 ns of margin.

4. Open cases
=============

The sampling switch misses its charge-injection budget at every crossing
and its settling budget at ff_hot_wcs. Both are listed with the
sampling switch's open items, and no crossing case is mended yet.
