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

The transistor figures below are from ngspice at the corners of the specification (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 and 85 C). The op-amp core of each stage is drawn, and every testbench simulates its extracted netlist. The other blocks are transistor-level schematics with junction areas and estimated wire loads, so signoff writes "met on the schematic" for the rows of the converter's configuration. The SNDR, agreement and INL rows come from the real-number model, with parameters from block runs that the model testbench makes at the same corner. The logic rows come from the controller's testbench in Icarus around the model's stages, and the slack and violation rows from the stock OpenROAD flow. The table is build/signoff/whiga/spec/table.md of `signoff run signoff/whiga.toml` in the clean-clone CI run of commit 4d7bf5d (2026-12-21), which ended SIGNOFF OPEN. The one open item is model_agreement at ss_cold and ss_hot, on the pending list after three recorded attempts (doc/notes/model_agreement.rst). `signoff run signoff/core.toml` ended SIGNOFF PASS in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 16 DC inputs, largest error after a two-point endpoint fit, typical corner | at most 2 | 0.4686 | LSB | tt | 0.4686 | 0.4686 | met on the schematic |
| 16 DC inputs, largest error after a two-point endpoint fit | at most 2 | 0.9354 | LSB | ff_hot | 0.4665 | 0.9354 | met on the schematic |
| 16 DC inputs after a two-point endpoint fit, fixed-seed mismatch samples | at most 2 | 0.7308 | LSB | tt sample 2 | 0.5335 | 0.7308 | met on the schematic |
| effective loop gain of the residue amplifier with two iterations | at least 60 | 106.8 | dB | ff_hot | 106.8 | 154.2 | met on the schematic |
| effective loop gain with two iterations, fixed-seed mismatch samples | at least 60 | 112.6 | dB | tt sample 8 | 112.6 | 119.1 | met on the schematic |
| phase margin in the phiA feedback configuration | at least 55 | 70.303 | deg | ff_cold | 70.303 | 96.904 | met on the schematic |
| phase margin in the phiB feedback configuration | at least 55 | 72.074 | deg | ff_cold | 72.074 | 96.769 | met on the schematic |
| phase margin in the phiC feedback configuration | at least 55 | 76.344 | deg | ff_cold | 76.344 | 103.18 | met on the schematic |
| phase margin of the common-mode feedback loop during phi2 | at least 45 | 55.933 | deg | ff_cold | 55.933 | 71.684 | met on the schematic |
| bias reference within 5% of its final current after power-down release | at most 1 | 0.23856 | us | ss_hot | 0.17924 | 0.23856 | met on the schematic |
| code of a conversion started 2 us after power-down release, against the settled code of the same input | at most 2 | 1 | LSB | ss_hot | 0 | 1 | met on the schematic |
| analog supply current in power-down with the clock stopped | at most 200 | 54.819 | nA | ff_hot | 54.819 | 54.819 | met on the schematic |
| VDDA power at 250 kS/s over the 16 steady conversions | at most 2 | 0.7832 | mW | tt | 0.7832 | 0.7832 | met on the schematic |
| SNDR, -1 dBFS sine near Nyquist, from the model | at least 57 | 57.76 | dB | ss_hot | 57.76 | 58.73 | met on the schematic |
| model against transistors, effective loop gain with two iterations | at most 3 | 41.53 | dB | ss_cold | 0.261 | 41.53 | missed on the schematic |
| INL from the model | at most 0.5 | 0.3808 | LSB | ff_hot | 0.3331 | 0.3808 | met on the schematic (stretch) |
| input-referred noise, an estimate from .noise | at most 250 | 322.48 | uV | ff_hot | 256.2 | 322.48 | missed on the schematic (stretch) |
| failures of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| setup slack at the slow corner with a 5% derate | at least 0 | 1.542 | ns | tt | 1.542 | 1.542 | met |
| hold slack at the slow corner with a 5% derate | at least 0 | 0.6068 | ns | tt | 0.6068 | 0.6068 | met |
| setup slack at the fast corner with a 5% derate | at least 0 | 4.203 | ns | tt | 4.203 | 4.203 | met |
| hold slack at the fast corner with a 5% derate | at least 0 | 0.1103 | ns | tt | 0.1103 | 0.1103 | met |
| output common-mode error after 8 us of idle frames, from a CMFB node left 0.5 V low | at most 20 | 2.045 | mV | ff_hot | 2.045 | 2.045 | met on the schematic |
| effective loop gain against a run at ten times tighter tolerances | at most 0.5 | 0.07329 | dB | ss_hot | 0.009414 | 0.07329 | met on the schematic |

