# WHIGA

WHIGA is a 10-bit, 250 kS/s fully differential algorithmic ADC for SKY130 (1.8 V devices), made for the readout channel of a duty-cycled sensor chip. It converts within 2 us of leaving power-down. Two identical stages pass the residue back and forth, each with a 1.5-bit sub-converter and a residue amplifier whose second stage is three matched common-source devices held in turn on the sub-phases phiA, phiB and phiC. This iterative gain enhancement follows "Iterative Gain Enhancement in an Algorithmic ADC" (T. A. Monk, P. J. Hurst, S. H. Lewis, IEEE Transactions on Circuits and Systems I, 2016), section II, carried from 0.25 um CMOS to 1.8 V SKY130. Full scale is 1.2 Vpp differential around 0.9 V, with VREFP = 1.2 V and VREFN = 0.6 V.

```
 VINP/N -> inmux -> stage 1 --residue--> stage 2 --+
             ^      (mdac, opamp,        (mdac,     |
             +------  2 comparators)      opamp,    |
                    <----------residue---- 2 comp) -+
 bias (beta multiplier, start-up, PD) -> IBIAS to both op-amps, VCMI
 ladder (VREFP..VREFN taps) -> comparator references
 whiga_ctrl (SystemVerilog): phases of both stages, DAC selects, PD, code[9:0], valid
```

## Results

The transistor figures below are from ngspice at the corners of the specification (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 and 85 C). The op-amp core of each stage is drawn, and every testbench simulates its extracted netlist. The other blocks are transistor-level schematics with junction areas and estimated wire loads, so signoff writes "met on the schematic" for the rows of the converter's configuration. The SNDR, agreement and INL rows come from the real-number model, with parameters from block runs that the model testbench makes at the same corner. The logic rows come from the controller's testbench in Icarus around the model's stages, and the slack and violation rows from the stock OpenROAD flow. The table is build/signoff/whiga/spec/table.md of `signoff run signoff/whiga.toml` in the clean-clone CI run of commit 449b75f (2026-12-22), which ended SIGNOFF PASS with an empty pending list. `signoff run signoff/core.toml` ended SIGNOFF PASS in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 16 DC inputs, largest error after a two-point endpoint fit, typical corner | at most 2 | 0.4693 | LSB | tt | 0.4693 | 0.4693 | met on the schematic |
| 16 DC inputs, largest error after a two-point endpoint fit | at most 2 | 0.4711 | LSB | ff_hot | 0.466 | 0.4711 | met on the schematic |
| 16 DC inputs after a two-point endpoint fit, fixed-seed mismatch samples | at most 2 | 0.866 | LSB | tt sample 2 | 0.7292 | 0.866 | met on the schematic |
| effective loop gain of the residue amplifier with two iterations | at least 60 | 98.76 | dB | ff_hot | 98.76 | 108.1 | met on the schematic |
| effective loop gain with two iterations, fixed-seed mismatch samples | at least 60 | 105.3 | dB | tt sample 3 | 105.3 | 107 | met on the schematic |
| phase margin in the phiA feedback configuration | at least 55 | 86.113 | deg | ss_cold | 86.113 | 88.061 | met on the schematic |
| phase margin in the phiB feedback configuration | at least 55 | 69.374 | deg | ss_cold | 69.374 | 75.027 | met on the schematic |
| phase margin in the phiC feedback configuration | at least 55 | 79.742 | deg | ss_cold | 79.742 | 84.062 | met on the schematic |
| phase margin of the common-mode feedback loop during phi2 | at least 45 | 54.789 | deg | ss_cold | 54.789 | 59.699 | met on the schematic |
| bias reference within 5% of its final current after power-down release | at most 1 | 0.23856 | us | ss_hot | 0.17924 | 0.23856 | met on the schematic |
| code of a conversion started 2 us after power-down release, against the settled code of the same input | at most 2 | 1 | LSB | ss_cold | 0 | 1 | met on the schematic |
| analog supply current in power-down with the clock stopped | at most 200 | 60.122 | nA | ff_hot | 60.122 | 60.122 | met on the schematic |
| VDDA power at 250 kS/s over the 16 steady conversions | at most 2 | 1.035 | mW | tt | 1.035 | 1.035 | met on the schematic |
| SNDR, -1 dBFS sine near Nyquist, from the model | at least 57 | 59.6 | dB | ss_hot | 59.6 | 59.88 | met on the schematic |
| model against transistors, effective loop gain with two iterations | at most 3 | 1.67 | dB | ff_hot | 0.3101 | 1.67 | met on the schematic |
| INL from the model | at most 0.5 | 0.2778 | LSB | ff_hot | 0.2222 | 0.2778 | met on the schematic (stretch) |
| input-referred noise, an estimate from .noise | at most 250 | 244.2 | uV | ff_hot | 196.6 | 244.2 | met on the schematic (stretch) |
| failures of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack at the slow corner with a 5% derate | at least 0 | 1.542 | ns | tt | 1.542 | 1.542 | met |
| hold slack at the slow corner with a 5% derate | at least 0 | 0.6068 | ns | tt | 0.6068 | 0.6068 | met |
| setup slack at the fast corner with a 5% derate | at least 0 | 4.203 | ns | tt | 4.203 | 4.203 | met |
| hold slack at the fast corner with a 5% derate | at least 0 | 0.1103 | ns | tt | 0.1103 | 0.1103 | met |
| effective loop gain at the sample against 5 ns earlier, worst of the six cases | at most 1 | 0.416 | dB | ss_cold | 0.02819 | 0.416 | met on the schematic |
| known-answer sampling network against sqrt(2kT/0.6 pF), both sides, at the corner temperature | at most 2 | 0.06627 | % | tt | 0.06627 | 0.06627 | met on the schematic |
| held residue noise to 1 THz against 100 GHz | at most 1 | 0.134 | % | ff_hot | 0.07555 | 0.134 | met on the schematic |
| output common-mode error after 8 us of idle frames, from a CMFB node left 0.5 V low | at most 20 | 10.311 | mV | ff_hot | 10.311 | 10.311 | met on the schematic |
| effective loop gain against a run at ten times tighter tolerances | at most 0.5 | 0.004848 | dB | tt | 0.004195 | 0.004848 | met on the schematic |
| phiA settled to 1 mV after the opposite 0.5 V residue, worst of both signs | at most 125 | 68.21 | ns | ss_cold | 26.35 | 68.21 | met on the schematic |
| phiA settled to 1 mV after the opposite 0.5 V residue, fixed-seed mismatch samples | at most 125 | 78.41 | ns | ss_cold sample 9 | 59.42 | 78.41 | met on the schematic |

