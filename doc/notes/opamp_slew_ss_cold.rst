Slewing of phiA at the slow corner
==================================

At the start of phiA the summing node of a large residue sits about 250 mV
off. The input pair is then fully steered, vX of one side falls towards
ground and MA of that side cuts off. The output on that side rises on the
current of its PMOS output load less the standing currents of MB and MC,
which are held at VB3. With 8 x IBIAS in the output load this difference
was 10.4 uA at ss_cold, and 2.5 uA in one mismatch sample, a small
difference of large currents. When the output has arrived, vX needs tens of
nanoseconds to come back from near ground, and the rising output
overshoots.

On the extracted core of commit 79e30a1 the worst step (a 0.5 V residue
after the opposite one) settled phiA to 1 mV only 116.0 ns into its 187.5 ns
at ss_cold, after 227 mV of overshoot, and six of the ten ss_cold mismatch
samples of the slew testbench missed 125 ns (sample 5 at 184.9 ns). The
fewer-iteration mode samples phiA alone at 175 ns, so it needs this time.

Attempts
--------

The attempts were run on copies of the working tree at 79e30a1. The
schematic runs used a throw-away deck with the worst step and the second
stage's drain currents saved. The extracted runs used the same deck with the
devices found by their terminals in the merged extracted netlist, as the
slew record now does (doc/measurements.rst). The settling times of these
decks agree with the slew testbench within 2 ns.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Attempt
     - Result at ss_cold
   * - 1. PMOS output loads 145/1 (10 x IBIAS), schematic
     - Nominal: 93.4 ns, 169 mV, MA at 0 uA. Ten mismatch samples: MA cut off in every one, settling 59.7 to 115.3 ns.
   * - 2. MB and MC at 16.7 uA (VB3 replica at 10 uA in three units), schematic, with the output loads at 8 and at 10 x IBIAS
     - With 10 x IBIAS MA keeps 3.2 uA and phiA settles in 60 ns, but the phase margin in phiB falls from 68.5 to 57.9 deg and the common-mode margin from 58.1 to 49.9 deg (57.2 and 48.6 deg with 8 x IBIAS). The extracted core's common-mode margin sat 4.4 deg under its schematic's, and the crossing ss_lowrc_cold 5.5 deg under ss_cold, so this leaves the common-mode row without margin. Not adopted.
   * - 3. Output loads 145/1 with the VB3 replica doubled (14.5/1 feed, 18.6/0.5 input, two 1.48/0.5 units, one in each drawn half), extracted
     - Adopted. Nominal: 66.6 ns, 34 mV, MA's least current 0.27 uA. Ten mismatch samples: 45.9 to 82.4 ns, MA's least current 0.01 to 1.2 uA. On the schematic the doubled replica alone cut the worst sample from 115.3 to 99.7 ns.

A fourth sizing, output loads of 174/1 (12 x IBIAS) with the doubled
replica, kept MA on in the nominal run and in all ten samples on the
extracted core (least 3.4 uA, no overshoot, 57.4 to 67.3 ns). It draws
310 uA an op-amp at tt against 270 uA for attempt 3 and 225 uA before, about
1.18 mW for the converter against the 1.1 mW that the power budget allows
for this change, so it was not adopted. The quieter first-stage loads of
the noise work (doc/notes/noise_held_charge.rst) followed attempt 3 and
left its slewing as it was.

Result
------

The worst step on the final core, from `make slew-record` (extracted core,
slew testbench's circuit and stimulus) on the tree committed as 449b75f,
against the same record on the core of commit 79e30a1:

.. list-table::
   :header-rows: 1

   * - Corner
     - phiA settled (ns)
     - overshoot (mV)
     - MA's least current (uA)
     - least rising slew current (uA)
   * - tt
     - 71.1 / 26.4
     - 163.3 / 0.6
     - 0.0006 / 2.28
     - 19.9 / 44.0
   * - ss_cold
     - 116.0 / 68.2
     - 227.1 / 38.5
     - 0.0000 / 0.23
     - 10.4 / 27.0
   * - ss_hot
     - 84.3 / 45.7
     - 138.7 / 0.0
     - 0.009 / 3.62
     - 19.5 / 41.8
   * - ff_hot
     - 42.6 / 29.8
     - 95.5 / 0.0
     - 0.10 / 7.12
     - 34.5 / 68.3
   * - ff_cold
     - 59.6 / 36.0
     - 193.2 / 26.5
     - 0.0000 / 0.52
     - 18.4 / 43.6
   * - ss_cold, ten samples
     - 108.1 to 184.9 / 59.4 to 78.4
     - 204 to 232 / 20 to 81
     - 0.0000 / 0.025 to 0.56
     - 2.5 to 13.4 / 23.1 to 30.1

The design therefore keeps a short cut-off of MA in the worst step at
ss_cold, where its least current is 0.23 uA nominal and 0.025 uA in the
worst sample against about 50 uA standing. phiA settles with more than
100 ns to spare at every corner and in every sample, and the project rows
slew_settle and slew_settle_mismatch guard it.

Side effects
------------

The larger output load raises MA's current in phiA from 30 to 50 uA, so
its output pole rises and every loop margin grew at ss_cold on the
extracted core (phiA 86.1, phiB 69.5, phiC 79.8 deg, common mode 57.8 deg
against 74.8, 67.3, 78.8 and 53.7 deg, before the quieter loads). Its
higher output conductance lowers TB and TC by about 1.8 dB. On that sizing
alone Teff at the sample at ss_cold moved by 0.29 dB against 5 ns earlier.
On the final core (CI run of 449b75f) it moves by 0.42 dB, which meets the
teff_drift row that the tail of the earlier core missed. The summing node
there is still moving: it changes by 15 to 18 nV in the last 5 ns before the
sample, about 4% of the 320 to 520 nV it holds at the sample, in every one of
the nine amplifications of the residue testbench (read from that run's
waveforms). Two more
output-load fingers a side grew the drawn core from 7142 to 8035 um^2
(7985 um^2 with the quieter loads), and power at tt rises by about 0.16 mW.
