Model noise stuck after the first draw in Verilator
===================================================

The first ramp of the model with the example parameters at tt gave codes 3 to 4 LSB above an ideal quantiser's, rising without a single step back, and a sine with the SNDR of a noiseless converter. In Verilator 5.046 the stage's noise state, passed to the package's xorshift task as an inout argument, read zero after the first draw, so every later draw was the same 8.57 sigma and added a fixed offset instead of noise. The same code in Icarus drew a proper stream.

The package now has plain functions (next state, unit interval, Box-Muller) and the stage updates its state itself. The stream then gave a mean of -0.0035 and an rms of 0.9982 over 100000 draws in both simulators, with the same draws, and the example ramp showed codes one LSB either side of the quantiser's. A pytest case compares the first draws of two streams in Icarus and Verilator and checks the mean and rms.
