Loop testbench holds and the ac operating point
===============================================

In phi2 the summing nodes, the held MA and MB gates and the CMFB node vctl of
whiga_opamp are set only by charge. The loop and noise testbenches run a
transient to the end of each sub-phase, then hold these nodes at their
transient values for the operating point of the ac and noise runs. The hold
section is written once (bench/held_point.inc) and is included for each
sub-phase by the loop testbench and for phiC by the noise testbench.

Holds
-----

A hold is a bench resistor from the node to a bench source. The summing nodes
follow their outputs and vctl follows the output common mode (two VCVS of gain
0.5 sense the outputs without loading them), which keeps the differential and
common-mode loops closed at DC. The held gates sit on fixed sources. Every
hold resistor carries ``ac=1e15``, so it is open in the ac and noise runs and
never loads its node, and its DC value is set only in the sub-phases where the
node is charge-only:

.. list-table::
   :header-rows: 1

   * - node
     - held in
     - DC resistance
   * - sump, sumn
     - phiA, phiB, phiC
     - 100 MOhm
   * - vctl
     - phiA, phiB, phiC
     - 1 MOhm
   * - gap, gan
     - phiB, phiC
     - 1 MOhm
   * - gbp, gbn
     - phiC
     - 1 MOhm

Each source is first set to the transient value and the operating point is
solved. The source is then moved by the error between that operating point
and the transient, which takes out the drop of the leakage across the hold,
and the operating point is solved again. The largest leakage is 1.58 nA into
vctl at ff_hot (below), which drops 1.6 mV across 1 MOhm in the first pass.

Stiffer holds failed to converge. With 1 kOhm holds the current of each hold
source must settle to ngspice's abstol of 1 pA, which asks for 1 nV across
the hold, and at ff_cold the operating point failed after gmin and source
stepping. Summing-node holds of 1 MOhm failed at ss_cold in phiA, where
ngspice's fallback transient operating point settled with both outputs near
0.9 V. With the values in the table the operating points of the five corners
converged by gmin stepping.

Check against the transient
---------------------------

The testbench refuses the ac run, and prints no margin, unless the held
operating point matches the transient at the end of the sub-phase in node
voltages and in the op-amp's supply current, which the op-amp draws through
its own 0 V bench source (vamp). No device is read by its instance name, so
the check runs unchanged on an extracted netlist.

.. list-table::
   :header-rows: 1

   * - figure
     - nodes
     - bar
   * - op_error_X_mv
     - outp, outn, sump, sumn, xp, xn, vb3, tail, vctl, gap, gan, gbp, gbn
     - 2 mV
   * - supply_error_X_pct
     - current through vamp
     - 1%

2 mV on an MA gate moves its current by 3% at gm/ID 15, inside the 5% that
the device-current check allowed before. The supply current is set by the
PMOS mirrors and moves little with the operating point, so it gets the
tighter bar. Over the five corners the largest node error is 0.05 mV and the
largest supply error 0.002%, both at ff_hot.

Fault at ff_hot
---------------

Before this change the holds were 1 GOhm in DC and in ac, vctl was held by
2 GOhm to each output, and the held point was checked by the currents of
six devices. At ff_hot the check read 2.1% and the phiA loop gain 48.1 dB,
against 54.8 dB for TA from the residue testbench.

The power-down PMOS on vctl (XPDC, 0.42/0.15, gate at VDDA) leaks 1.58 nA at
ff, 1.98 V and 85 C. Through 1 GOhm that asks for a 1.6 V drop, so the first
operating point railed both outputs at 0.03 V with vctl at 1.21 V and vX at
1.98 V. The two corrections, which assume a small linear error, started from
that state and ended with sump at -0.104 V against 0.253 V in the transient
and the outputs at 1.136 V and 0.612 V against 1.076 V and 0.676 V. The
mirrors held every current within 2.1%, so the current check passed a point
that was 0.36 V off at the op-amp inputs, and the ac run measured the loop
there. A throw-away run of that deck with the holds made open in ac gave
47.8 dB, so the point and not the ac loading cost the 7 dB. The other held
nodes leak far less at ff_hot (0.8 pA into each summing node, 8 pA into each
held gate), and the hold sources start from the transient values, so neither
the junctions nor the initial hold values were at fault.

At tt, where the old point was right, the 1 GOhm summing-node holds lay in
parallel with CF in ac and raised the 1 kHz loop gain by 0.9 dB (57.1 dB
against 56.2 dB with open holds, and 56.35 dB for TA). The 1 GOhm on the held
gates also shunted the Cgd feedback from the outputs at 1 kHz, which raised
the phiB and phiC gains by 3 to 6 dB at tt, ss_cold, ss_hot and ff_cold.

With the holds above, the loop gain at ff_hot stays within 0.2 dB of its
1 kHz value up to 10 kHz in every sub-phase, and the phiA loop gain at 1 kHz
(t_a_db) lies 0.1 to 0.3 dB under TA at every corner:

.. list-table::
   :header-rows: 1

   * - corner
     - TA, residue (dB)
     - t_a_db, 1 GOhm holds (dB)
     - t_a_db (dB)
   * - tt
     - 56.35
     - 57.07
     - 56.20
   * - ss_cold
     - 56.90
     - 57.33
     - 56.64
   * - ss_hot
     - 55.02
     - 55.47
     - 54.79
   * - ff_hot
     - 54.77
     - 48.06
     - 54.53
   * - ff_cold
     - 57.48
     - 58.50
     - 57.39

The figures come from ``signoff sim`` runs on 2026-12-21 of the residue
testbench and the landed loop testbench at commit 58285fc and of this
testbench. TA is taken over the +0.4 V and -0.4 V amplifications, the loop
gain at the +0.4 V point alone. TB and TC have no transient reference in the
residue testbench, so t_b_db and t_c_db, which fell by 3 to 6 dB with this
change, are not yet compared with a transient.

Phase margins
-------------

The check by node voltages and supply current left the phase margins where
they were. Margins A, B, C and the common-mode margin in degrees, on the
schematic with the first CMFB (``signoff sim`` on 2026-12-21, the landed loop
testbench at commit 58285fc and this testbench at commit 3cb34a8; the landed
ff_cold figures are those of the CI run of a47d33f):

.. list-table::
   :header-rows: 1

   * - corner
     - landed
     - this testbench
   * - tt
     - 79.2408 / 83.496 / 87.0327 / 67.6009
     - 79.2421 / 83.4917 / 87.0338 / 67.6015
   * - ff_cold
     - 69.978 / 73.583 / 76.947 / 56
     - 69.9787 / 73.5809 / 76.9493 / 56.0
   * - ff_hot
     - 80.8208 / 82.4434 / 85.9331 / 68.118
     - 80.5986 / 82.1271 / 85.7067 / 68.146

At ff_hot the margins moved by up to 0.32 deg because the held point is now
right there.

Common-mode loop
----------------

The common-mode loop gain is the product of two closed-loop runs (vout/vctl
for a current into vctl, vctl/vout for a current into the outputs). At
ff_hot its phase at 1 kHz was 120 degrees, not 0, because the input pair's
tail closes a weak positive common-mode loop through the summing nodes. The
margin is taken from the phase at crossover wrapped into -360 to 0 degrees.
