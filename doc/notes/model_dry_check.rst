Effective loop gain from the sub-phase loop gains: dry check
===========================================================

Before the real-number model was written, its residue equations were checked
by hand against the landed figures. "Iterative Gain Enhancement in an
Algorithmic ADC", section II.B, gives the output after phiA, phiB and phiC as
vO = vO,des (1 - 1/((TA+1)(TB+1)(TC+1))), equations (8) to (11). With each
sub-phase settling for its own time at the loop's unity-gain frequency f
(phiA 187.5 ns, phiB 75 ns after its phiR pulse, phiC 62.5 ns up to the next
stage's sampling edge), the relative deficit after a sub-phase is
e = D (1/(1+T) + T/(1+T) exp(-2 pi f t)), where D is the deficit that the
sub-phase starts from.

Loop gains and unity-gain frequencies are those of the loop testbench, Teff
that of the residue testbench, both from the clean-clone CI run of commit
92c0c64 on the extracted core.

======== ====== ====== ====== ============ =============== ============ =====
corner   TA dB  TB dB  TC dB  f MHz A/B/C  equations (dB)  residue (dB) diff
======== ====== ====== ====== ============ =============== ============ =====
tt       56.56  50.81  48.55  18.7/18.1/18.0   153.6         114.5      +39.1
ss_cold  58.24  52.78  50.66  15.8/15.1/15.0   153.1         154.2       -1.1
ss_hot   55.48  50.27  48.22  17.6/16.6/16.3   149.8         118.8      +31.0
ff_hot   54.37  48.46  46.11  25.5/24.7/24.7   148.9         106.8      +42.1
ff_cold  57.38  51.28  48.82  24.6/24.0/24.0   157.3         111.3      +46.0
======== ====== ====== ====== ============ =============== ============ =====

TA from the equations equals the residue testbench's within 0.1 dB at every
corner, but after phiB the equations give 103 to 109 dB where the residue
testbench gives 83 to 96 dB. Settling is not the missing term: at tt the
phiB exponential is -74 dB against 1/(1+TB) = -51 dB.

The missing term is the step at the start of phiB and phiC. When MA's switch
opens and phiR shorts the first-stage outputs, the held gate takes switch
charge and coupling, and the common-mode step of the gates reaches the output
differentially, because at +-0.2 V per side the two halves of the second
stage are not equal. In the loop testbench's transient at tt, MB's gate drive
at the end of phiB is 1.3% of MA's at the end of phiA, where 1/(1+TA) alone
would leave 0.15%.

The model therefore carries the deficit that each of phiB and phiC starts
from. The loop testbench now runs two amplifications (+0.4 V, then -0.4 V) and
prints MB's and MC's gate drives at the ends of phiB and phiC, referred to
MA's at the end of phiA, as differences of the two amplifications, so that
only the part that acts as a gain error is kept (drive_b_ratio,
drive_c_ratio). A gate drive reaches the output through that sub-phase's
second-stage gain, which is in the ratio of the sub-phase loop gains, so the
deficits are drive_b TB/TA and drive_c TC/TA. The model's hold_a and hold_b
are what the loop gains alone do not explain of them (whiga/model_bench.py).

With these, from loop runs of commit b36bfcf outside CI (the residue figures
as above), the equations give:

======== =============== ============ =====
corner   equations (dB)  residue (dB) diff
======== =============== ============ =====
tt       114.0           114.5        -0.5
ss_cold  112.6           154.2        -41.6
ss_hot   109.1           118.8        -9.7
ff_hot   109.1           106.8        +2.3
ff_cold  111.6           111.3        +0.3
======== =============== ============ =====

The slow corners stay apart. At ss_cold the residue testbench's figure is
real for its run: the residue_check run at ten times tighter tolerances gave
153.3 dB (`signoff sim signoff/whiga.toml residue_check --corner ss_cold` at
a97c6d6, outside CI). The difference of vE between the two amplifications is
still moving at the phiC sample and passes through zero in phiC (at tt it
falls from 0.84 uV at 340 ns to -0.40 uV at 355 ns into the run's first
amplification, with the sample at 374.7 ns). Teff at the sample is therefore
set by a slow tail of the phiC settling, slower than the loop's unity-gain
frequency gives, whose sign is opposite to the static error. The phase
margins of 90 to 103 degrees at the slow corners point to a pole-zero doublet
below the unity-gain frequency. Near the zero crossing the figure depends on
where the sample falls on the tail to a few nanoseconds, which a model from
per-sub-phase loop gains and a single settling time cannot follow.
