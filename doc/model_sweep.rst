Model records
=============

.. Written by scripts/model_sweep.tcl (make model-sweep) on commit 79d5428, with uncommitted changes.

These records come from `make model-sweep`, which runs bench model with its
records on at each corner over the mismatch samples of the table below. Each
run simulates the array, the top plate and the extracted comparator at its
corner and sample, writes the model's parameters and runs the real-number
model under Verilator at the trim code that the model's own search found.
The comparator noise is a .noise estimate. The sweep took
20.1 minutes on two cores.

1. Linearity
------------

The table gives the largest DNL and endpoint INL over the samples, from a
ramp of 64 steps a code (the CI ramp has 16), the SNDR of a coherent sine of
4093 cycles in 8192 frames (2.498 MHz) at 0.95 V, and the worst DNL and SNDR
that the same runs gave on the ramp and sine of CI. Limits are the
specification's: DNL 0.5 LSB, INL 0.75 LSB and SNDR 48 dB (stretch).

+---------+----------+-------------+-------------+-------------+-------------+-------------+
| Corner  | Samples  | DNL (LSB)   | INL (LSB)   | SNDR (dB)   | CI DNL      | CI SNDR     |
+=========+==========+=============+=============+=============+=============+=============+
| tt      | 20 of 20 | 0.0835      | 0.0923      | 49.362      | 0.1308      | 49.264      |
+---------+----------+-------------+-------------+-------------+-------------+-------------+
| ss_cold | 5 of 5   | 0.0746      | 0.0783      | 49.306      | 0.1292      | 49.346      |
+---------+----------+-------------+-------------+-------------+-------------+-------------+
| ff_hot  | 5 of 5   | 0.0695      | 0.0770      | 49.500      | 0.1196      | 49.435      |
+---------+----------+-------------+-------------+-------------+-------------+-------------+

2. Offset after trim on the model
---------------------------------

The offset after trim is the model's trip point at its held code, read as the
D7 edge of a ramp of 0.05 mV steps, at the corners of the temperature and
supply range that the run's comparator points cover. Expected is the model's
own equation, Vos(T, V) + (c - 15.5) s k(T, V). The table gives the largest
magnitude over the samples, with the expected value of that sample. The four
points of a sample share one seed, so their ramps see the same noise draws.

+---------+--------------------+------------------+------------------+
| Corner  | Point              | Largest (mV)     | Expected (mV)    |
+=========+====================+==================+==================+
| tt      | 27 C, 1.2 V        | 0.583            | 0.408            |
+---------+--------------------+------------------+------------------+
| ss_cold | 27 C, 1.08 V       | 1.002            | 0.977            |
+---------+--------------------+------------------+------------------+
| ss_cold | 27 C, 1.2 V        | 0.433            | 0.408            |
+---------+--------------------+------------------+------------------+
| ss_cold | -40 C, 1.08 V      | 1.347            | 1.322            |
+---------+--------------------+------------------+------------------+
| ss_cold | -40 C, 1.2 V       | 0.749            | 0.724            |
+---------+--------------------+------------------+------------------+
| ff_hot  | 125 C, 1.2 V       | -1.386           | -1.361           |
+---------+--------------------+------------------+------------------+
| ff_hot  | 125 C, 1.32 V      | -1.962           | -1.938           |
+---------+--------------------+------------------+------------------+
| ff_hot  | 27 C, 1.2 V        | 0.412            | 0.387            |
+---------+--------------------+------------------+------------------+
| ff_hot  | 27 C, 1.32 V       | -0.804           | -0.779           |
+---------+--------------------+------------------+------------------+

3. Cost
-------

The CPU time of a run, from its cpu_s figure, is given below.

+---------+------------------+------------------+
| Corner  | Mean CPU (s)     | Largest CPU (s)  |
+=========+==================+==================+
| tt      | 47.4             | 52.9             |
+---------+------------------+------------------+
| ss_cold | 123.3            | 134.7            |
+---------+------------------+------------------+
| ff_hot  | 123.6            | 134.1            |
+---------+------------------+------------------+

4. Failures
-----------

No run failed.