The power row's text is that of the locked limits. Its figure is the power delivered by VDDA, VREFP, VREFN and VCM together. At tt VDDA delivers 0.765 mW, VREFP 0.012 mW, VREFN -0.006 mW (it sinks current, and counts by magnitude) and VCM under 0.1 uW.

The noise row is a stretch row and an estimate from .noise, because ngspice has no periodic noise analysis. The sampled op-amp noise at the next stage's capacitors dominates the stage's own kT/C of 117 uV.

The model's SNDR is 57.76 dB at ss_hot and 58.73 dB at ss_cold, for a -1 dBFS sine of 4096 samples at 124.45 kHz. It is set by noise: with both noise sources off the tt parameters give 61.0 dB, the figure of an ideal 10-bit quantiser, and the op-amp noise that the model takes from the noise testbench (457 to 578 uV at the next stage's capacitors) is the largest part. The INL from a ramp of 18576 conversions is 0.33 to 0.38 LSB, the scatter of an 18-hit histogram under that noise (0.000 LSB with the noise off at tt). The model's Teff is within 3 dB of the transistors' at tt, ff_hot and ff_cold (0.50, 2.33 and 0.26 dB) and 9.7 and 41.5 dB off at ss_hot and ss_cold, where the residue testbench samples a phiC settling tail near its zero crossing (doc/notes/model_dry_check.rst, doc/notes/model_agreement.rst). The planted fault mdac_cf_one_size_off, both feedback capacitors drawn 1 um narrow, gives a stage gain of 2.088 in the model testbench and an SNDR of 38.7 dB at both slow corners.

The controller's testbench runs in Icarus around the model's stage modules with noise off, with ideal thresholds and then with each comparator 100 mV off in both signs, and every code equals the ideal converter's (doc/controller.rst). Under the fault controller_phi1e_with_phi1 it counts 2704 failures. The stock OpenROAD flow places and routes whiga_ctrl at 40 MHz with zero routing violations, 1.542 ns setup and 0.607 ns hold slack at the slow corner and 4.203 ns setup and 0.110 ns hold slack at the fast corner, with a 5% derate (doc/flow.rst).

