Noise on the held charge
========================

The noise testbench integrated v(xnext.bot_sp, xnext.bot_sn) from 1 kHz to
100 GHz in the phiC configuration and referred half of it to the input beside
the first sample's kT/C. Two faults made that figure too high, and a third
made the referral too low.

Causes
------

* The next stage samples on its bottom plates. When its phi1e opens, the
  charge on CS and CF is held, and what the stage amplifies is that charge
  over CS + CF: the summing node less the bottom plates. A bottom plate's
  voltage against ground also carries the white noise of the divider that
  its switch forms with the capacitors. That noise is never held, and its
  integral grows with the upper bound of the run. On one side of an ideal
  network at 27 C a bottom plate read 1178 uV to 100 GHz and 3718 uV to
  1 THz, while the held quantity read 83.09 uV at any bound against
  sqrt(kT/0.6 pF) = 83.11 uV.
* bot_s and bot_f have their own switches. One plate alone adds the loop
  mode of its two switches through CS and CF in series, about 128 uV
  differential at ff_hot. The held quantity takes the mean of both plates.
* Each residue adds the held noise S once more, divided by 2 for every later
  stage it passes, so white noise refers as S^2 (1/4 + 1/16 + ...) = S^2/3,
  not S^2/4 for the first residue alone.

On the extracted core of commit 79e30a1 at ff_hot the bottom plates read
539.0 uV and the held charge 378.7 uV. The per-device listing of the
bottom-plate run had put about 45% of the noise power in the next stage's
own sampling switches. On the held charge they give 6.9%, so the statement
that the stretch row was out of the op-amp's reach rested on the wrong
quantity.

Fix
---

The testbench now integrates the held charge, formed by noiseless E sources,
with the next stage's op-amp in its phi1 loading the next summing nodes
(doc/measurements.rst, "Noise"). Every residue is referred to the input, with
flicker from one op-amp taken as coherent within a conversion (a factor of
0.55 against 0.33 for white noise). A sampling network of the same topology
with bench resistors and capacitors runs in the same deck and must read
sqrt(2kT/0.6 pF) within 2% (project row noise_known_answer), and the held
figure must move by less than 1% when the upper bound rises from 100 GHz to
1 THz (project row noise_bound). The model takes the op-amp's share as the
held figure less the kT/C in power.

On the core of commit 79e30a1, run with the testbench of commit 9839362 on a
copy of the tree, the new testbench gives 216.6 to 263.5 uV at the input
(ff_hot the worst), against 236.7 to 298.5 uV from the bottom plate. The
first-stage loads then give 36% of the held power at ff_hot, half of it
flicker, and that flicker counts 0.55 times at the input.

Attempts on the stretch row
---------------------------

Both attempts were run on 2026-12-22 on copies of the tree with the
testbench of commit 9839362, drawn and extracted, with `signoff sim
signoff/whiga.toml noise loop` at the five corners. Attempt 2 is the core of
commit 449b75f, and its figures are those of that commit's clean-clone CI
run.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Attempt
     - Result
   * - 1. The slew sizing alone (PMOS output loads 145/1, replica doubled; doc/notes/opamp_slew_ss_cold.rst)
     - 217.6 to 264.9 uV, missed at ff_hot. The larger output loads add their noise (10.1% of the held power at ff_hot).
   * - 2. First-stage loads 0.8/1.4 um (gm/ID 5 at 19 uA) in place of 1.12/1 (gm/ID 7), with XMNC and the dummies alike
     - Adopted. 196.6 to 244.2 uV, met at every corner. The gate area is unchanged, so the ncm node keeps its capacitance, and the lower gm/ID halves the loads' flicker and cuts their thermal noise by about a quarter. The common-mode margin at ss_cold is 54.8 deg (53.7 deg before the slew sizing) and 49.1 deg at the crossing ss_lowrc_cold (48.2 deg before).

Loads of four times the gate area at gm/ID 7 (2.24/2) would have cut the
flicker further, but they quadruple the ncm node's capacitance. That was
the first re-spin attempt, which took the common-mode margin at ss_cold to
45.4 deg (doc/notes/opamp_respin.rst), so it was not tried again.

Charge on the next op-amp's input
---------------------------------

The held figure is the charge on CS and CF. The charge that the next stage
holds also includes its op-amp's input capacitance Cp times the summing-node
voltage, which the figure leaves out, because Cp is a bias-dependent gate
capacitance and not a fixed element. Two runs on a copy of the tree of
commit e888b8c at ff_hot bound it: with the summing node weighted 1.1 and 1.2
instead of 1 (Cp of 60 and 120 fF a side against 600 fF) the held figure is
348.4 and 351.4 uV against 347.4 uV, and the input-referred figure 244.7 and
246.1 uV against 244.2 uV. The summing node alone reads 261.2 uV there.
