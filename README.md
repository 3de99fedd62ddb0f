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

The transistor figures below are from ngspice at the corners of the specification (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 and 85 C). The op-amp core of each stage is drawn, and every testbench simulates its extracted netlist. The other blocks are transistor-level schematics with junction areas and estimated wire loads, so signoff writes "met on the schematic" for the rows of the converter's configuration. The SNDR, agreement and INL rows come from the real-number model, with parameters from block runs that the model testbench makes at the same corner. The logic rows come from the controller's testbench in Icarus around the model's stages, and the slack and violation rows from the stock OpenROAD flow. The table is build/signoff/whiga/spec/table.md of `signoff run signoff/whiga.toml` in the clean-clone CI run of commit e8a9b21 (2026-12-21), which ended SIGNOFF OPEN. The one open item is the project row teff_drift at ss_cold, on the pending list after three recorded attempts (doc/notes/opamp_respin.rst). `signoff run signoff/core.toml` ended SIGNOFF PASS in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 16 DC inputs, largest error after a two-point endpoint fit, typical corner | at most 2 | 0.4697 | LSB | tt | 0.4697 | 0.4697 | met on the schematic |
| 16 DC inputs, largest error after a two-point endpoint fit | at most 2 | 0.4697 | LSB | tt | 0.4653 | 0.4697 | met on the schematic |
| 16 DC inputs after a two-point endpoint fit, fixed-seed mismatch samples | at most 2 | 0.8709 | LSB | tt sample 3 | 0.8077 | 0.8709 | met on the schematic |
| effective loop gain of the residue amplifier with two iterations | at least 60 | 105.8 | dB | ff_hot | 105.8 | 118.5 | met on the schematic |
| effective loop gain with two iterations, fixed-seed mismatch samples | at least 60 | 112.1 | dB | tt sample 9 | 112.1 | 120.9 | met on the schematic |
| phase margin in the phiA feedback configuration | at least 55 | 74.826 | deg | ss_cold | 74.826 | 78.51 | met on the schematic |
| phase margin in the phiB feedback configuration | at least 55 | 67.311 | deg | ss_cold | 67.311 | 72.939 | met on the schematic |
| phase margin in the phiC feedback configuration | at least 55 | 78.833 | deg | ss_cold | 78.833 | 83.057 | met on the schematic |
| phase margin of the common-mode feedback loop during phi2 | at least 45 | 53.708 | deg | ss_cold | 53.708 | 59.221 | met on the schematic |
| bias reference within 5% of its final current after power-down release | at most 1 | 0.23856 | us | ss_hot | 0.17924 | 0.23856 | met on the schematic |
| code of a conversion started 2 us after power-down release, against the settled code of the same input | at most 2 | 1 | LSB | ss_hot | 0 | 1 | met on the schematic |
| analog supply current in power-down with the clock stopped | at most 200 | 57.812 | nA | ff_hot | 57.812 | 57.812 | met on the schematic |
| VDDA power at 250 kS/s over the 16 steady conversions | at most 2 | 0.8732 | mW | tt | 0.8732 | 0.8732 | met on the schematic |
| SNDR, -1 dBFS sine near Nyquist, from the model | at least 57 | 58.35 | dB | ss_hot | 58.35 | 58.92 | met on the schematic |
| model against transistors, effective loop gain with two iterations | at most 3 | 1.33 | dB | ff_hot | 0.05389 | 1.33 | met on the schematic |
| INL from the model | at most 0.5 | 0.3587 | LSB | ss_hot | 0.2776 | 0.3587 | met on the schematic (stretch) |
| input-referred noise, an estimate from .noise | at most 250 | 298.46 | uV | ff_hot | 236.73 | 298.46 | missed on the schematic (stretch) |
| failures of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack at the slow corner with a 5% derate | at least 0 | 1.542 | ns | tt | 1.542 | 1.542 | met |
| hold slack at the slow corner with a 5% derate | at least 0 | 0.6068 | ns | tt | 0.6068 | 0.6068 | met |
| setup slack at the fast corner with a 5% derate | at least 0 | 4.203 | ns | tt | 4.203 | 4.203 | met |
| hold slack at the fast corner with a 5% derate | at least 0 | 0.1103 | ns | tt | 0.1103 | 0.1103 | met |
| effective loop gain at the sample against 5 ns earlier, worst of the six cases | at most 1 | 2.447 | dB | ss_cold | 0.05018 | 2.447 | missed on the schematic |
| output common-mode error after 8 us of idle frames, from a CMFB node left 0.5 V low | at most 20 | 8.6782 | mV | ff_hot | 8.6782 | 8.6782 | met on the schematic |
| effective loop gain against a run at ten times tighter tolerances | at most 0.5 | 0.01815 | dB | tt | 0.001456 | 0.01815 | met on the schematic |

