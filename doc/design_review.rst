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
