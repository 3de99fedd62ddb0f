Static linearity at the decision points
=======================================

``make dnl`` probes the transistor converter at tt with DC inputs a quarter LSB (0.293 mV) apart, one LSB either side of the points where the first two stages decide: 0 V, +-Vref/8 (+-75 mV, stage 2 with d1 = 0) and +-Vref/4 (+-150 mV, stage 1). Each centre is one run of the convert testbench with its 16 inputs replaced by the 9 probe inputs (whiga.dnl writes the decks into build/dnl, dnl/dnl.toml lists them). The model's codes at the same inputs come from its ramp of 18 conversions an LSB, run with the parameters that the model testbench extracts at tt and with both noise sources off, because the transistor runs are noiseless. The model's code at an input is that of the nearest ramp sample.

The figures below are from ``make dnl`` in a fresh clone of commit 4d7bf5d after the README's set-up (2026-12-21, outside CI). The five transistor runs took 595 to 607 CPU-seconds each. With noise off the model's sine gave 61.0 dB and its Teff at tt was 114.0 dB.

Each code transition is placed between the two neighbouring probe inputs whose codes differ. Ideal transitions lie at half-LSB points, which for every centre here are the probe inputs one and three steps from it, so a transition read as "at" such a point lies within a quarter LSB on the far side of it.

======= ========== =================== ==================== =====================
centre  transition transistors (mV)    model (mV)           ideal (mV)
======= ========== =================== ==================== =====================
-150 mV 383 to 384 -150.590 to -150.295 -150.877 to -150.590 -150.586
-150 mV 384 to 385 -149.418 to -149.124 -149.710 to -149.418 -149.414
-75 mV  447 to 448 -75.589 to -75.290   -75.881 to -75.589   -75.586
-75 mV  448 to 449 -74.417 to -74.125   -74.711 to -74.417   -74.414
0 V     511 to 512 -0.878 to -0.586     -0.878 to -0.586     -0.586
0 V     512 to 513 +0.586 to +0.878     +0.292 to +0.586     +0.586
+75 mV  575 to 576 +74.125 to +74.417   +74.125 to +74.417   +74.414
+75 mV  576 to 577 +75.295 to +75.586   +75.295 to +75.586   +75.586
+150 mV 639 to 640 +149.125 to +149.411 +149.125 to +149.411 +149.414
+150 mV 640 to 641 +150.295 to +150.589 +150.295 to +150.589 +150.586
======= ========== =================== ==================== =====================

On the transistors every code at the stages' decision points (384, 448, 576, 640) is one LSB wide to within the probe's quarter LSB, so the decision points add no DNL that the probe resolves. Away from mid-scale every transition lies on the ideal point or up to a quarter LSB nearer zero, which the untrimmed gain error of +0.12% of full scale at tt (datasheet) gives as 0.16 LSB at 128 LSB from mid-scale. The two transitions of code 512 lie up to a quarter LSB farther out, so code 512 is 1.0 to 1.5 LSB wide. The model puts every transition within a quarter LSB of the ideal point, to the resolution of its ramp. Of the 45 inputs, 5 give different codes on the transistors and in the model, and each of them sits within 0.004 mV of an ideal transition, closer than the model ramp's 0.065 mV sample spacing resolves.
