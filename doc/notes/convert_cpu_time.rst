Convert testbench over its CPU budget
=====================================

The plan budgets 15 CPU-minutes for one run of the convert testbench (power-down release, the wake conversion, 16 DC inputs and the wake input again, 74.2 us of transient). The first complete run at tt took 33 minutes of one core. A 6 us cut of the same deck (wake sequence and one frame) took 170 s and gave 13001 accepted time points, 48758 Newton iterations and 2852 equations, with 70% of the time in device evaluation. The time points follow the clock, about 27 in each half cycle, so the count of devices sets the cost.

The second-stage devices MA, MB and MC and the VB3 replica are built from 1.48/0.5 um LVT units because LVT current density depends on finger width. Drawn as one device of five fingers (nf = 5) each instead of five instances, the same 6 us cut took 144 s. Method gear took 196 s and was not kept. At the resulting rate one convert run costs about 28 CPU-minutes at tt, so CI relies on running the corners and mismatch samples side by side.

In the clean-clone CI run of commit 714cf83 the eight convert runs (five corners and three mismatch samples) ran side by side on eight cores and took 2161 to 2367 CPU-seconds each (2168 at tt), and the whole .ci/run took 5337 s. The convert runs ended 40 to 43 minutes after the spec check began, against their limit of 45 minutes a run. The next CI run, of a commit that changed only comments, failed its spec check; its printed tail does not name the failing item, and a convert run over its 45 minutes on a slower or busier machine fits what it shows.

Where the time went
-------------------

Throw-away runs of the tt deck that signoff wrote in that CI run, 6 us cuts on this machine with up to six runs side by side (CPU-seconds, accepted time points):

