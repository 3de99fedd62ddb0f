make model and make layout side by side
=======================================

In the first ``make model``, ``make layout`` and ``make dnl`` of a fresh clone
of commit 4d7bf5d (2026-12-21, outside CI) the three targets were started at
once. ``make layout`` extracts the core again and removes
build/extracted/whiga_opamp_merged.spice before writing it anew, so every run
of the other two targets stopped with "extracted of whiga_opamp: there is no
file build/extracted/whiga_opamp_merged.spice". Run ``make layout`` alone, or
before the targets that simulate the core. Run one after the other, the three
targets ended with exit 0.

The same ``make model`` stopped after its simulations, because ``signoff
sim`` exits non-zero while model_agreement is missed at ss_cold and ss_hot (the
row on signoff/pending), and make went no further than that line. The target
now prints that signoff sim exited non-zero, requires the ss_hot run's
parameter file, and draws the plots from it. The rows are printed by signoff
sim as before and nothing is judged by the target itself.
