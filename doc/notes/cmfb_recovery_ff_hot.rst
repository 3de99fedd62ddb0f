CMFB recovery at ff_hot after the local drivers became a leaf
=============================================================

The switched-capacitor common-mode feedback of whiga_opamp refreshes its
sampling capacitors XCSP and XCSN to VCM and V(IBIAS) in phi1 and connects them
across the sense capacitors XCMP and XCMN in phi2. The cmfb testbench starts a
stage with its CMFB node 0.5 V low and reads the output common-mode error after
8 us of idle frames at ff_hot, where the row cmfb_recovery allows 20 mV.

Symptom
-------

The testbench gave 4.4 mV in the CI run of commit a47d33f. Once the local phase
and power-down drivers moved into whiga_opdrv (commit 58194b5), where each
second inverter drives its own buffered output instead of the op-amp's input,
it read 51.5 mV. The common mode fell from about 1.95 V after the first frame to
1.62, 1.24 and 1.07 V after frames 2, 4 and 6, so the error shrank by only about
0.7 a frame. The drawn core gave the same miss (48.3 mV on the core extracted at
commit 6851477), so the layout was not the cause.

Cause
-----

Two faults of the circuit added up.

The refresh gates (phi1, phi1_b) and the connect gates (phi1_b, phi1) were
driven from the two ends of one inverter pair, so each pair of switches changed
state within an inverter delay of the other. At each edge the connect switches
closed before the refresh switches had opened, and the sampling capacitors
shared charge with VCM and IBIAS while they were joined to the outputs and to
the CMFB node. That left a settled offset of the output common mode, which
changed size and sign when the drivers moved.

The sampling capacitors (4.8 x 4.8 um, about 53 fF) were half the sense
capacitors (6.9 x 6.9 um, about 105 fF). Each refresh then removed only a third
of a common-mode error, so 8 us of idle frames was too short for a 0.5 V start.

The cmfb deck run to 16 us showed both effects. The common mode settled at
0.880 V before the driver move and at 0.930 V after it. Before the move, the 4.4
mV read at 8 us was the decaying error crossing the settled offset of -20 mV on
its way down, not a recovered loop. After the move, the offset was +30 mV and
added to the error still decaying, which gave the 51.5 mV.

Fix
---

The eight connect switches XTCP1 to XTCP4 and XTCN1 to XTCN4 take the new ports
PHI2 (NMOS gates) and PHI2_B (PMOS gates) of whiga_opamp, driven by a phi2
inverter pair in whiga_opdrv (input PHI2, outputs PHI2_BUF and PHI2_B). Phi1 and
phi2 are 12.5 ns apart, so refresh and connect never conduct together. XCSP and
XCSN grow to 6.9 x 6.9 um, equal to the sense capacitors, so each refresh
removes half of a common-mode error. The drawn core carries both changes, with
PHI2 and PHI2_B labelled on met3 in its top cell. It passes DRC and LVS, with an
area of 13028 um2 and 607 fF of extracted wiring.

Results
-------

==========================================================  ===========
Circuit (cmfb testbench at ff_hot, 2026-12-21)               cm_error_mv
==========================================================  ===========
commit 58194b5, op-amp schematic with wire estimates         51.5
op-amp schematic without wire estimates                      55.9
op-amp extracted from the drawn core (commit 6851477)        48.3
connect on phi2, equal capacitors, op-amp schematic          1.79
connect on phi2, equal capacitors, extracted core (472a169)  2.05
==========================================================  ===========

On the extracted core the common mode falls from 1.686 V after the first frame
to 1.293, 0.997 and 0.922 V after frames 2, 4 and 6, and ends at 0.898 V. The
run took 146 CPU-s. The larger sampling capacitors cost the residue nothing: the
residue testbench at tt on the same extracted core gave teff_db 114.4 and ta_db
56.6 (114.5 and 56.61 on the core of commit a3694c7), in about 436 CPU-s with three to five
other simulations on the machine.

The planted fault opamp_cmfb_sign wires the first-stage load gates to the CMFB
node in the schematic and the drawn core. Under it the row read 886.6 mV at
ff_hot, so the row that passes on the clean core now fails under the fault.

Testbenches after the change
----------------------------

With the connect gates on phi2 the loop testbench refused every run at tt,
the five corners and the crossings: its wake toggled phi1 alone, so no refresh
charge reached the sense capacitors, and at the end of phiA the outputs sat at
0.02 V with the summing nodes at -0.28 V (held-point error 14 mV at tt). The
controller's wake gives phi2 with DACZ between the phi1 pulses, and the loop
and residue testbenches now do the same. The loop testbench then gave phase
margins of 80.8, 81.6 and 86.2 deg and a common-mode margin of 67.5 deg at tt
on the extracted core (commit 47336a5), and the residue testbench kept Teff
114.5 dB and TA 56.6 dB at tt (commit fb00524).