* as in CI: 177 s, 14737 points. The log says "Reducing trtol to 1 for xspice 'A' devices" and "Using SPARSE 1.3": ngspice cuts the truncation tolerance to 1 whenever XSPICE devices are present, and these runs used the Sparse solver.
* ``set xtrtol=7`` (ngspice's own default trtol): 144 s, 11266 points. Not kept; see below.
* and ``.option klu``: 135 s, same points.
* A histogram of the time points over the clock period (steady frames) put about 40 points a period in the quiet parts, one every 2.5 ns (the step cap), and 12 to 21 after every clock edge, whether or not the controller changed an output there. In the wake, with no phase moving, each edge still cost about 20. The breakpoints of the 200 ps clock ramps, not the circuit, set most of the step count.
* The clock given to the controller as XSPICE events (d_source; the master clock drives nothing else) and the step cap 2.5 ns: 75 s, 6102 points. The first tries at this printed "time reversal" errors; doc/notes/cosim_time_reversal.rst has the cause and the fix.

Whole 74.2 us runs at tt, three side by side, against the codes of the CI run:

* events clock, xtrtol 7, KLU, device bypass: 480 CPU-s, all 18 codes as in CI, code_error_lsb 0.4724, wake_error_lsb 0, power 0.7414 mW;
* the same without device bypass: 532 CPU-s, 17 codes as in CI and the last wake conversion one code higher (694 to 695, an input near a code edge), code_error_lsb 0.4707, wake_error_lsb 1;
* the analog clock with xtrtol 7, KLU, bypass and a 10 ns step cap: 977 CPU-s, the first wake conversion and the lowest input one code higher, code_error_lsb 0.9253, wake_error_lsb 1. Not kept.

Device bypass gave 10%; it also made the tight-tolerance residue deck crawl at 2 ps steps (stopped after 6 minutes at 51 ns of 1310), so the convert deck runs without it.

The event clock with xtrtol 7 and KLU then went through a clean-clone CI run (commit c9dab20, eight convert runs side by side, 816 to 1170 CPU-s each). All rows held, but against the CI run of 714cf83 (trtol 1, analog clock) the codes moved by one at several inputs: 1 of 18 at tt, 3 at ff_hot, 2 at ss_hot and 5 at ss_cold, where code_error_lsb went from 0.47 to 1.09 with one code high and one low. Such scatter is integration error, not the circuit: the same ss_cold deck with trtol left at 1 (a throw-away run beside that CI run, 806 CPU-s) gave all 18 codes of the 714cf83 run and code_error_lsb 0.4672. trtol scales the bound on each step's truncation error sevenfold; how large that error grew on the residue nodes was not measured, only its effect on the codes.

The convert deck runs with the event clock and KLU, trtol 1 and no bypass. The residue and residue_check decks take KLU (264 s against 315 s for the residue deck at tt, the same vo_end_a and vo_end_c to six digits).

In the clean-clone CI run of commit a47d33f (this deck: event clock, KLU, trtol 1) the eight convert runs took 1028 to 1310 CPU-seconds each side by side on eight cores (1039 at tt, 1310 at ff_cold), within the plan's 15 CPU-minutes only for a run alone. ss_cold, ss_hot and ff_cold gave the codes of the 714cf83 run; tt moved the last input from 999 to 998 and ff_hot two inputs by one, and every convert row held. The whole .ci/run took 3323 s. Its runs add up to about 310 run-minutes (convert 147, residue 88, residue_check 39, loop 18, noise 14, the rest 4), so a two-core CI would still exceed its 120 minutes.

trtol 2
-------

Runs on 2026-12-21 at commit aa140af, whose convert deck is that of a47d33f, each beside one other run of ours and the runs of other worktrees. Through signoff sim the deck took 898 CPU-seconds at tt and 812 at ss_cold.

A 6 us cut of the tt deck (wake sequence and the first frame) took 84 s and 10257 time points. In the steady frames there were about 25 points a clock period: 10 from the 2.5 ns step cap, about 11 at the two instants 2.5 ns after each clock edge where the controller's outputs move, and the rest spread over the period. The 2 us wake had twice that density. The step cap cannot rise alone, because it must not exceed the d_cosim delay (Time reversal between ngspice and Icarus, Fix). Throw-away 6 us cuts of the same deck with one setting changed:

.. list-table::
   :header-rows: 1

   * - setting
     - CPU-s
     - points
   * - as it is (trtol 1)
     - 84
     - 10257
   * - ``set xtrtol=2``
     - 68
     - 8360
   * - ``set xtrtol=3``
     - 65
     - 7573
   * - chgtol 1e-13 (default 1e-14)
     - 63
     - 5985

Whole runs of the decks that signoff wrote, codes against the run of the deck as it is at the same corner:

.. list-table::
   :header-rows: 1

   * - setting
     - corner
     - CPU-s
     - codes moved
     - code_error_lsb
     - power_mw
   * - as it is
     - tt
     - 898
     -
     - 0.9342
     - 0.741
   * - chgtol 1e-13
     - tt
     - 514
     - 8 of 18 by one (25, 90, 155, 544, 609 and 674 up, 415 down, 998 up)
     - 1.197
     - 0.7414
   * - ``set xtrtol=2``
     - tt
     - 632
     - the last input, 998 to 999
     - 0.467
     - 0.7414
   * - as it is
     - ss_cold
     - 812
     -
     - 0.467
     - 0.4318
   * - ``set xtrtol=2``
     - ss_cold
     - 684
     - none
     - 0.4685
     - 0.4392
   * - as it is
     - ff_hot
     - 962
     -
     - 0.5997
     - 1.239
   * - ``set xtrtol=2``
     - ff_hot
     - 646
     - -0.114 V, 414 to 415
     - 0.4689
     - 1.24
   * - as it is
     - ss_hot
     - 783
     -
     - 0.4658
     - 0.6304
   * - ``set xtrtol=2``
     - ss_hot
     - 447
     - none
     - 0.468
     - 0.6304

chgtol 1e-13 was dropped. The last input (+0.570 V) lies 0.1 LSB below an edge of the ideal quantiser, and its code has moved between 998 and 999 between earlier CI runs (Where the time went, above), so its move at tt counts as an input near a code edge. The input of -0.114 V lies 0.22 LSB above an edge of the ideal quantiser, and the same deck gives 415 for it at tt, so its move at ff_hot is read the same way.

The convert deck now sets ``set xtrtol=2``, 30% less CPU time at tt, 16% at ss_cold, 33% at ff_hot and 43% at ss_hot (these two runs did not share the machine with the same load). Power moved by 0.05% at tt and 1.7% at ss_cold, where no row holds it. ff_cold and the mismatch samples were not run at trtol 2.
