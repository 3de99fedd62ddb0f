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

Every figure below is from ngspice at the corners of the specification (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 and 85 C). The op-amp core of each stage is drawn, and every testbench simulates its extracted netlist. The other blocks are transistor-level schematics with junction areas and estimated wire loads. signoff writes "met on the schematic" for the rows of the converter's configuration because those blocks have no layout yet. The real-number model and the controller's flow are not built, so their rows are not measured. The table is build/signoff/whiga/spec/table.md of `signoff run signoff/whiga.toml` in the clean-clone CI run of commit 92c0c64 (2026-12-21), which ended SIGNOFF OPEN with every failing item on the pending list. `signoff run signoff/core.toml` ended SIGNOFF PASS in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 16 DC inputs, largest error after a two-point endpoint fit, typical corner | at most 2 | 0.4686 | LSB | tt | 0.4686 | 0.4686 | met on the schematic |
| 16 DC inputs, largest error after a two-point endpoint fit | at most 2 | 0.9354 | LSB | ff_hot | 0.4665 | 0.9354 | met on the schematic |
| 16 DC inputs after a two-point endpoint fit, fixed-seed mismatch samples | at most 2 | 0.7308 | LSB | tt sample 2 | 0.5335 | 0.7308 | met on the schematic |
| effective loop gain of the residue amplifier with two iterations | at least 60 | 106.8 | dB | ff_hot | 106.8 | 154.2 | met on the schematic |
| effective loop gain with two iterations, fixed-seed mismatch samples | at least 60 | 112.6 | dB | tt sample 8 | 112.6 | 119.1 | met on the schematic |
| phase margin in the phiA feedback configuration | at least 55 | 70.278 | deg | ff_cold | 70.278 | 96.87 | met on the schematic |
| phase margin in the phiB feedback configuration | at least 55 | 72.003 | deg | ff_cold | 72.003 | 96.701 | met on the schematic |
| phase margin in the phiC feedback configuration | at least 55 | 76.297 | deg | ff_cold | 76.297 | 103.15 | met on the schematic |
| phase margin of the common-mode feedback loop during phi2 | at least 45 | 55.856 | deg | ff_cold | 55.856 | 71.59 | met on the schematic |
| bias reference within 5% of its final current after power-down release | at most 1 | 0.23856 | us | ss_hot | 0.17924 | 0.23856 | met on the schematic |
| code of a conversion started 2 us after power-down release, against the settled code of the same input | at most 2 | 1 | LSB | ss_hot | 0 | 1 | met on the schematic |
| analog supply current in power-down with the clock stopped | at most 200 | 54.819 | nA | ff_hot | 54.819 | 54.819 | met on the schematic |
| VDDA power at 250 kS/s over the 16 steady conversions | at most 2 | 0.7832 | mW | tt | 0.7832 | 0.7832 | met on the schematic |
| SNDR, -1 dBFS sine near Nyquist, from the model | at least 57 |  | dB |  |  |  | not measured |
| model against transistors, effective loop gain with two iterations | at most 3 |  | dB |  |  |  | not measured |
| INL from the model | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| input-referred noise, an estimate from .noise | at most 250 | 322.53 | uV | ff_hot | 256.15 | 322.53 | missed on the schematic (stretch) |
| failures of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| setup slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| output common-mode error after 8 us of idle frames, from a CMFB node left 0.5 V low | at most 20 | 2.045 | mV | ff_hot | 2.045 | 2.045 | met on the schematic |
| effective loop gain against a run at ten times tighter tolerances | at most 0.5 | 0.07329 | dB | ss_hot | 0.009414 | 0.07329 | met on the schematic |

The power row's text is that of the locked limits. Its figure is the power delivered by VDDA, VREFP, VREFN and VCM together. At tt VDDA delivers 0.765 mW, VREFP 0.012 mW, VREFN -0.006 mW (it sinks current, and counts by magnitude) and VCM under 0.1 uW.

The noise row is a stretch row and an estimate from .noise, because ngspice has no periodic noise analysis. The sampled op-amp noise at the next stage's capacitors dominates the stage's own kT/C of 117 uV. The logic rows come from the controller's own self-checking testbench in Icarus, which in that run drove comparator patterns and behavioural stages. It now runs around the real-number model's stages, with comparator offsets inside the redundancy (doc/controller.rst).