The power row's text is that of the locked limits. Its figure is the power delivered by VDDA, VREFP, VREFN and VCM together. At tt VDDA delivers 1.018 mW, VREFP 0.012 mW, VREFN -0.006 mW (it sinks current, and counts by magnitude) and VCM under 0.1 uW.

The power-down figure is the average from 2 to 3 us after the analog blocks power down from operation. Charge held in the blocks still decays through leakage in that window, so the settled current is lower.

The noise row is a stretch row and an estimate from .noise, because ngspice has no periodic noise analysis. The noise testbench holds the stage at the end of phiC, with the next stage's op-amp in its own phi1 on the next summing nodes, and integrates the charge that the next stage holds when its phi1e opens, over CS + CF: the summing node less the mean of both bottom plates, p less n (doc/measurements.rst, doc/notes/noise_held_charge.rst). Every residue adds this held noise again, divided by 2 for each stage it passes, so white noise refers to the input as S^2/3. Flicker from one op-amp is coherent within the residues it makes in one conversion, which gives it a factor of 0.55. The first sample adds its kT/C (117.5 uV at tt), which a known-answer sampling network in the same run gives within 0.07% of sqrt(2kT/0.6 pF). At ff_hot the held noise is 347.4 uV, 116.4 uV of it flicker, and the input-referred figure 244.2 uV. Of the held power there the first-stage loads give 24.0% (10.5% flicker), the input pair 21.6%, MA, MB and MC 25.5% (10.5, 7.5 and 7.4%), the PMOS output loads 12.0%, the nulling resistors 7.0% and the next stage's top-plate switch on each side 2.9%, from the per-device listing of the same CI run. An earlier bench integrated a bottom plate instead, which carries switch noise that is never held (doc/notes/noise_held_charge.rst).