The power row's text is that of the locked limits. Its figure is the power delivered by VDDA, VREFP, VREFN and VCM together. At tt VDDA delivers 0.855 mW, VREFP 0.012 mW, VREFN -0.006 mW (it sinks current, and counts by magnitude) and VCM under 0.1 uW.

The noise row is a stretch row and an estimate from .noise, because ngspice has no periodic noise analysis. It is referred from the next stage's sampling capacitors, where a .noise run at ff_hot with its contributions listed per device (on an earlier sizing of the re-spin, doc/notes/opamp_respin.rst) puts about 45% of the noise power in that stage's own sampling switches and about 27% in the second stage of the op-amp (MA, MB and MC of both sides and the PMOS output loads). The stage's own kT/C is 117 uV at tt. doc/notes/opamp_respin.rst records the attempts on it.

The model's SNDR is 58.35 dB at ss_hot and 58.92 dB at ss_cold (58.01 to 58.81 dB at the other corners), for a -1 dBFS sine of 4096 samples at 124.45 kHz. It is set by noise: with both noise sources off the tt parameters give 61.0 dB, the figure of an ideal 10-bit quantiser, and the op-amp noise that the model takes from the noise testbench (413 to 524 uV at the next stage's capacitors) is the largest part. The INL from a ramp of 18576 conversions is 0.28 to 0.36 LSB, the scatter of an 18-hit histogram under that noise. The model's Teff is within 1.33 dB of the 0.4 V pair's on the transistors at every corner (0.05 dB at tt, 0.86 dB at ss_cold, 1.23 dB at ss_hot, 1.33 dB at ff_hot, 0.70 dB at ff_cold; doc/notes/model_agreement.rst). The planted fault mdac_cf_one_size_off, both feedback capacitors drawn 1 um narrow, gives a stage gain of 2.088 in the model testbench and an SNDR of 38.7 dB at both slow corners.

The controller's testbench runs in Icarus around the model's stage modules with noise off, with ideal thresholds and then with each comparator 100 mV off in both signs, and every code equals the ideal converter's (doc/controller.rst). Under the fault controller_phi1e_with_phi1 it counts 2704 failures. The stock OpenROAD flow places and routes whiga_ctrl at 40 MHz with zero routing violations, 1.542 ns setup and 0.607 ns hold slack at the slow corner and 4.203 ns setup and 0.110 ns hold slack at the fast corner, with a 5% derate (doc/flow.rst).

