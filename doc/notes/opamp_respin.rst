Settling at the phiC sample and the re-spun op-amp
==================================================

The six-case residue testbench (0.3, 0.4 and 0.5 V steps, each as +v, -v, +v)
was first run on the landed extracted core with `signoff sim
signoff/whiga.toml residue` at commit 6a81cc9. Teff at the sample moved from
its value 5 ns earlier by up to 12.7 dB at ss_cold and 25.4 dB at ss_hot
(0.05 dB at tt), and the six cases spread by 10.5 and 5.6 dB there. The
phiC output was not settled at the slow corners.

Causes
------

Probes of vX, the held gates and vE (odd parts, first amplification less
second) on the schematic at tt and ss_cold, with the sizing of attempts 1 and
2 below, showed four mechanisms:

* The triode nulling device spreads 4.3 to 1 over the corners, and at the slow
  corners its zero traps a closed-loop pole below the unity-gain frequency.
* Between the fall of phiA or phiB and the next sub-phase, 12.5 ns, no
  second-stage device is on vX. The Miller capacitors then close a positive
  loop from vX to the output and back through the feedback factor, and vX runs
  off: at tt (attempt 1) it moved from -15.6 to -3.7 mV and vE reached 2.1 mV
  before phiR.
  The phiR pulse at the start of phiC then had to correct about 0.5 mV of vX
  instead of MB's drive of 0.13 mV.
* When XSBP opens at the end of phiB, MB's held drive moves by 13% (16.7 uV
  of 128 uV at tt, attempt 2), and phiC corrects that only by its own loop
  gain. This
  sets the error left after phiC and so the fall of |dvE| from phiB to phiC
  that the residue measurement requires to be at least 15 dB.
* The loop unity-gain frequency falls from 18 MHz at tt to 13 MHz at the
  slow corners, where the bias current is about 35% lower at ss_cold.

Attempts
--------

Each attempt was run on a copy of the schematic of commit 6a81cc9, changed as
the table says, with `signoff sim signoff/whiga.toml loop noise residue
--schematic` at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Attempt
     - Result
   * - 1. Cc 0.94 pF (21.5 x 21.5 um), gm1 289 uS (tail 40 uA, pair 37.2/0.5), loads 2.2/2 at gm/ID 7, res_high_po 1.41 x 20 um
     - The residue measurement refused four corners: |dvE| fell only 14.9 dB (tt), 7.0 dB (ff_cold), 12.5 dB (ff_hot) and -0.7 dB (ss_cold) from phiB to phiC. The common-mode margin fell to 45.4 deg at ss_cold (67.5 deg before). Noise 222 to 288 uV.
   * - 2. Attempt 1 with the first stage reset in the gaps between sub-phases (whiga_opdrv)
     - The summing-node step 10 ns into phiC fell from 5.9% to 0.78% of the end-of-phiA error at tt (start_c_ratio of the loop testbench). The fall from phiB to phiC stayed under 15 dB at tt and ff, and at ss_cold phiA did not settle, with the common-mode loop at 45 deg.
   * - 3. Loads back to 1.12/1 (gm/ID 7 at 19 uA), Cc 0.69 pF (18.5 x 18.5 um), Rz 1.41 x 24 um, MB's hold capacitor 10 x 10 um, 200 fF on vctl, gap reset kept
     - Adopted. Schematic: least Teff 109.6 dB (ff_hot), drift at most 0.64 dB (ss_hot), fall from phiB to phiC at least 19.3 dB, phase margins at least 66 deg, common-mode margin at least 58.3 deg and 53.3 deg at the crossing ss_lowrc_cold. Noise 237.5 to 302.2 uV, run before the capacitor on vctl was added.
   * - Noise: attempt 3 with Cc 0.94 pF and a 60 uA tail
     - Noise 229.6 to 292.8 uV for about 50 uA more an op-amp, drift 1.05 dB at ss_hot. Not adopted.

Larger hold capacitors on all four held gates (9 um square) raised T1 and
Teff at tt together, by 6 and 7.5 dB. On MB's gates alone (8 and 10 um
square) they raised Teff more than T1, and 10 um gave the fall from phiB to
phiC its margin at ff_hot. Widening XSBP to 1.5 or 2 um to keep its pole
lowered Teff by 5 to 9 dB and brought the fall under 15 dB at tt and ff. A
smaller nulling resistor (1.41 x 10, 14 or 17 um against 20 um) left the phiB
and phiC settling underdamped at ss_cold.

On the drawn core
-----------------

The drawing of attempt 3 (commit b70ec5c) was run extracted with `signoff sim
signoff/whiga.toml residue loop noise` at the five corners. The held gates'
wiring to vX (gap to xp 1.66 fF, gbp to xp 2.10 fF, gbp to gcp 1.10 fF) and
to the outputs (2.52 fF from OUTP to gap) lower TB and TC by about 4.5 dB
against the schematic, and T1 by about 10 dB. Teff is 114.7 dB at tt and 118.5
to 121.0 dB at ss_cold, where the drift is 2.45 dB for the 0.3 V case, 1.1 dB
for the 0.4 V case and 0.4 dB for the 0.5 V case. The other four corners stay
at or under 0.63 dB, so teff_drift stays on the pending list at ss_cold.

Two tests followed, neither adopted:

* With the eight capacitors between the held gates and vX or the outputs
  taken out of the extracted netlist, Teff rose to 131 to 150 dB and the
  drift grew to 22.6 dB at ss_cold and 2.2 dB at tt. The wiring lowers the
  error floor that the tail is measured against, so shielding the held gates
  from vX would make the drift worse, not better.
* A slow falling edge of the reset (the NAND's series NMOS at L = 1 and 3 um
  in whiga_opdrv) left the drift at ss_cold at 2.44 and 2.53 dB.

Noise
-----

A .noise run at ff_hot with its contributions listed per device (phiC
configuration, on the sizing of attempt 1, not repeated on attempt 3) puts about 45% of the sampled noise power in the next
stage's own sampling switches, which is that stage's kT/C and does not depend
on the op-amp, and about 27% in the second stage (MA, MB and MC of both sides
and the PMOS output loads, all of which stay current sources in phiC). The
input pair gives about 9% and the first-stage loads 10%. The kT/C terms alone
refer to about 214 uV at the input at 85 C, which leaves about 129 uV for the
op-amp against 250 uV. Raising Cc and gm1 together reaches only the first
stage's share, so the stretch row on noise stays missed with the best figure
of attempt 3 at ff_hot.

That listing integrated a bottom plate of the next stage, not the charge that
it holds. On the held charge the next stage's switches give 6.9% of the
noise power at ff_hot, not 45%, and the first-stage loads 36%, half of it
flicker (doc/notes/noise_held_charge.rst). The stretch row was later met by
quieter loads at the same gate area.