The model's SNDR is 59.60 dB at ss_hot and 59.88 dB at ss_cold (59.17 to 59.65 dB at the other corners), for a -1 dBFS sine of 4096 samples at 124.45 kHz. It is set by noise: with both noise sources off the tt parameters give 61.0 dB, the figure of an ideal 10-bit quantiser, and the op-amp noise that the model takes from the noise testbench's held figure less the kT/C (248.8 to 322.8 uV at the next stage's capacitors) is the largest part. The INL from a ramp of 18576 conversions is 0.22 to 0.28 LSB, the scatter of an 18-hit histogram under that noise. The model's Teff is within 1.67 dB of the 0.4 V pair's on the transistors at every corner (0.53 dB at tt, 0.31 dB at ss_cold, 0.89 dB at ss_hot, 1.67 dB at ff_hot, 1.01 dB at ff_cold; doc/notes/model_agreement.rst). The planted fault mdac_cf_one_size_off, both feedback capacitors drawn 1 um narrow, gives a stage gain of 2.088 in the model testbench and an SNDR of 38.7 dB at both slow corners.

The controller's testbench runs in Icarus around the model's stage modules with noise off, with ideal thresholds and then with each comparator 100 mV off in both signs, and every code equals the ideal converter's (doc/controller.rst). Under the fault controller_phi1e_with_phi1 it counts 2704 failures. The stock OpenROAD flow places and routes whiga_ctrl at 40 MHz with zero routing violations, 1.542 ns setup and 0.607 ns hold slack at the slow corner and 4.203 ns setup and 0.110 ns hold slack at the fast corner, with a 5% derate (doc/flow.rst).

![Codes of the 16 DC inputs and the wake conversion at tt, with the error after the endpoint fit and the code less an ideal quantiser's](doc/plots/convert_tt.png)

The plot is generated by `PYTHONPATH=. python3 tools/plot_convert.py RUN_FOLDER doc/plots/convert_tt.png TITLE` from the convert run at tt of the clean-clone CI run of 6cfa636, whose table equals the one above, and `make datasheet` redraws it from the last run. The error after the endpoint fit is quantisation, not the circuit. The 16 codes at tt equal those of an ideal rounding quantiser for the same inputs, except at the two ends: -0.570 V (25.6 LSB from the bottom) gave 25 instead of 26, and +0.570 V (998.4) gave 999 instead of 998. A line through those two quantised end codes is steeper than the transfer, which draws the sawtooth of up to 0.47 LSB. `make dnl` probes the transistors a quarter LSB apart at the stages' decision points against the model (doc/dnl.rst).

## Drawn core

The op-amp core of a stage (whiga_opamp with its interstage switches and their dummies, the hold, CMFB and Miller capacitors and the nulling resistors) is drawn by layout/whiga_opamp.py as a mirror-symmetric pair. The script describes the P half of every row and mirrors it about one vertical axis with the P-to-N net map, and every device size comes from one table at its top (doc/layout.rst). MA, MB and MC of each side sit in one row with dummies at both ends and equal orientation counts, the first-stage loads and their reference share one centroid, and the input pair is cross-coupled. Its local phase and power-down drivers are the leaf whiga_opdrv, which stays a schematic. `make layout` writes build/gds/whiga_opamp.gds, runs DRC and LVS through signoff, draws doc/plots/whiga_opamp_layout.png and prints the extracted capacitance of each P and N net pair (gap/gan, gbp/gbn, gcp/gcn, xp/xn, OUTP/OUTN, zp/zn), failing when a pair differs by more than 5%. In the CI run of 449b75f the core has zero DRC errors and netgen reports that the circuits match uniquely. `make layout` at that commit gives an area of 7985 um^2 (7142 um^2 before the resize below, 13028 um^2 for the first drawing), 717.3 fF of wiring capacitance and every pair within 1.39%.

![Layout of the op-amp core](doc/plots/whiga_opamp_layout.png)

The testbenches take signoff's extraction with the parallel fingers of each device merged into one instance (tools/merge_fingers.py, doc/notes/extracted_netlist_merge.rst), which `make build` and `make extracted` write to build/extracted/whiga_opamp_merged.spice. Merging kept every figure at tt and cut the convert testbench's CPU time by about a quarter.

The op-amp was re-spun before this drawing (doc/notes/opamp_respin.rst) and then resized for the slow corner's slew and for noise (doc/notes/opamp_slew_ss_cold.rst, doc/notes/noise_held_charge.rst, doc/design_review.rst). The first stage runs at a tail of 38 uA at tt (gm1 289 uS) with loads of 0.8/1.4 um at gm/ID 5, the Miller capacitors are 0.69 pF with a res_high_po nulling resistor of 6.0 kOhm, MB holds on a 200 fF capacitor, 200 fF on vctl lowers the common-mode loop gain, and whiga_opdrv also resets vX in the 12.5 ns gaps between sub-phases. The PMOS output loads carry 10 x IBIAS. When MA is cut off in a large step, the rising output then slews on 27 uA at ss_cold instead of 10 uA. The VB3 replica runs at 10 uA in two units, one in each drawn half.

The table compares the core of commit 79e30a1 with the resized one. For the earlier core, Teff, the margins and their spread and drift come from the CI run of e8a9b21, which simulated the same core, and the held noise and the worst step from the present testbenches run on that core. For the resized core they come from the CI run of 449b75f, and the slew currents from `make slew-record` on the same tree. Teff is the least of the six cases of the residue testbench, the spread the largest less the least, and the drift the largest change of Teff 5 ns before the sample. The worst step is that of the slew testbench (a 0.5 V residue after the opposite one), with phiA settled to 1 mV and the least rising slew current I(XMPO) - I(MB) - I(MC).

| corner | Teff (dB) | spread (dB) | drift (dB) | phase margin A / B / C (deg) | CM margin (deg) | held noise (uV) | input-referred noise (uV) | phiA settled (ns) | overshoot (mV) | least slew current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 114.7 / 106.1 | 0.58 / 0.12 | 0.09 / 0.09 | 77.2 / 71.3 / 81.3 -> 87.7 / 73.2 / 82.2 | 58.1 / 58.5 | 336.7 / 307.9 | 241.4 / 221.2 | 71.1 / 26.4 | 163.3 / 0.6 | 19.9 / 44.0 |
| ss_cold | 118.5 / 108.1 | 2.50 / 1.09 | 2.45 / 0.42 | 74.8 / 67.3 / 78.8 -> 86.1 / 69.4 / 79.7 | 53.7 / 54.8 | 297.8 / 269.5 | 216.6 / 196.6 | 116.0 / 68.2 | 227.1 / 38.5 | 10.4 / 27.0 |
| ss_hot | 114.9 / 105.6 | 0.56 / 0.64 | 0.61 / 0.12 | 77.9 / 70.6 / 81.8 -> 88.0 / 72.5 / 82.6 | 56.2 / 56.8 | 338.9 / 308.1 | 248.0 / 227.1 | 84.3 / 45.7 | 138.7 / 0.0 | 19.5 / 41.8 |
| ff_hot | 105.8 / 98.8 | 0.28 / 0.35 | 0.10 / 0.03 | 78.5 / 72.9 / 83.1 -> 88.1 / 75.0 / 84.1 | 59.2 / 59.7 | 375.1 / 347.4 | 263.5 / 244.2 | 42.6 / 29.8 | 95.5 / 0.0 | 34.5 / 68.3 |
| ff_cold | 111.3 / 104.2 | 1.04 / 0.78 | 0.05 / 0.03 | 75.7 / 70.8 / 80.5 -> 86.8 / 72.9 / 81.5 | 58.2 / 59.0 | 325.0 / 298.4 | 228.6 / 209.3 | 59.6 / 36.0 | 193.2 / 26.5 | 18.4 / 43.6 |

Each cell gives the earlier core, then the resized one. Teff falls by 7.0 to 10.4 dB and stays at least 38 dB above its row. The loop gain of phiB and phiC is about 1.5 dB lower with the larger output loads' conductance, and the rest of the fall was not traced. teff_drift is met at every corner. Power at tt rose from 0.873 to 1.035 mW. Over the ten mismatch samples at ss_cold the worst step settles in 59.4 to 78.4 ns, against 108.1 to 184.9 ns before. MA still falls to 0.23 uA there in the nominal run and to 0.025 uA in the worst sample, against about 50 uA standing. Keeping it on needs output loads of 12 x IBIAS and about 1.18 mW, more than the 1.1 mW allowed for this change. The amplification that follows a residue of the other sign is the worst one, because the next stage's capacitors still carry the previous residue (doc/notes/residue_phia_overshoot.rst).

## CI time

The clean-clone .ci/run of 449b75f took 1558 s on this project's 8-core machine, and 10388 CPU-seconds (user and system time of the whole run). The .ci/run of 79e30a1, run just before it on the same machine from a clean clone, took 1586 s and 10506 CPU-seconds, so the change costs 0.99 times the earlier CPU. The two signoff configurations run side by side. The simulation runs, from the cpu_s figure that each testbench prints (the CPU table that .ci/run prints):

| testbench | runs, 79e30a1 | CPU-s, 79e30a1 | runs, 449b75f | CPU-s, 449b75f |
|---|---|---|---|---|
| convert | 8 | 4202 | 8 | 4135 |
| residue (six cases) | 15 | 2968 | 15 | 2704 |
| residue (six cases, drawn core's configuration) | 5 | 1161 | 5 | 1225 |
| residue_check (0.4 V pair) | 2 | 444 | 2 | 455 |
| model (decks and model runs of 5 corners) | 25 | 512 | 25 | 550 |
| flow | 1 | 270 | 1 | 247 |
| noise | 5 | 176 | 5 | 248 |
| loop | 5 | 199 | 5 | 170 |
| slew (worst step, 5 corners and 10 samples at ss_cold) | 0 | 0 | 15 | 95 |
| cmfb | 1 | 61 | 1 | 48 |
| pd | 1 | 16 | 1 | 16 |
| startup | 5 | 14 | 5 | 10 |
| logic | 1 | 2 | 1 | 2 |
| model under the fault mdac_cf_one_size_off | 10 | 249 | 10 | 222 |
| cmfb under the fault opamp_cmfb_sign | 1 | 58 | 1 | 59 |
| logic under the fault controller_phi1e_with_phi1 | 1 | 2 | 1 | 2 |
| all | 86 | 10334 | 101 | 10189 |

The slew testbench's fifteen runs are 0.9% of the simulation CPU. The noise testbench takes about 15 CPU-seconds more a run for the next stage's op-amp in its transient, and the model's block runs carry the same circuit. Run cost differs up to seven times between machines, so changes are compared back to back on one machine. The layout fault's LVS runs no simulation and is not in the table. doc/notes/residue_tolerances.rst, doc/notes/loop_cpu_time.rst, doc/notes/convert_cpu_time.rst and doc/notes/flow_cpu_time.rst record what was tried.

## Crossings

`make crossings` runs convert, residue and loop at five corners that the specification's ranges allow beyond the signed-off five (ss with low passives at -40 C and 1.62 V, ff at 85 C and 1.62 V, ff with high passives at -40 C and 1.98 V, sf and fs at 27 C and 1.8 V). It runs outside CI, and doc/crossings.rst holds every figure with its commit. On the resized, extracted core every crossing holds every row, teff_drift included. The smallest margin is the common-mode phase margin at ss with low passives, 49.1 deg against 45 deg (48.2 deg before the resize). The residue testbench's ten mismatch samples at ss_cold, also outside CI, all pass its measurement with a drift of 0.35 to 0.75 dB, and the converter's largest residue steps at ss_cold (`make convert-worst`) give codes within 0.53 LSB after the endpoint fit in the nominal run and three mismatch samples.

## Model

The real-number model (model/, doc/model.rst) runs the controller's RTL with two stage models in Verilator, on a ramp of 18576 conversions and a coherent -1 dBFS sine of 4096 samples near Nyquist. Its residue follows equations (1) and (7) to (11) of the paper above (section II), with settling at each sub-phase's unity-gain frequency and the deficits that phiB and phiC start from. The model testbench (`python3 -m whiga.model_bench`, bench model of signoff/whiga.toml) takes every parameter from block runs at the same corner: loop gains, unity-gain frequencies, second-stage gate drives and the held noise from the loop circuit, comparator thresholds against the ladder, and the sampling and feedback capacitance. It then runs the residue testbench's 0.4 V pair (bench/residue_pair.sp) only to compare, because its parameters come from the loop circuit at that amplitude. `make model` runs it at tt, ss_cold and ss_hot and draws the model's INL and DNL and the sine's spectrum with ss_hot parameters. `make model-check` runs the model on ideal parameters (SNDR 61.01 dB against 60.96 dB for an ideal 10-bit quantiser, INL and DNL 0.000 LSB).

The equations were checked against the landed loop and residue figures before the model was written (doc/notes/model_dry_check.rst). From the sub-phase loop gains alone they gave Teff 31 to 46 dB above the residue testbench's, because the steps at the starts of phiB and phiC leave the later sub-phases a deficit of about 1% and 0.1% of the output, not 1/(1 + T).

## Controller flow

`make flow` runs flow/run.sh, which takes whiga_ctrl through the stock OpenROAD-flow-scripts on sky130hd at 40 MHz, with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty together and a 5% derate, and prints the violations and the slack at each corner from the flow's own reports. The controller is 672 cells on a 116 um square die (doc/flow.rst).

![whiga_ctrl routed by the stock OpenROAD flow](doc/plots/whiga_ctrl_layout.png)

## Datasheet

`make datasheet` writes doc/datasheet.md, with its plots, from the last `signoff run signoff/whiga.toml` in build/signoff/whiga. The committed datasheet comes from the clean-clone CI run of 6cfa636 (SIGNOFF PASS on both configurations), whose table equals the one in Results.

## Status

signoff/pending is empty: every row of the specification and every project row is met, the stretch rows included. In the worst residue step at ss_cold MA still touches cut-off for a moment (doc/notes/opamp_slew_ss_cold.rst); that is a design figure, not a row, and phiA settles well within its row. Design failures met on the way, with their causes and fixes, are in doc/notes/, and the design review in doc/design_review.rst.

## Set-up and use

On a fresh machine of this project's kind, from the repository's root:

```
bash tools/setup.sh && make typ
make test
```

The first installs the Debian and Python packages, builds the controller for co-simulation and the model's harness, draws and extracts the op-amp core and runs the whole converter on transistors at the typical corner (`make typ`, about 8 CPU-minutes: 486 CPU-seconds at tt in the CI run named above, with eight runs side by side). The second runs the pytest cases and `signoff run` on every configuration in signoff/. `make corners` runs every bench at every corner with its mismatch samples, `make layout` draws the core and runs its DRC and LVS, `make crossings` runs the crossings, `make slew-record` records the second stage's currents in the worst residue step on the extracted core and `make convert-worst` runs the converter on each op-amp's largest residue steps at ss_cold with three mismatch samples (both outside CI, doc/measurements.rst and doc/crossings.rst), `make model` runs the model testbench at tt and the slow corners with its plots, `make model-check` runs the model on ideal parameters, `make dnl` runs the fine DC probe against the model (outside CI, doc/dnl.rst), `make flow` runs the controller's flow, and `make sizing` rebuilds the gm/ID tables and prints the op-amp's device sizes. `make datasheet` writes doc/datasheet.md and its plots from the last `signoff run signoff/whiga.toml` in build/signoff/whiga, and fails if there is none.

## Tools

| tool | use |
|---|---|
| ngspice 45 (with XSPICE d_cosim) | every bench, on the kit's models |
| Icarus Verilog | the controller, inside ngspice and in its own testbench |
| Verilator 5 | the real-number model's harness |
| OpenROAD-flow-scripts with OpenROAD and Yosys (read_slang) | the controller's place and route |
| Python 3 with numpy and pytest | sizing, measurement code, tests |
| gdstk | the op-amp core's layout script |
| Magic, Netgen, KLayout | DRC, extraction and LVS of the core, run by signoff |
| signoff | the project's sign-off |

`signoff` judges what the project builds against the specification's limits, in signoff/whiga.toml with the locked signoff/whiga.limits.toml and in signoff/core.toml with the locked signoff/core.limits.toml. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. SIGNOFF FAIL and SIGNOFF ERROR are failures.

Every package that the specification names was served.

## Repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: whiga_opamp, whiga_opdrv, whiga_mdac, whiga_comparator, whiga_ladder, whiga_bias, whiga_inmux, and the levels above, whiga_stage and whiga_adc |
| layout/ | the op-amp core's gdstk script |
| rtl/ | whiga_ctrl, the conversion controller |
| model/ | the real-number SystemVerilog model and its Verilator harness |
| bench/ | ngspice testbenches, the co-simulation wrapper of the controller |
| sizing/ | gm/ID tables and op-amp sizing |
| whiga/ | measurement code used by the benches |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| signoff/ | the sign-off configurations (converter and drawn core), the locked limits and the pending list |
| crossings/ | the crossing corners, outside CI |
| slew/ | the record of the second stage's currents in the worst residue step, outside CI |
| convert_worst/ | the converter on each op-amp's largest residue steps at ss_cold, outside CI |
| dnl/ | the fine DC probe's configuration, outside CI |
| flow/ | the OpenROAD flow script of whiga_ctrl, its settings and constraints |
| tools/ | set-up, plots, the datasheet generator, the CPU table, the finger merge of the extracted core |
| doc/ | datasheet (generated), design review, crossings, the drawn core, design notes, plots |
