Model CPU time
==============

Runs on this machine on 2026-12-21 with Verilator 5.046 and Icarus 13.0, under a load of about 4 from other runs.

* The harness in Icarus, the sine record of 4096 conversions with the example parameters: 80.4 CPU-s, against 1.05 s for the same record in Verilator, with the same 4096 codes. Dropped: the harness runs in Verilator only.
* The ramp at 16 conversions an LSB (16512 conversions): 3.7 s, but with the example parameters noise pushed a few conversions into the end codes, which left just under 16 hits a code on average, and the runner's check of at least 16 refused it. Raised to 18 an LSB (18576 conversions): 7.1 to 7.5 CPU-s, 17.999 hits a code on average with the example parameters. Kept.
* Both records side by side from python3 -m whiga.model: 9.7 to 13.2 s wall, the ramp setting it.
* Building the harness with -j 2: 9 to 26 s wall, mostly the C++ compiler at -Os.
* The controller's testbench around the model's stages, with 130 model conversions added to the 17 it ran before: 7.8 s of Icarus, where the testbench with behavioural stages took 0.8 s.