![Codes of the 16 DC inputs and the wake conversion at tt, with the error after the endpoint fit and the code less an ideal quantiser's](doc/plots/convert_tt.png)

The plot is generated by `PYTHONPATH=. python3 tools/plot_convert.py RUN_FOLDER doc/plots/convert_tt.png TITLE` from the convert run at tt of the same CI run, and `make datasheet` redraws it from the last run. The error after the endpoint fit is quantisation, not the circuit. The 16 codes at tt equal those of an ideal rounding quantiser for the same inputs, except at the two ends: -0.570 V (25.6 LSB from the bottom) gave 25 instead of 26, and +0.570 V (998.4) gave 999 instead of 998. A line through those two quantised end codes is steeper than the transfer, which draws the sawtooth of up to 0.47 LSB. `make dnl` probes the transistors a quarter LSB apart at the stages' decision points against the model (doc/dnl.rst).

## Drawn core

The op-amp core of a stage (whiga_opamp with its interstage switches and their dummies, the hold, CMFB and Miller capacitors and the nulling resistors) is drawn by layout/whiga_opamp.py as a mirror-symmetric pair. The script describes the P half of every row and mirrors it about one vertical axis with the P-to-N net map, and every device size comes from one table at its top (doc/layout.rst). MA, MB and MC of each side sit in one row with dummies at both ends and equal orientation counts, the first-stage loads and their reference share one centroid, and the input pair is cross-coupled. Its local phase and power-down drivers are the leaf whiga_opdrv, which stays a schematic. `make layout` writes build/gds/whiga_opamp.gds, runs DRC and LVS through signoff, draws doc/plots/whiga_opamp_layout.png and prints the extracted capacitance of each P and N net pair (gap/gan, gbp/gbn, gcp/gcn, xp/xn, OUTP/OUTN, zp/zn), failing when a pair differs by more than 5%. In the CI run of e8a9b21 the core has zero DRC errors and netgen reports that the circuits match uniquely. `make layout` at that commit gives an area of 7142 um^2 (13028 um^2 for the first drawing), 685.6 fF of wiring capacitance and every pair within 0.93%.

![Layout of the op-amp core](doc/plots/whiga_opamp_layout.png)

The testbenches take signoff's extraction with the parallel fingers of each device merged into one instance (tools/merge_fingers.py, doc/notes/extracted_netlist_merge.rst), which `make build` and `make extracted` write to build/extracted/whiga_opamp_merged.spice. Merging kept every figure at tt and cut the convert testbench's CPU time by about a quarter.

The op-amp was re-spun before this drawing (doc/notes/opamp_respin.rst, doc/design_review.rst). The first stage runs at twice the current (tail 38 uA at tt, gm1 289 uS) with its loads at gm/ID 7, the Miller capacitors are 0.69 pF with a res_high_po nulling resistor of 6.0 kOhm in place of the triode device, MB holds on a 200 fF capacitor, 200 fF on vctl lowers the common-mode loop gain, and whiga_opdrv also resets vX in the 12.5 ns gaps between sub-phases. The table compares the landed core (first drawing, extracted, with the six-case residue testbench at 6a81cc9 and the margins of the CI run of 92c0c64) with the re-spun core (extracted, CI run of e8a9b21). Teff is the least of the six cases, the spread the largest less the least, and the drift the largest change of Teff 5 ns before the sample.

| corner | Teff (dB) | spread (dB) | drift (dB) | T1 (dB) | TA (dB) | phase margin A / B / C (deg) | CM margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | 113.7 / 114.7 | 1.23 / 0.58 | 0.05 / 0.09 | 90.4 / 86.2 | 56.63 / 54.85 | 80.8 / 81.6 / 86.2 -> 77.2 / 71.3 / 81.3 | 67.5 / 58.1 |
| ss_cold | 128.1 / 118.5 | 10.46 / 2.50 | 12.71 / 2.45 | 96.2 / 88.9 | 58.25 / 56.82 | 89.7 / 89.4 / 95.0 -> 74.8 / 67.3 / 78.8 | 71.6 / 53.7 |
| ss_hot | 116.3 / 114.9 | 5.62 / 0.56 | 25.43 / 0.61 | 83.3 / 86.1 | 55.66 / 54.02 | 96.9 / 96.7 / 103.1 -> 77.9 / 70.6 / 81.8 | 69.4 / 56.2 |
| ff_hot | 106.4 / 105.8 | 0.46 / 0.28 | 0.01 / 0.10 | 86.5 / 82.1 | 54.50 / 52.12 | 79.5 / 80.7 / 85.4 -> 78.5 / 72.9 / 83.1 | 65.2 / 59.2 |
| ff_cold | 110.5 / 111.3 | 1.14 / 1.04 | 0.06 / 0.05 | 88.4 / 85.1 | 57.38 / 55.36 | 70.3 / 72.0 / 76.3 -> 75.7 / 70.8 / 80.5 | 55.9 / 58.2 |

Each cell gives the landed core, then the re-spun one. The project row teff_drift (at most 1 dB) is met at four corners and stays pending at ss_cold, where the 0.3 V cases drift by 2.45 dB. Input-referred noise went from 256.2 to 322.5 uV to 236.7 to 298.5 uV (ff_hot the worst both times), and power at tt from 0.783 to 0.873 mW. The held gates' wiring to vX and the outputs lowers T1 on the extracted core by about 10 dB against the schematic; without it Teff rises past 130 dB and the drift grows (doc/notes/opamp_respin.rst).

The amplification that follows a residue of the other sign overshoots more, because the next stage's capacitors still carry the previous residue (doc/notes/residue_phia_overshoot.rst). On the re-spun core phiA settles to 1 mV within 115.3 ns at ss_cold and 84.7 ns at ss_hot, which leaves 72 ns of phiA's 187.5 ns at the slowest corner. Among the residue testbench's mismatch samples at ss_cold, run outside CI, one did not settle phiA and failed the measurement (doc/crossings.rst).

## CI time

The clean-clone .ci/run of e8a9b21 took 1075 s on an 8-core machine (the two signoff configurations run side by side, and the converter's spec runs took 928 s, its faults 61 s). Its simulation runs, from the cpu_s figure that each testbench prints:

| testbench | runs | CPU-seconds |
|---|---|---|
| convert | 8 | 2145 |
| residue (six cases) | 15 | 1567 |
| residue (six cases, drawn core's configuration) | 5 | 602 |
| residue_check (0.4 V pair) | 2 | 220 |
| model (decks and model runs of 5 corners) | 25 | 294 |
| flow | 1 | 472 |
| loop | 5 | 123 |
| noise | 5 | 85 |
| cmfb | 1 | 20 |
| pd | 1 | 6 |
| startup | 5 | 9 |
| logic | 1 | 4 |
| model under the fault mdac_cf_one_size_off | 10 | 110 |
| cmfb under the fault opamp_cmfb_sign | 1 | 17 |
| logic under the fault controller_phi1e_with_phi1 | 1 | 6 |
| all | 86 | 5680 (94.7 CPU-minutes) |

Run cost differs up to seven times between machines, so changes are compared back to back on one machine. The residue testbench's nine amplifications in one transient took 73 CPU-seconds at tt against 21 for the landed 0.4 V pair, 3.5 times, on the landed core. The convert testbench at tt took 211 CPU-seconds on the re-spun core against 192 on the landed one, 1.10 times, the two run side by side on one machine. The layout fault's LVS runs no simulation and is not in the table. doc/notes/residue_tolerances.rst, doc/notes/loop_cpu_time.rst, doc/notes/convert_cpu_time.rst and doc/notes/flow_cpu_time.rst record what was tried.

## Crossings

`make crossings` runs convert, residue and loop at five corners that the specification's ranges allow beyond the signed-off five (ss with low passives at -40 C and 1.62 V, ff at 85 C and 1.62 V, ff with high passives at -40 C and 1.98 V, sf and fs at 27 C and 1.8 V). It runs outside CI, and doc/crossings.rst holds every figure with its commit. On the re-spun, extracted core every crossing holds every row, teff_drift included. The smallest margin is the common-mode phase margin at ss with low passives, 48.2 deg against 45 deg (46.4 deg before the re-spin).

## Model

The real-number model (model/, doc/model.rst) runs the controller's RTL with two stage models in Verilator, on a ramp of 18576 conversions and a coherent -1 dBFS sine of 4096 samples near Nyquist. Its residue follows equations (1) and (7) to (11) of the paper above (section II), with settling at each sub-phase's unity-gain frequency and the deficits that phiB and phiC start from. The model testbench (`python3 -m whiga.model_bench`, bench model of signoff/whiga.toml) takes every parameter from block runs at the same corner: loop gains, unity-gain frequencies, second-stage gate drives and sampled noise from the loop circuit, comparator thresholds against the ladder, and the sampling and feedback capacitance. It then runs the residue testbench's 0.4 V pair (bench/residue_pair.sp) only to compare, because its parameters come from the loop circuit at that amplitude. `make model` runs it at tt, ss_cold and ss_hot and draws the model's INL and DNL and the sine's spectrum with ss_hot parameters. `make model-check` runs the model on ideal parameters (SNDR 61.01 dB against 60.96 dB for an ideal 10-bit quantiser, INL and DNL 0.000 LSB).

The equations were checked against the landed loop and residue figures before the model was written (doc/notes/model_dry_check.rst). From the sub-phase loop gains alone they gave Teff 31 to 46 dB above the residue testbench's, because the steps at the starts of phiB and phiC leave the later sub-phases a deficit of about 1% and 0.1% of the output, not 1/(1 + T).

## Controller flow

`make flow` runs flow/run.sh, which takes whiga_ctrl through the stock OpenROAD-flow-scripts on sky130hd at 40 MHz, with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty together and a 5% derate, and prints the violations and the slack at each corner from the flow's own reports. The controller is 672 cells on a 116 um square die (doc/flow.rst).

![whiga_ctrl routed by the stock OpenROAD flow](doc/plots/whiga_ctrl_layout.png)

## Datasheet

`make datasheet` writes doc/datasheet.md, with its plots, from the last `signoff run signoff/whiga.toml` in build/signoff/whiga. The committed datasheet comes from the CI run named above.

## Status

signoff/pending holds one row: the project row teff_drift at ss_cold, missed after three recorded attempts, with its best figure. The stretch row on noise is missed at tt, ss_hot and ff_hot and printed. Design failures met on the way, with their causes and fixes, are in doc/notes/, and the design review in doc/design_review.rst.

## Set-up and use

On a fresh machine of this project's kind, from the repository's root:

```
bash tools/setup.sh && make typ
make test
```

The first installs the Debian and Python packages, builds the controller for co-simulation and the model's harness, draws and extracts the op-amp core and runs the whole converter on transistors at the typical corner (`make typ`, about 5 CPU-minutes: 257 CPU-seconds at tt in the CI run named above, with eight runs side by side). The second runs the pytest cases and `signoff run` on every configuration in signoff/. `make corners` runs every bench at every corner with its mismatch samples, `make layout` draws the core and runs its DRC and LVS, `make crossings` runs the crossings, `make model` runs the model testbench at tt and the slow corners with its plots, `make model-check` runs the model on ideal parameters, `make dnl` runs the fine DC probe against the model (outside CI, doc/dnl.rst), `make flow` runs the controller's flow, and `make sizing` rebuilds the gm/ID tables and prints the op-amp's device sizes. `make datasheet` writes doc/datasheet.md and its plots from the last `signoff run signoff/whiga.toml` in build/signoff/whiga, and fails if there is none.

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
| dnl/ | the fine DC probe's configuration, outside CI |
| flow/ | the OpenROAD flow script of whiga_ctrl, its settings and constraints |
| tools/ | set-up, plots, the datasheet generator, the CPU table, the finger merge of the extracted core |
| doc/ | datasheet (generated), design review, crossings, the drawn core, design notes, plots |
