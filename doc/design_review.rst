Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked concrete cases by hand (headroom, range, stability and start-up at the worst corner, the controller's sequences, the CPU time of the longest run), and two device facts were then measured with single-device ngspice runs at ss, -40 C, 1.62 V. A second reading of the plan added cases C1 to C4. Every case below changed the plan, and none eased a requirement of the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first-stage common mode has no control. With 10 uA NMOS loads of 0.5 to 2 MOhm, a 1% tail-to-load imbalance moves vX_CM by 50 to 200 mV, MA carries up to 9 times its current while MB and MC sit at VB3, and every start of phiB or phiC steps the output common mode.
     - high
     - The switched-capacitor CMFB drives the first-stage NMOS load gates, the PMOS output loads carry a mirrored 3 x I(MA), VB3 comes from a replica NMOS at MA's current density, and MA stays on vX through phi1 so that the loop never opens.
     - loop bench (vX_CM - VB3 at each sub-phase end); loop_gain_mismatch
   * - R2
     - Transmission gates of standard devices do not conduct near 0.9 V at ss_cold. A 2/0.15 um pair measured 650 kOhm at 0.9 V, so DACZ, the feedback switch and the CMFB switches float.
     - high
     - Every switch that passes 0.55 to 1.25 V is an LVT transmission gate (nfet_01v8_lvt with pfet_01v8_lvt, PMOS L of at least 0.35 um), sized at ss_cold. Switches at VB3 or VCMI stay standard NMOS.
     - switch on-resistance note; convert at ss_cold
   * - R3
     - The PMOS input pair runs out of headroom at ss_cold. pfet_01v8 at L = 0.5 um needs a gate-source voltage of 1.10 V at 100 nA per square there, so with VCMI = 0.45 V the tail keeps 0.07 V.
     - high
     - VCMI is 0.2 V from the bias block, leaving 170 mV under 1.62 V, and the top-plate switch is a standard NMOS.
     - op-amp headroom note (VDS - VDSAT of every device at ss_cold); residue at ss_cold
   * - R4
     - The phase-margin ac runs have no true operating point. Summing nodes, held gates and the CMFB node are set only by charge, so the operating point puts them at body-weighted averages and the outputs rail.
     - high
     - The loop bench runs a transient to each sub-phase's end, holds each charge-only node at its transient value through a bench resistor that is open in ac, and refuses the ac run unless the operating point matches the transient's node voltages within 2 mV and the op-amp's supply current within 1%.
     - loop bench self-check; phase_margin rows at ss_cold and ff_cold
   * - R5
     - The effective loop gain lies below the simulator's resolution. At about 45 dB a sub-phase, Teff is 100 to 135 dB and the final summing-node difference is 0.1 to 10 uV.
     - high
     - The residue bench runs at reltol 1e-6, vntol 1e-12, abstol 1e-18 with gear. The plan's chgtol of 1e-22 cost 8000 to 9000 time points a control edge and 17 minutes for one transient at tt, so chgtol is 1e-18 (the two settings gave the same Teff within 0.01 dB at tt). A separate bench repeats the run at ten times tighter tolerances, and its agreement is a row of at most 0.5 dB. The model carries what limits Teff in practice.
     - residue; residue_check (row residue_resolution at tt and ss_hot); model_agreement
   * - R6
     - A lost iteration still passes. With phiB and phiC swapped, Teff is about TA x TB (90 dB), above 60 dB, and the ideal 2x case gives 0/0 for beta.
     - high
     - The measurement reads the phase edges from the run, checks their order and widths, and requires vE to fall at least 15 dB at each step. The ideal case returns an exact known answer.
     - pytest: 30/30/30 dB residue gives 90 dB, phiB/phiC swapped fails, ideal 2x residue, garbled file fails
   * - R7
     - CI does not fit. Separate wake, power and conversion runs at every corner with mismatch and faults come to about 210 CPU-minutes.
     - medium
     - One convert bench releases power-down at t = 0, converts at 2 us, converts the 16 inputs, and prints codes, wake error and power. Faults aim at short benches.
     - CPU seconds printed by the convert bench (1039 s at tt in the CI run of a47d33f with eight runs side by side, over the plan's 15 minutes only under that load; it was 2168 s before, doc/notes/convert_cpu_time.rst); CI time recorded
   * - R8
     - The power-down budget is too small for the drivers. The kit's inverter leaks 7.5 nA with its output low at ff, 100 C, so 35 to 45 drivers take 90 to 115 nA.
     - medium
     - Driver PMOS are pfet_01v8_hvt or long at minimum width, the power-down state leaves most driver outputs high, and the pd bench prints a breakdown per block.
     - pd bench at ff_hot
   * - R9
     - The worst stability corner is missing: fast, cold and 1.98 V, where mobility and the triode nulling device move the zero.
     - medium
     - The corner ff_cold is in the limits. The crossing of slow transistors with low passives runs once outside CI before the corners close.
     - loop at ff_cold; crossing runs
   * - R10
     - A quarter-width reference pair is large-signal. With 0.6 V across it the threshold moves from 0.15 V at tt to 0.20 to 0.29 V at ss_cold, against the 0.30 V edge of the redundancy.
     - medium
     - The reference pair has the input pair's width and is fed from a switched res_high_po ladder with taps at VCM +- Vref/8, so the threshold is +-Vref/4 by the symmetry of the two pairs.
     - comparator threshold sweep at ss_cold, tt and ff_hot
   * - R11
     - The residue sign was misprinted as -+0.4 V for a +-0.5 V input.
     - low
     - Corrected to 2 vin - d Vref, +-0.4 V.
     - known-answer residue case in pytest
   * - C1
     - The CMFB is not refreshed while the converter waits for START. At ff_hot, 20 pA of leakage on 0.2 pF moves the output common mode by 100 mV per ms, and a START 5 ms after READY converts from a railed output.
     - high
     - After READY the controller runs its frames continuously, so both stages refresh their CMFB whether or not a conversion was asked for. Idle frames are ordinary frames whose code is discarded.
     - controller test in Icarus (phases run while idle); cmfb bench at ff_hot, recovering from a CMFB node left 0.5 V low (row cmfb_recovery)
   * - C2
     - The power-down row measured VDDA alone. With DAC selects high in power-down each CS plate would join VREFP to VREFN through two closed gates, over a thousand times the limit, while VDDA reads 180 nA.
     - high
     - pd.idd_na is the sum of the magnitudes of the currents delivered by VDDA, VREFP, VREFN, VCM and both inputs, and every DAC select is low in power-down.
     - pd bench at ff_hot (breakdown per block and per source)
   * - C3
     - A START that waits for READY converts at 1.6 us, while only a conversion at 2 us was tested.
     - high
     - The wake sequence is lengthened so that READY rises just before 2 us after power-down release, synchroniser included. The convert bench holds START high from before the release, so its first conversion is the earliest one possible.
     - convert (wake_error_lsb); controller test in Icarus (READY time)
   * - C4
     - The common-mode loop as described has positive feedback. A rise of the output common mode raises the first-stage load gates, which pulls vX down, so the second stage conducts less and the outputs rise further.
     - high
     - A low-gain inverting stage sits between the switched-capacitor network and the first-stage load gates. It is counted in the current, power-down, wake and common-mode margin budgets.
     - loop bench (cm_pm_deg); cmfb bench (row cmfb_recovery); planted fault that wires the load gates to the CMFB node

Review of the converter on transistors
--------------------------------------

The landed converter was read at a design review (every leaf netlist, the convert, residue and loop testbenches, the controller, the measurement code, and the figures and CPU times of a clean-clone CI run), and the plan of the drawn core and of the model was read against it. The cases below changed the circuit, the testbenches or the plan. D8 and D10 concern the real-number model and were entered with it. Cases E1 and E2 were found while this work was done.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The power row counted VDDA only, while the converter also draws from VREFP, VREFN and VCM, which the testbench supplies.
     - medium
     - convert.power_mw is the power delivered by VDDA, VREFP, VREFN and VCM over the 16 steady frames, each share printed. A reference that sinks current counts by magnitude, because its buffer must absorb that power.
     - pytest with unequal source powers (tests/test_convert.py); power row at tt
   * - D2
     - The loop and noise testbenches read device currents by schematic instance names, which the extracted netlist renumbers, and loop.sp held its operating-point section three times (noise.sp a fourth copy).
     - high
     - The held operating point is checked by node voltages and by the op-amp's supply current through its own bench source. One section (bench/held_point.inc) serves every sub-phase and the noise testbench. The phase margins moved by 0.005 deg or less at tt and ff_cold (loop runs on the schematic before and after the change, doc/notes/loop_dc_holds.rst).
     - loop and noise at every corner, on the extracted core
   * - D3
     - The text put a one-LSB step at mid-scale down to the circuit. The 16 codes equal an ideal quantiser's codes except at the end inputs, and the endpoint fit through quantised end codes draws the sawtooth.
     - low
     - The transfer plot shows the code less the ideal quantiser's code beside the endpoint error, and the README says what the error is. ``make dnl`` probes the transistors a quarter LSB apart at the stages' decision points against the model (doc/dnl.rst).
     - tools/plot_convert.py; ideal quantiser case in tests/test_linearity.py; make dnl
   * - D4
     - The residue testbench printed TA and Teff but not the loop gain after one iteration.
     - low
     - whiga.residue prints t1_db at the end of phiB, from the same feedback factor.
     - residue at every corner; known-answer cases in tests/test_residue.py
   * - D5
     - Once the op-amp has its layout key, a fault that patches only its schematic changes only the LVS reference.
     - high
     - opamp_cmfb_sign patches the schematic and layout/whiga_opamp.py together and rebuilds the GDS. The planted layout fault layout_load_gate_vb3 patches the layout script alone and is caught by LVS.
     - opamp_cmfb_sign (cmfb_recovery at ff_hot on the drawn core); layout_load_gate_vb3 (lvs)
   * - D6
     - Under a layout fault only nets labelled in the top cell can be reached, while the testbenches set or hold inner op-amp nets.
     - high
     - Every net of the core, the inner nets that a testbench touches included (vctl, gap, gan, gbp, gbn, xp, xn, vb3, tail), is labelled on metal in the top cell.
     - residue and loop on the extracted core (the .ic of xamp.vctl shows in the initial solution of the residue log; the held-point check passes only on the held nets)
   * - D7
     - The CPU budget could not hold the drawn core and the model's runs.
     - high
     - The residue testbench runs at tolerances whose tenfold-tighter rerun still agrees within 0.5 dB, with a step cap of 1 ns. The loop and noise testbenches use KLU and a 1 ns step cap. CI prints the CPU seconds of every run per testbench.
     - CPU table printed by .ci/run; doc/notes/residue_tolerances.rst, doc/notes/loop_cpu_time.rst
   * - D8
     - An exact-code check against an ideal converter would fail a met row once the model carries kT/C noise and comparator offsets, and a tolerance wide enough to pass would hide a one-LSB error in the digit addition.
     - medium
     - The logic testbench runs the model's stages with noise off, first with ideal parameters and then with each of the four comparators up to 100 mV off in both signs, and expects every code to equal the ideal converter's. Offset runs use inputs at code centres, because the last digit has no later correction and an offset moves its transitions by up to half an LSB. The bench fails if no offset changed a digit.
     - logic bench (row logic_bench); controller_phi1e_with_phi1
   * - D9
     - Repairs that edit whiga_opamp while it is drawn leave the layout behind, and local drivers left inside whiga_opamp would fail LVS.
     - medium
     - The local drivers moved into the leaf whiga_opdrv, which stays a schematic, in one commit with every instance line. Every later op-amp change went into the schematic and the layout script in the same commit.
     - LVS of the core; convert and residue at tt after the move
   * - D10
     - A model built from the sub-phase loop gains alone missed the residue testbench's Teff by 31 to 46 dB at four corners. The steps at the starts of phiB and phiC (switch charge, phiR and the gates' common-mode step through the unequal halves) set the deficit that the later sub-phases work on.
     - high
     - The loop testbench runs two amplifications and prints MB's and MC's gate drives at the ends of phiB and phiC. The model carries the deficits that follow from them as hold_a and hold_b. At the slow corners the residue testbench sampled an unsettled phiC tail near its zero crossing, which the model does not follow. On the re-spun op-amp (F1 to F3) the 0.4 V cases drift by 1.1 dB at ss_cold and at most 0.5 dB elsewhere, and the row is met at every corner.
     - model_agreement at every corner; doc/notes/model_dry_check.rst, doc/notes/model_agreement.rst
   * - D11
     - The loop testbench's held point was 2.1% off the transient's at ff_hot, and its phiA loop gain read 48.1 dB against the residue testbench's TA of 54.8 dB.
     - high
     - The power-down PMOS on vctl leaks 1.58 nA at ff_hot, a 1.6 V drop across the 1 GOhm hold. The holds are now open in ac, stiffer in DC and corrected once for leakage. The two figures agree within 0.3 dB at every corner.
     - loop and residue at every corner; doc/notes/loop_dc_holds.rst
   * - D12
     - The amplification to -0.4 V overshot far more than the one to +0.4 V, most at ss_cold (peak -0.593 V, 56 ns of phiA left).
     - medium
     - The overshoot follows the order of the amplifications, not their sign. The next stage's capacitors still carry the previous residue, the first stage overloads and the rising output slews on the fixed PMOS load current. It is not a fault of the op-amp. whiga.residue prints phia_settle_ns and phia_overshoot_mv at every corner.
     - residue at every corner, on the extracted core; doc/notes/residue_phia_overshoot.rst
   * - E1
     - whiga_opamp named the outputs of its phase buffers like its own inputs in lower case. SPICE names are case-blind, so each second inverter drove the op-amp's input and formed a latch with the first.
     - medium
     - The buffered phases have names of their own in whiga_opdrv.
     - doc/notes/opamp_driver_port_case.rst; LVS of the core
   * - E2
     - The CMFB refresh and connect gates were driven from the two ends of one inverter pair, and the sampling capacitor was half the sense capacitor. At ff_hot the output common mode settled 20 to 30 mV off and each frame removed only a third of an error. The landed 4.4 mV at 8 us was a decaying error crossing that offset.
     - high
     - The connect gates take phi2, 12.5 ns clear of phi1, and the sampling capacitor equals the sense capacitor.
     - cmfb at ff_hot (row cmfb_recovery), on the drawn core; doc/notes/cmfb_recovery_ff_hot.rst

Review of the drawn core and the model
--------------------------------------

The drawn core, the model and the plan of the next work were read at commit c9a1c40: the op-amp's netlist and layout script, the extracted core's net capacitances, the residue waveforms at every corner, the model and its parameter testbench, and a clean-clone CI run. The settling tail was diagnosed with ac loop-gain dumps and residue runs on a copy of the schematic at all five corners. The cases below changed the circuit, the testbenches or the layout. F5 to F8 concern the real-number model and are entered with it. Cases E3 to E5 were found while this work was done.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Teff at the slow corners was read where a settling tail crossed zero. On the extracted core at ss_cold it fell from 154.2 dB at the sample to 133.6 dB 2 ns earlier, and residues of 0.3, 0.4 and 0.5 V gave 127.4, 154.2 and 130.8 dB.
     - high
     - The residue testbench runs three steps, each as +v, -v, +v, in one transient. Teff is the least of the six cases, and the spread and the drift of Teff 5 ns before the sample are printed. The re-spun op-amp settles, and the project row teff_drift holds the drift to 1 dB at every corner.
     - residue at every corner (rows loop_gain, loop_gain_mismatch, loop_gain_extracted, teff_drift); tests/test_residue.py (six cases with the least in every position, a tail crossing zero at the sample)
   * - F2
     - The triode nulling device spread 4.3 to 1 over the corners, and at ss_hot its zero trapped a closed-loop pole below the unity-gain frequency.
     - high
     - A res_high_po nulling resistor of 1.41 x 24 um (6.0 kOhm at tt) with no switch in series. Power-down leaves the Miller path closed, because no current flows through it with the op-amp off.
     - loop margins, residue drift, pd and startup at every corner; doc/notes/opamp_respin.rst
   * - F3
     - At ss_cold the phiR step was not settled at the phiC sample.
     - high
     - The step is made smaller (case E3), and a first stage of twice the current raises the loop unity-gain frequency in phiA at ss_cold from 14.2 to 16.6 MHz (schematic).
     - teff_drift at ss_cold and ss_hot
   * - F4
     - A mismatch sample at ss_cold failed the residue measurement's own 15 dB fall (14.7 dB), and CI runs mismatch at tt only.
     - medium
     - After the re-spin the residue mismatch samples run at ss_cold and ss_hot outside CI and are recorded, failures too.
     - doc/crossings.rst
   * - F9
     - MA, MB and MC matched in centroid only, with different ends, orientation counts and neighbours.
     - medium
     - Two mirrored rows with dummies at both ends, three source-left fingers for each device on the P side, output-end dummies in the schematic, and a dummy in XMRB's place on the N side.
     - LVS of the core; loop_gain_mismatch
   * - F10
     - The first-stage NMOS loads were not common-centroid.
     - medium
     - The loads of both sides and their reference XMNC share one centroid with end dummies.
     - LVS of the core; convert_mismatch
   * - F11
     - The halves were routed differently, with held-gate pairs 12% to 35% apart in wiring capacitance.
     - high
     - The P half is drawn and mirrored, with held-gate spines two pitches from the CMFB nodes. make layout prints the extracted capacitance of each net pair and fails beyond 5%.
     - make layout (pair table); doc/layout.rst
   * - F12
     - The sense and Miller capacitors had their bottom plates on the high-impedance nodes vctl and zp/zn.
     - medium
     - Their bottom plates face OUTP and OUTN, with the terminal order flipped in the schematic in the same commit.
     - LVS of the core; cmfb_recovery; phase margins
   * - F13
     - SNDR had 0.76 dB of margin and was set by noise.
     - medium
     - A first stage of twice gm1 with quieter loads and a larger Miller capacitor. The .noise contributions show that the next stage's own sampling switches and the second stage set most of the noise, so the stretch row stays missed with its best figure.
     - noise at every corner (stretch row); doc/notes/opamp_respin.rst
   * - G1
     - A larger Miller capacitor for noise undoes the nulling-resistor fix unless the resistor follows.
     - high
     - Cc, gm1, the loads and Rz were sized in one step, with Cc (Rz - 1/gm2) at 2.3 ns at tt, and every margin and tail was run on the final sizing.
     - loop and residue at every corner; doc/notes/opamp_respin.rst
   * - G2
     - A least-of-six Teff cannot be compared with a model built on the 0.4 V pair.
     - medium
     - The loop-gain rows take the least of six, and the model testbench compares the model with the 0.4 V pair (bench/residue_pair.sp).
     - model_agreement; loop_gain
   * - G3
     - Six cases as six transients would break the CPU budget.
     - high
     - One transient with one wake carries the nine amplifications. At tt on one machine, back to back, it took 73 CPU-seconds against 21 for the landed pair, 3.5 times. residue_check and the model's comparison keep the pair.
     - CPU table of .ci/run
   * - G4
     - A mirrored drawing hides a planted slip in one half, because its twin restores netgen's sum of parallel widths.
     - medium
     - The layout fault layout_load_gate_vb3 puts a load unit's gate on vb3, a net without a twin. The four MIM lines flipped in the schematic with the drawing.
     - layout_load_gate_vb3 (lvs); LVS of the core
   * - G5
     - The planned nulling resistor was not a kit width.
     - low
     - res_high_po at 1.41 um.
     - LVS and DRC of the core; the schematic's comment
   * - E3
     - In the 12.5 ns between the fall of phiA or phiB and the next sub-phase no second-stage device is on vX, and the Miller capacitors close a positive loop through the feedback network. On the schematic of the first re-spin attempt at tt, vX ran from -15.6 to -3.7 mV and vE reached 2.1 mV before phiR.
     - high
     - whiga_opdrv also resets vX in those gaps, from the delayed complements, so the reset starts only after the interstage switch has opened. The summing-node step 10 ns into phiC fell from 5.9% to 0.78% of the end-of-phiA error at tt.
     - loop (start_c_ratio) and residue at every corner
   * - E4
     - When XSBP opens at the end of phiB, MB's held drive moved by 13% (schematic of the second re-spin attempt at tt), which phiC corrects only by its own loop gain. |dvE| then fell less than the required 15 dB from phiB to phiC at tt and at the fast corners.
     - high
     - MB holds on a 10 x 10 um capacitor, four times MA's. Wider switches to keep the pole lowered Teff by 5 to 9 dB.
     - residue at every corner (the 15 dB fall is checked in every case)
   * - E5
     - With MB's larger hold capacitor the common-mode margin in phiB fell to 40.5 deg at the crossing ss_lowrc_cold.
     - medium
     - 200 fF on vctl lowers the common-mode loop gain: 53.3 deg at that crossing on the schematic.
     - loop at every corner; make crossings (doc/crossings.rst)

Review of the re-spun core and of the noise and slew plan
---------------------------------------------------------

The landed commit 79e30a1 was read with the noise testbench rerun with per-device contributions at ff_hot and tt, and with the residue and convert testbenches at ss_cold on mismatch seeds 1 and 5, all on copies. J2 and J5 came from a reading of the requirements and the plan's new sections. The cases below changed the testbenches, the op-amp or the plan, and none eased a requirement.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The noise testbench integrated a bottom plate of the next stage, not the charge that it holds. On the extracted core at ff_hot the bottom plates read 539.0 uV and the held charge 378.7 uV, and the next stage's switches were 41.9% of the first and 6.9% of the second, so the 45% stated for them rested on the wrong quantity.
     - high
     - The testbench integrates the summing node less the mean of both bottom plates, p less n, with the next stage's op-amp on its summing node. A sampling network of the same topology reads sqrt(2kT/0.6 pF) within 0.07% at every corner, and the held figure moves by at most 0.14% from 100 GHz to 1 THz. doc/notes/noise_held_charge.rst.
     - noise at every corner (project rows noise_known_answer and noise_bound, stretch row on noise); tests/test_noise.py
   * - H2
     - The referral counted only the first residue (S^2/4), and the model took the op-amp's noise from the bottom-plate figure (469.9 uV at tt against 317.9 uV held).
     - medium
     - Every residue is referred: white noise as S^2/3 over the eight residues, flicker as coherent within each op-amp's residues of one conversion, a factor of 0.55. The model takes the op-amp's share from the held figure less the kT/C in power.
     - tests/test_noise.py (a factor of 2, the S^2/4 slip, the flicker factor); tests/test_model_bench.py; sndr and model rows
   * - H3
     - At ss_cold phiA was slewed with MA cut off on I(XMPO) - I(MB) - I(MC), 10.4 uA on the extracted core and 2.5 uA in one mismatch sample. The worst step settled at 116.0 ns nominal and at up to 184.9 ns in the samples, after about 220 mV of overshoot.
     - high
     - PMOS output loads of 10 x IBIAS and a VB3 replica of two units: 68.2 ns nominal and at most 78.4 ns over ten samples at ss_cold, 27.0 uA of rising slew current, for about 0.16 mW. MA still touches cut-off at ss_cold (0.23 uA nominal, 0.025 uA in the worst sample); keeping it on needed 12 x IBIAS and about 1.18 mW. doc/notes/opamp_slew_ss_cold.rst.
     - slew at every corner and with ten samples at ss_cold (project rows slew_settle and slew_settle_mismatch); make slew-record; make convert-worst (doc/crossings.rst)
   * - H4
     - teff_drift at ss_cold read a real tail of 72 nV at the summing node, 1e-4 LSB.
     - low
     - None was needed for conversion. With the slew sizing the phiA error that phiB and phiC start from is smaller and the drift at ss_cold fell from 2.45 to 0.42 dB (CI run of 449b75f), and to 0.35 to 0.75 dB in ten mismatch samples there.
     - residue at every corner (project row teff_drift)
   * - J2
     - First-stage loads of four times the gate area, for their flicker, quadruple the capacitance of the ncm node. That sizing took the common-mode margin at ss_cold to 45.4 deg in the first re-spin attempt.
     - medium
     - The loads keep their gate area at 0.8/1.4 um and run at gm/ID 5, which halves their flicker and lowers their thermal noise. The common-mode margin is 54.8 deg at ss_cold and 49.1 deg at the crossing ss_lowrc_cold.
     - loop at every corner (cm_phase_margin); make crossings (doc/crossings.rst)
   * - J5
     - One bottom plate is not the held charge: CS and CF of a side have their own switches, and one plate adds the loop mode of its two switches, about 128 uV differential at ff_hot.
     - medium
     - The held quantity takes the mean of both plates, as in H1.
     - noise at every corner (project row noise_known_answer)
   * - E6
     - The power-down figure is read 2 to 3 us after power-down, while held charge still decays, and was given as if settled.
     - low
     - The pd testbench's comment, the datasheet and the README say so.
     - tests/test_datasheet.py