![Codes of the 16 DC inputs and the wake conversion at tt, with the error after the endpoint fit and the code less an ideal quantiser's](doc/plots/convert_tt.png)

The plot is generated by `PYTHONPATH=. python3 tools/plot_convert.py RUN_FOLDER doc/plots/convert_tt.png TITLE` from the convert run at tt of the same CI run, and `make datasheet` redraws it from the last run. The error after the endpoint fit is quantisation, not the circuit. The 16 codes at tt equal those of an ideal rounding quantiser for the same inputs, except at the two ends: -0.570 V (25.6 LSB from the bottom) gave 25 instead of 26, and +0.570 V (998.4) gave 999 instead of 998. A line through those two quantised end codes is steeper than the transfer, which draws the sawtooth of up to 0.47 LSB. The static linearity at the stages' decision points comes with the model.

## Drawn core

The op-amp core of a stage (whiga_opamp with its interstage switches and their dummies, the hold, CMFB and Miller capacitors) is drawn by layout/whiga_opamp.py. MA, MB and MC of each side sit in one common-centroid row with dummies at its ends, the input pair is cross-coupled, and the PMOS mirrors and the NMOS loads are each built from one unit finger. Its local phase and power-down drivers are the leaf whiga_opdrv, which stays a schematic. `make layout` writes build/gds/whiga_opamp.gds, runs DRC and LVS through signoff and draws doc/plots/whiga_opamp_layout.png. In the CI run of 92c0c64 the core has zero DRC errors, netgen reports that the circuits match uniquely, the area is 13028 um^2 and the wiring capacitance 607.3 fF.

![Layout of the op-amp core](doc/plots/whiga_opamp_layout.png)

The testbenches take signoff's extraction with the parallel fingers of each device merged into one instance (tools/merge_fingers.py, doc/notes/extracted_netlist_merge.rst), which `make build` and `make extracted` write to build/extracted/whiga_opamp_merged.spice. Merging kept every figure at tt and cut the convert testbench's CPU time by about a quarter.

The table compares the extracted core (CI run of 92c0c64) with the op-amp schematic, which has no wire capacitors since it became the LVS reference (`signoff sim signoff/whiga.toml residue loop --schematic` at 92c0c64, outside CI). Teff is the effective loop gain with two iterations, T1 after one and TA after phiA alone.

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

The clean-clone .ci/run of 92c0c64 took 1449 s on this 8-core machine (the two signoff configurations run side by side). Its simulation runs, from the cpu_s figure that each testbench prints:

| testbench | runs | CPU-seconds |
|---|---|---|
| convert | 8 | 6101 |
| residue | 15 | 1143 |
| residue (drawn core) | 5 | 388 |
| residue_check | 2 | 656 |
| loop | 5 | 261 |
| noise | 5 | 230 |
| cmfb | 1 | 82 |
| cmfb under the fault opamp_cmfb_sign | 1 | 79 |
| pd | 1 | 30 |
| startup | 5 | 15 |
| all | 48 | 8985 (149.8 CPU-minutes) |

The controller's testbench and the layout fault's LVS run no ngspice and are not in the table. doc/notes/residue_tolerances.rst, doc/notes/loop_cpu_time.rst and doc/notes/convert_cpu_time.rst record what was tried.

## Crossings

`make crossings` runs convert, residue and loop at five corners that the specification's ranges allow beyond the signed-off five (ss with low passives at -40 C and 1.62 V, ff at 85 C and 1.62 V, ff with high passives at -40 C and 1.98 V, sf and fs at 27 C and 1.8 V). It runs outside CI, and doc/crossings.rst holds every figure with its commit. On the extracted core every crossing holds every row. The smallest margin is the common-mode phase margin at ss with low passives, 46.4 deg against 45 deg.

## Model

The real-number model (model/, doc/model.rst) runs the controller's RTL with two stage models in Verilator, on a ramp of 18576 conversions and a coherent -1 dBFS sine of 4096 samples near Nyquist, and `python3 -m whiga.model PARAMS FOLDER` prints its SNDR, SFDR, ENOB, INL, DNL and Teff. `make model-check` runs it on ideal parameters: SNDR 61.01 dB against 60.96 dB for an ideal 10-bit quantiser, INL and DNL 0.000 LSB, every code equal to an ideal quantiser's. The parameters for sign-off come from block runs at each corner, which are not built yet, so the model's rows are not measured.

## Status

signoff/pending lists what is not built yet: the model's parameter extraction from the block runs with its rows (SNDR, model agreement, INL) and its planted fault, the controller's OpenROAD flow and its slack rows, and the datasheet. Design failures met on the way, with their causes and fixes, are in doc/notes/, and the design review in doc/design_review.rst.

## Set-up and use

On a fresh machine of this project's kind, from the repository's root:

```
bash tools/setup.sh && make typ
make test
```

The first installs the Debian and Python packages, builds the controller for co-simulation and the model's harness, draws and extracts the op-amp core and runs the whole converter on transistors at the typical corner (`make typ`, about 12 CPU-minutes: 732 CPU-seconds at tt in the CI run named above, with eight runs side by side). The second runs the pytest cases and `signoff run` on every configuration in signoff/. `make corners` runs every bench at every corner with its mismatch samples, `make layout` draws the core and runs its DRC and LVS, `make crossings` runs the crossings, `make model-check` runs the model on ideal parameters, and `make sizing` rebuilds the gm/ID tables and prints the op-amp's device sizes. `make datasheet` writes doc/datasheet.md and its plots from the last `signoff run signoff/whiga.toml` in build/signoff/whiga, and fails if there is none.

## Tools

| tool | use |
|---|---|
| ngspice 45 (with XSPICE d_cosim) | every bench, on the kit's models |
| Icarus Verilog | the controller, inside ngspice and in its own testbench |
| Verilator 5 | the real-number model's harness |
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
| tools/ | set-up, plots, the datasheet generator, the CPU table, the finger merge of the extracted core |
| doc/ | datasheet (generated), design review, crossings, design notes, plots |