![Codes of the 16 DC inputs and the wake conversion at tt, with the error after the endpoint fit and the code less an ideal quantiser's](doc/plots/convert_tt.png)

The plot is generated by `PYTHONPATH=. python3 tools/plot_convert.py RUN_FOLDER doc/plots/convert_tt.png TITLE` from the convert run at tt of the same CI run, and `make datasheet` redraws it from the last run. The error after the endpoint fit is quantisation, not the circuit. The 16 codes at tt equal those of an ideal rounding quantiser for the same inputs, except at the two ends: -0.570 V (25.6 LSB from the bottom) gave 25 instead of 26, and +0.570 V (998.4) gave 999 instead of 998. A line through those two quantised end codes is steeper than the transfer, which draws the sawtooth of up to 0.47 LSB. `make dnl` probes the transistors a quarter LSB apart at the stages' decision points against the model (doc/dnl.rst).

## Drawn core

The op-amp core of a stage (whiga_opamp with its interstage switches and their dummies, the hold, CMFB and Miller capacitors and the nulling resistors) is drawn by layout/whiga_opamp.py as a mirror-symmetric pair. The script describes the P half of every row and mirrors it about one vertical axis with the P-to-N net map, and every device size comes from one table at its top (doc/layout.rst). MA, MB and MC of each side sit in one row with dummies at both ends and equal orientation counts, the first-stage loads and their reference share one centroid, and the input pair is cross-coupled. Its local phase and power-down drivers are the leaf whiga_opdrv, which stays a schematic. `make layout` writes build/gds/whiga_opamp.gds, runs DRC and LVS through signoff, draws doc/plots/whiga_opamp_layout.png and prints the extracted capacitance of each P and N net pair (gap/gan, gbp/gbn, gcp/gcn, xp/xn, OUTP/OUTN, zp/zn), failing when a pair differs by more than 5%. With the present sizes the core has zero DRC errors, netgen reports that the circuits match uniquely, the area is 7142 um^2 against 6278 um^2 for the first mirrored drawing (smaller devices) and 13028 um^2 for the first drawing, the wiring capacitance is 685.6 fF, the pairs are within 0.93%, and the residue testbench at tt on the extracted core gives a Teff of 114.7 dB.

![Layout of the op-amp core](doc/plots/whiga_opamp_layout.png)

The testbenches take signoff's extraction with the parallel fingers of each device merged into one instance (tools/merge_fingers.py, doc/notes/extracted_netlist_merge.rst), which `make build` and `make extracted` write to build/extracted/whiga_opamp_merged.spice. Merging kept every figure at tt and cut the convert testbench's CPU time by about a quarter.

The table is from the first drawing and the schematic before the nulling resistor and the flipped capacitor plates. It compares the extracted core (CI run of 92c0c64) with the op-amp schematic, which has no wire capacitors since it became the LVS reference (`signoff sim signoff/whiga.toml residue loop --schematic` at 92c0c64, outside CI). Teff is the effective loop gain with two iterations, T1 after one and TA after phiA alone.

| corner | Teff (dB) | T1 (dB) | TA (dB) | phase margin A (deg) | phase margin B (deg) | phase margin C (deg) | CM margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | 115.1 / 114.5 | 96.3 / 90.4 | 56.38 / 56.60 | 78.6 / 80.8 | 83.0 / 81.6 | 86.6 / 86.2 | 65.6 / 67.5 |
| ss_cold | 118.1 / 154.2 | 89.6 / 95.8 | 56.86 / 58.29 | 80.2 / 89.7 | 92.5 / 89.4 | 96.8 / 95.0 | 67.5 / 71.6 |
| ss_hot | 108.0 / 118.8 | 83.0 / 83.1 | 55.04 / 55.61 | 93.0 / 96.9 | 99.4 / 96.7 | 104.3 / 103.1 | 72.3 / 69.4 |
| ff_hot | 108.1 / 106.8 | 90.9 / 86.5 | 54.82 / 54.47 | 80.0 / 79.5 | 81.7 / 80.7 | 85.3 / 85.4 | 66.1 / 65.2 |
| ff_cold | 112.3 / 111.3 | 91.0 / 88.5 | 57.51 / 57.34 | 69.4 / 70.3 | 73.2 / 72.0 | 76.5 / 76.3 | 54.0 / 55.9 |

Each cell gives the schematic, then the extracted core. The wiring capacitance that signoff prints for the core is 607.3 fF. At ss_cold the extracted core's Teff of 154 dB rests on a summing-node difference of a few nV, below what the residue testbench's tolerances resolve there. The comparison with ten times tighter tolerances (row residue_resolution) is made at tt and ss_hot only, so that figure shows only that Teff is far above 60 dB.

The amplification to -0.4 V overshoots more than the one to +0.4 V because the next stage's capacitors still carry the previous residue (doc/notes/residue_phia_overshoot.rst). On the extracted core it settles to 1 mV within 91.3 ns of phiA at ss_hot and 79.6 ns at ss_cold, which leaves 96 ns of phiA's 187.5 ns at the slowest corner.

## CI time

The clean-clone .ci/run of 4d7bf5d took 2622 s on this 8-core machine (the two signoff configurations run side by side, and the converter's spec runs took 2309 s, its faults 211 s). Its simulation runs, from the cpu_s figure that each testbench prints:

| testbench | runs | CPU-seconds |
|---|---|---|
| convert | 8 | 9130 |
| residue | 15 | 1770 |
| residue (drawn core) | 5 | 694 |
| residue_check | 2 | 1013 |
| model (decks and model runs of 5 corners) | 25 | 1279 |
| flow | 1 | 595 |
| loop | 5 | 395 |
| noise | 5 | 455 |
| cmfb | 1 | 131 |
| pd | 1 | 42 |
| startup | 5 | 20 |
| logic | 1 | 7 |
| model under the fault mdac_cf_one_size_off | 10 | 401 |
| cmfb under the fault opamp_cmfb_sign | 1 | 110 |
| logic under the fault controller_phi1e_with_phi1 | 1 | 6 |
| all | 86 | 16048 (267.5 CPU-minutes) |

That is over the aim of 200 CPU-minutes. The same convert deck took 1069 to 1402 CPU-seconds a run here against 763 in the CI run of 92c0c64 on the same machine, so the same work ran about 1.5 times slower than in that run, and the 45-minute bar was met with 78 s to spare. Two CPU cuts went into the model testbench before this run: its loop and noise runs share one transient (bench/model_blocks.sp), and the comparator thresholds come from a 2 us ramp. They brought the model testbench at tt from 388 CPU-seconds (CI run of 4632082, which took 2969 s) to 255. The layout fault's LVS runs no simulation and is not in the table. doc/notes/residue_tolerances.rst, doc/notes/loop_cpu_time.rst, doc/notes/convert_cpu_time.rst and doc/notes/flow_cpu_time.rst record what was tried.

## Crossings

`make crossings` runs convert, residue and loop at five corners that the specification's ranges allow beyond the signed-off five (ss with low passives at -40 C and 1.62 V, ff at 85 C and 1.62 V, ff with high passives at -40 C and 1.98 V, sf and fs at 27 C and 1.8 V). It runs outside CI, and doc/crossings.rst holds every figure with its commit. On the extracted core every crossing holds every row. The smallest margin is the common-mode phase margin at ss with low passives, 46.4 deg against 45 deg.

## Model

The real-number model (model/, doc/model.rst) runs the controller's RTL with two stage models in Verilator, on a ramp of 18576 conversions and a coherent -1 dBFS sine of 4096 samples near Nyquist. Its residue follows equations (1) and (7) to (11) of the paper above (section II), with settling at each sub-phase's unity-gain frequency and the deficits that phiB and phiC start from. The model testbench (`python3 -m whiga.model_bench`, bench model of signoff/whiga.toml) takes every parameter from block runs at the same corner: loop gains, unity-gain frequencies, second-stage gate drives and sampled noise from the loop circuit, comparator thresholds against the ladder, and the sampling and feedback capacitance. It then runs the residue testbench only to compare. `make model` runs it at tt, ss_cold and ss_hot and draws the model's INL and DNL and the sine's spectrum with ss_hot parameters. `make model-check` runs the model on ideal parameters (SNDR 61.01 dB against 60.96 dB for an ideal 10-bit quantiser, INL and DNL 0.000 LSB).

The equations were checked against the landed loop and residue figures before the model was written (doc/notes/model_dry_check.rst). From the sub-phase loop gains alone they gave Teff 31 to 46 dB above the residue testbench's, because the steps at the starts of phiB and phiC leave the later sub-phases a deficit of about 1% and 0.1% of the output, not 1/(1 + T).

## Controller flow

`make flow` runs flow/run.sh, which takes whiga_ctrl through the stock OpenROAD-flow-scripts on sky130hd at 40 MHz, with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty together and a 5% derate, and prints the violations and the slack at each corner from the flow's own reports. The controller is 672 cells on a 116 um square die (doc/flow.rst).

![whiga_ctrl routed by the stock OpenROAD flow](doc/plots/whiga_ctrl_layout.png)

## Datasheet

`make datasheet` writes doc/datasheet.md, with its plots, from the last `signoff run signoff/whiga.toml` in build/signoff/whiga. The committed datasheet comes from the CI run named above.

## Status

signoff/pending holds one row: model_agreement at ss_cold and ss_hot, missed after three recorded attempts, with its best figures. Design failures met on the way, with their causes and fixes, are in doc/notes/, and the design review in doc/design_review.rst.

## Set-up and use

On a fresh machine of this project's kind, from the repository's root:

```
bash tools/setup.sh && make typ
make test
```

The first installs the Debian and Python packages, builds the controller for co-simulation and the model's harness, draws and extracts the op-amp core and runs the whole converter on transistors at the typical corner (`make typ`, about 12 CPU-minutes: 732 CPU-seconds at tt in the CI run named above, with eight runs side by side). The second runs the pytest cases and `signoff run` on every configuration in signoff/. `make corners` runs every bench at every corner with its mismatch samples, `make layout` draws the core and runs its DRC and LVS, `make crossings` runs the crossings, `make model` runs the model testbench at tt and the slow corners with its plots, `make model-check` runs the model on ideal parameters, `make dnl` runs the fine DC probe against the model (outside CI, doc/dnl.rst), `make flow` runs the controller's flow, and `make sizing` rebuilds the gm/ID tables and prints the op-amp's device sizes. `make datasheet` writes doc/datasheet.md and its plots from the last `signoff run signoff/whiga.toml` in build/signoff/whiga, and fails if there is none.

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
