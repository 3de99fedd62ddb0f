Measurements
============

The package whiga reads the files that the benches write with wrdata (set wr_singlescale, set wr_vecnames) and computes the converter's figures from them. Every failure raises whiga.MeasurementError, and the post scripts then exit non-zero with the reason and print no figure.

Reading
-------

whiga.wrdata.read_wrdata returns the asked columns by name, with time. A column written as v(node) can be asked for as node. A missing file, a missing column, a line with the wrong number of fields or a field that is not a number, a value that is not finite, time running backwards and fewer rows than asked for are errors.

Conversion figures
------------------

python3 -m whiga.convert reads convert.txt from $SIGNOFF_DIR (columns time, vind, s1_phi1e, valid, code9 to code0, energy_vdda, energy_vrefp, energy_vrefn, energy_vcm, vdda) and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - code_error_lsb
     - largest absolute deviation of conversions 2 to 17 from the line through the pairs at their lowest and highest input
   * - wake_error_lsb
     - absolute difference of the codes of conversion 1 (after power-down) and conversion 18 (same input)
   * - power_vdda_mw, power_vrefp_mw, power_vrefn_mw, power_vcm_mw
     - energy delivered by each source from the valid edge of conversion 1 to that of conversion 17, the 16 frames of the steady conversions, over that time (negative where the source sinks current)
   * - power_mw
     - sum of the magnitudes of the four shares, because a reference buffer that sinks current must absorb that power too

The bench integrates each source's power into its energy column before it resamples the run onto a 2.5 ns grid, because resampling would miss the current spikes at the clock edges. Each rising edge of valid gives one conversion, and exactly 18 are required. A bit is high above half of vdda at the row where valid rises. The input is vind at the end of the last s1_phi1e pulse longer than 600 ns before that edge, which is the phi1 in which stage 1 tracked the input. The shorter phi1e pulses of slots 2, 4 and 6 sample residues. Codes that fall as the input rises are refused as a swapped input polarity.

Effective loop gain
-------------------

python3 -m whiga.residue, the post script of the residue bench, reads residue.txt (columns time, phia, phib, phic, phir, phi1e_next, vo, ve). The file holds nine amplifications: residue steps of 0.3, 0.4 and 0.5 V, each amplified as +v, -v, +v in one transient after one wake. The phase edges are read at the middle of each phase's swing and must come in the order phiA, phiB, phiC, with phiA 187.5 ns, phiB and phiC 87.5 ns, and a phiR pulse of 12.5 ns at the start of phiB and of phiC, all within 3 ns. phiC must contain a falling edge of phi1e_next. The three amplifications of a step must reach +v, -v and +v within 10% at their phiC samples.

vO and vE are taken 0.3 ns before the end of phiA, the end of phiB and the falling edge of phi1e_next, ahead of the 200 ps control edges. Each pair of neighbouring amplifications of a step is a case, so each step gives one case in each order and the file six. With dvX the first amplification's value less the second's:

* beta = (dvE_A - dvE_C) / (dvO_A - dvO_C), which must lie between 0 and 1 (otherwise the polarity of vO or vE is wrong);
* Teff = 20 log10 |beta dvO_C / dvE_C|, T1 = 20 log10 |beta dvO_B / dvE_B| (loop gain after one iteration) and TA = 20 log10 |beta dvO_A / dvE_A|;
* |dvE| must fall at least 15 dB from the end of phiA to the end of phiB and again to the phiC sample, in every case, so a lost or swapped iteration fails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - teff_db
     - the least Teff of the six cases
   * - t1_db, ta_db
     - T1 and TA of the case that gives teff_db
   * - teff_spread_db
     - the largest Teff of the six less the least. It holds the op-amp's nonlinearity between 0.3 and 0.5 V as well as any cancellation at the sample.
   * - teff_drift_db
     - the largest difference, over the six cases, between Teff at the phiC sample and Teff with the phiC sample taken 5 ns earlier. A settling tail that is still moving at the sample shows here.
   * - teff_step_v
     - the residue step of the case that gives teff_db

Each case is also printed on a line of its own. The same script prints the settling of vO in phiA. phia_settle_ns is the time from the start of phiA after which vO stays within 1 mV of its value at the end of phiA, and phia_overshoot_mv the largest excursion of vO past that value in the direction of the step. Both are the worst of the nine amplifications, and 187.5 ns less phia_settle_ns is the time left in phiA.

The residue_check bench and the model testbench's comparison run the 0.4 V pair (bench/residue_pair.sp), two amplifications of +0.4 V and -0.4 V, because the model's parameters come from the loop testbench at that amplitude. whiga.residue.analyse_pair reads it with the same rules as one case. python3 -m whiga.residue --tight, the post script of residue_check, also reads residue_tight.txt, the same pair with every tolerance and the step cap at a tenth, and prints teff_db, teff_tight_db and their difference agreement_db, which the row residue_resolution holds to 0.5 dB.

A summing-node difference of exactly zero, as from an ideal 2x residue, means infinite loop gain: the figure is inf and the fall test passes for that step. Because beta, dvO and dvE enter as ratios, Teff does not depend on the scale of the vO and vE probes.

Linearity and SNDR
------------------

whiga.linearity.inl_lsb gives the endpoint INL from the code histogram of a linear ramp that overdrives both ends. The two end codes are left out as clipped bins, and INL is taken at the code transitions, at least 4 hits a code being required. whiga.linearity.sndr_db gives the SNDR of a coherently sampled sine without a window: DC is removed, the largest bin is the fundamental and every other bin up to Nyquist counts as noise and distortion.
