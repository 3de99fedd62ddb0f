Residue testbench at tight tolerances
=====================================

The residue testbench (bench/residue.sp) first ran two transients, at reltol 1e-6,
vntol 1e-12, abstol 1e-18, chgtol 1e-22 with gear, and ten times tighter.

The first version fed supplies, references and phases from voltage sources
behind 10 to 100 Ohm. At tt both transients stopped at the first time point
("Timestep too small; initial timepoint", trouble with a source branch). A
voltage source adds its branch current as an unknown, and a current of a few
pA behind a small resistor cannot converge to abstol = 1e-18 A within the
rounding of the node voltages. Every source other than VDDA is now a Norton
equivalent (a current source across the same resistor), which has no branch
unknown, and both transients run.

The charge tolerance sets the run time. In a 30 ns throw-away run at tt each
control edge cost 8000 to 9000 time points at chgtol = 1e-22 against about
1100 at chgtol = 1e-18, and 100 ns of the first testbench took 140 s. The
testbench was shortened from 2400 to 1300 ns: the wake has two CMFB refreshes
instead of sixteen, the outputs and vctl start from .ic values, and the phi1
slots are shorter than in the converter. The phase widths inside phi2 are
those of the converter.

Through signoff sim at tt the first transient took about 17 minutes and gave
Teff = 116.7 dB and TA = 56.4 dB, the same to 0.01 dB as a throw-away run at
chgtol = 1e-18. The run time of the tighter transient is not recorded here,
and the default limit of 30 minutes a run will not hold both.

The shortened testbench still took 17 minutes for its first transient at tt,
and the tighter one was stopped unfinished. CI runs the residue testbench at five
corners and ten mismatch samples, which cannot afford that. The residue testbench now runs one transient at
reltol 1e-6, vntol 1e-12, abstol 1e-18 and chgtol 1e-18 with gear (3.5 minutes at
tt, Teff 116.7 dB, the same as at chgtol 1e-22). The comparison with a run at ten
times tighter tolerances (reltol 1e-7, vntol 1e-13, abstol 1e-19, chgtol 1e-19)
moved to its own testbench, residue_check, whose agreement is the row
residue_resolution at tt and ss_hot.

Where the time of a residue run goes
------------------------------------

A run of that deck (commit 58285fc) through signoff sim took 205 CPU-seconds at
tt and 270 at ss_hot on this machine on 2026-12-21, beside one other run of
ours and the runs of other worktrees. It wrote 45892 time points. The deck gave
``tran 0.1n 1310n`` without a step cap, and ngspice then caps the step at
tstep, so the 0.1 ns cap alone set 100 points in every quiet 10 ns, 13100 of
them in all. Each control edge cost 750 to 2150 further points within about
1 ns of the edge, at steps near 1 ps. The wake before the sampling phi1
(0 to 112.5 ns) held 14% of the points.

Throw-away runs of the tt deck that signoff wrote, each beside one other run
(analysis seconds as ngspice reports them, accepted time points, Teff against
116.818 dB of the deck as it was):

.. list-table::
   :header-rows: 1

   * - tolerances (reltol, vntol, abstol, chgtol)
     - step cap
     - CPU-s
     - points
     - Teff (dB)
   * - 1e-6, 1e-12, 1e-18, 1e-18
     - 1 ns
     - 193
     - 42589
     - 116.808
   * - 1e-5, 1e-11, 1e-17, 1e-17
     - 0.1 ns
     - 136
     - 25352
     - 116.799
   * - 1e-4, 1e-10, 1e-16, 1e-16
     - 0.1 ns
     - 72
     - 16696
     - 116.618
   * - 1e-5, 1e-11, 1e-17, 1e-17
     - 1 ns
     - 73
     - 14850
     - 116.791

The step cap alone saved little, because the edges held most points at the
old tolerances. Ten times looser tolerances cut the points at the edges to 250
to 600 each, and then the 0.1 ns cap was over half of the rest. Both together
are kept. A hundred times looser tolerances were dropped: Teff fell 0.2 dB
with no gain in time over the kept setting once the cap was raised.

The residue deck now runs at reltol 1e-5, vntol 1e-11, abstol 1e-17 and chgtol
1e-17 with gear and KLU, capped at 1 ns. These five values are set once, in
the control block of the shared include (bench/residue_circuit.inc), and
residue_check runs its second transient at exactly a tenth of each, step cap
included, so that run repeats the former residue deck. Both decks print cpu_s
through bench/cpu_seconds.sh. The values stay literal in the include, because
ngspice reads a dollar sign in an included file as the start of a comment.

Through signoff sim on 2026-12-21 (commit 559aa99, each beside one other run).
The residue_check figures before are those of the clean-clone CI run of
commit a47d33f, where its two runs took 39 run-minutes side by side. The
figures before at ss_hot are those of the tighter run of residue_check, which
repeats the former deck.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - cpu_s before
     - cpu_s now
     - Teff (dB), before to now
     - T1 (dB)
     - TA (dB)
   * - residue
     - tt
     - 205
     - 71
     - 116.82 to 116.79
     - 96.47 to 96.46
     - 56.35 to 56.35
   * - residue
     - ss_hot
     - 270
     - 74
     - 108.10 to 108.16
     - 82.45 to 82.51
     - 55.02 to 55.02
   * - residue_check
     - tt
     - about 1170
     - 341
     - agreement 0.026
     -
     -
   * - residue_check
     - ss_hot
     - about 1170
     - 288
     - agreement 0.053
     -
     -

The other corners at the kept setting, through signoff sim on the same day and
commit (ss_cold before is a throw-away run of the former deck):

.. list-table::
   :header-rows: 1

   * - corner
     - cpu_s
     - Teff (dB)
     - T1 (dB)
     - TA (dB)
     - phia_settle_ns
   * - ss_cold
     - 70
     - 120.2 (119.96 before)
     - 89.11 (89.00 before)
     - 56.90 (56.90 before)
     - 131.2
   * - ff_hot
     - 77
     - 110.0
     - 90.40
     - 54.77
     - 33.9
   * - ff_cold
     - 69
     - 117.1
     - 90.64
     - 57.48
     - 51.2

At ss_cold Teff moved 0.24 dB with the tolerances, more than at tt and ss_hot,
where the row residue_resolution holds it. There dvE at the phiC sample is
0.32 uV, the least of all corners (0.47 uV at tt, 1.3 uV at ss_hot).

The wake before the sampling phi1 now holds 13% of the 12204 time points of
the run at tt. It was measured but not shortened. In a run at ss_cold the output common
mode at the end of phiA was 0.868 V in the first amplification and 0.879 V in
the second, so the common-mode loop has not fully converged from its .ic
values even after the two refreshes of the wake and the sampling phi1. A
shorter wake would move the first amplification further from the operating
point that the converter's 64-cycle wake reaches.
