Overshoot of the second amplification in phiA
=============================================

In the residue testbench the second amplification, to -0.4 V, overshot far
more than the first, to +0.4 V, most of all at ss_cold. At ss_cold it peaked
at -0.593 V and came within 1 mV of its end-of-phiA value 131 ns after the
start of phiA, which leaves 56 ns of the 187.5 ns. The first amplification
peaked at +0.452 V there. At tt the second amplification peaked at -0.450 V
and settled in 60 ns, at ss_hot it overshot by 31 mV and settled in 84 ns.

Cause
-----

The overshoot follows the order of the amplifications, not their sign.
Throw-away runs at ss_cold on 2026-12-21, with the tolerances of commit
559aa99 and more nodes saved:

.. list-table::
   :header-rows: 1

   * - run
     - first amplification peak
     - second amplification peak
     - phia_settle_ns
   * - testbench as it is (+0.4 V, then -0.4 V)
     - +0.452 V
     - -0.593 V
     - 131.2
   * - input and DAC swapped (-0.4 V, then +0.4 V)
     - -0.452 V
     - +0.593 V
     - 131.2
   * - swapped, and the next stage's phi1e low from 100 to 312.5 ns, so that it rises with phi2 in both amplifications
     - -0.451 V
     - +0.592 V
     - 131.2
   * - as it is, with the next stage's top plates held on VCMI from 725 to 887.5 ns while its bottom plates sit on VCM
     - +0.452 V
     - -0.453 V
     - 92.5

The last run shows the cause. In its phi2 the next stage of the testbench
holds its bottom plates on VCM and leaves its top plates floating, so its
capacitors still carry the previous residue when phi2 of the stage under test
connects them to the outputs. Before the first amplification they were reset
in the wake and carry nothing. At the start of phi2 this charge pulls the
outputs towards the previous residue. In the second amplification vo moved
from +0.112 V to only +0.019 V in the first nanosecond, against a move from
-0.111 V to +0.085 V in the first, and the summing-node difference reached
0.224 V against 0.163 V.

The larger input drives the first stage hard. In the second amplification xn
fell from 0.654 V to 0.203 V (xp fell only to 0.473 V in the first). MAN's gate
follows xn through phiA's switch, so MAN is cut off and OUTN rises on the
80 uA of XMPO2 less the currents of MBN and MCN, at about 4.7 mV/ns, while
OUTP falls at 3.2 mV/ns. When vo reaches -0.4 V near 970 ns, xn is still at
0.27 V and needs about 20 ns to come back to its operating point. OUTN runs on
to 1.256 V in that time while OUTP stays at its final 0.676 V, so only the
rising output overshoots. The output common mode rises to 0.966 V and vctl
with it; the common-mode loop follows the one-sided overshoot and does not
cause it. From -0.438 V at 1012.5 ns vo comes within 1 mV by 1043 ns, a time
constant near 8 ns, so no slow doublet of XMZP and XMZN shows.

Assessment
----------

This is slewing of the rising output and the recovery of the first stage from
overload, not a fault of the op-amp, and spice/whiga_opamp.spice is unchanged.
In the converter the next stage enters its phi1 from its own phi2, so its
capacitors carry its own residue and DAC charge into every amplification. The
second amplification of the testbench is therefore the representative one,
and the first the easy one. The size of that charge in the converter depends
on the next stage's residue and decision, and the worst case, with the
largest charge against the new step, was not run.

The residue post script prints phia_settle_ns and phia_overshoot_mv, the worse
of the two amplifications, at every corner. The time left in phiA on the
drawn core is 187.5 ns less its phia_settle_ns at ss_cold, against 56 ns on
the schematic.
