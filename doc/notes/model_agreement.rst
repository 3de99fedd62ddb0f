Model against transistors at the slow corners
=============================================

The row model_agreement holds the model's effective loop gain with two
iterations within 3 dB of the residue testbench's at every corner. It holds
at tt, ff_hot and ff_cold and is missed at ss_hot and ss_cold. Three attempts
are recorded here, each with the figures of the runs that made it.

Attempt 1: equations (8) to (11) of "Iterative Gain Enhancement in an
Algorithmic ADC", section II.B, with the sub-phase loop gains and unity-gain
frequencies of the loop testbench and single-pole settling in each sub-phase.
The model's Teff was 149 to 157 dB against 107 to 154 dB, 31 to 46 dB apart
at every corner but ss_cold (doc/notes/model_dry_check.rst, figures of the CI
run of 92c0c64).

Attempt 2: the deficits that phiB and phiC start from, taken from MB's and MC's
gate drives in the loop testbench's transient (the parts odd in the signal,
from two amplifications), carried as hold_a and hold_b. This is the model as
built. Clean-clone CI run of commit 4d7bf5d:

======== ============= ============ ==========
corner   model (dB)    residue (dB) error (dB)
======== ============= ============ ==========
tt       114.0         114.5        0.50
ss_cold  112.6         154.2        41.5
ss_hot   109.1         118.8        9.69
ff_hot   109.1         106.8        2.33
ff_cold  111.6         111.3        0.26
======== ============= ============ ==========

Attempt 3: the initial condition of the phiB and phiC settling. The loop
testbench also prints the summing-node difference 10 ns after each phiR
pulse, referred to the end of phiA (start_b_ratio, start_c_ratio). phiC then
settles from that deficit, -start_c_ratio/(1 + TA), towards drive_c/TA, with
the unity-gain frequency of phiC. Worked by hand from the loop gains and ratios
that the model testbench printed in the same CI run, at the sample 52.5 ns after that point:

======== ============= ============ ==========
corner   model (dB)    residue (dB) error (dB)
======== ============= ============ ==========
tt       116.1         114.5        1.6
ss_cold  124.3         154.2        29.9
ss_hot   114.6         118.8        4.2
======== ============= ============ ==========

It narrows ss_hot and ss_cold but closes neither, so the model was not changed
to it.

Why the slow corners stay apart. In the residue testbench the difference of
vE between the two amplifications is still falling at the phiC sample at
ss_cold and ss_hot (ss_cold: 2.1 uV 25 ns before the sample, 0.18 uV 5 ns
before, -0.006 uV at it), so Teff there is the value of an unsettled tail
where it crosses zero, and 154 dB at ss_cold is a near-cancellation of the
static error and the tail. The tail decays more slowly than the loop's
unity-gain frequency gives, and the slow corners' phase margins of 90 to 103
degrees point to a pole-zero doublet below crossover. A model with one
settling time per sub-phase cannot place such a crossing to the few
nanoseconds that 3 dB needs at 120 to 150 dB. The converter's own figures do
not depend on it: every Teff is above 100 dB, and the model's SNDR and INL
are set by noise and quantisation.

On the re-spun op-amp. With the nulling resistor, the reset in the gaps
between sub-phases and the other changes of doc/notes/opamp_respin.rst, the
0.4 V cases of the six-case run drift by 1.1 dB at ss_cold and at most 0.5 dB
elsewhere, and the model, unchanged, agrees with the 0.4 V pair at every
corner. The clean-clone CI run of commit bf01fcb gives:

======== ============= ============ ==========
corner   model (dB)    residue (dB) error (dB)
======== ============= ============ ==========
tt       115.0         115.1        0.05
ss_cold  118.7         119.6        0.86
ss_hot   114.4         115.6        1.23
ff_hot   107.5         106.1        1.33
ff_cold  112.5         111.8        0.70
======== ============= ============ ==========

The row left the pending list. The transistors' figure is the 0.4 V pair's
(bench/residue_pair.sp), which is where the model's parameters come from; the
loop-gain rows take the least of the residue testbench's six cases.
