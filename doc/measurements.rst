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

Settling of the worst step
--------------------------

The slew bench (bench/slew.sp) runs the residue bench's circuit through the same wake and then one residue step of 0.5 V, amplified as +v, -v and +v. The second and third amplifications each start while the next stage's capacitors still hold the opposite residue, one in each sign. This is the step in which the input pair is overdriven at ss_cold, MA of the side whose output rises is cut off, and that output slews on the current of its PMOS load less those of MB and MC. python3 -m whiga.slew, its post script, reads slew.txt (columns time, phia, phib, phic, phir, phi1e_next, vo, gap, gan, vb3, the last three being the op-amp's inner nets of those names). The phase edges are read and checked as for the residue bench, with exactly three amplifications, and vO at the end of each phiA must lie within 10% of +0.5, -0.5 and +0.5 V in that order, so a swapped digit or input is refused.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - phia_settle_ns
     - the time from the start of phiA after which vO stays within 1 mV of its value at the end of phiA, the larger of the second and third amplifications
   * - phia_overshoot_mv
     - the largest excursion of vO past its end-of-phiA value in the direction of the step, the larger of the two
   * - ma_gate_low_mv
     - the least of min(v(gap), v(gan)) less v(vb3) over phiA of the two amplifications

The first amplification follows the wake with empty capacitors and is left out. Each measured amplification is also printed on a line of its own. ma_gate_low_mv compares MA's gate with VB3, the gate voltage on which MB and MC stand, so it shows MA cutting off without a device current. It works on the extracted core, where the devices are renumbered but the labelled nets keep their names. The row slew_settle holds phia_settle_ns to at most 125 ns, two thirds of phiA, at every corner, and the row slew_settle_mismatch holds it in ten fixed-seed mismatch samples at ss_cold.

The run uses reltol 1e-3, vntol 1e-6, abstol 1e-12 and chgtol 1e-14 with gear and KLU, and a 1 ns step cap. These values are set once, in the control block of bench/slew_steps.inc. They were chosen on the working tree of commit 79e30a1 against the residue bench's tolerances, at ss_cold on the nominal run through signoff sim and in mismatch sample 2 from the deck that signoff sim wrote for that sample, with signoff's start-up file:

.. list-table::
   :header-rows: 1

   * - reltol, vntol, abstol, chgtol
     - step cap
     - phia_settle_ns, nominal
     - phia_settle_ns, sample 2
     - CPU-s, nominal
   * - 1e-5, 1e-11, 1e-17, 1e-17 (residue bench)
     - 1 ns
     - 115.9
     - 127.9
     - 48
   * - 1e-4, 1e-10, 1e-16, 1e-16
     - 1 ns
     - 115.9
     -
     - 19
   * - 1e-3, 1e-6, 1e-12, 1e-14 (kept)
     - 1 ns
     - 116.0
     - 127.9
     - 5
   * - 1e-2, 1e-5, 1e-11, 1e-13
     - 1 ns
     - 116.3
     - 128.3
     - 4
   * - 1e-4, 1e-9, 1e-15, 1e-15
     - 2 ns
     - 115.5
     - 140.0
     - 11
   * - 1e-3, 1e-6, 1e-12, 1e-14
     - 2 ns
     - 115.4
     - 141.0
     - 4
   * - 1e-2, 1e-5, 1e-11, 1e-13
     - 2 ns
     - 116.0
     - 141.5
     - 3
   * - 1e-3, 1e-6, 1e-12, 1e-14
     - 3 ns
     - 114.9
     -
     - 4
   * - 1e-3, 1e-6, 1e-12, 1e-14
     - 5 ns
     - 131.1
     -
     - 3

On the nominal run every setting up to a 2 ns cap stays within 1 ns of the residue bench's tolerances. In sample 2 the tail of the third amplification undershoots its end value by 0.94 mV at a 1 ns cap and by 1.04 to 1.10 mV at 2 ns, so it leaves the band once more and settles 13 ns later. phia_settle_ns jumps in this way wherever an undershoot peaks near 1 mV, so a change of tolerances is checked on a slow mismatch sample as well as on the nominal run. reltol 1e-2 with the 1 ns cap also stayed within 1 ns in both runs, but it moved the end-of-phiA level of sample 2 by 0.27 mV, a quarter of the band, and saved no time, so it was not kept.

Current record
~~~~~~~~~~~~~~

The currents behind the figures above are recorded outside CI on the netlist that the run simulates, the extracted core unless --schematic is given. The schematic settles differently from the extracted core (160.9 ns against 116.0 ns at ss_cold on the op-amp with 116/1 output loads), so the record is taken on the extracted core, as every converter testbench is. slew/slew.toml includes signoff/whiga.toml and adds the command bench slew_record, python3 -m whiga.slew_record, with the six blocks of the stage as its cells.

The extracted devices are renumbered, so each device is found in the subcircuit whiga_opamp of $SIGNOFF_NETLIST by its model, its gate and the output net on its drain or source, in either order:

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Gate
     - Drain or source
   * - MA, MB, MC of the P side
     - nfet_01v8_lvt
     - gap, gbp, gcp
     - OUTP
   * - MA, MB, MC of the N side
     - nfet_01v8_lvt
     - gan, gbn, gcn
     - OUTN
   * - XMPO1, XMPO2
     - pfet_01v8
     - IBIAS
     - OUTP, OUTN

Each of the eight must be found exactly once and be a different device. A device that is missing or found twice, a netlist that cannot be read, a whiga_opamp without its .ends and a MOSFET call without four terminals refuse the run before it is simulated. The fingers of a device must therefore be merged into one instance, as tools/merge_fingers.py does for the benches. The bench writes slew_save.inc and slew_currents.inc into $SIGNOFF_DIR, which save each device's current as @m.xamp.NAME.msky130_fd_pr__MODEL[id] and take magnitudes, since drain and source may come in either order. It then runs slew/slew_record.sp, the slew bench's circuit, stimulus and tolerances with those two files included, and whiga.slew on the slew.txt that it writes. ``python3 -m whiga.slew_record probes NETLIST FOLDER`` writes the two files for any netlist and prints the devices found.

The bench prints the devices found, the figures of the slew bench and:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ma_least_ua
     - the least current of MA on the side whose output rises, over phiA of the second amplification (N side, 912.5 to 1100 ns) and of the third (P side, 1512.5 to 1700 ns)
   * - slew_least_ua
     - the least of I(XMPO) - I(MB) - I(MC) of that side over the same windows, the current that slews the rising output while MA is cut off
   * - cpu_s
     - the simulator's CPU time

``make slew-record`` runs the bench at the five corners (build/slew_record) and in ten fixed-seed mismatch samples at ss_cold (build/slew_record_samples), three runs at a time. The row slew_record_mismatch holds phia_settle_ns of those samples to 125 ns, as slew_settle_mismatch does, and a miss is printed without stopping the target.

Noise
-----

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. The noise testbench holds the stage at the end of phiC of its second amplification, as the loop testbench does, and the next stage's op-amp sits on the next summing nodes in its own phi1 (outputs shorted, phiR and phiA high), biased from the second sink of the bias block. It has its own controls and a wake in which its CMFB is refreshed every cycle before it settles into phi1, and its CMFB node is held at its transient value like the stage's own. The deck prints next_op_error_c_mv and next_supply_error_c_pct beside the stage's held-point figures and refuses the run at the same limits (2 mV, 1%). The loop testbench keeps its stand-ins for that op-amp (a diode on the bias sink, 10 kOhm from each output to VCM), and the model's block run (bench/model_blocks.sp) simulates the noise testbench's circuit.

The next stage samples on its bottom plates. When its phi1e opens, the charge on CS and CF of each side is held, so the quantity that counts is that charge over CS + CF, which is the summing node less the mean of the two bottom plates (bot_s and bot_f have their own switches), p less n. Noiseless E sources form it, and .noise integrates it from 1 kHz. A bottom plate's voltage against ground also carries the white noise of its switch divider, which is never held and grows with the upper bound of the run, so it is not a measure of the sampled noise.

A sampling network of the same topology on each side, isolated from the circuit, checks the bench in the same run. It has a noiseless source, a switch resistor to each of two 0.3 pF bottom plates, and a top switch resistor from the summing node to a second noiseless source, all bench R and C elements. Formed in the same way, its held quantity reads sqrt(kT/(CS + CF)) a side for any resistors and bound, so sqrt(2kT/0.6 pF) differentially (117.5 uV at 27 C). Its reading is the first sample's kT/C.

Both quantities are integrated to 100 GHz and to 1 THz. A held quantity has no white floor at the top of the band, so the figure does not move when the bound rises tenfold. The project rows noise_known_answer and noise_bound hold the network's error and the held figure's change at every corner, and the stretch row noise holds input_noise_uv.

The deck writes four ASCII rawfiles in $SIGNOFF_DIR with the sparse solver, because KLU breaks .noise:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - noise_held.raw
     - the held quantity to 100 GHz, every generator's integrated noise (pts_per_summary = 1) and the run's temperature temp_c
   * - noise_held_1t.raw
     - onoise_total of the held quantity to 1 THz
   * - noise_ktc.raw, noise_ktc_1t.raw
     - onoise_total of the network to 100 GHz and to 1 THz

python3 -m whiga.noise, the post script, reads them and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - held_uv
     - held noise S to 100 GHz
   * - held_flicker_uv
     - root sum of squares of every 1overf generator
   * - held_white_uv
     - root sum of squares of every other generator
   * - held_1t_uv, bound_change_pct
     - held noise to 1 THz, and |held at 1 THz / held at 100 GHz - 1| x 100
   * - ktc_uv, ktc_error_pct
     - the network's reading, and |reading / sqrt(2kT/0.6 pF) - 1| x 100 with T from temp_c
   * - ktc_bound_change_pct
     - the network's reading to 1 THz against 100 GHz
   * - input_noise_uv
     - the input-referred noise below

A device's total is listed beside its generators (onoise_total.m.xamp.x1.msky130_fd_pr__nfet_01v8 and its .id, .1overf and other generators, onoise_total_r1 and onoise_total_r1_thermal), so only the generators are summed, and their squares must add up to the square of onoise_total within 1%. The script also lists the 15 largest devices with their shares of the held power and the part of each share that is flicker. A device is named by its instance path in the run's netlist. The extracted core renumbers its devices (xamp.x94), so they are identified by their nets in the extracted netlist, never by schematic names. A missing or garbled file, generators that do not add up, a missing temperature or a value that is not finite make the script fail without figures.

Every residue adds the held noise of the stage that made it, and residue k reaches the input divided by 2^k. White noise is independent from residue to residue, so it refers as

* S_white^2 (1/4 + 1/16 + ... + 1/4^8), about S_white^2 / 3.

Flicker noise from one op-amp is coherent within one 4 us conversion. Stage 1's op-amp makes r1, r3, r5 and r7 and stage 2's makes r2, r4, r6 and r8, so flicker adds in amplitude within a stage and in power between the two:

* S_flicker^2 ((1/2 + 1/8 + 1/32 + 1/128)^2 + (1/4 + 1/16 + 1/64 + 1/256)^2), about 0.551 S_flicker^2.

input_noise_uv is sqrt(kTC^2 + the white part + the flicker part), with kTC the network's reading. The model testbench takes its op-amp noise from the held figure of its own block run, sqrt(held^2 - kTC^2), because the model adds the kT/C of each sample itself.
